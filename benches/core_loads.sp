Input capacitance of the QVCO's loads in the bands bench, one tank node

* The dividers (div2_cml with its next stage's gate load) and the output
* buffer (cml_buf with its MIM loads) on one tank, biased by the bias cell,
* driven differentially at 6.4 GHz about a 0.6 V common mode.
* C of each node = Im(I) / (omega * 0.5 V). signoff/qvco_core.toml's bands
* bench, which holds the drawn core alone, loads each tank node with it.
vdd vdd 0 {vdd}
xbias vdd 0 vbn_cml vbp vbn vmid bias
vp osc_p 0 dc 0.6 ac 0.5
vn osc_n 0 dc 0.6 ac -0.5
xdiv2 vdd 0 vbn_cml osc_p osc_n div_p div_n div2_cml
xdiv_load_p 0 div_p 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xdiv_load_n 0 div_n 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xbuf vdd 0 vbn_cml osc_p osc_n out_p out_n cml_buf
xcp out_p 0 cap_cmim w=6.3u l=6.3u m=1
xcn out_n 0 cap_cmim w=6.3u l=6.3u m=1

.control
ac lin 1 6.4g 6.4g
let c_node_ff = -imag(i(vp)) / (2*3.14159265*6.4e9*0.5) * 1e15
let g_node_us = -real(i(vp)) / 0.5 * 1e6
print c_node_ff g_node_us
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
