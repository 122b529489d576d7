Ten copies of the self-test samplers in all four exchange states

* corner, mismatch and cells
.include setup.spice

* One copy is the sampler bench's circuit: I and Q through the CML buffers' 166 ohm rppd
* loads, the exchange network, two samplers on a CMOS clock driver and counter inputs on the
* outputs. Under a mismatch header every copy draws its own devices. Each copy keeps its own
* decoder, because the select lines carry the sense stages' kickback through the pass devices.
* The exchange controls come from one pair of sources, so every copy is in the same state.
.subckt sampler_copy vdd swap_iq_src swap_pn_src
xrswap_iq swap_iq_src swap_iq 0 rppd w=0.5u l=2u m=1 b=0
xrswap_pn swap_pn_src swap_pn 0 rppd w=0.5u l=2u m=1 b=0
vip src_ip 0 pwl(0 {vdd - 0.18} 1n {vdd - 0.18})
vin src_in 0 pwl(0 {vdd - 0.18} 1n {vdd - 0.18})
vqp src_qp 0 pwl(0 {vdd - 0.18} 1n {vdd - 0.18})
vqn src_qn 0 pwl(0 {vdd - 0.18} 1n {vdd - 0.18})
xrip src_ip i_p 0 rppd w=4u l=2.3u m=1 b=0
xrin src_in i_n 0 rppd w=4u l=2.3u m=1 b=0
xrqp src_qp q_p 0 rppd w=4u l=2.3u m=1 b=0
xrqn src_qn q_n 0 rppd w=4u l=2.3u m=1 b=0
vclk clk_src 0 pulse(0 {vdd} 20p 30p 30p 1n 2n)
xclk_p1 clk_b clk_src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xclk_n1 clk_b clk_src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xclk_p2 clk clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xclk_n2 clk clk_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=1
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
.ends sampler_copy

vdd vdd 0 {vdd}
vswap_iq swap_iq 0 0
vswap_pn swap_pn 0 0
xs1 vdd swap_iq swap_pn sampler_copy
xs2 vdd swap_iq swap_pn sampler_copy
xs3 vdd swap_iq swap_pn sampler_copy
xs4 vdd swap_iq swap_pn sampler_copy
xs5 vdd swap_iq swap_pn sampler_copy
xs6 vdd swap_iq swap_pn sampler_copy
xs7 vdd swap_iq swap_pn sampler_copy
xs8 vdd swap_iq swap_pn sampler_copy
xs9 vdd swap_iq swap_pn sampler_copy
xs10 vdd swap_iq swap_pn sampler_copy

