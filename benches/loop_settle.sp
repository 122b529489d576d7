Settling run: transistor detector, pump and filter around a fitted oscillator and divider

* corner, cells, the lock point and the fitted models
.include setup.spice
.include loop_settle.params
.include loop_settle_models.spice

* supplies, pump enabled
vsupply vdd 0 {vdd}
vhold hold 0 0

* 200 MHz reference with 100 ps edges through 100 ohm, first rising through vdd/2 at ref_delay
vref ref_source 0 pulse(0 {vdd} {ref_delay - 50p} 100p 100p 2.4n 5n)
rref ref_source ref 100

* reference path, detector, bias, pump and filter, with the count divider on the feedback
xrefbuf vdd 0 ref ref_buf refbuf
xdiv_logic vdd 0 ref_buf clk_logic div2_tspc
xpfd vdd 0 ref_buf fb up upb dn dnb pfd
xbias vdd 0 vbn_cml vbp vbn vmid bias
xcp vdd 0 up upb dn dnb hold vbp vbn vmid pump cp
xlpf 0 pump vctrl lpf
xcontrol_node vctrl 0 cap_cmim w={node_side} l={node_side} m={node_units}
xfb_load vdd 0 fb clk_count div2_tspc
xload_logic clk_logic 0 cap_cmim w=2.5u l=2.5u m=1
xload_count clk_count 0 cap_cmim w=2.5u l=2.5u m=1

* Fitted oscillator and divider. Only the feedback is bridged back to a node, because a bridged
* 6.4 GHz output costs a third of the run. The model divider always gives 32 VCO cycles a period,
* so the count is left to the transistor runs.
aosc vctrl vco oscillator
adivide vco fb_digital divider
aanalog [fb_digital] [fb] analog

.ic v(vctrl)={vlock} v(pump)={vlock} v(xlpf.zero)={vlock}
.option rshunt=1e12

.tran 1p {stop_time} 0 20p
.save v(ref_buf) v(fb) v(vctrl)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata loop_settle.txt v(ref_buf) v(fb) v(vctrl)
echo "settling run done"
.endc
.end
