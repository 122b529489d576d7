Noise currents into held nodes at one bias point

* models, cells and the block, then the bias point (jitter_point.inc). Every node is held at
* its transient value, either through a 1 GH choke, so that it stays free at every noise
* frequency, or directly. The sensed nodes are held by ideal sources (vsense_a to vsense_d)
* whose currents drive sense_a to sense_d and their weighted sum sense_sum. sense_count is 1
* for one node, or 5 for four nodes and their sum.
.include jitter_setup.inc
.include jitter_circuit.inc
.include jitter_point.inc

.control
set wr_singlescale
set wr_vecnames

* Copy the settings to variables, because every analysis starts a new plot
set count = "$&sense_count"
set sweep = "dec $&points_per_decade $&fstart $&fstop"
op
print i(vsense_a)

* noise of each sensed current, then of the weighted sum
noise v(sense_a) vdd $sweep
setplot noise1
wrdata jitter_noise_sense_a.txt onoise_spectrum
if $count > 1
  noise v(sense_b) vdd $sweep
  setplot noise3
  wrdata jitter_noise_sense_b.txt onoise_spectrum
  noise v(sense_c) vdd $sweep
  setplot noise5
  wrdata jitter_noise_sense_c.txt onoise_spectrum
  noise v(sense_d) vdd $sweep
  setplot noise7
  wrdata jitter_noise_sense_d.txt onoise_spectrum
  noise v(sense_sum) vdd $sweep
  setplot noise9
  wrdata jitter_noise_sense_sum.txt onoise_spectrum
end
echo "noise runs written"
.endc
.end
