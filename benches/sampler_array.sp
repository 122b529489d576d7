Ten copies of the self-test samplers

* corner, mismatch and cells
.include setup.spice

* One copy is the sampler bench's circuit: I and Q through the CML buffers' 166 ohm rppd
* loads, the exchange network with both swaps low, two samplers on a CMOS clock driver and
* counter inputs on the outputs. Under a mismatch header every copy draws its own devices.
.subckt sampler_copy vdd
vswap swap_src 0 0
xrswap_iq swap_src swap_iq 0 rppd w=0.5u l=2u m=1 b=0
xrswap_pn swap_src swap_pn 0 rppd w=0.5u l=2u m=1 b=0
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
xs1 vdd sampler_copy
xs2 vdd sampler_copy
xs3 vdd sampler_copy
xs4 vdd sampler_copy
xs5 vdd sampler_copy
xs6 vdd sampler_copy
xs7 vdd sampler_copy
xs8 vdd sampler_copy
xs9 vdd sampler_copy
xs10 vdd sampler_copy

* Without a hint on the clock drivers every operating point went through gmin stepping, 179
* iterations against 50. The output latches start with A high and B low.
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
* 400 ps in. All copies share every edge in time, so the runs share their steps: offset and
* instant are searches on DC levels, and only the aperture steps move per copy. The post
* script interpolates the latch difference across each last bracket, read at 400 ps or, where
* that has already swung out of its linear range as at the fast corner, at 350 to 200 ps.
* Steps are held to 7 ps, because longer ones in the integration phase moved an offset by up
* to 2.7 mV.
set copies = ( 1 2 3 4 5 6 7 8 9 10 )
set offset_span = 0.064
set offset_runs = 4
set shift_span = 0.16
set shift_runs = 4
set window_runs = 3
set stop = 410p
set read = 400p
set slope = 8e9
set nominal_delay = 20p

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
let off_a = vector(10)
let off_b = vector(10)
let edge = vector(10)
let lo_value_a = vector(10)
let hi_value_a = vector(10)
let lo_value_b = vector(10)
let hi_value_b = vector(10)
let lo_read1_a = vector(10)
let hi_read1_a = vector(10)
let lo_read1_b = vector(10)
let hi_read1_b = vector(10)
let lo_read2_a = vector(10)
let hi_read2_a = vector(10)
let lo_read2_b = vector(10)
let hi_read2_b = vector(10)
let lo_read3_a = vector(10)
let hi_read3_a = vector(10)
let lo_read3_b = vector(10)
let hi_read3_b = vector(10)
let lo_read4_a = vector(10)
let hi_read4_a = vector(10)
let lo_read4_b = vector(10)
let hi_read4_b = vector(10)
echo "supply $supply" > sampler_trials.txt
echo "slope $slope" >> sampler_trials.txt
echo "sampler array: supply $supply V, inputs at $cm V"

* offset: a DC difference on each pair
let lo_a = lo_a*0 - $offset_span
let hi_a = hi_a*0 + $offset_span
let lo_b = lo_b*0 - $offset_span
let hi_b = hi_b*0 + $offset_span
set run = 0
while $run < $offset_runs
  foreach k $copies
    let idx = $k - 1
    let mid_a = (lo_a[idx] + hi_a[idx])/2
    let mid_b = (lo_b[idx] + hi_b[idx])/2
    let ip = $cm + mid_a/2
    let in = $cm - mid_a/2
    let qp = $cm + mid_b/2
    let qn = $cm - mid_b/2
    alter @v.xs{$k}.vip[pwl] = [ 0 $&ip 1n $&ip ]
    alter @v.xs{$k}.vin[pwl] = [ 0 $&in 1n $&in ]
    alter @v.xs{$k}.vqp[pwl] = [ 0 $&qp 1n $&qp ]
    alter @v.xs{$k}.vqn[pwl] = [ 0 $&qn 1n $&qn ]
  end
  tran 5p $stop 0 7p
  foreach k $copies
    let idx = $k - 1
    let mid_a = (lo_a[idx] + hi_a[idx])/2
    let mid_b = (lo_b[idx] + hi_b[idx])/2
    let decide_a = v(xs{$k}.decide_a_p) - v(xs{$k}.decide_a_n)
    let decide_b = v(xs{$k}.decide_b_p) - v(xs{$k}.decide_b_n)
    let dec_a = 1e3
    meas tran dec_a find decide_a at=$read
    let dec_b = 1e3
    meas tran dec_b find decide_b at=$read
    let early1_a = 1e3
    meas tran early1_a find decide_a at=350p
    let early1_b = 1e3
    meas tran early1_b find decide_b at=350p
    let early2_a = 1e3
    meas tran early2_a find decide_a at=300p
    let early2_b = 1e3
    meas tran early2_b find decide_b at=300p
    let early3_a = 1e3
    meas tran early3_a find decide_a at=250p
    let early3_b = 1e3
    meas tran early3_b find decide_b at=250p
    let early4_a = 1e3
    meas tran early4_a find decide_a at=200p
    let early4_b = 1e3
    meas tran early4_b find decide_b at=200p
    let clock_edge = -1
    meas tran clock_edge when v(xs{$k}.clk)=$half rise=1
    let edge[idx] = clock_edge
    let one_a = dec_a gt 0
    let one_b = dec_b gt 0
    echo "offset a_$k $&mid_a 0 $&one_a $&dec_a $&early1_a $&early2_a $&early3_a $&early4_a" >> sampler_trials.txt
    echo "offset b_$k $&mid_b 0 $&one_b $&dec_b $&early1_b $&early2_b $&early3_b $&early4_b" >> sampler_trials.txt
    if one_a
      let hi_a[idx] = mid_a
      let hi_value_a[idx] = dec_a
      let hi_read1_a[idx] = early1_a
      let hi_read2_a[idx] = early2_a
      let hi_read3_a[idx] = early3_a
      let hi_read4_a[idx] = early4_a
    else
      let lo_a[idx] = mid_a
      let lo_value_a[idx] = dec_a
      let lo_read1_a[idx] = early1_a
      let lo_read2_a[idx] = early2_a
      let lo_read3_a[idx] = early3_a
      let lo_read4_a[idx] = early4_a
    end
    if one_b
      let hi_b[idx] = mid_b
      let hi_value_b[idx] = dec_b
      let hi_read1_b[idx] = early1_b
      let hi_read2_b[idx] = early2_b
      let hi_read3_b[idx] = early3_b
      let hi_read4_b[idx] = early4_b
    else
      let lo_b[idx] = mid_b
      let lo_value_b[idx] = dec_b
      let lo_read1_b[idx] = early1_b
      let lo_read2_b[idx] = early2_b
      let lo_read3_b[idx] = early3_b
      let lo_read4_b[idx] = early4_b
    end
  end
  destroy all
  let run = $run + 1
  set run = "$&run"