* Without a hint on the clock drivers and the sense stages' clock buffers every operating
* point went through gmin stepping, 179 iterations against 50. The output latches start with
* A high and B low.
.nodeset v(xs1.clk)=0 v(xs1.clk_b)={vdd}
.nodeset v(xs2.clk)=0 v(xs2.clk_b)={vdd}
.nodeset v(xs3.clk)=0 v(xs3.clk_b)={vdd}
.nodeset v(xs4.clk)=0 v(xs4.clk_b)={vdd}
.nodeset v(xs5.clk)=0 v(xs5.clk_b)={vdd}
.nodeset v(xs6.clk)=0 v(xs6.clk_b)={vdd}
.nodeset v(xs7.clk)=0 v(xs7.clk_b)={vdd}
.nodeset v(xs8.clk)=0 v(xs8.clk_b)={vdd}
.nodeset v(xs9.clk)=0 v(xs9.clk_b)={vdd}
.nodeset v(xs10.clk)=0 v(xs10.clk_b)={vdd}
.nodeset v(xs1.xla.ck)=0 v(xs1.xla.ck_b)={vdd} v(xs1.xlb.ck)=0 v(xs1.xlb.ck_b)={vdd}
.nodeset v(xs2.xla.ck)=0 v(xs2.xla.ck_b)={vdd} v(xs2.xlb.ck)=0 v(xs2.xlb.ck_b)={vdd}
.nodeset v(xs3.xla.ck)=0 v(xs3.xla.ck_b)={vdd} v(xs3.xlb.ck)=0 v(xs3.xlb.ck_b)={vdd}
.nodeset v(xs4.xla.ck)=0 v(xs4.xla.ck_b)={vdd} v(xs4.xlb.ck)=0 v(xs4.xlb.ck_b)={vdd}
.nodeset v(xs5.xla.ck)=0 v(xs5.xla.ck_b)={vdd} v(xs5.xlb.ck)=0 v(xs5.xlb.ck_b)={vdd}
.nodeset v(xs6.xla.ck)=0 v(xs6.xla.ck_b)={vdd} v(xs6.xlb.ck)=0 v(xs6.xlb.ck_b)={vdd}
.nodeset v(xs7.xla.ck)=0 v(xs7.xla.ck_b)={vdd} v(xs7.xlb.ck)=0 v(xs7.xlb.ck_b)={vdd}
.nodeset v(xs8.xla.ck)=0 v(xs8.xla.ck_b)={vdd} v(xs8.xlb.ck)=0 v(xs8.xlb.ck_b)={vdd}
.nodeset v(xs9.xla.ck)=0 v(xs9.xla.ck_b)={vdd} v(xs9.xlb.ck)=0 v(xs9.xlb.ck_b)={vdd}
.nodeset v(xs10.xla.ck)=0 v(xs10.xla.ck_b)={vdd} v(xs10.xlb.ck)=0 v(xs10.xlb.ck_b)={vdd}
.nodeset v(xs1.xha.q)={vdd} v(xs1.xha.qb)=0 v(xs1.xhb.q)=0 v(xs1.xhb.qb)={vdd}
.nodeset v(xs2.xha.q)={vdd} v(xs2.xha.qb)=0 v(xs2.xhb.q)=0 v(xs2.xhb.qb)={vdd}
.nodeset v(xs3.xha.q)={vdd} v(xs3.xha.qb)=0 v(xs3.xhb.q)=0 v(xs3.xhb.qb)={vdd}
.nodeset v(xs4.xha.q)={vdd} v(xs4.xha.qb)=0 v(xs4.xhb.q)=0 v(xs4.xhb.qb)={vdd}
.nodeset v(xs5.xha.q)={vdd} v(xs5.xha.qb)=0 v(xs5.xhb.q)=0 v(xs5.xhb.qb)={vdd}
.nodeset v(xs6.xha.q)={vdd} v(xs6.xha.qb)=0 v(xs6.xhb.q)=0 v(xs6.xhb.qb)={vdd}
.nodeset v(xs7.xha.q)={vdd} v(xs7.xha.qb)=0 v(xs7.xhb.q)=0 v(xs7.xhb.qb)={vdd}
.nodeset v(xs8.xha.q)={vdd} v(xs8.xha.qb)=0 v(xs8.xhb.q)=0 v(xs8.xhb.qb)={vdd}
.nodeset v(xs9.xha.q)={vdd} v(xs9.xha.qb)=0 v(xs9.xhb.q)=0 v(xs9.xhb.qb)={vdd}
.nodeset v(xs10.xha.q)={vdd} v(xs10.xha.qb)=0 v(xs10.xhb.q)=0 v(xs10.xhb.qb)={vdd}

* keep only what the searches read, so the control section stays quick
.save v(xs1.clk) v(xs1.i_p) v(xs1.i_n) v(xs1.q_p) v(xs1.q_n) v(xs1.out_a) v(xs1.out_b) v(xs1.decide_a_p) v(xs1.decide_a_n) v(xs1.decide_b_p) v(xs1.decide_b_n)
.save v(xs2.clk) v(xs2.i_p) v(xs2.i_n) v(xs2.q_p) v(xs2.q_n) v(xs2.out_a) v(xs2.out_b) v(xs2.decide_a_p) v(xs2.decide_a_n) v(xs2.decide_b_p) v(xs2.decide_b_n)
.save v(xs3.clk) v(xs3.i_p) v(xs3.i_n) v(xs3.q_p) v(xs3.q_n) v(xs3.out_a) v(xs3.out_b) v(xs3.decide_a_p) v(xs3.decide_a_n) v(xs3.decide_b_p) v(xs3.decide_b_n)
.save v(xs4.clk) v(xs4.i_p) v(xs4.i_n) v(xs4.q_p) v(xs4.q_n) v(xs4.out_a) v(xs4.out_b) v(xs4.decide_a_p) v(xs4.decide_a_n) v(xs4.decide_b_p) v(xs4.decide_b_n)
.save v(xs5.clk) v(xs5.i_p) v(xs5.i_n) v(xs5.q_p) v(xs5.q_n) v(xs5.out_a) v(xs5.out_b) v(xs5.decide_a_p) v(xs5.decide_a_n) v(xs5.decide_b_p) v(xs5.decide_b_n)
.save v(xs6.clk) v(xs6.i_p) v(xs6.i_n) v(xs6.q_p) v(xs6.q_n) v(xs6.out_a) v(xs6.out_b) v(xs6.decide_a_p) v(xs6.decide_a_n) v(xs6.decide_b_p) v(xs6.decide_b_n)
.save v(xs7.clk) v(xs7.i_p) v(xs7.i_n) v(xs7.q_p) v(xs7.q_n) v(xs7.out_a) v(xs7.out_b) v(xs7.decide_a_p) v(xs7.decide_a_n) v(xs7.decide_b_p) v(xs7.decide_b_n)
.save v(xs8.clk) v(xs8.i_p) v(xs8.i_n) v(xs8.q_p) v(xs8.q_n) v(xs8.out_a) v(xs8.out_b) v(xs8.decide_a_p) v(xs8.decide_a_n) v(xs8.decide_b_p) v(xs8.decide_b_n)
.save v(xs9.clk) v(xs9.i_p) v(xs9.i_n) v(xs9.q_p) v(xs9.q_n) v(xs9.out_a) v(xs9.out_b) v(xs9.decide_a_p) v(xs9.decide_a_n) v(xs9.decide_b_p) v(xs9.decide_b_n)
.save v(xs10.clk) v(xs10.i_p) v(xs10.i_n) v(xs10.q_p) v(xs10.q_n) v(xs10.out_a) v(xs10.out_b) v(xs10.decide_a_p) v(xs10.decide_a_n) v(xs10.decide_b_p) v(xs10.decide_b_n)
.csparam supply = {vdd}

