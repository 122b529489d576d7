Self-test ring at the corner, for the self-test model

* corner and cells
.include setup.spice

* ring into the divider at P = 3, with the threshold devices of the jitter estimate
vring ring_vdd 0 {vdd}
vaux vaux 0 {vdd}
xring ring_vdd 0 vaux ring_out st_ring
xdiv vaux 0 ring_out 0 vaux vaux st_clk st_div
cload st_clk 0 30f
rtn vaux vtn 2.2meg
xvtn vtn vtn 0 0 sg13_lv_nmos w=1u l=0.26u ng=1 m=1
rtp vtp 0 2.2meg
xvtp vtp vtp vaux vaux sg13_lv_pmos w=1u l=0.26u ng=1 m=1

* The divider's slaves hold their state by leakage while the clock is low, as in the ring bench
.option rshunt=1e12
.nodeset v(xdiv.state0_slave)={vdd} v(xdiv.state1_slave)={vdd} v(xdiv.state2_slave)={vdd}
.nodeset v(xdiv.early0_slave)={vdd} v(xdiv.modb0_slave)={vdd} v(xdiv.modb1_slave)={vdd} v(xdiv.modb2_slave)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* probe the period, then 40 cycles at 50 steps a cycle. The ring starts from its
* operating point, which at slow takes over 5 ns to grow into an oscillation.
let probe_first_s = -1
let probe_second_s = -1
tran 5p 14n 0 17p
let half = v(vaux)[0] / 2
meas tran probe_first_s when v(ring_out)=$&half rise=3
meas tran probe_second_s when v(ring_out)=$&half rise=4
if probe_second_s <= probe_first_s
  echo "loop_ring: the ring does not run"
  quit 1
end
let step = (probe_second_s - probe_first_s) / 50
let stop = probe_second_s + 42 * (probe_second_s - probe_first_s)
tran 5p $&stop 0 $&step
wrdata loop_ring.txt v(vaux) v(ring_out) i(vring) v(vtn) v(vtp)
echo "ring run done"
.endc
.end
