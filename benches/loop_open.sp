Open loop on transistors: a known detector charge into the filter, QVCO and divider

* corner, cells, band and preset
.include setup.spice
.include loop_open.params

* supplies and band code
vsupply vdd 0 {vdd}
vb3 band3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 band2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 band1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 band0 0 {vdd*(code - 2*floor(code/2))}

* Hold the pump node at the preset until release, against the hold switch's pull to vmid
vhold hold 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0)
vpreset preset 0 {vlock}
spreset pump preset hold 0 preset_clamp
.model preset_clamp sw vt={vdd/2} vh=0 ron=1 roff=1e12

* Reference through 100 ohm, and the detector's feedback from its own source with the divider's
* measured edge, placed at the offsets of loop_open_sources.spice, so the loop stays open
vref ref_source 0 pulse(0 {vdd} {ref_delay - 50p} 100p 100p 2.4n 5n)
rref ref_source ref 100
.include loop_open_sources.spice
rfb fb_source fb_drive 100

* reference path, detector, pump and filter
xrefbuf vdd 0 ref ref_buf refbuf
xdiv_logic vdd 0 ref_buf clk_logic div2_tspc
xpfd vdd 0 ref_buf fb_drive up upb dn dnb pfd
xbias vdd 0 vbn_cml vbp vbn vmid bias
xcp vdd 0 up upb dn dnb hold vbp vbn vmid pump cp
xlpf 0 pump vctrl lpf

* oscillator and divider, with the divider's output into a detector input of its own
xqvco vdd 0 vctrl band3 band2 band1 band0 osc_i_p osc_i_n osc_q_p osc_q_n qvco
xdiv2 vdd 0 vbn_cml osc_i_p osc_i_n div_p div_n div2_cml
xdiv16 vdd 0 div_p div_n fb div16_tspc
xdiv_count vdd 0 fb clk_count div2_tspc
xpfd_load vdd 0 fb fb load_up load_upb load_dn load_dnb pfd

* loads of the tanks and vctrl as in pll_loop
xdiv2_replica vdd 0 vbn_cml osc_q_p osc_q_n replica_p replica_n div2_cml
xreplica_load_p 0 replica_p 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xreplica_load_n 0 replica_n 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xorder_iq vdd 0 osc_i_p osc_i_n osc_q_p osc_q_n order_iq order_latch
xorder_qi vdd 0 osc_q_p osc_q_n osc_i_p osc_i_n order_qi order_latch
xvwin vdd 0 vbn vctrl vwin_low vwin_high vwin_cmp
xbuf_i vdd 0 vbn_cml osc_i_p osc_i_n i_p i_n cml_buf
xbuf_q vdd 0 vbn_cml osc_q_p osc_q_n q_p q_n cml_buf
xload_i_p i_p 0 cap_cmim w=6.3u l=6.3u m=1
xload_i_n i_n 0 cap_cmim w=6.3u l=6.3u m=1
xload_q_p q_p 0 cap_cmim w=6.3u l=6.3u m=1
xload_q_n q_n 0 cap_cmim w=6.3u l=6.3u m=1
xload_logic clk_logic 0 cap_cmim w=2.5u l=2.5u m=1
xload_count clk_count 0 cap_cmim w=2.5u l=2.5u m=1

.ic v(osc_i_p)={vdd/2 + 0.1} v(osc_i_n)={vdd/2 - 0.1} v(osc_q_p)={vdd/2} v(osc_q_n)={vdd/2}
.ic v(div_p)={vdd - 0.1}
.ic v(vctrl)={vlock} v(pump)={vlock} v(xlpf.zero)={vlock}
.option rshunt=1e12

.tran 1p {stop_time} 0 3p
.save v(ref_buf) v(fb_drive) v(fb) v(osc_i_p) v(osc_i_n) v(vctrl) v(xlpf.zero) i(vsupply)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let osc_i = v(osc_i_p) - v(osc_i_n)
wrdata loop_open.txt v(ref_buf) v(fb_drive) v(fb) osc_i v(vctrl) v(xlpf.zero) i(vsupply)
echo "open-loop run done"
.endc
.end
