Whole loop on transistors from a preset band and control voltage

* corner, cells and the run's timing
.include setup.spice
.include loop_transistor.params

* supplies and band code
vsupply vdd 0 {vdd}
vb3 band3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 band2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 band1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 band0 0 {vdd*(code - 2*floor(code/2))}

* Hold stays high until release, because the detector's flops can power up set and would
* pump for a whole feedback period. A single flush edge on the reference clears DN where the
* feedback's first edge left it high. A time past stop_time leaves that step out.
vhold hold 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0)

* Hold the pump node at the preset while hold is high. The hold switch ties it to vmid through
* about 15 kohm, which would pull vctrl off the preset before release.
vpreset preset 0 {vlock}
spreset xpll.pump preset hold 0 preset_clamp
.model preset_clamp sw vt={vdd/2} vh=0 ron=1 roff=1e12
vflush ref_flush 0 pulse(0 {vdd} {flush} 100p 100p 500p 1)

* 200 MHz reference with 100 ps edges through 100 ohm, first rising through vdd/2 at ref_delay
vref ref_source ref_flush pulse(0 {vdd} {ref_delay - 50p} 100p 100p 2.4n 5n)
rref ref_source ref 100

* the loop, with 60 fF on each buffer output and about 10 fF of logic on each clock
xpll vdd 0 ref i_p i_n q_p q_n band3 band2 band1 band0 hold clk_logic clk_count vctrl
+ order_iq order_qi vwin_low vwin_high pll_loop
xload_i_p i_p 0 cap_cmim w=6.3u l=6.3u m=1
xload_i_n i_n 0 cap_cmim w=6.3u l=6.3u m=1
xload_q_p q_p 0 cap_cmim w=6.3u l=6.3u m=1
xload_q_n q_n 0 cap_cmim w=6.3u l=6.3u m=1
xload_logic clk_logic 0 cap_cmim w=2.5u l=2.5u m=1
xload_count clk_count 0 cap_cmim w=2.5u l=2.5u m=1

.ic v(xpll.osc_i_p)={vdd/2 + 0.1} v(xpll.osc_i_n)={vdd/2 - 0.1} v(xpll.osc_q_p)={vdd/2} v(xpll.osc_q_n)={vdd/2}
.ic v(xpll.div_p)={vdd - 0.1}
.ic v(vctrl)={vlock} v(xpll.pump)={vlock} v(xpll.xlpf.zero)={vlock}
.option rshunt=1e12

.tran 1p {stop_time} 0 3p
.save v(xpll.ref_buf) v(xpll.fb) v(xpll.osc_i_p) v(xpll.osc_i_n) v(vctrl) v(xpll.xlpf.zero) i(vsupply) v(xpll.up) v(xpll.dn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let osc_i = v(xpll.osc_i_p) - v(xpll.osc_i_n)
wrdata loop_transistor.txt v(xpll.ref_buf) v(xpll.fb) osc_i v(vctrl) v(xpll.xlpf.zero) i(vsupply) v(xpll.up) v(xpll.dn)
echo "transistor run done"
.endc
.end
