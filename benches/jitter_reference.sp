* Reference buffer, detector and pump in lock, for the jitter decks

* supplies
vdd vdd 0 dc {vdd} ac 1
vhold hold 0 0

* reference and feedback, 200 MHz in phase, 100 ps edges through 200 ohm
vref ref_source 0 pulse(0 {vdd} 0.3n 100p 100p 2.4n 5n)
rref ref_source ref 200
vfb fb_source 0 pulse(0 {vdd} 0.3n 100p 100p 2.4n 5n)
rfb fb_source fb_in 200

* Drive fb through a second buffer so that its edge is like the reference's. Its noise is the
* divider's, which is counted on its own.
xrefbuf vdd 0 ref ref_buf refbuf
xfbbuf vdd 0 fb_in fb refbuf
xdiv_logic vdd 0 ref_buf clk_logic div2_tspc
xfb_load vdd 0 fb clk_count div2_tspc
xclk_load_logic clk_logic 0 cap_cmim w=2.5u l=2.5u m=1
xclk_load_count clk_count 0 cap_cmim w=2.5u l=2.5u m=1

* detector and pump, output held at the lock point
xpfd vdd 0 ref_buf fb up upb dn dnb pfd
xbias vdd 0 vbn_cml vbp vbn vmid bias
xcp vdd 0 up upb dn dnb hold vbp vbn vmid pump cp
vpump pump 0 {vc}
