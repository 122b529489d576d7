Self-test divider at every ratio from a 1.75 GHz clock

* feed the supplies
vdiv div_vdd 0 {vdd}
vaux vaux 0 {vdd}

* enable the divider from the start, as the logic does for a run
ven en_src 0 {vdd}
ren en_src en 1k
cen en 0 5f

* clock the divider at 1.75 GHz, 25% over the 1.4 GHz that it must reach
* 60 ps edges through 200 ohm, 120 cycles, then the clock stays low.
vclk clk_src 0 pulse(0 {vdd} 1n 60p 60p 226p 571.4p 120)
rclk clk_src clk 200
xdiv div_vdd 0 en clk p2 p1 p0 st_clk st_div
cload st_clk 0 30f

* model the logic on st_clk edges
* A counter clocked by st_clk sets P to the number of st_clk edges so far, modulo 8, so the
* periods that follow the first eight edges run at P = 1 to 7 and then 0. The flops' 1 ns and
* the bridges put each new P about 1.2 ns after the st_clk edge, as the logic does.
aadc [st_clk] [d_clk] adc_half
a0 d0 d_clk NULL NULL b0 b0n count_flop
a1 d1 d_clk NULL NULL b1 NULL count_flop
a2 d2 d_clk NULL NULL b2 NULL count_flop
ad0 b0n d0 count_buf
ax1 [b1 b0] d1 count_xor
aa1 [b1 b0] c1 count_and
ax2 [b2 c1] d2 count_xor
adac [b2 b1 b0] [p2_src p1_src p0_src] dac_rail

* drive the pins through the logic's output resistance
rp2 p2_src p2 1k
rp1 p1_src p1 1k
rp0 p0_src p0 1k
cp2 p2 0 5f
cp1 p1 0 5f
cp0 p0 0 5f

.model adc_half adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=50p fall_delay=50p)
.model dac_rail dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model count_flop d_dff(clk_delay=1n set_delay=1n reset_delay=1n rise_delay=100p fall_delay=100p ic=0)
.model count_buf d_buffer(rise_delay=50p fall_delay=50p)
.model count_xor d_xor(rise_delay=50p fall_delay=50p)
.model count_and d_and(rise_delay=50p fall_delay=50p)

* Shunt every node with 1 Tohm, as the divider bench does, so that the operating point
* converges where the latches' keepers hold nodes by leakage alone.
.option rshunt=1e12

* start the divider's slaves from their outputs low
* With the clock low each slave is a bistable loop, and an operating point left to find its own
* state failed at ff, 1.2 V, 27 C with MIM at wcs.
.nodeset v(xdiv.state0_slave)={vdd} v(xdiv.state1_slave)={vdd} v(xdiv.state2_slave)={vdd}
.nodeset v(xdiv.early0_slave)={vdd} v(xdiv.modb0_slave)={vdd} v(xdiv.modb1_slave)={vdd} v(xdiv.modb2_slave)={vdd}

* run 28 steps a clock cycle
* The counts need each edge in its cycle, not the frequency to 0.5%.
.tran 5p 72n 0 20p

.control
run
set wr_singlescale
set wr_vecnames
wrdata ring_divider.txt v(vaux) v(clk) v(st_clk) v(p2) v(p1) v(p0)
echo "wrote ring_divider.txt"
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
