* QVCO with its loop loads, for the jitter decks

* supplies, band code and control voltage
vdd vdd 0 dc {vdd} ac 1
vctrl vctrl 0 {vc}
vb3 band3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 band2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 band1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 band0 0 {vdd*(code - 2*floor(code/2))}

* CML tail bias from the bias cell
xbias vdd 0 vbn_cml vbp vbn vmid bias

* oscillator with the divider, its replica and the buffers
xqvco vdd 0 vctrl band3 band2 band1 band0 osc_i_p osc_i_n osc_q_p osc_q_n qvco
xdiv2 vdd 0 vbn_cml osc_i_p osc_i_n div_p div_n div2_cml
xdiv2_replica vdd 0 vbn_cml osc_q_p osc_q_n replica_p replica_n div2_cml
xdiv_load_p 0 div_p 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xdiv_load_n 0 div_n 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xreplica_load_p 0 replica_p 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xreplica_load_n 0 replica_n 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xbuf_i vdd 0 vbn_cml osc_i_p osc_i_n i_p i_n cml_buf
xbuf_q vdd 0 vbn_cml osc_q_p osc_q_n q_p q_n cml_buf
xcip i_p 0 cap_cmim w=6.3u l=6.3u m=1
xcin i_n 0 cap_cmim w=6.3u l=6.3u m=1
xcqp q_p 0 cap_cmim w=6.3u l=6.3u m=1
xcqn q_n 0 cap_cmim w=6.3u l=6.3u m=1
xorder_iq vdd 0 osc_i_p osc_i_n osc_q_p osc_q_n order_iq order_latch
xorder_qi vdd 0 osc_q_p osc_q_n osc_i_p osc_i_n order_qi order_latch

* start kick, Q a quarter cycle after I
istart_i osc_i_n osc_i_p pulse(0 2m 0 5p 5p 10p 1)
istart_q osc_q_n osc_q_p pulse(0 2m 40p 5p 5p 10p 1)
.ic v(osc_i_p)={vdd/2 + 0.1} v(osc_i_n)={vdd/2 - 0.1} v(div_p)={vdd - 0.1}
.option rshunt=1e12
