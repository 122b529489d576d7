v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CML output buffer} -600 -1700 0 0 0.2 0.2 {}
C {iopin.sym} -600 -1600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1540 0 0 {name=p3 lab=vbn_cml}
C {ipin.sym} -600 -1510 0 0 {name=p4 lab=in_p}
C {ipin.sym} -600 -1480 0 0 {name=p5 lab=in_n}
C {opin.sym} -600 -1450 0 0 {name=p6 lab=out_p}
C {opin.sym} -600 -1420 0 0 {name=p7 lab=out_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTAIL l=0.5u w=4u ng=2 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbn_cml}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {15x the 200 uA reference for 3 mA} -60 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MINP l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=gate_p}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=out_n}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {min L, 12u leaves the tail 0.27 V at slow} 140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MINN l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=gate_n}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=out_p}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {matches MINP} 340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RLP w=4u l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=out_p}
T {166 ohm for 350 mV at 6.4 GHz, 4u for current density} 540 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RLN w=4u l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=out_n}
T {matches RLP} 740 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CCP model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 lab=gate_p}
C {lab_pin.sym} 1000 30 0 0 {name=l18 lab=in_p}
T {38 fF, 2.5x the 12u gate} 940 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CCN model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=gate_n}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=in_n}
T {matches CCP} 1140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RBP w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1400 30 0 0 {name=l22 lab=gate_p}
T {gates sit at vdd for tail headroom, 20k keeps the tank Q} 1340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=RBN w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 0 280 0 0 {name=l24 lab=gate_n}
T {matches RBP} -60 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 250 0 0 {name=CWOP model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 200 220 0 0 {name=l25 lab=out_p}
C {lab_pin.sym} 200 280 0 0 {name=l26 lab=vss}
T {output route} 140 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 250 0 0 {name=CWON model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 400 220 0 0 {name=l27 lab=out_n}
C {lab_pin.sym} 400 280 0 0 {name=l28 lab=vss}
T {matches CWOP} 340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 250 0 0 {name=CWBP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l29 lab=in_p}
C {lab_pin.sym} 600 280 0 0 {name=l30 lab=vss}
T {bottom plate of CCP and tank stub} 540 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 250 0 0 {name=CWBN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 220 0 0 {name=l31 lab=in_n}
C {lab_pin.sym} 800 280 0 0 {name=l32 lab=vss}
T {matches CWBP} 740 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 250 0 0 {name=CWT model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 220 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 1000 280 0 0 {name=l34 lab=vss}
T {tail node} 940 175 0 0 0.2 0.2 {}
