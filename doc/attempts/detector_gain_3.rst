Detector and pump gain near lock, attempt 3: the pump's drivers rebuilt, and detector variants
==============================================================================================

One of the three recorded attempts behind the out_of_reach entries of detector_gain_max and
detector_gain_r1_max in signoff/qpll.toml (the design failures, "Detector and pump gain about
twice Icp near lock").

Attempt 3 measured the width at every node and the net pump charge, with fb from
20 ps early to 20 ps late and the pump's output held at mid-supply (hand-run decks).
The flop outputs carry the offset whole. The later pulse is then cut at each stage
before its node has settled. The flop's output falls with a long tail, because the
node between its stacked nMOS pulls the dynamic node down by 0.35 V when the clock
rises. Every stage after it ran at a fanout of 4 or more, with edges of about 80 ps
against pulses of 110 ps, and the pump's switch gates changed width by 3 ps for each
ps of offset. The pump's drivers were rebuilt. The p switch is 6 µm instead of 24,
and the pump's own replica shrank with it, so that the replica loop keeps the current.
The p switch is driven from up through one inverter and the n switch from dn through
two. With the detector unchanged, the gain fell to 292, 321 and 321 µA at typical,
slow and fast (spur bench), and the pump's rows still hold.

The detector variants tried in attempt 3 (hand-run, typical) met either the gain or
the reset row, never both. A clock device next to the output node with a keeper and
a chain at fanout 2 gave 168 µA with a 196 ps reset. Outputs gated by the reset
through NAND gates gave 150 µA with a 199 ps reset. A reset taken through an rppd
from each flop output, into a gate whose threshold moves against the gate delay,
held the reset within 103 to 149 ps at typical, slow, fast and both temperature
crossings, but gave 237 µA at typical and 297 µA at slow. Every variant whose UP
minus DN width followed the offset grew UP by only 12 ps for fb 20 ps late, under
the 16 ps of the pfd_gain_up row, because the reset gate's delay depends on both
edges when they arrive within one transition. The gain rows stay unmet after three
attempts, and the filter was re-centred for the gain that the detector has.
