Quadrature VCO phase and duty from a wrong-sense start

* supplies and control
vdd vdd 0 {vdd}
vctrl vctrl 0 {vdd/2}

* band code 7
vb3 band3 0 0
vb2 band2 0 {vdd}
vb1 band1 0 {vdd}
vb0 band0 0 {vdd}

* CML tail reference
iref vdd vbn_cml 200u
xref vbn_cml vbn_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

* oscillator with its loop loads
.include ../spice/qvco.spice
xqvco vdd 0 vctrl band3 band2 band1 band0 osc_i_p osc_i_n osc_q_p osc_q_n qvco
xdiv2 vdd 0 vbn_cml osc_i_p osc_i_n div_p div_n div2_cml
xdiv2_replica vdd 0 vbn_cml osc_q_p osc_q_n replica_p replica_n div2_cml

* divider's next stage, as the 14 fF gate load of div16_tspc's converter, on both dividers
xdiv_load_p 0 div_p 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xdiv_load_n 0 div_n 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xreplica_load_p 0 replica_p 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xreplica_load_n 0 replica_n 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1

* output buffers, 60 fF on each output
xbuf_i vdd 0 vbn_cml osc_i_p osc_i_n i_p i_n cml_buf
xbuf_q vdd 0 vbn_cml osc_q_p osc_q_n q_p q_n cml_buf
xcip i_p 0 cap_cmim w=6.3u l=6.3u m=1
xcin i_n 0 cap_cmim w=6.3u l=6.3u m=1
xcqp q_p 0 cap_cmim w=6.3u l=6.3u m=1
xcqn q_n 0 cap_cmim w=6.3u l=6.3u m=1

* wrong-sense kick: Q tank first, I tank a quarter cycle later
ikq osc_q_n osc_q_p pulse(0 2m 0 5p 5p 10p 1)
iki osc_i_n osc_i_p pulse(0 2m 40p 5p 5p 10p 1)

.control
set wr_singlescale
set wr_vecnames
tran 3p 12n 6n 3p
let i_diff = v(i_p) - v(i_n)
let q_diff = v(q_p) - v(q_n)
let osc_i = v(osc_i_p) - v(osc_i_n)
let osc_q = v(osc_q_p) - v(osc_q_n)
wrdata iq.txt i_diff q_diff osc_i osc_q
.endc
.end