.control
set wr_singlescale
set noaskquit

* A measure that fails keeps its old value, so each is preset to one the post script rejects.
* Every decision is one 410 ps transient from the operating point, read on the latch nodes
* 400 ps in and at five earlier times down to 190 ps, which the post script uses to interpolate
* across each last bracket. All copies share every edge of the offset runs; the ramps and steps
* move per copy. Steps are held to 7 ps, because longer ones in the integration phase moved an
* offset by up to 2.7 mV.
*
* State 0 (no exchange) is searched by bisection. States 1 to 3 differ from it only through
* their own pass devices, so each is run at the two ends of state 0's last bracket. The post
* script then reads every state on the same two settings, so its interpolation error is common
* to the four states and cancels with them. The aperture and the clock to output are taken in
* state 0 alone.
set copies = ( 1 2 3 4 5 6 7 8 9 10 )
set reads = ( 350e-12 300e-12 250e-12 220e-12 190e-12 )
set offset_span = 0.064
set offset_runs = 4
set instant_runs = 5
set window_runs = 4
set stop = 410p
set read = 400e-12
set slope = 8e9

setplot const
let cm = supply - 0.18
let half = supply/2
set supply = "$&supply"
set cm = "$&cm"
set half = "$&half"
let lo_a = vector(10)
let hi_a = vector(10)
let lo_b = vector(10)
let hi_b = vector(10)
let lo_value_a = vector(10)
let hi_value_a = vector(10)
let lo_value_b = vector(10)
let hi_value_b = vector(10)
let lo_read1_a = vector(10)
let lo_read1_b = vector(10)
let lo_read2_a = vector(10)
let lo_read2_b = vector(10)
let lo_read3_a = vector(10)
let lo_read3_b = vector(10)
let lo_read4_a = vector(10)
let lo_read4_b = vector(10)
let lo_read5_a = vector(10)
let lo_read5_b = vector(10)
let hi_read1_a = vector(10)
let hi_read1_b = vector(10)
let hi_read2_a = vector(10)
let hi_read2_b = vector(10)
let hi_read3_a = vector(10)
let hi_read3_b = vector(10)
let hi_read4_a = vector(10)
let hi_read4_b = vector(10)
let hi_read5_a = vector(10)
let hi_read5_b = vector(10)
let off_a = vector(10)
let off_b = vector(10)
let offset_lo_a = vector(10)
let offset_lo_b = vector(10)
let offset_hi_a = vector(10)
let offset_hi_b = vector(10)
let instant_lo_a = vector(10)
let instant_lo_b = vector(10)
let instant_hi_a = vector(10)
let instant_hi_b = vector(10)
let edge = vector(10)
echo "supply $supply" > sampler_trials.txt
set line = "$read"
foreach at $reads
  set line = "$line $at"
end
echo "reads $line" >> sampler_trials.txt
echo "sampler array: supply $supply V, inputs at $cm V"

