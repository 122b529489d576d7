Every node of one block over a short window, for the bias points of the noise runs

* models, cells, the block (jitter_circuit.inc) and the window tstep, tstop, tstart, tmax
.include jitter_setup.inc
.include jitter_circuit.inc

.control
set filetype=ascii
save all
tran $&tstep $&tstop $&tstart $&tmax
write jitter_bias_points.raw
echo "bias points written"
.endc
.end
