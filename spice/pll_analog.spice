* pll_loop: the 6.4 GHz quadrature PLL's loop, its outputs and its flags

.subckt pll_loop vdd vss ref i_p i_n q_p q_n band3 band2 band1 band0 hold clk_logic clk_count vctrl
+ order_iq order_qi vwin_low vwin_high

* reference path
xrefbuf vdd vss ref ref_buf refbuf
xdiv_logic vdd vss ref_buf clk_logic div2_tspc

* detector, pump and filter
xpfd vdd vss ref_buf fb up upb dn dnb pfd
xbias vdd vss vbn_cml vbp vbn vmid bias
xcp vdd vss up upb dn dnb hold vbp vbn vmid pump cp
xlpf vss pump vctrl lpf

* oscillator
xqvco vdd vss vctrl band3 band2 band1 band0 osc_i_p osc_i_n osc_q_p osc_q_n qvco

* feedback divider and count clock
xdiv2 vdd vss vbn_cml osc_i_p osc_i_n div_p div_n div2_cml
xdiv16 vdd vss div_p div_n fb div16_tspc
xdiv_count vdd vss fb clk_count div2_tspc

* Q tank's replica of the divider input, so both tanks carry the same load
xdiv2_replica vdd vss vbn_cml osc_q_p osc_q_n replica_p replica_n div2_cml

* Load the replica as div16_tspc's converter loads the divider, 14 fF of gate on each side
xreplica_load_p vss replica_p vss vss sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xreplica_load_n vss replica_n vss vss sg13_lv_nmos w=7u l=0.13u ng=7 m=1

* order latches, each clocked by one tank and sampling the other, so both tanks carry the same load
xorder_iq vdd vss osc_i_p osc_i_n osc_q_p osc_q_n order_iq order_latch
xorder_qi vdd vss osc_q_p osc_q_n osc_i_p osc_i_n order_qi order_latch

* control window flags
xvwin vdd vss vbn vctrl vwin_low vwin_high vwin_cmp

* output buffers
xbuf_i vdd vss vbn_cml osc_i_p osc_i_n i_p i_n cml_buf
xbuf_q vdd vss vbn_cml osc_q_p osc_q_n q_p q_n cml_buf

.ends pll_loop

* pll_analog: the loop and the self-test that samples its outputs
.subckt pll_analog vdd vss ref i_p i_n q_p q_n band3 band2 band1 band0 hold clk_logic clk_count vctrl
+ order_iq order_qi vwin_low vwin_high
+ st_en st_swap_iq st_swap_pn st_ratio2 st_ratio1 st_ratio0 st_ring_set1 st_ring_set0 st_clk st_i st_q
xloop vdd vss ref i_p i_n q_p q_n band3 band2 band1 band0 hold clk_logic clk_count vctrl
+ order_iq order_qi vwin_low vwin_high pll_loop
xselftest vdd vss i_p i_n q_p q_n st_en st_swap_iq st_swap_pn st_ratio2 st_ratio1 st_ratio0
+ st_ring_set1 st_ring_set0 st_clk st_i st_q selftest
.ends pll_analog