* one state after the other; the decoder settles in each run's operating point
foreach state 0 1 2 3
  let iq = floor($state/2)
  let pn = $state - 2*iq
  let sign = 1 - 2*pn
  let level_iq = iq*supply
  let level_pn = pn*supply
  alter @vswap_iq[dc] = $&level_iq
  alter @vswap_pn[dc] = $&level_pn
  echo "sampler array: state $state"

  * offset: a DC difference on each sampler's selected pair, in that sampler's own sense
  if $state = 0
    let lo_a = lo_a*0 - $offset_span
    let hi_a = hi_a*0 + $offset_span
    let lo_b = lo_b*0 - $offset_span
    let hi_b = hi_b*0 + $offset_span
    set runs = $offset_runs
  else
    let lo_a = offset_lo_a
    let hi_a = offset_hi_a
    let lo_b = offset_lo_b
    let hi_b = offset_hi_b
    set runs = 2
  end
  set run = 0
  while $run < $runs
    if $state = 0
      let weight = 0.5
    else
      let weight = $run
    end
    foreach k $copies
      let idx = $k - 1
      let mid_a = lo_a[idx] + weight*(hi_a[idx] - lo_a[idx])
      let mid_b = lo_b[idx] + weight*(hi_b[idx] - lo_b[idx])
      let diff_i = mid_a*(1 - iq) + mid_b*iq
      let diff_q = mid_b*(1 - iq) + mid_a*iq
      let ip = $cm + sign*diff_i/2
      let in = $cm - sign*diff_i/2
      let qp = $cm + sign*diff_q/2
      let qn = $cm - sign*diff_q/2
      alter @v.xs{$k}.vip[pwl] = [ 0 $&ip 1n $&ip ]
      alter @v.xs{$k}.vin[pwl] = [ 0 $&in 1n $&in ]
      alter @v.xs{$k}.vqp[pwl] = [ 0 $&qp 1n $&qp ]
      alter @v.xs{$k}.vqn[pwl] = [ 0 $&qn 1n $&qn ]
    end
    tran 5p $stop 0 7p
    foreach k $copies
      let idx = $k - 1
      foreach side a b
        let mid = lo_{$side}[idx] + weight*(hi_{$side}[idx] - lo_{$side}[idx])
        let decide = v(xs{$k}.decide_{$side}_p) - v(xs{$k}.decide_{$side}_n)
        let value = 1e3
        meas tran value find decide at=$read
        set line = "$&value"
        set stage = 0
        foreach at $reads
          let early = 1e3
          meas tran early find decide at=$at
          set line = "$line $&early"
          let stage = $stage + 1
          set stage = "$&stage"
          let early{$stage} = early
        end
        let one = value gt 0
        echo "offset_s$state {$side}_$k $&mid 0 $&one $line" >> sampler_trials.txt
        if $state = 0
          if one
            let hi_{$side}[idx] = mid
            let hi_value_{$side}[idx] = value
            let hi_read1_{$side}[idx] = early1
            let hi_read2_{$side}[idx] = early2
            let hi_read3_{$side}[idx] = early3
            let hi_read4_{$side}[idx] = early4
            let hi_read5_{$side}[idx] = early5
          else
            let lo_{$side}[idx] = mid
            let lo_value_{$side}[idx] = value
            let lo_read1_{$side}[idx] = early1
            let lo_read2_{$side}[idx] = early2
            let lo_read3_{$side}[idx] = early3
            let lo_read4_{$side}[idx] = early4
            let lo_read5_{$side}[idx] = early5
          end
        end
      end
      let clock_edge = -1
      meas tran clock_edge when v(xs{$k}.clk)=$half rise=1
      let edge[idx] = clock_edge
    end
    destroy all
    let run = $run + 1
    set run = "$&run"
  end
  if $state = 0
    let offset_lo_a = lo_a
    let offset_hi_a = hi_a
    let offset_lo_b = lo_b
    let offset_hi_b = hi_b
  end

  * State 0's offsets set the steps of the aperture and the clock to output, taken on the
  * latest read in which both ends of the bracket are still linear, as the post script takes them
  if $state = 0
    foreach k $copies
      let idx = $k - 1
      foreach side a b
        let low = lo_value_{$side}[idx]
        let high = hi_value_{$side}[idx]
        let done = (abs(low) le 1) and (abs(high) le 1)
        foreach stage 1 2 3 4 5
          let early_low = lo_read{$stage}_{$side}[idx]
          let early_high = hi_read{$stage}_{$side}[idx]
          let agree = (early_low lt 0) and (early_high gt 0)
          let usable = agree and (abs(early_low) le 1) and (abs(early_high) le 1) and (done eq 0)
          if usable
            let low = early_low
            let high = early_high
            let done = 1
          end
        end
        let off_{$side}[idx] = lo_{$side}[idx] + (hi_{$side}[idx] - lo_{$side}[idx])*low/(low - high + 1e-30)
      end
    end
  end

  * sampling instant: a full-swing differential ramp of 8 mV/ps on each sampler's selected pair,
  * moved in time from 40 to 150 ps after the clock edge; an early ramp reads 1. Each run starts
  * from the common mode and reaches the ramp's start level within 10 ps, because an operating
  * point with the inputs 175 mV apart went through gmin stepping.
  if $state = 0
    let lo_a = edge + 40p
    let hi_a = edge + 150p
    let lo_b = lo_a
    let hi_b = hi_a
    set runs = $instant_runs
  else
    let lo_a = instant_lo_a
    let hi_a = instant_hi_a
    let lo_b = instant_lo_b
    let hi_b = instant_hi_b
    set runs = 2
  end
  set run = 0
  while $run < $runs
    if $state = 0
      let weight = 0.5
    else
      let weight = $run
    end
    foreach k $copies
      let idx = $k - 1
      let mid_a = lo_a[idx] + weight*(hi_a[idx] - lo_a[idx])
      let mid_b = lo_b[idx] + weight*(hi_b[idx] - lo_b[idx])
      let mid_i = mid_a*(1 - iq) + mid_b*iq
      let mid_q = mid_b*(1 - iq) + mid_a*iq
      let i0 = mid_i - 0.35/$slope
      let i1 = mid_i + 0.35/$slope
      let q0 = mid_q - 0.35/$slope
      let q1 = mid_q + 0.35/$slope
      let low = $cm - sign*0.175
      let high = $cm + sign*0.175
      alter @v.xs{$k}.vip[pwl] = [ 0 $cm 10p $&low $&i0 $&low $&i1 $&high 1n $&high ]
      alter @v.xs{$k}.vin[pwl] = [ 0 $cm 10p $&high $&i0 $&high $&i1 $&low 1n $&low ]
      alter @v.xs{$k}.vqp[pwl] = [ 0 $cm 10p $&low $&q0 $&low $&q1 $&high 1n $&high ]
      alter @v.xs{$k}.vqn[pwl] = [ 0 $cm 10p $&high $&q0 $&high $&q1 $&low 1n $&low ]
    end
    tran 5p $stop 0 7p
    foreach k $copies
      let idx = $k - 1
      let clock_edge = -1
      meas tran clock_edge when v(xs{$k}.clk)=$half rise=1
      let on_i = sign*(v(xs{$k}.i_p) - v(xs{$k}.i_n))
      let on_q = sign*(v(xs{$k}.q_p) - v(xs{$k}.q_n))
      let on_a = on_i*(1 - iq) + on_q*iq
      let on_b = on_q*(1 - iq) + on_i*iq
      foreach side a b
        let mid = lo_{$side}[idx] + weight*(hi_{$side}[idx] - lo_{$side}[idx])
        let cross = -1
        meas tran cross when on_{$side}=0 rise=1
        let tau = cross - clock_edge
        let decide = v(xs{$k}.decide_{$side}_p) - v(xs{$k}.decide_{$side}_n)
        let value = 1e3
        meas tran value find decide at=$read
        set line = "$&value"
        foreach at $reads
          let early = 1e3
          meas tran early find decide at=$at
          set line = "$line $&early"
        end
        let one = value gt 0
        echo "instant_s$state {$side}_$k $&mid $&tau $&one $line" >> sampler_trials.txt
        if $state = 0
          if one
            let lo_{$side}[idx] = mid
          else
            let hi_{$side}[idx] = mid
          end
        end
      end
    end
    destroy all
    let run = $run + 1
    set run = "$&run"
  end
  if $state = 0
    let instant_lo_a = lo_a
    let instant_hi_a = hi_a
    let instant_lo_b = lo_b
    let instant_hi_b = hi_b
  end
