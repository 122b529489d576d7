Samplers' magnification of a duty error through the CML buffers and their loads

* corner, cells and the tank's waveform
.include setup.spice
.include magnify.params
.param w={6.283185307179586*freq}
.csparam freq={freq} clock_at={clock_at} stage={stage} trial={trial}

* supply, swap controls low through their routes
vdd vdd 0 {vdd}
vswap_iq swap_iq_src 0 0
vswap_pn swap_pn_src 0 0
xrswap_iq swap_iq_src swap_iq 0 rppd w=0.5u l=2u m=1 b=0
xrswap_pn swap_pn_src swap_pn 0 rppd w=0.5u l=2u m=1 b=0

* Each tank as the oscillator run gives it (fundamental, third and fifth harmonics and the
* common mode's second), delayed so that one fixed clock edge serves every search. Delays
* are node voltages in ps, so that a run changes them with alter and no reset. The waveform
* starts after the operating point, so that the buffers' coupling capacitors charge to its
* mean whatever the delay.
vdelay_i delay_i 0 0
vdelay_q delay_q 0 0
bip tank_ip 0 v = cm + u(time)*(cm2*sin(2*w*(time - 1e-12*v(delay_i)) + q2) + 0.5*(a1*sin(w*(time - 1e-12*v(delay_i)))
+ + a3*sin(3*w*(time - 1e-12*v(delay_i)) + p3) + a5*sin(5*w*(time - 1e-12*v(delay_i)) + p5)))
bin tank_in 0 v = cm + u(time)*(cm2*sin(2*w*(time - 1e-12*v(delay_i)) + q2) - 0.5*(a1*sin(w*(time - 1e-12*v(delay_i)))
+ + a3*sin(3*w*(time - 1e-12*v(delay_i)) + p3) + a5*sin(5*w*(time - 1e-12*v(delay_i)) + p5)))
bqp tank_qp 0 v = cm + u(time)*(cm2*sin(2*w*(time - 1e-12*v(delay_q)) + q2) + 0.5*(a1*sin(w*(time - 1e-12*v(delay_q)))
+ + a3*sin(3*w*(time - 1e-12*v(delay_q)) + p3) + a5*sin(5*w*(time - 1e-12*v(delay_q)) + p5)))
bqn tank_qn 0 v = cm + u(time)*(cm2*sin(2*w*(time - 1e-12*v(delay_q)) + q2) - 0.5*(a1*sin(w*(time - 1e-12*v(delay_q)))
+ + a3*sin(3*w*(time - 1e-12*v(delay_q)) + p3) + a5*sin(5*w*(time - 1e-12*v(delay_q)) + p5)))

* output buffers with the lane drivers' 60 fF on each output. The duty error is a current
* through each buffer's gate bias resistors, a differential offset after the coupling
* capacitors as the input pair's own offset would give.
xbias vdd 0 vbn_cml vbp vbn vmid bias
xbuf_i vdd 0 vbn_cml tank_ip tank_in i_p i_n cml_buf
xbuf_q vdd 0 vbn_cml tank_qp tank_qn q_p q_n cml_buf
ishift_i xbuf_i.gate_n xbuf_i.gate_p 0
ishift_q xbuf_q.gate_n xbuf_q.gate_p 0
xcip i_p 0 cap_cmim w=6.3u l=6.3u m=1
xcin i_n 0 cap_cmim w=6.3u l=6.3u m=1
xcqp q_p 0 cap_cmim w=6.3u l=6.3u m=1
xcqn q_n 0 cap_cmim w=6.3u l=6.3u m=1

* sample clock from a CMOS driver like the ring divider's last stage
vclk clk_src 0 pulse(0 {vdd} {clock_at} 30p 30p 1n 2n)
xclk_p1 clk_b clk_src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xclk_n1 clk_b clk_src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xclk_p2 clk clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xclk_n2 clk clk_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=1

* exchange network, the two samplers on one clock driver, as in the product, and the counter
* flops' inputs. Only the sampler on I is searched; at nominal Q's reads the same.
xdecode vdd 0 swap_iq swap_pn sel_b0 sel_b1 sel_b2 sel_b3 st_decode
xmux vdd 0 i_p i_n q_p q_n sel_b0 sel_b1 sel_b2 sel_b3 a_p a_n b_p b_n st_mux
xla vdd 0 clk a_p a_n decide_a_p decide_a_n st_latch
xlb vdd 0 clk b_p b_n decide_b_p decide_b_n st_latch
xha vdd 0 decide_a_p decide_a_n out_a st_hold
xhb vdd 0 decide_b_p decide_b_n out_b st_hold
xcount_a_p count_a out_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcount_a_n count_a out_a 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xcount_b_p count_b out_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcount_b_n count_b out_b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.nodeset v(clk)=0 v(clk_b)={vdd}
.save v(i_p) v(i_n) v(q_p) v(q_n) v(decide_a_p) v(decide_a_n) v(clk)

.control
set wr_singlescale
set wr_vecnames
set noaskquit

* A decision is one transient from the operating point. The latch difference is read at
* several times after the clock's source edge: its sign at the last steers the searches, and
* while the latch still grows in proportion to its input, its value lets the post script
* place the flip on a line through the searches' runs. The flip is found against I's delay.
* Stage 0 scans one VCO period with no duty error and reads the buffers' crossings with and
* without a trial current. Stage 1 bisects the brackets that the post script found, for
* the rising and falling crossings at both duty errors, and reads their true crossings.
let period = 1/freq
let stop = clock_at + 590p
set period = "$&period"
set stop = "$&stop"
echo "magnify" > magnify.txt

if stage = 0
  set run = 0
  while $run < 4
    let at = $run*$period/4
    let at_ps = at*1e12
    set at = "$&at"
    set at_ps = "$&at_ps"
    alter vdelay_i dc = $at_ps
    alter vdelay_q dc = $at_ps
    tran 1p $stop 0 2p
    let decide_a = v(decide_a_p) - v(decide_a_n)
    set line_a = "scan 0 a $at"
    foreach after 160p 190p 220p 260p 300p 350p 420p 580p
      let read = clock_at + $after
      set read = "$&read"
      meas tran dec_a find decide_a at=$read
      set line_a = "$line_a $&dec_a"
    end
    echo "$line_a" >> magnify.txt
    destroy all
    let run = $run + 1
    set run = "$&run"
  end
  alter @vclk[pulse] = [ 0 0 0 30p 30p 1n 2n ]
  alter vdelay_i dc = 0
  alter vdelay_q dc = 0
  tran 1p 0.8n 0 2p
  let out_i = v(i_p) - v(i_n)
  let out_q = v(q_p) - v(q_n)
  wrdata magnify_wave_0.txt out_i out_q
  destroy all
  let value = trial
  set trial = "$&value"
  alter ishift_i dc = $trial
  alter ishift_q dc = $trial
  tran 1p 0.8n 0 2p
  let out_i = v(i_p) - v(i_n)
  let out_q = v(q_p) - v(q_n)
  wrdata magnify_wave_1.txt out_i out_q
  destroy all
else
  foreach search 0 1 2 3
    let value = shift$search
    set shift = "$&value"
    alter ishift_i dc = $shift
    alter ishift_q dc = $shift
    let value = la$search
    set lo_a = "$&value"
    let value = ha$search
    set hi_a = "$&value"
    let value = sa$search
    set sense_a = "$&value"
    set run = 0
    while $run < 5
      let mid_a = ($lo_a + $hi_a)/2
      let mid_a_ps = mid_a*1e12
      set mid_a = "$&mid_a"
      set mid_a_ps = "$&mid_a_ps"
      alter vdelay_i dc = $mid_a_ps
      tran 1p $stop 0 2p
      let decide_a = v(decide_a_p) - v(decide_a_n)
        set line_a = "search $search a $mid_a"
      foreach after 160p 190p 220p 260p 300p 350p 420p 580p
        let read = clock_at + $after
        set read = "$&read"
        meas tran dec_a find decide_a at=$read
          set line_a = "$line_a $&dec_a"
        end
      echo "$line_a" >> magnify.txt
        let one_a = dec_a gt 0
      set one_a = "$&one_a"
      if $one_a = $sense_a
        set lo_a = $mid_a
      else
        set hi_a = $mid_a
      end
      destroy all
      let run = $run + 1
      set run = "$&run"
    end
  end

  * the buffers' crossings at both duty errors with the clock held low
  alter @vclk[pulse] = [ 0 0 0 30p 30p 1n 2n ]
  alter vdelay_i dc = 0
  alter vdelay_q dc = 0
  let value = shift0
  set shift = "$&value"
  alter ishift_i dc = $shift
  alter ishift_q dc = $shift
  tran 1p 0.8n 0 2p
  let out_i = v(i_p) - v(i_n)
  let out_q = v(q_p) - v(q_n)
  wrdata magnify_wave_0.txt out_i out_q
  destroy all
  let value = shift1
  set shift = "$&value"
  alter ishift_i dc = $shift
  alter ishift_q dc = $shift
  tran 1p 0.8n 0 2p
  let out_i = v(i_p) - v(i_n)
  let out_q = v(q_p) - v(q_n)
  wrdata magnify_wave_1.txt out_i out_q
  destroy all
end
.endc
.end