end

* Interpolate the offsets across the last bracket, on the latest read where both ends are
* below 0.8 V and of opposite sign. A bracket end never run leaves a difference of zero there,
* which puts the offset on that end and fails in the post script.
foreach k $copies
  let idx = $k - 1
  foreach side a b
    foreach stage 1 2 3 4
      let swung = (abs(lo_value_{$side}[idx]) gt 0.8) or (abs(hi_value_{$side}[idx]) gt 0.8)
      let low = lo_read{$stage}_{$side}[idx]
      let high = hi_read{$stage}_{$side}[idx]
      let usable = (low lt 0) and (high gt 0) and (low ge -0.8) and (high le 0.8)
      let switch = swung and usable
      if switch
        let lo_value_{$side}[idx] = low
        let hi_value_{$side}[idx] = high
      end
    end
  end
end
let off_a = lo_a - lo_value_a*(hi_a - lo_a)/(hi_value_a - lo_value_a + 1e-30)
let off_b = lo_b - lo_value_b*(hi_b - lo_b)/(hi_value_b - lo_value_b + 1e-30)

* sampling instant: a full-swing differential ramp of 8 mV/ps centred on the same time in
* every copy, shifted by a DC level that is searched around each offset. The span covers
* instants from 0 to 40 ps after the clock edge.
let centre = edge[0] + $nominal_delay
let ramp_start = centre - 0.35/$slope
let ramp_stop = centre + 0.35/$slope
set ramp_start = "$&ramp_start"
set ramp_stop = "$&ramp_stop"
let lo_a = off_a - $shift_span
let hi_a = off_a + $shift_span
let lo_b = off_b - $shift_span
let hi_b = off_b + $shift_span
set run = 0
while $run < $shift_runs
  foreach k $copies
    let idx = $k - 1
    let mid_a = (lo_a[idx] + hi_a[idx])/2
    let mid_b = (lo_b[idx] + hi_b[idx])/2
    let ap0 = $cm + (mid_a - 0.35)/2
    let an0 = $cm - (mid_a - 0.35)/2
    let ap1 = $cm + (mid_a + 0.35)/2
    let an1 = $cm - (mid_a + 0.35)/2
    let bp0 = $cm + (mid_b - 0.35)/2
    let bn0 = $cm - (mid_b - 0.35)/2
    let bp1 = $cm + (mid_b + 0.35)/2
    let bn1 = $cm - (mid_b + 0.35)/2
    alter @v.xs{$k}.vip[pwl] = [ 0 $&ap0 $ramp_start $&ap0 $ramp_stop $&ap1 1n $&ap1 ]
    alter @v.xs{$k}.vin[pwl] = [ 0 $&an0 $ramp_start $&an0 $ramp_stop $&an1 1n $&an1 ]
    alter @v.xs{$k}.vqp[pwl] = [ 0 $&bp0 $ramp_start $&bp0 $ramp_stop $&bp1 1n $&bp1 ]
    alter @v.xs{$k}.vqn[pwl] = [ 0 $&bn0 $ramp_start $&bn0 $ramp_stop $&bn1 1n $&bn1 ]
  end
  tran 5p $stop 0 7p
  foreach k $copies
    let idx = $k - 1
    let mid_a = (lo_a[idx] + hi_a[idx])/2
    let mid_b = (lo_b[idx] + hi_b[idx])/2
    let decide_a = v(xs{$k}.decide_a_p) - v(xs{$k}.decide_a_n)
    let decide_b = v(xs{$k}.decide_b_p) - v(xs{$k}.decide_b_n)
    let dec_a = 1e3
    meas tran dec_a find decide_a at=$read
    let dec_b = 1e3
    meas tran dec_b find decide_b at=$read
    let early1_a = 1e3
    meas tran early1_a find decide_a at=350p
    let early1_b = 1e3
    meas tran early1_b find decide_b at=350p
    let early2_a = 1e3
    meas tran early2_a find decide_a at=300p
    let early2_b = 1e3
    meas tran early2_b find decide_b at=300p
    let early3_a = 1e3
    meas tran early3_a find decide_a at=250p
    let early3_b = 1e3
    meas tran early3_b find decide_b at=250p
    let early4_a = 1e3
    meas tran early4_a find decide_a at=200p
    let early4_b = 1e3
    meas tran early4_b find decide_b at=200p
    let clock_edge = -1
    meas tran clock_edge when v(xs{$k}.clk)=$half rise=1
    let one_a = dec_a gt 0
    let one_b = dec_b gt 0
    let lead = centre - clock_edge
    echo "ramp a_$k $&mid_a $&lead $&one_a $&dec_a $&early1_a $&early2_a $&early3_a $&early4_a" >> sampler_trials.txt
    echo "ramp b_$k $&mid_b $&lead $&one_b $&dec_b $&early1_b $&early2_b $&early3_b $&early4_b" >> sampler_trials.txt
    if one_a
      let hi_a[idx] = mid_a
    else
      let lo_a[idx] = mid_a
    end
    if one_b
      let hi_b[idx] = mid_b
    else
      let lo_b[idx] = mid_b
    end
  end
  destroy all
  let run = $run + 1
  set run = "$&run"