end

* back to state 0 for the aperture and the clock to output
alter @vswap_iq[dc] = 0
alter @vswap_pn[dc] = 0

* aperture: a 200 mV step from the offset less P, at P/V of 0.1 and 0.9, searched from 10 to
* 190 ps after the clock edge and from 30 ps before it to 150 ps after it
foreach share 0.1 0.9
  let lo_a = edge + 10p - ($share - 0.1)*50p
  let hi_a = edge + 190p - ($share - 0.1)*50p
  let lo_b = lo_a
  let hi_b = hi_a
  set run = 0
  while $run < $window_runs
    foreach k $copies
      let idx = $k - 1
      let mid_a = (lo_a[idx] + hi_a[idx])/2
      let mid_b = (lo_b[idx] + hi_b[idx])/2
      let base_a = off_a[idx] - $share*0.2
      let base_b = off_b[idx] - $share*0.2
      let ap0 = $cm + base_a/2
      let an0 = $cm - base_a/2
      let ap1 = $cm + (base_a + 0.2)/2
      let an1 = $cm - (base_a + 0.2)/2
      let bp0 = $cm + base_b/2
      let bn0 = $cm - base_b/2
      let bp1 = $cm + (base_b + 0.2)/2
      let bn1 = $cm - (base_b + 0.2)/2
      let a1 = mid_a + 2p
      let b1 = mid_b + 2p
      alter @v.xs{$k}.vip[pwl] = [ 0 $&ap0 $&mid_a $&ap0 $&a1 $&ap1 1n $&ap1 ]
      alter @v.xs{$k}.vin[pwl] = [ 0 $&an0 $&mid_a $&an0 $&a1 $&an1 1n $&an1 ]
      alter @v.xs{$k}.vqp[pwl] = [ 0 $&bp0 $&mid_b $&bp0 $&b1 $&bp1 1n $&bp1 ]
      alter @v.xs{$k}.vqn[pwl] = [ 0 $&bn0 $&mid_b $&bn0 $&b1 $&bn1 1n $&bn1 ]
    end
    tran 5p $stop 0 7p
    foreach k $copies
      let idx = $k - 1
      let clock_edge = -1
      meas tran clock_edge when v(xs{$k}.clk)=$half rise=1
      let in_a = v(xs{$k}.i_p) - v(xs{$k}.i_n)
      let in_b = v(xs{$k}.q_p) - v(xs{$k}.q_n)
      foreach side a b
        let mid = (lo_{$side}[idx] + hi_{$side}[idx])/2
        let level = off_{$side}[idx] - $share*0.2 + 0.1
        let decide = v(xs{$k}.decide_{$side}_p) - v(xs{$k}.decide_{$side}_n)
        let input = in_{$side} - level
        let value = 1e3
        meas tran value find decide at=$read
        set line = "$&value"
        foreach at $reads
          let early = 1e3
          meas tran early find decide at=$at
          set line = "$line $&early"
        end
        let cross = -1
        meas tran cross when input=0 rise=1
        let tau = cross - clock_edge
        let one = value gt 0
        echo "step$share {$side}_$k $&mid $&tau $&one $line" >> sampler_trials.txt
        if one
          let lo_{$side}[idx] = mid
        else
          let hi_{$side}[idx] = mid
        end
      end
    end
    destroy all
    let run = $run + 1
    set run = "$&run"
  end
