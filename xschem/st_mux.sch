v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Self-test exchange network: I/Q and p/n swaps by pMOS pass devices} -600 -1700 0 0 0.2 0.2 {}
C {iopin.sym} -600 -1600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1540 0 0 {name=p3 lab=i_p}
C {ipin.sym} -600 -1510 0 0 {name=p4 lab=i_n}
C {ipin.sym} -600 -1480 0 0 {name=p5 lab=q_p}
C {ipin.sym} -600 -1450 0 0 {name=p6 lab=q_n}
C {ipin.sym} -600 -1420 0 0 {name=p7 lab=sel_b0}
C {ipin.sym} -600 -1390 0 0 {name=p8 lab=sel_b1}
C {ipin.sym} -600 -1360 0 0 {name=p9 lab=sel_b2}
C {ipin.sym} -600 -1330 0 0 {name=p10 lab=sel_b3}
C {opin.sym} -600 -1300 0 0 {name=p11 lab=a_p}
C {opin.sym} -600 -1270 0 0 {name=p12 lab=a_n}
C {opin.sym} -600 -1240 0 0 {name=p13 lab=b_p}
C {opin.sym} -600 -1210 0 0 {name=p14 lab=b_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MS00_ap l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=sel_b0}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=i_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=a_p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {pMOS pass: an n device is off near 1 V. 4 um in four fingers, so the sampler side gets the shared inner drains; wider adds junction on the buffer node without cutting the window (50 ps at slow at 4 and 8 um)} -60 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MS00_an l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=sel_b0}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=i_n}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=a_n}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
T {matches the other pass devices} 140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MS00_bp l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=sel_b0}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=q_p}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=b_p}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
T {matches the other pass devices} 340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MS00_bn l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=sel_b0}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=q_n}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=b_n}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
T {matches the other pass devices} 540 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MS01_ap l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=sel_b1}
C {lab_pin.sym} 820 -30 0 1 {name=l18 lab=i_n}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=a_p}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
T {matches the other pass devices} 740 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MS01_an l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=sel_b1}
C {lab_pin.sym} 1020 -30 0 1 {name=l22 lab=i_p}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=a_n}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
T {matches the other pass devices} 940 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MS01_bp l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=sel_b1}
C {lab_pin.sym} 1220 -30 0 1 {name=l26 lab=q_n}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=b_p}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vdd}
T {matches the other pass devices} 1140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MS01_bn l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=sel_b1}
C {lab_pin.sym} 1420 -30 0 1 {name=l30 lab=q_p}
C {lab_pin.sym} 1420 30 0 1 {name=l31 lab=b_n}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=vdd}
T {matches the other pass devices} 1340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MS10_ap l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l33 lab=sel_b2}
C {lab_pin.sym} 20 220 0 1 {name=l34 lab=q_p}
C {lab_pin.sym} 20 280 0 1 {name=l35 lab=a_p}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=vdd}
T {matches the other pass devices} -60 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MS10_an l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=l37 lab=sel_b2}
C {lab_pin.sym} 220 220 0 1 {name=l38 lab=q_n}
C {lab_pin.sym} 220 280 0 1 {name=l39 lab=a_n}
C {lab_pin.sym} 220 250 0 1 {name=l40 lab=vdd}
T {matches the other pass devices} 140 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MS10_bp l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l41 lab=sel_b2}
C {lab_pin.sym} 420 220 0 1 {name=l42 lab=i_p}
C {lab_pin.sym} 420 280 0 1 {name=l43 lab=b_p}
C {lab_pin.sym} 420 250 0 1 {name=l44 lab=vdd}
T {matches the other pass devices} 340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MS10_bn l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l45 lab=sel_b2}
C {lab_pin.sym} 620 220 0 1 {name=l46 lab=i_n}
C {lab_pin.sym} 620 280 0 1 {name=l47 lab=b_n}
C {lab_pin.sym} 620 250 0 1 {name=l48 lab=vdd}
T {matches the other pass devices} 540 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MS11_ap l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l49 lab=sel_b3}
C {lab_pin.sym} 820 220 0 1 {name=l50 lab=q_n}
C {lab_pin.sym} 820 280 0 1 {name=l51 lab=a_p}
C {lab_pin.sym} 820 250 0 1 {name=l52 lab=vdd}
T {matches the other pass devices} 740 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MS11_an l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l53 lab=sel_b3}
C {lab_pin.sym} 1020 220 0 1 {name=l54 lab=q_p}
C {lab_pin.sym} 1020 280 0 1 {name=l55 lab=a_n}
C {lab_pin.sym} 1020 250 0 1 {name=l56 lab=vdd}
T {matches the other pass devices} 940 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MS11_bp l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l57 lab=sel_b3}
C {lab_pin.sym} 1220 220 0 1 {name=l58 lab=i_n}
C {lab_pin.sym} 1220 280 0 1 {name=l59 lab=b_p}
C {lab_pin.sym} 1220 250 0 1 {name=l60 lab=vdd}
T {matches the other pass devices} 1140 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 250 0 0 {name=MS11_bn l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=l61 lab=sel_b3}
C {lab_pin.sym} 1420 220 0 1 {name=l62 lab=i_p}
C {lab_pin.sym} 1420 280 0 1 {name=l63 lab=b_n}
C {lab_pin.sym} 1420 250 0 1 {name=l64 lab=vdd}
T {matches the other pass devices} 1340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=CWIP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l65 lab=i_p}
C {lab_pin.sym} 0 530 0 0 {name=l66 lab=vss}
T {route to both samplers} -60 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 500 0 0 {name=CWIN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l67 lab=i_n}
C {lab_pin.sym} 200 530 0 0 {name=l68 lab=vss}
T {matches CWIP} 140 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=CWQP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l69 lab=q_p}
C {lab_pin.sym} 400 530 0 0 {name=l70 lab=vss}
T {matches CWIP} 340 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=CWQN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l71 lab=q_n}
C {lab_pin.sym} 600 530 0 0 {name=l72 lab=vss}
T {matches CWIP} 540 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=CWAP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l73 lab=a_p}
C {lab_pin.sym} 800 530 0 0 {name=l74 lab=vss}
T {local node} 740 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 500 0 0 {name=CWAN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l75 lab=a_n}
C {lab_pin.sym} 1000 530 0 0 {name=l76 lab=vss}
T {matches CWAP} 940 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=CWBP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l77 lab=b_p}
C {lab_pin.sym} 1200 530 0 0 {name=l78 lab=vss}
T {matches CWAP} 1140 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 500 0 0 {name=CWBN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 470 0 0 {name=l79 lab=b_n}
C {lab_pin.sym} 1400 530 0 0 {name=l80 lab=vss}
T {matches CWAP} 1340 425 0 0 0.2 0.2 {}
