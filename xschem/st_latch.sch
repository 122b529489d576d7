v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Self-test sampler: StrongARM sense stage} -600 -1700 0 0 0.2 0.2 {}
C {iopin.sym} -600 -1600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1540 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -1510 0 0 {name=p4 lab=inp}
C {ipin.sym} -600 -1480 0 0 {name=p5 lab=inn}
C {opin.sym} -600 -1450 0 0 {name=p6 lab=out_p}
C {opin.sym} -600 -1420 0 0 {name=p7 lab=out_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTAIL l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {8 um: a strong tail ends the pair's integration early, which sets the window} -60 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MINP l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=fall_p}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {n input for the 1 V common mode, minimum length for speed; the same pair serves every exchange state, so its offset cancels and it is kept small for the pass devices' load} 140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MINN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=fall_n}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {matches MINP} 340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=out_p}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=out_n}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=fall_p}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
T {cross-coupled n pair, min L for regeneration; small, as its offset cancels with the exchanges and 4 um slowed the decision} 540 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=out_n}
C {lab_pin.sym} 820 -30 0 1 {name=l18 lab=out_p}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=fall_n}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
T {matches MRN} 740 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=out_p}
C {lab_pin.sym} 1020 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=out_n}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
T {cross-coupled p pair, pulls the winning side to vdd} 940 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=out_n}
C {lab_pin.sym} 1220 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=out_p}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vdd}
T {matches MPN} 1140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MRST l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 1420 -30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=vdd}
T {holds the tail at vdd while clk is low, so every decision starts alike whatever the clock rate; no current flows, the drains being at vdd too} 1340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MRSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l33 lab=ck}
C {lab_pin.sym} 20 220 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l35 lab=out_n}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=vdd}
T {reset while clk is low, small for clock load} -60 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MRSP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=l37 lab=ck}
C {lab_pin.sym} 220 220 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 220 280 0 1 {name=l39 lab=out_p}
C {lab_pin.sym} 220 250 0 1 {name=l40 lab=vdd}
T {matches MRSN} 140 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MRFP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l41 lab=ck}
C {lab_pin.sym} 420 220 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 420 280 0 1 {name=l43 lab=fall_p}
C {lab_pin.sym} 420 250 0 1 {name=l44 lab=vdd}
T {resets the pair's drain, so no decision is remembered} 340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MRFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l45 lab=ck}
C {lab_pin.sym} 620 220 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 620 280 0 1 {name=l47 lab=fall_n}
C {lab_pin.sym} 620 250 0 1 {name=l48 lab=vdd}
T {matches MRFP} 540 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=CWINP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l49 lab=inp}
C {lab_pin.sym} 0 530 0 0 {name=l50 lab=vss}
T {tap from the mux} -60 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 500 0 0 {name=CWINN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l51 lab=inn}
C {lab_pin.sym} 200 530 0 0 {name=l52 lab=vss}
T {matches CWINP} 140 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=CWCK model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l53 lab=ck}
C {lab_pin.sym} 400 530 0 0 {name=l54 lab=vss}
T {local clock route to the tail and resets} 340 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=CWLN model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l55 lab=out_n}
C {lab_pin.sym} 600 530 0 0 {name=l56 lab=vss}
T {decision node and its short route to the hold latch} 540 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=CWLP model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l57 lab=out_p}
C {lab_pin.sym} 800 530 0 0 {name=l58 lab=vss}
T {matches CWLN} 740 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 500 0 0 {name=CWFP model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l59 lab=fall_p}
C {lab_pin.sym} 1000 530 0 0 {name=l60 lab=vss}
T {local node} 940 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=CWFN model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l61 lab=fall_n}
C {lab_pin.sym} 1200 530 0 0 {name=l62 lab=vss}
T {matches CWFP} 1140 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MCK1P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l63 lab=clk}
C {lab_pin.sym} 820 220 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 820 280 0 1 {name=l65 lab=ck_b}
C {lab_pin.sym} 820 250 0 1 {name=l66 lab=vdd}
T {local clock buffer: a sharp edge at the tail narrows the window, and the buffer's own delay is shared by every state} 740 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MCK1N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l67 lab=clk}
C {lab_pin.sym} 1020 220 0 1 {name=l68 lab=ck_b}
C {lab_pin.sym} 1020 280 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1020 250 0 1 {name=l70 lab=vss}
T {first inverter} 940 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MCK2P l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l71 lab=ck_b}
C {lab_pin.sym} 1220 220 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1220 280 0 1 {name=l73 lab=ck}
C {lab_pin.sym} 1220 250 0 1 {name=l74 lab=vdd}
T {drives the tail and the five resets, fan-out of three} 1140 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MCK2N l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=l75 lab=ck_b}
C {lab_pin.sym} 1420 220 0 1 {name=l76 lab=ck}
C {lab_pin.sym} 1420 280 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1420 250 0 1 {name=l78 lab=vss}
T {second inverter} 1340 175 0 0 0.2 0.2 {}
