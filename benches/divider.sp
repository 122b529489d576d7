Divider chain at 8 GHz and 6.4 GHz, and the headroom of div16_tspc

* set the supplies
* The chain runs from its own supply, so vdiv's current is the chain's power.
vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}
vsweep vsweep 0 {vdd}

* take the CML tail reference from the bias cell
xbias vdd 0 vbn_cml vbp vbn vmid bias

* drive from the tank at 8 GHz for 10 ns, then at 6.4 GHz
* The phase is a PWL of tank cycles, so the frequency steps with no phase jump. One chain
* serves both checks, because a second div16_tspc would cost a third of the bench's time.
vtphase tank_phase 0 pwl(0 0 10n 80 50n 336)

* swing 0.4 V around vdd/2 through 100 ohm
btp srctp 0 v = {vdd / 2} + 0.4 * sin(2 * pi * v(tank_phase))
btn srctn 0 v = {vdd / 2} - 0.4 * sin(2 * pi * v(tank_phase))
rtp srctp tank_p 100
rtn srctn tank_n 100

* divide down to fb
xdiv2 vdiv 0 vbn_cml tank_p tank_n mid_p mid_n div2_cml
xdiv16 vdiv 0 mid_p mid_n fb div16_tspc

* load fb with a PFD input inverter, about 10 fF, and the count divider
xpfdn pfd_in fb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xpfdp pfd_in fb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xcount vdd 0 fb clk_count div2_tspc

* step the input of a second div16_tspc through 3.6 to 5.6 GHz in 0.2 GHz steps
* The first step lasts 24 cycles and each later one 16, and 5.6 GHz is held for 20 cycles
* at the end, so that the last step is closed by a whole fb period.
vsphase sweep_phase 0 pwl(0 0 6.66667n 24 10.8772n 40 14.8772n 56 18.6867n 72 22.3231n 88
+ 25.8013n 104 29.1347n 120 32.3347n 136 35.4116n 152 38.3746n 168 41.2317n 184 44.8031n 204)

* swing it as the slow corner's CML output through a 625 ohm latch load
bsp srcsp 0 v = {vdd - 0.18} + 0.12 * sin(2 * pi * v(sweep_phase))
bsn srcsn 0 v = {vdd - 0.18} - 0.12 * sin(2 * pi * v(sweep_phase))
rsp srcsp sweep_p 625
rsn srcsn sweep_n 625

* divide the sweep with the same fb loads
xdiv16s vsweep 0 sweep_p sweep_n fbs div16_tspc
xpfdns pfds_in fbs 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xpfdps pfds_in fbs vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xcounts vdd 0 fbs clks_count div2_tspc

* Start the CML loop off balance, because a perfectly symmetric latch pair stays at its
* metastable point in simulation where noise would tip it in silicon. Only one node is set,
* since setting both outputs stops the first time step at the slow-cold crossing.
.ic v(mid_p)=1.1

* Shunt every node with 1 Tohm so the operating point converges at the slow-cold crossing,
* where the TSPC nodes that only leakage holds leave the matrix nearly singular.
.option rshunt=1e12

.tran 2.5p 44.8n

.control
* run and save the waveforms for the post script
run
set wr_singlescale
set wr_vecnames
wrdata divider.txt v(vdd) v(tank_p) v(tank_n) v(mid_p) v(mid_n) v(fb) v(xdiv16.q1) v(xdiv16.q4) v(xdiv16.rck) v(xdiv16.ra) i(vdiv) v(sweep_p) v(sweep_n) v(xdiv16s.q1) v(xdiv16s.q4) v(fbs)
echo "wrote divider.txt"
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
