Detector and pump gain near lock, attempt 2: the chains after the flops
=======================================================================

One of the three recorded attempts behind the out_of_reach entries of detector_gain_max and
detector_gain_r1_max in signoff/qpll.toml (the design failures, "Detector and pump gain about
twice Icp near lock").

Attempt 2 traced the excess to the chains after the flops. The flops and the NOR pass
a 20 ps offset as 20.1 ps of width, but every stage after them, in the detector and
in the pump's drivers, stretches the longer pulse and shortens the shorter one,
because its nodes settle in about 40 ps against pulses of 100 to 150 ps. Upsized
chains brought the gain to 188, 173 and 203 µA at typical, slow and fast, but only with
an in-phase overlap of 157 ps at typical and 195 ps at slow, over the 150 ps that the
reset row allows. A NAND reset in place of the NOR halved the NOR's own 8 ps shift and
gave 185, 160 and 205 µA with a 180 ps reset at slow. Every candidate that met the
reset row had a gain of 280 µA or more. The detector and pump were left as they were.
Two ways remain for attempt 3: smaller pump switches, so that two low-fanout stages
drive them with fast edges, and a reset delay that is mostly the resistor's, so that
it spreads far less than the 1.9 times it does now from fast to slow.