end

* clock to output: one clock edge with A 2 mV below its offset, so its output falls from
* high, and B 2 mV above, so its output rises from low
foreach k $copies
  let idx = $k - 1
  let ap = $cm + (off_a[idx] - 0.002)/2
  let an = $cm - (off_a[idx] - 0.002)/2
  let bp = $cm + (off_b[idx] + 0.002)/2
  let bn = $cm - (off_b[idx] + 0.002)/2
  alter @v.xs{$k}.vip[pwl] = [ 0 $&ap 1n $&ap ]
  alter @v.xs{$k}.vin[pwl] = [ 0 $&an 1n $&an ]
  alter @v.xs{$k}.vqp[pwl] = [ 0 $&bp 1n $&bp ]
  alter @v.xs{$k}.vqn[pwl] = [ 0 $&bn 1n $&bn ]
end
tran 5p 1.05n 0 7p
foreach k $copies
  let clock_edge = -1
  meas tran clock_edge when v(xs{$k}.clk)=$half rise=1
  let fall_a = -1
  meas tran fall_a when v(xs{$k}.out_a)=$half fall=1
  let rise_b = -1
  meas tran rise_b when v(xs{$k}.out_b)=$half rise=1
  let fall_a = fall_a - clock_edge
  let rise_b = rise_b - clock_edge
  echo "output a_$k $&fall_a 0 0 0" >> sampler_trials.txt
  echo "output b_$k $&rise_b 0 0 0" >> sampler_trials.txt
end
destroy all
echo "sampler array done"
.endc
.end
