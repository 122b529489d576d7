Self-test ring and divider at ratios 11 and 12 and at every load setting

* feed the supplies
* The ring and the divider each have their own source, so that the ring's own power is known
* for the jitter estimate. The logic's model and the threshold devices run from vaux.
vring ring_vdd 0 {vdd}
vdiv div_vdd 0 {vdd}
vaux vaux 0 {vdd}

* ring into the divider
xring ring_vdd 0 en set1 set0 ring_out st_ring
xdiv div_vdd 0 en ring_out p2 p1 p0 st_clk st_div

* load st_clk with 30 fF for the two samplers' clock inputs, the logic's flops and the route
cload st_clk 0 30f

* model the logic on st_clk edges
* A counter k of st_clk edges sets the load setting to 0 up to k = 2, then to 1, 2 and 3 at
* k = 3, 4 and 5, holds P at 3 except at k = 5, where it is 4, and drops en at k = 7. So the
* divider steps between 11 and 12 as the dither makes it do, and the last whole period runs at
* setting 3. The flops' 1 ns and the bridges put each new value about 1.2 ns after the st_clk
* edge. en rises just after 1 ns.
vgo go 0 pwl(0 0 1n 0 1.1n {vdd})
aadc [st_clk go] [d_clk d_go] adc_half
a0 d0 d_clk NULL NULL b0 b0n count_flop
a1 d1 d_clk NULL NULL b1 NULL count_flop
a2 d2 d_clk NULL NULL b2 NULL count_flop
ad0 b0n d0 count_buf
ax1 [b1 b0] d1 count_xor
aa1 [b1 b0] c1 count_and
ax2 [b2 c1] d2 count_xor
afour [b2 ~b1 b0] p_hi count_and
alow p_hi p_lo count_inv
am2 [b2 b1] m2 count_and
am3 [b2 b0] m3 count_and
aset0 [c1 m2 m3] s0 count_or
alast [b2 b1 b0] last count_nand
aen [d_go last] d_en count_and
adac [p_hi p_lo p_lo b2 s0 d_en] [p2_src p1_src p0_src set1_src set0_src en_src] dac_rail

* drive the pins through the logic's output resistance
rp2 p2_src p2 1k
rp1 p1_src p1 1k
rp0 p0_src p0 1k
rset1 set1_src set1 1k
rset0 set0_src set0 1k
ren en_src en 1k
cp2 p2 0 5f
cp1 p1 0 5f
cp0 p0 0 5f
cset1 set1 0 5f
cset0 set0 0 5f
cen en 0 10f

* measure threshold voltages at about 0.1 uA a square, for the jitter estimate
* The devices have the ring's 0.22 um length. A resistor feeds each in place of a current
* source, with which the operating point needed source stepping at the slow corner.
rtn vaux vtn 2.2meg
xvtn vtn vtn 0 0 sg13_lv_nmos w=1u l=0.22u ng=1 m=1
rtp vtp 0 2.2meg
xvtp vtp vtp vaux vaux sg13_lv_pmos w=1u l=0.22u ng=1 m=1

.model adc_half adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=50p fall_delay=50p)
.model dac_rail dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model count_flop d_dff(clk_delay=1n set_delay=1n reset_delay=1n rise_delay=100p fall_delay=100p ic=0)
.model count_buf d_buffer(rise_delay=50p fall_delay=50p)
.model count_inv d_inverter(rise_delay=50p fall_delay=50p)
.model count_xor d_xor(rise_delay=50p fall_delay=50p)
.model count_and d_and(rise_delay=50p fall_delay=50p)
.model count_or d_or(rise_delay=50p fall_delay=50p)
.model count_nand d_nand(rise_delay=50p fall_delay=50p)

* Shunt every node with 1 Tohm, as the divider bench does, so that the operating point
* converges where the latches' keepers hold nodes by leakage alone.
.option rshunt=1e12

* start the divider's slaves from their outputs low
* With the clock low each slave is a bistable loop, and an operating point left to find its own
* state failed at ff, 1.2 V, 27 C with MIM at wcs. With en low at the operating point the
* divider's supply is off and these are only the first guesses.
.nodeset v(xdiv.state0_slave)={vdd} v(xdiv.state1_slave)={vdd} v(xdiv.state2_slave)={vdd}
.nodeset v(xdiv.early0_slave)={vdd} v(xdiv.modb0_slave)={vdd} v(xdiv.modb1_slave)={vdd} v(xdiv.modb2_slave)={vdd}

.control
* probe the ring period with 17 ps steps
* The main run then takes 50 steps a ring cycle at every corner, so its time is about the same
* at each. The measures are preset, so a failed one stops the run.
let probe_first_s = -1
let probe_second_s = -1
tran 5p 8n 0 17p
let half = v(vaux)[0] / 2
meas tran probe_first_s when v(ring_out)=$&half rise=2
meas tran probe_second_s when v(ring_out)=$&half rise=3
if probe_second_s <= probe_first_s
  echo "ring.sp: the ring does not run in the probe"
  quit 1
end

* run for the sequence, at most 84 periods of setting 0, and 7 ns after en falls
let step = (probe_second_s - probe_first_s) / 50
let stop = 11n + 84 * (probe_second_s - probe_first_s)
echo "main run to $&stop s in steps of $&step s"

* run the sequence and the stop
* The first row of ring.txt is the operating point with en low, which gives the idle current.
tran 5p $&stop 0 $&step
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(vaux) v(en) v(set1) v(set0) v(ring_out) v(st_clk) v(p2) v(p1) v(p0) i(vring) i(vdiv) v(vtn) v(vtp)
echo "wrote ring.txt"
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
