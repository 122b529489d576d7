Quadrature VCO and feedback divider at one band and control voltage

* corner, cells, band and control voltage
.include setup.spice
.include loop_oscillator.params

* supplies and band code
vdd vdd 0 {vdd}
vcontrol vctrl 0 {vctrl}
vb3 band3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 band2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 band1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 band0 0 {vdd*(code - 2*floor(code/2))}

* oscillator with the whole feedback path and its loads, as in pll_analog
xbias vdd 0 vbn_cml vbp vbn vmid bias
xqvco vdd 0 vctrl band3 band2 band1 band0 osc_i_p osc_i_n osc_q_p osc_q_n qvco
xdiv2 vdd 0 vbn_cml osc_i_p osc_i_n div_p div_n div2_cml
xdiv16 vdd 0 div_p div_n fb div16_tspc
xdiv_count vdd 0 fb clk_count div2_tspc
xdiv2_replica vdd 0 vbn_cml osc_q_p osc_q_n replica_p replica_n div2_cml
xreplica_load_p 0 replica_p 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xreplica_load_n 0 replica_n 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xorder_iq vdd 0 osc_i_p osc_i_n osc_q_p osc_q_n order_iq order_latch
xorder_qi vdd 0 osc_q_p osc_q_n osc_i_p osc_i_n order_qi order_latch
xbuf_i vdd 0 vbn_cml osc_i_p osc_i_n i_p i_n cml_buf
xbuf_q vdd 0 vbn_cml osc_q_p osc_q_n q_p q_n cml_buf
xcip i_p 0 cap_cmim w=6.3u l=6.3u m=1
xcin i_n 0 cap_cmim w=6.3u l=6.3u m=1
xcqp q_p 0 cap_cmim w=6.3u l=6.3u m=1
xcqn q_n 0 cap_cmim w=6.3u l=6.3u m=1

* the detector's feedback input and about 10 fF of logic on the count clock
xpfd_load vdd 0 fb fb pfd_up pfd_upb pfd_dn pfd_dnb pfd
xload_count clk_count 0 cap_cmim w=2.5u l=2.5u m=1

.ic v(osc_i_p)={vdd/2 + 0.1} v(osc_i_n)={vdd/2 - 0.1} v(osc_q_p)={vdd/2} v(osc_q_n)={vdd/2}
.ic v(div_p)={vdd - 0.1}
.option rshunt=1e12

.tran 1p 8n 0 3p
.save v(osc_i_p) v(osc_i_n) v(fb) v(i_p) v(i_n)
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
run
let osc_i = v(osc_i_p) - v(osc_i_n)
let out_i = v(i_p) - v(i_n)
let gate_level = $gate_mean
let osc_cm = (v(osc_i_p) + v(osc_i_n))/2
wrdata oscillator.txt osc_i v(fb) out_i gate_level osc_cm
echo "oscillator run done"
.endc
.end
