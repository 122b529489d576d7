Feedback divider at one input frequency

* corner, cells, the input frequency and the run length
.include setup.spice
.include loop_divider.params

* supplies and the tail bias
vdd vdd 0 {vdd}
xbias vdd 0 vbn_cml vbp vbn vmid bias

* tank-like drive, 0.4 V around vdd/2 through 100 ohm
vtp source_p 0 sin({vdd/2} 0.4 {fin} 0 0 0)
vtn source_n 0 sin({vdd/2} 0.4 {fin} 0 0 180)
rtp source_p tank_p 100
rtn source_n tank_n 100

* divider with its loop loads
xdiv2 vdd 0 vbn_cml tank_p tank_n div_p div_n div2_cml
xdiv16 vdd 0 div_p div_n fb div16_tspc
xdiv_count vdd 0 fb clk_count div2_tspc
xpfd_load vdd 0 fb fb pfd_up pfd_upb pfd_dn pfd_dnb pfd
xload_count clk_count 0 cap_cmim w=2.5u l=2.5u m=1

.ic v(div_p)={vdd - 0.1}
.option rshunt=1e12

.tran 1p {stop_time} 0 {1/(50*fin)}
.save v(tank_p) v(tank_n) v(fb)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let tank = v(tank_p) - v(tank_n)
wrdata divider.txt tank v(fb)
echo "divider run done"
.endc
.end
