Self-test ring at the corner, for the self-test model

* corner and cells
.include setup.spice

* ring into the divider at P = 3, with the threshold devices of the jitter estimate
vring ring_vdd 0 {vdd}
vaux vaux 0 {vdd}
xring ring_vdd 0 en set1 set0 ring_out st_ring
xdiv vaux 0 en ring_out 0 vaux vaux st_clk st_div
cload st_clk 0 30f
rtn vaux vtn 2.2meg
xvtn vtn vtn 0 0 sg13_lv_nmos w=1u l=0.22u ng=1 m=1
rtp vtp 0 2.2meg
xvtp vtp vtp vaux vaux sg13_lv_pmos w=1u l=0.22u ng=1 m=1

* start the ring at 0.1 ns, from its switched-off supply
ven en_src 0 pwl(0 0 0.1n 0 0.2n {vdd})
ren en_src en 1k
cen en 0 10f

* step the load setting every 4 ring cycles from the 6th
* A counter of ring edges that starts at 2 sets setting 0 up to the 6th edge, then 1, 2 and 3
* at the 6th, 10th and 14th, and stops there, so setting 3 holds to the end.
aadc [ring_out] [d_ring] adc_half
a0 d0 d_ring NULL NULL b0 NULL count_flop
a1 d1 d_ring NULL NULL b1 NULL count_flop_set
a2 d2 d_ring NULL NULL b2 NULL count_flop
a3 d3 d_ring NULL NULL b3 NULL count_flop
a4 d4 d_ring NULL NULL b4 NULL count_flop
acounting b4 counting count_inv
ax0 [b0 counting] d0 count_xor
aa0 [b0 counting] c0 count_and
ax1 [b1 c0] d1 count_xor
aa1 [b1 c0] c1 count_and
ax2 [b2 c1] d2 count_xor
aa2 [b2 c1] c2 count_and
ax3 [b3 c2] d3 count_xor
aa3 [b3 c2] c3 count_and
ax4 [b4 c3] d4 count_xor
aa12 [b3 b2] t1 count_and
aor1 [b4 t1] s1 count_or
aa8 [b3 ~b2] t0 count_and
aor0 [b4 t0] s0 count_or
adac [s1 s0] [set1_src set0_src] dac_rail
rset1 set1_src set1 1k
rset0 set0_src set0 1k
cset1 set1 0 5f
cset0 set0 0 5f

.model adc_half adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=20p fall_delay=20p)
.model dac_rail dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model count_flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=20p fall_delay=20p ic=0)
.model count_flop_set d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=20p fall_delay=20p ic=1)
.model count_inv d_inverter(rise_delay=10p fall_delay=10p)
.model count_or d_or(rise_delay=10p fall_delay=10p)
.model count_xor d_xor(rise_delay=10p fall_delay=10p)
.model count_and d_and(rise_delay=10p fall_delay=10p)

* shunt every node and start the divider's slaves as the ring bench does
* With en low at the operating point the divider's supply is off and these are only first guesses.
.option rshunt=1e12
.nodeset v(xdiv.state0_slave)={vdd} v(xdiv.state1_slave)={vdd} v(xdiv.state2_slave)={vdd}
.nodeset v(xdiv.early0_slave)={vdd} v(xdiv.modb0_slave)={vdd} v(xdiv.modb1_slave)={vdd} v(xdiv.modb2_slave)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* probe the period from the second and third edges in 30 ps steps, then run about 18 cycles at
* 50 steps a cycle
let probe_first_s = -1
let probe_second_s = -1
tran 5p 7n 0 30p
let half = v(vaux)[0] / 2
meas tran probe_first_s when v(ring_out)=$&half rise=2
meas tran probe_second_s when v(ring_out)=$&half rise=3
if probe_second_s <= probe_first_s
  echo "loop_ring: the ring does not run"
  quit 1
end
let step = (probe_second_s - probe_first_s) / 50
let stop = probe_second_s + 16 * (probe_second_s - probe_first_s)
tran 5p $&stop 0 $&step
wrdata loop_ring.txt v(vaux) v(en) v(set1) v(set0) v(ring_out) i(vring) v(vtn) v(vtp)
echo "ring run done"
.endc
.end
