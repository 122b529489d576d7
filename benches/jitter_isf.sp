QVCO impulse sensitivity from small differential charge kicks on the I tank

* models, cells, the QVCO with its loads (jitter_circuit.inc) and the parameters qkick,
* tkick, tspace, tedge, tstep and tstop
.include jitter_setup.inc
.include jitter_circuit.inc

* Each kick moves qkick between osc_i_n and osc_i_p in a 2.1 ps trapezoid, in turn one way and
* the other, so that the average sensitivity does not read as a change of frequency. The top is
* given a width of tedge/10 because a width of 0 makes the pulse stay on. The spacing is a whole
* number of cycles plus a fraction, so the kicks walk through the cycle.
ikick_up osc_i_n osc_i_p pulse(0 {qkick/(1.1*tedge)} {tkick} {tedge} {tedge} {0.1*tedge} {2*tspace})
ikick_down osc_i_p osc_i_n pulse(0 {qkick/(1.1*tedge)} {tkick + tspace} {tedge} {tedge} {0.1*tedge} {2*tspace})

.control
set wr_singlescale
set wr_vecnames
save osc_i_p osc_i_n osc_q_p osc_q_n
tran $&tstep $&tstop 0 $&tstep
let osc_i = v(osc_i_p) - v(osc_i_n)
let osc_q = v(osc_q_p) - v(osc_q_n)
wrdata jitter_isf.txt osc_i osc_q
echo "isf run written"
.endc
.end
