Capacitance of the control node (QVCO and window comparator) at the lock point

* corner, cells and the lock point
.include setup.spice
.include loop_cnode.params

* supplies, band code and an ac source on the control input
vdd vdd 0 {vdd}
vcontrol vctrl 0 dc {vlock} ac 1
vb3 band3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 band2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 band1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 band0 0 {vdd*(code - 2*floor(code/2))}
xqvco vdd 0 vctrl band3 band2 band1 band0 osc_i_p osc_i_n osc_q_p osc_q_n qvco

* the window comparator also loads the control node
xbias vdd 0 vbn_cml vbp vbn vmid bias
xvwin vdd 0 vbn vctrl vwin_low vwin_high vwin_cmp

* read the capacitance at 4 MHz, near the loop's bandwidth
.ac lin 1 4meg 4meg
.control
set num_threads=1
run
let capacitance = -imag(i(vcontrol)) / (2 * pi * 4e6)
print capacitance
.endc
.end
