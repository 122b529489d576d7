Detector and pump gain near lock, attempt 1: the first cut
==========================================================

One of the three recorded attempts behind the out_of_reach entries of detector_gain_max and
detector_gain_r1_max in signoff/qpll.toml (the design failures, "Detector and pump gain about
twice Icp near lock").

Through the real detector the pump delivers 644, 896 and 485 µA of charge a second of
phase offset at typical, slow and fast, against 150 µA (spur bench with the QVCO
unloaded, later 624, 856 and 507 µA with its loop loads). The detector's UP minus DN
width grows 1.75 to 2.2 ps a ps of offset. Its NOR resets faster when one input is
already low, and its output inverters shorten the shorter pulse more than the
longer. The first cut is attempt 1. The row stays pending.
