Pump output under hold: vmid and the Thevenin resistance to it

* corner and cells
.include setup.spice

* supplies, hold high, detector outputs idle
vdd vdd 0 {vdd}
vhold hold 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* bias, pump and filter, with a test current into the pump node
xbias vdd 0 vbn_cml vbp vbn vmid bias
xcp vdd 0 up upb dn dnb hold vbp vbn vmid pump cp
xlpf 0 pump vctrl lpf
itest 0 pump 0

.control
set num_threads=1
op
let vmid_v = v(pump)
print vmid_v
tf v(pump) itest
let r_hold_ohm = transfer_function
print r_hold_ohm
.endc
.end