end

* aperture: a 200 mV step from the offset less P, at P/V of 0.1 and 0.9, searched from the
* clock edge to 110 ps after it and from 80 ps before it to 10 ps after it
foreach share 0.1 0.9
  let lo_a = edge - ($share - 0.1)*100p
  let hi_a = edge + 110p - ($share - 0.1)*125p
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
      let mid_a = (lo_a[idx] + hi_a[idx])/2
      let mid_b = (lo_b[idx] + hi_b[idx])/2
      let level_a = off_a[idx] - $share*0.2 + 0.1
      let level_b = off_b[idx] - $share*0.2 + 0.1
      let decide_a = v(xs{$k}.decide_a_p) - v(xs{$k}.decide_a_n)
      let decide_b = v(xs{$k}.decide_b_p) - v(xs{$k}.decide_b_n)
      let in_a = v(xs{$k}.i_p) - v(xs{$k}.i_n) - level_a
      let in_b = v(xs{$k}.q_p) - v(xs{$k}.q_n) - level_b
      let dec_a = 1e3
      meas tran dec_a find decide_a at=$read
      let dec_b = 1e3
      meas tran dec_b find decide_b at=$read
      let early1_a = 1e3
      meas tran early1_a find decide_a at=350p
      let early1_b = 1e3
      meas tran early1_b find decide_b at=350p
      let early2_a = 1e3
      meas tran early2_a find decide_a at=300p
      let early2_b = 1e3
      meas tran early2_b find decide_b at=300p
      let early3_a = 1e3
      meas tran early3_a find decide_a at=250p
      let early3_b = 1e3
      meas tran early3_b find decide_b at=250p
      let early4_a = 1e3
      meas tran early4_a find decide_a at=200p
      let early4_b = 1e3
      meas tran early4_b find decide_b at=200p
      let clock_edge = -1
      meas tran clock_edge when v(xs{$k}.clk)=$half rise=1
      let cross_a = -1
      meas tran cross_a when in_a=0 rise=1
      let cross_b = -1
      meas tran cross_b when in_b=0 rise=1
      let one_a = dec_a gt 0
      let one_b = dec_b gt 0
      let tau_a = cross_a - clock_edge
      let tau_b = cross_b - clock_edge
      echo "step$share a_$k $&mid_a $&tau_a $&one_a $&dec_a $&early1_a $&early2_a $&early3_a $&early4_a" >> sampler_trials.txt
      echo "step$share b_$k $&mid_b $&tau_b $&one_b $&dec_b $&early1_b $&early2_b $&early3_b $&early4_b" >> sampler_trials.txt
      if one_a
        let lo_a[idx] = mid_a
      else
        let hi_a[idx] = mid_a
      end
      if one_b
        let lo_b[idx] = mid_b
      else
        let hi_b[idx] = mid_b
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
