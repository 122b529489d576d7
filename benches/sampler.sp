Self-test samplers through the exchange network

* supply, swap controls low through their routes
vdd vdd 0 {vdd}
vswap_iq swap_iq_src 0 0
vswap_pn swap_pn_src 0 0
xrswap_iq swap_iq_src swap_iq 0 rppd w=0.5u l=2u m=1 b=0
xrswap_pn swap_pn_src swap_pn 0 rppd w=0.5u l=2u m=1 b=0

* I and Q as the CML buffers give them, through their 166 ohm rppd loads; the control
* section sets each waveform
vip src_ip 0 pwl(0 {vdd - 0.18} 1n {vdd - 0.18})
vin src_in 0 pwl(0 {vdd - 0.18} 1n {vdd - 0.18})
vqp src_qp 0 pwl(0 {vdd - 0.18} 1n {vdd - 0.18})
vqn src_qn 0 pwl(0 {vdd - 0.18} 1n {vdd - 0.18})
xrip src_ip feed_ip 0 rppd w=4u l=2.3u m=1 b=0
xrin src_in feed_in 0 rppd w=4u l=2.3u m=1 b=0
xrqp src_qp feed_qp 0 rppd w=4u l=2.3u m=1 b=0
xrqn src_qn feed_qn 0 rppd w=4u l=2.3u m=1 b=0

* current probes for the input capacitance
vprobe_ip feed_ip i_p 0
vprobe_in feed_in i_n 0
vprobe_qp feed_qp q_p 0
vprobe_qn feed_qn q_n 0

* sample clock from a CMOS driver like the ring divider's last stage
vclk clk_src 0 pulse(0 {vdd} 20p 30p 30p 1n 2n)
xclk_p1 clk_b clk_src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xclk_n1 clk_b clk_src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xclk_p2 clk clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xclk_n2 clk clk_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=1

* exchange network and the two samplers
xdecode vdd 0 swap_iq swap_pn sel_b0 sel_b1 sel_b2 sel_b3 st_decode
xmux vdd 0 i_p i_n q_p q_n sel_b0 sel_b1 sel_b2 sel_b3 a_p a_n b_p b_n st_mux
xla vdd 0 clk a_p a_n decide_a_p decide_a_n st_latch
xlb vdd 0 clk b_p b_n decide_b_p decide_b_n st_latch
xha vdd 0 decide_a_p decide_a_n out_a st_hold
xhb vdd 0 decide_b_p decide_b_n out_b st_hold

* counter flop inputs on the outputs
xcount_a_p count_a out_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcount_a_n count_a out_a 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xcount_b_p count_b out_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcount_b_n count_b out_b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.control
set wr_singlescale
set noaskquit

* Every decision is one short transient from the operating point, read on the latch nodes
* 580 ps after the clock's source edge. Offset, instant and aperture are bisections on both
* samplers at once, A on I and B on Q (swap state 00), and the post script interpolates the
* latch difference across the last bracket. Read earlier, that difference can still change
* sign near the flip, which moved the offset by 0.3 mV.
set offset_span = 0.04
set offset_runs = 8
set window_runs = 8
set stop = 610p
set read = 600p
set slope = 8e9

op
let supply = v(vdd)
let cm = supply - 0.18
let half = supply/2
set supply = "$&supply"
set cm = "$&cm"
set half = "$&half"
destroy all
echo "supply $supply" > sampler.txt
echo "sampler: supply $supply V, inputs at $cm V"

* offset: a DC difference on each pair
set lo_a = -$offset_span
set hi_a = $offset_span
set lo_b = -$offset_span
set hi_b = $offset_span
set run = 0
while $run < $offset_runs
  let mid_a = ($lo_a + $hi_a)/2
  let mid_b = ($lo_b + $hi_b)/2
  let ip = $cm + mid_a/2
  let in = $cm - mid_a/2
  let qp = $cm + mid_b/2
  let qn = $cm - mid_b/2
  set ip = "$&ip"
  set in = "$&in"
  set qp = "$&qp"
  set qn = "$&qn"
  set mid_a = "$&mid_a"
  set mid_b = "$&mid_b"
  alter @vip[pwl] = [ 0 $ip 1n $ip ]
  alter @vin[pwl] = [ 0 $in 1n $in ]
  alter @vqp[pwl] = [ 0 $qp 1n $qp ]
  alter @vqn[pwl] = [ 0 $qn 1n $qn ]
  tran 5p $stop
  let decide_a = v(decide_a_p) - v(decide_a_n)
  let decide_b = v(decide_b_p) - v(decide_b_n)
  meas tran dec_a find decide_a at=$read
  meas tran dec_b find decide_b at=$read
  let one_a = dec_a gt 0
  let one_b = dec_b gt 0
  set one_a = "$&one_a"
  set one_b = "$&one_b"
  set value_a = "$&dec_a"
  set value_b = "$&dec_b"
  destroy all
  echo "offset a $mid_a 0 $one_a $value_a" >> sampler.txt
  echo "offset b $mid_b 0 $one_b $value_b" >> sampler.txt
  if $one_a = 1
    set hi_a = $mid_a
    set hi_value_a = $value_a
  else
    set lo_a = $mid_a
    set lo_value_a = $value_a
  end
  if $one_b = 1
    set hi_b = $mid_b
    set hi_value_b = $value_b
  else
    set lo_b = $mid_b
    set lo_value_b = $value_b
  end
  let run = $run + 1
  set run = "$&run"
