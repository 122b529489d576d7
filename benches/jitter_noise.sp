Noise currents into held nodes at a series of bias points

* models, cells and the block, then the held nodes at the first bias point (jitter_point.inc).
* Every node is held at its transient value by its own source vheld_k, either through a 1 GH
* choke, so that it stays free at every noise frequency, or directly. hsense_j turns the current
* of each sensed node into the voltage sense_j, and esum_j add them, weighted, into sense_sum.
.include jitter_setup.inc
.include jitter_circuit.inc
.include jitter_point.inc

.control
set wr_singlescale
set wr_vecnames

* Copy the sweep to a variable, because every analysis starts a new plot
set sweep = "dec $&points_per_decade $&fstart $&fstop"

* Each bias point in turn (jitter_runs.inc): alter the held values and the weights, run the
* operating point, print the first sensed current and write the noise of each sensed current
* and of the sum. The spectrum is the plot before the one that a noise analysis leaves current.
.include jitter_runs.inc
echo "noise runs written"
.endc
.end
