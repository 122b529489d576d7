Quadrature VCO with its loop loads at one band over the matched window

* corner, cells and the band under test
.include setup.spice
.include loop_tune.params

* supplies, control at 0.35 V (vsel=0) to vdd - 0.35 V (vsel=1)
.param vsel=0
vdd vdd 0 {vdd}
vctrl vctrl 0 {0.35 + vsel*(vdd - 0.7)}
vb3 band3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 band2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 band1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 band0 0 {vdd*(code - 2*floor(code/2))}

* CML tails from the bias cell, with the pump idle
xbias vdd 0 vbn_cml vbp vbn vmid bias

* oscillator, divider input and its replica, buffers with 60 fF on each output
xqvco vdd 0 vctrl band3 band2 band1 band0 osc_i_p osc_i_n osc_q_p osc_q_n qvco
xdiv2 vdd 0 vbn_cml osc_i_p osc_i_n div_p div_n div2_cml
xdiv2_replica vdd 0 vbn_cml osc_q_p osc_q_n replica_p replica_n div2_cml
xbuf_i vdd 0 vbn_cml osc_i_p osc_i_n i_p i_n cml_buf
xbuf_q vdd 0 vbn_cml osc_q_p osc_q_n q_p q_n cml_buf
xcip i_p 0 cap_cmim w=6.3u l=6.3u m=1
xcin i_n 0 cap_cmim w=6.3u l=6.3u m=1
xcqp q_p 0 cap_cmim w=6.3u l=6.3u m=1
xcqn q_n 0 cap_cmim w=6.3u l=6.3u m=1

* order latches, each clocked by one tank and sampling the other, as in pll_analog
xorder_iq vdd 0 osc_i_p osc_i_n osc_q_p osc_q_n order_iq order_latch
xorder_qi vdd 0 osc_q_p osc_q_n osc_i_p osc_i_n order_qi order_latch

* div16_tspc's converter as 14 fF of gate on each divider output
xdiv_load_p 0 div_p 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xdiv_load_n 0 div_n 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xreplica_load_p 0 replica_p 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xreplica_load_n 0 replica_n 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1

* Start both tanks near their running swing with Q a quarter cycle behind I, which lets the
* frequency be read from 1 ns on. It can still read high against a run of 8 ns (by 21 MHz at slow
* with an earlier core), nearly the same at every point, so the loop script moves the curves onto
* one such run.
.ic v(osc_i_p)={vdd/2 + 0.3} v(osc_i_n)={vdd/2 - 0.3} v(osc_q_p)={vdd/2} v(osc_q_n)={vdd/2}
.ic v(div_p)={vdd - 0.1}
.option rshunt=1e12

.csparam max_step={1/(50*highest_hz)}
.csparam points={points}
.csparam supply={vdd}
.save v(osc_i_p) v(osc_i_n) v(vctrl)
.include loop_gates.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The varactor gates' bias at the operating point, which their mean returns to once settled
op
let bias_level = $gate_bias
print bias_level
destroy all

* Sweep the points of the window that bit k of points asks for (vsel = k/4), with at least 50
* steps a cycle at the band's highest frequency. Each run starts again from the initial
* conditions. The control source is altered in place rather than reset, because a reset reads
* the netlist again and solves the operating point from scratch, which costs an eighth of the run,
* and the waveforms agree with those after a reset to within a nanovolt.
foreach point 0 1 2 3 4
  let wanted = floor(points / 2^$point) - 2*floor(points / 2^($point + 1))
  if wanted = 1
    let level = $point/4
    set vsel = "$&level"
    let volts = 0.35 + level*(supply - 0.7)
    alter vctrl dc = volts
    tran 1p 1.7n 0.9n $&max_step
    let osc_i = v(osc_i_p) - v(osc_i_n)
    let vctrl_level = v(vctrl)
    let gate_level = $gate_mean
    wrdata tune_{$vsel}.txt osc_i vctrl_level gate_level
    echo "tune point $vsel done"
    destroy all
  end
end
.endc
.end