end

* interpolate the offsets across the last bracket for the runs below
let off_a = $lo_a - $lo_value_a*($hi_a - $lo_a)/($hi_value_a - $lo_value_a)
let off_b = $lo_b - $lo_value_b*($hi_b - $lo_b)/($hi_value_b - $lo_value_b)
set off_a = "$&off_a"
set off_b = "$&off_b"
echo "sampler: offsets $off_a V (A) and $off_b V (B)"

* sampling instant: a full-swing differential ramp of 8 mV/ps whose middle is bisected;
* an early ramp reads 1. Each run measures the crossing at the mux pins against the clock.
set lo_a = 60p
set hi_a = 380p
set lo_b = 60p
set hi_b = 380p
set run = 0
while $run < $window_runs
  let mid_a = ($lo_a + $hi_a)/2
  let mid_b = ($lo_b + $hi_b)/2
  let a0 = mid_a - 0.35/$slope
  let a1 = mid_a + 0.35/$slope
  let b0 = mid_b - 0.35/$slope
  let b1 = mid_b + 0.35/$slope
  let low = $cm - 0.175
  let high = $cm + 0.175
  set a0 = "$&a0"
  set a1 = "$&a1"
  set b0 = "$&b0"
  set b1 = "$&b1"
  set low = "$&low"
  set high = "$&high"
  set mid_a = "$&mid_a"
  set mid_b = "$&mid_b"
  alter @vip[pwl] = [ 0 $low $a0 $low $a1 $high 1n $high ]
  alter @vin[pwl] = [ 0 $high $a0 $high $a1 $low 1n $low ]
  alter @vqp[pwl] = [ 0 $low $b0 $low $b1 $high 1n $high ]
  alter @vqn[pwl] = [ 0 $high $b0 $high $b1 $low 1n $low ]
  tran 5p $stop
  let decide_a = v(decide_a_p) - v(decide_a_n)
  let decide_b = v(decide_b_p) - v(decide_b_n)
  let in_a = v(i_p) - v(i_n)
  let in_b = v(q_p) - v(q_n)
  meas tran dec_a find decide_a at=$read
  meas tran dec_b find decide_b at=$read
  meas tran clock_edge when v(clk)=$half rise=1
  meas tran cross_a when in_a=0 rise=1
  meas tran cross_b when in_b=0 rise=1
  let one_a = dec_a gt 0
  let one_b = dec_b gt 0
  let tau_a = cross_a - clock_edge
  let tau_b = cross_b - clock_edge
  set one_a = "$&one_a"
  set one_b = "$&one_b"
  set value_a = "$&dec_a"
  set value_b = "$&dec_b"
  set tau_a = "$&tau_a"
  set tau_b = "$&tau_b"
  destroy all
  echo "instant a $mid_a $tau_a $one_a $value_a" >> sampler.txt
  echo "instant b $mid_b $tau_b $one_b $value_b" >> sampler.txt
  if $one_a = 1
    set lo_a = $mid_a
  else
    set hi_a = $mid_a
  end
  if $one_b = 1
    set lo_b = $mid_b
  else
    set hi_b = $mid_b
  end
  let run = $run + 1
  set run = "$&run"
end

