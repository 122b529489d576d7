Loop filter's resistors and capacitors, each alone, as the netlist gives them

* corner and the lock point
.include setup.spice
.include loop_filter.params

* Each device of lpf is copied from the netlist between its own node and ground: the
* resistors R1 and R3, and the capacitors on the zero (C1), pump (C2) and vctrl (C3) nodes.
.include loop_filter_devices.spice
vr1 r1 0 dc 0.1
vr3 r3 0 dc 0.1
vc1 c1 0 dc {vlock} ac 1
vc2 c2 0 dc {vlock} ac 1
vc3 c3 0 dc {vlock} ac 1

.control
set num_threads=1

* resistors from their dc current
op
let r1_ohm = -0.1 / i(vr1)
let r3_ohm = -0.1 / i(vr3)
print r1_ohm r3_ohm

* capacitors at 1 MHz
ac lin 1 1meg 1meg
let c1_f = -imag(i(vc1)) / (2 * pi * 1e6)
let c2_f = -imag(i(vc2)) / (2 * pi * 1e6)
let c3_f = -imag(i(vc3)) / (2 * pi * 1e6)
print c1_f c2_f c3_f
.endc
.end
