v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Self-test exchange decoder: one-hot active-low select lines} -600 -1700 0 0 0.2 0.2 {}
C {iopin.sym} -600 -1600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1540 0 0 {name=p3 lab=swap_iq}
C {ipin.sym} -600 -1510 0 0 {name=p4 lab=swap_pn}
C {opin.sym} -600 -1480 0 0 {name=p5 lab=sel_b0}
C {opin.sym} -600 -1450 0 0 {name=p6 lab=sel_b1}
C {opin.sym} -600 -1420 0 0 {name=p7 lab=sel_b2}
C {opin.sym} -600 -1390 0 0 {name=p8 lab=sel_b3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPIQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=swap_iq}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=iq_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {static control, minimum size} -60 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNIQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=swap_iq}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=iq_b}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {static control, minimum size} 140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=swap_pn}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=pn_b}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
T {static control, minimum size} 340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=swap_pn}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=pn_b}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
T {static control, minimum size} 540 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPA00 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=iq_b}
C {lab_pin.sym} 820 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=sel_b0}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
T {NAND2 decoder, minimum size as the controls are static, sel_b0 low for swap_iq=0 swap_pn=0} 740 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPB00 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=pn_b}
C {lab_pin.sym} 1020 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=sel_b0}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
T {NAND2 decoder} 940 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNA00 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=iq_b}
C {lab_pin.sym} 1220 -30 0 1 {name=l26 lab=sel_b0}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=nand_00}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
T {NAND2 decoder} 1140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNB00 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=pn_b}
C {lab_pin.sym} 1420 -30 0 1 {name=l30 lab=nand_00}
C {lab_pin.sym} 1420 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=vss}
T {NAND2 decoder} 1340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPA01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l33 lab=iq_b}
C {lab_pin.sym} 20 220 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l35 lab=sel_b1}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=vdd}
T {NAND2 decoder, minimum size as the controls are static, sel_b1 low for swap_iq=0 swap_pn=1} -60 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MPB01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=l37 lab=swap_pn}
C {lab_pin.sym} 220 220 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 220 280 0 1 {name=l39 lab=sel_b1}
C {lab_pin.sym} 220 250 0 1 {name=l40 lab=vdd}
T {NAND2 decoder} 140 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MNA01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l41 lab=iq_b}
C {lab_pin.sym} 420 220 0 1 {name=l42 lab=sel_b1}
C {lab_pin.sym} 420 280 0 1 {name=l43 lab=nand_01}
C {lab_pin.sym} 420 250 0 1 {name=l44 lab=vss}
T {NAND2 decoder} 340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNB01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l45 lab=swap_pn}
C {lab_pin.sym} 620 220 0 1 {name=l46 lab=nand_01}
C {lab_pin.sym} 620 280 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l48 lab=vss}
T {NAND2 decoder} 540 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MPA10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l49 lab=swap_iq}
C {lab_pin.sym} 820 220 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 820 280 0 1 {name=l51 lab=sel_b2}
C {lab_pin.sym} 820 250 0 1 {name=l52 lab=vdd}
T {NAND2 decoder, minimum size as the controls are static, sel_b2 low for swap_iq=1 swap_pn=0} 740 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MPB10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l53 lab=pn_b}
C {lab_pin.sym} 1020 220 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1020 280 0 1 {name=l55 lab=sel_b2}
C {lab_pin.sym} 1020 250 0 1 {name=l56 lab=vdd}
T {NAND2 decoder} 940 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MNA10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l57 lab=swap_iq}
C {lab_pin.sym} 1220 220 0 1 {name=l58 lab=sel_b2}
C {lab_pin.sym} 1220 280 0 1 {name=l59 lab=nand_10}
C {lab_pin.sym} 1220 250 0 1 {name=l60 lab=vss}
T {NAND2 decoder} 1140 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MNB10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=l61 lab=pn_b}
C {lab_pin.sym} 1420 220 0 1 {name=l62 lab=nand_10}
C {lab_pin.sym} 1420 280 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1420 250 0 1 {name=l64 lab=vss}
T {NAND2 decoder} 1340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPA11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l65 lab=swap_iq}
C {lab_pin.sym} 20 470 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 20 530 0 1 {name=l67 lab=sel_b3}
C {lab_pin.sym} 20 500 0 1 {name=l68 lab=vdd}
T {NAND2 decoder, minimum size as the controls are static, sel_b3 low for swap_iq=1 swap_pn=1} -60 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MPB11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l69 lab=swap_pn}
C {lab_pin.sym} 220 470 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 220 530 0 1 {name=l71 lab=sel_b3}
C {lab_pin.sym} 220 500 0 1 {name=l72 lab=vdd}
T {NAND2 decoder} 140 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MNA11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l73 lab=swap_iq}
C {lab_pin.sym} 420 470 0 1 {name=l74 lab=sel_b3}
C {lab_pin.sym} 420 530 0 1 {name=l75 lab=nand_11}
C {lab_pin.sym} 420 500 0 1 {name=l76 lab=vss}
T {NAND2 decoder} 340 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MNB11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l77 lab=swap_pn}
C {lab_pin.sym} 620 470 0 1 {name=l78 lab=nand_11}
C {lab_pin.sym} 620 530 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l80 lab=vss}
T {NAND2 decoder} 540 425 0 0 0.2 0.2 {}
