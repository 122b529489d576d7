v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {1 um: input stage, 200 MHz needs no more} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=qb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=s1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 um: transparent while the clock is low} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=na}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=s1}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {0.5 um: input stage pull-down} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=qb}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=na}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {1 um: precharge} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=nb}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {1 um: evaluate} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=na}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=nb}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=s2}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {1 um: clock foot} 2040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=s2}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {1 um: output stage pull-up} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=qb}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {1 um: clocked pull-down} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 420 270 0 1 {name=l30 lab=qb}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=s3}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=vss}
T {1 um: output stage pull-down} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 820 270 0 1 {name=l34 lab=s3}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vss}
T {1 um n, 2 um p: drives 20 fF of clock load} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPO l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 1220 330 0 1 {name=l38 lab=out}
C {lab_pin.sym} 1220 270 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vdd}
T {1 um n, 2 um p: drives 20 fF of clock load} 1640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNO l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 1620 270 0 1 {name=l42 lab=out}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=vss}
T {1 fF, local node} 2030 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=CA model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l45 lab=na}
C {lab_pin.sym} 2000 330 0 0 {name=l46 lab=vss}
T {1 fF, local node} 30 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l47 lab=nb}
C {lab_pin.sym} 0 630 0 0 {name=l48 lab=vss}
T {2 fF, feedback wire to the input stage} 430 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=CQ model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 400 630 0 0 {name=l50 lab=vss}
T {3 fF, route to the clock load} 830 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=CO model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l51 lab=out}
C {lab_pin.sym} 800 630 0 0 {name=l52 lab=vss}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -210 0 0 {name=p4 lab=out}
