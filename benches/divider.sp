Divider chain at 6.4 GHz and 8 GHz

* set the supplies
* Each chain runs from its own supply, so vdiv's current is the 6.4 GHz chain's power.
vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}
vfast vfast 0 {vdd}

* copy the bias cell's CML tail reference
iref vdd vbn_cml 200u
xref vbn_cml vbn_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

* drive from the tank, 0.4 V around vdd/2 through 100 ohm
vtp srctp 0 sin({vdd/2} 0.4 6.4g 0 0 0)
vtn srctn 0 sin({vdd/2} 0.4 6.4g 0 0 180)
rtp srctp tank_p 100
rtn srctn tank_n 100

* divide 6.4 GHz down to fb
xdiv2 vdiv 0 vbn_cml tank_p tank_n mid_p mid_n div2_cml
xdiv16 vdiv 0 mid_p mid_n fb div16_tspc

* load fb with a PFD input inverter, about 10 fF, and the count divider
xpfdn pfd_in fb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xpfdp pfd_in fb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xcount vdd 0 fb clk_count div2_tspc

* drive at 8 GHz with the same swing and source impedance
vfp srcfp 0 sin({vdd/2} 0.4 8g 0 0 0)
vfn srcfn 0 sin({vdd/2} 0.4 8g 0 0 180)
rfp srcfp fast_p 100
rfn srcfn fast_n 100

* divide 8 GHz with div2_cml loaded by its converter
xdiv2f vfast 0 vbn_cml fast_p fast_n midf_p midf_n div2_cml
xdiv16f vfast 0 midf_p midf_n fbf div16_tspc
xpfdnf pfdf_in fbf 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xpfdpf pfdf_in fbf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xcountf vdd 0 fbf clkf_count div2_tspc

* drive div16_tspc alone at 4 GHz with the slow corner's CML swing through a 625 ohm latch load
vqp srcqp 0 sin({vdd-0.18} 0.12 4g 0 0 0)
vqn srcqn 0 sin({vdd-0.18} 0.12 4g 0 0 180)
rqp srcqp quad_p 625
rqn srcqn quad_n 625
xdiv16q vfast 0 quad_p quad_n fbq div16_tspc
xpfdnq pfdq_in fbq 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xpfdpq pfdq_in fbq vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xcountq vdd 0 fbq clkq_count div2_tspc

* Start both CML loops off balance, because a perfectly symmetric latch pair stays at its
* metastable point in simulation where noise would tip it in silicon. Only one node is set,
* since setting both outputs stops the first time step at the slow-cold crossing.
.ic v(mid_p)=1.1 v(midf_p)=1.1

* Shunt every node with 1 Tohm so the operating point converges at the slow-cold crossing,
* where the TSPC nodes that only leakage holds leave the matrix nearly singular.
.option rshunt=1e12

.tran 2.5p 26n

.control
* run and save the waveforms for the post script
run
set wr_singlescale
set wr_vecnames
wrdata divider.txt v(vdd) v(tank_p) v(tank_n) v(mid_p) v(mid_n) v(fb) v(xdiv16.q1) v(xdiv16.q4) v(xdiv16.rck) v(xdiv16.ra) i(vdiv) v(fast_p) v(fast_n) v(midf_p) v(midf_n) v(quad_p) v(quad_n) v(fbq)
echo "wrote divider.txt"
.endc

.end
