Varactor gates against a small step of the control voltage, at the lock point

* corner, cells, band and lock point, and the varactor gates that loop.py found in the core's netlist
.include setup.spice
.include loop_varactor.params

* supplies, band code and an ac source on the control input. The gates' response is read against
* vctrl itself, so the filter's source impedance, which sets vctrl, does not enter it; the tanks'
* loads sit behind the 600 fF coupling capacitors, whose reactance below 300 MHz is over 880 ohm
* against the gates' 20 kohm, and are left out
vdd vdd 0 {vdd}
vcontrol vctrl 0 dc {vlock} ac 1
vb3 band3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 band2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 band1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 band0 0 {vdd*(code - 2*floor(code/2))}
xqvco vdd 0 vctrl band3 band2 band1 band0 osc_i_p osc_i_n osc_q_p osc_q_n qvco

* From 10 kHz, where the gates hold their bias, to 3 GHz, where they follow their share of vctrl;
* the control block, which writes the gates' mean response, is written by loop.py with their names
.ac dec 20 10k 3g
.include loop_varactor_control.spice
.end