* aperture: a 200 mV step from the offset less P, at P/V of 0.1 and 0.9
foreach share 0.1 0.9
  set lo_a = 40p
  set hi_a = 380p
  set lo_b = 40p
  set hi_b = 380p
  let base_a = $off_a - $share*0.2
  let base_b = $off_b - $share*0.2
  let ap0 = $cm + base_a/2
  let an0 = $cm - base_a/2
  let ap1 = $cm + (base_a + 0.2)/2
  let an1 = $cm - (base_a + 0.2)/2
  let bp0 = $cm + base_b/2
  let bn0 = $cm - base_b/2
  let bp1 = $cm + (base_b + 0.2)/2
  let bn1 = $cm - (base_b + 0.2)/2
  let level_a = base_a + 0.1
  let level_b = base_b + 0.1
  set ap0 = "$&ap0"
  set an0 = "$&an0"
  set ap1 = "$&ap1"
  set an1 = "$&an1"
  set bp0 = "$&bp0"
  set bn0 = "$&bn0"
  set bp1 = "$&bp1"
  set bn1 = "$&bn1"
  set level_a = "$&level_a"
  set level_b = "$&level_b"
  set run = 0
  while $run < $window_runs
    let mid_a = ($lo_a + $hi_a)/2
    let mid_b = ($lo_b + $hi_b)/2
    let a1 = mid_a + 2p
    let b1 = mid_b + 2p
    set a1 = "$&a1"
    set b1 = "$&b1"
    set mid_a = "$&mid_a"
    set mid_b = "$&mid_b"
    alter @vip[pwl] = [ 0 $ap0 $mid_a $ap0 $a1 $ap1 1n $ap1 ]
    alter @vin[pwl] = [ 0 $an0 $mid_a $an0 $a1 $an1 1n $an1 ]
    alter @vqp[pwl] = [ 0 $bp0 $mid_b $bp0 $b1 $bp1 1n $bp1 ]
    alter @vqn[pwl] = [ 0 $bn0 $mid_b $bn0 $b1 $bn1 1n $bn1 ]
    tran 5p $stop
    let decide_a = v(decide_a_p) - v(decide_a_n)
    let decide_b = v(decide_b_p) - v(decide_b_n)
    let in_a = v(i_p) - v(i_n)
    let in_b = v(q_p) - v(q_n)
    meas tran dec_a find decide_a at=$read
    meas tran dec_b find decide_b at=$read
    meas tran clock_edge when v(clk)=$half rise=1
    meas tran cross_a when in_a=$level_a rise=1
    meas tran cross_b when in_b=$level_b rise=1
    let one_a = dec_a gt 0
    let one_b = dec_b gt 0
    let tau_a = cross_a - clock_edge
    let tau_b = cross_b - clock_edge
    set one_a = "$&one_a"
    set one_b = "$&one_b"
    set value_a = "$&dec_a"
    set value_b = "$&dec_b"
    set tau_a = "$&tau_a"
    set tau_b = "$&tau_b"
    destroy all
    echo "step$share a $mid_a $tau_a $one_a $value_a" >> sampler.txt
    echo "step$share b $mid_b $tau_b $one_b $value_b" >> sampler.txt
    if $one_a = 1
      set lo_a = $mid_a
    else
      set hi_a = $mid_a
    end
    if $one_b = 1
      set lo_b = $mid_b
    else
      set hi_b = $mid_b
    end
    let run = $run + 1
    set run = "$&run"
  end
end

* clock to output: three clock edges, the input 2 mV beyond the offset and reversed
* before the second and third, so the output falls and then rises
let ap = $cm + ($off_a + 0.002)/2
let an = $cm - ($off_a + 0.002)/2
let bp = $cm + ($off_b + 0.002)/2
let bn = $cm - ($off_b + 0.002)/2
let apr = $cm + ($off_a - 0.002)/2
let anr = $cm - ($off_a - 0.002)/2
let bpr = $cm + ($off_b - 0.002)/2
let bnr = $cm - ($off_b - 0.002)/2
set ap = "$&ap"
set an = "$&an"
set bp = "$&bp"
set bn = "$&bn"
set apr = "$&apr"
set anr = "$&anr"
set bpr = "$&bpr"
set bnr = "$&bnr"
alter @vip[pwl] = [ 0 $ap 1.5n $ap 1.51n $apr 3.5n $apr 3.51n $ap ]
alter @vin[pwl] = [ 0 $an 1.5n $an 1.51n $anr 3.5n $anr 3.51n $an ]
alter @vqp[pwl] = [ 0 $bp 1.5n $bp 1.51n $bpr 3.5n $bpr 3.51n $bp ]
alter @vqn[pwl] = [ 0 $bn 1.5n $bn 1.51n $bnr 3.5n $bnr 3.51n $bn ]
tran 5p 5n 0 5p
meas tran edge_fall when v(clk)=$half rise=2
meas tran edge_rise when v(clk)=$half rise=3
meas tran fall_a when v(out_a)=$half fall=1 from=2n
meas tran fall_b when v(out_b)=$half fall=1 from=2n
meas tran rise_a when v(out_a)=$half rise=1 from=4n
meas tran rise_b when v(out_b)=$half rise=1 from=4n
let fall_a = fall_a - edge_fall
let fall_b = fall_b - edge_fall
let rise_a = rise_a - edge_rise
let rise_b = rise_b - edge_rise
echo "clock a $&fall_a $&rise_a 0 0" >> sampler.txt
echo "clock b $&fall_b $&rise_b 0 0" >> sampler.txt
destroy all

* input capacitance at 6.4 GHz with the samplers idle, on each input
alter @vip[pwl] = [ 0 $cm 1n $cm ]
alter @vin[pwl] = [ 0 $cm 1n $cm ]
alter @vqp[pwl] = [ 0 $cm 1n $cm ]
alter @vqn[pwl] = [ 0 $cm 1n $cm ]
foreach pin ip in qp qn
  alter v$pin acmag = 1
  ac lin 1 6.4e9 6.4e9
  let cin = imag(i(vprobe_$pin)/v(feed_$pin))/(2*pi*6.4e9)
  echo "capacitance $pin $&cin 0 0 0" >> sampler.txt
  destroy all
  alter v$pin acmag = 0
end

shell sh $ROOT/benches/cpu_time.sh
.endc
.end
