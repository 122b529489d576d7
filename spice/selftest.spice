* selftest: samplers on the PLL's outputs, clocked by a divided ring

.subckt selftest vdd vss i_p i_n q_p q_n st_en st_swap_iq st_swap_pn st_ratio2 st_ratio1 st_ratio0
+ st_ring_set1 st_ring_set0 st_clk st_i st_q

* The ring and its divider are powered only while st_en is high. The ring's period grows by
* about 3.5% for each step of st_ring_set, and the divider takes 8 + st_ratio cycles a sample.
xring vdd vss st_en st_ring_set1 st_ring_set0 ring st_ring
xdivider vdd vss st_en ring st_ratio2 st_ratio1 st_ratio0 st_clk st_div

* Samplers A and B read the buffer outputs through the exchange switches, which load each
* of i_p, i_n, q_p and q_n alike in every state
xdecode vdd vss st_swap_iq st_swap_pn sel_b0 sel_b1 sel_b2 sel_b3 st_decode
xmux vdd vss i_p i_n q_p q_n sel_b0 sel_b1 sel_b2 sel_b3 a_p a_n b_p b_n st_mux
xsense_a vdd vss st_clk a_p a_n decide_a_p decide_a_n st_latch
xsense_b vdd vss st_clk b_p b_n decide_b_p decide_b_n st_latch
xhold_a vdd vss decide_a_p decide_a_n st_i st_hold
xhold_b vdd vss decide_b_p decide_b_n st_q st_hold

.ends selftest
