Net charge per reference cycle of the detector and pump against the feedback's offset

* corner, cells and the lock point
.include setup.spice
.include loop_pump.params

* supplies, pump enabled
vdd vdd 0 {vdd}
vhold hold 0 0

* 200 MHz reference with 100 ps edges through 100 ohm and the refbuf
.param offset=0
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rref ref_source ref_in 100
xrefbuf vdd 0 ref_in ref_buf refbuf

* Feedback with the divider's measured edge through 100 ohm, because the detector's static
* offset follows the slope of its feedback input. It is placed so that it crosses vdd/2 at the
* detector offset from ref_buf, which lags the source by the measured buffer delay.
vfb fb_source 0 pulse(0 {vdd} {1.05n + buffer_delay - fb_edge/2 + offset} {fb_edge} {fb_edge} {2.5n - fb_edge} 5n)
rfb fb_source fb 100

* detector inputs carry their loop loads, the logic and count dividers
xdiv_logic vdd 0 ref_buf clk_logic div2_tspc
xdiv_count vdd 0 fb clk_count div2_tspc

* detector, bias, pump and filter, with the QVCO's control node as a MIM of equal value
xpfd vdd 0 ref_buf fb up upb dn dnb pfd
xbias vdd 0 vbn_cml vbp vbn vmid bias
xcp vdd 0 up upb dn dnb hold vbp vbn vmid pump_out cp
vpump pump_out pump 0
xlpf 0 pump vctrl lpf
xcontrol_node vctrl 0 cap_cmim w={node_side} l={node_side} m={node_units}

.ic v(pump)={vlock} v(xlpf.zero)={vlock} v(vctrl)={vlock}
.option rshunt=1e12

.save v(ref_buf) v(fb) i(vpump) v(vctrl)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Reference edges rise at 1 ns plus whole periods. The reader takes the second pair of edges alone,
* because the detector's flops can power up set, and the runs use a 10 ps step to fit the CPU budget.
foreach offset -1000p -100p -50p -20p -10p -5p 0 5p 10p 20p 50p 100p 1000p
  alterparam offset = $offset
  reset
  tran 2p 8n 0 10p
  let pump_current = i(vpump)
  wrdata pump_{$offset}.txt v(ref_buf) v(fb) pump_current v(vctrl)
  echo "pump offset $offset done"
  destroy all
end
.endc
.end
