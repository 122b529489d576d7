v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CML-to-CMOS converter, TSPC divide-by-16 and two-step retimer} -600 -1700 0 0 0.2 0.2 {}
C {iopin.sym} -600 -1600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1540 0 0 {name=p3 lab=in_p}
C {ipin.sym} -600 -1510 0 0 {name=p4 lab=in_n}
C {opin.sym} -600 -1480 0 0 {name=p5 lab=fb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MAP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=pa_d}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pa_tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {min L, 4u keeps the load on div2_cml near 14 fF} -60 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MAN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=in_n}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=pa_o}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=pa_tail}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {matches MAP} 140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPAD l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=pa_d}
C {lab_pin.sym} 420 30 0 1 {name=l10 lab=pa_d}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
T {sets the mirror level, which also biases MPG} 340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPAO l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=pa_d}
C {lab_pin.sym} 620 30 0 1 {name=l14 lab=pa_o}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
T {matches MPAD} 540 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RAT w=1u l=1.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=pa_tail}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=vss}
T {355 ohm tail, 0.55 mA at slow from the input common mode} 740 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MCAP l=0.13u w=3.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l19 lab=in_p}
C {lab_pin.sym} 1020 -30 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l22 lab=vss}
T {matches the Miller load that the mirror puts on in_n} 940 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CCO model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l23 lab=cx}
C {lab_pin.sym} 1200 30 0 0 {name=l24 lab=pa_o}
T {73 fF, keeps 90% of the mirror swing} 1140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RFB w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l25 lab=cx}
C {lab_pin.sym} 1400 30 0 0 {name=l26 lab=cz}
T {20k sets MNG to carry the current of MPG} 1340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNG l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l27 lab=cx}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=cz}
C {lab_pin.sym} 20 280 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l30 lab=vss}
T {self-biased through RFB to sink what MPG sources} -60 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MPG l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=l31 lab=pa_o}
C {lab_pin.sym} 220 280 0 1 {name=l32 lab=cz}
C {lab_pin.sym} 220 220 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 220 250 0 1 {name=l34 lab=vdd}
T {gate on pa_o, half of MPAO, so G draws a mirrored current at every corner} 140 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MNH l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l35 lab=cy}
C {lab_pin.sym} 420 220 0 1 {name=l36 lab=cw}
C {lab_pin.sym} 420 280 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l38 lab=vss}
T {self-biased at its own trip point, squares the edges} 340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MPH l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l39 lab=cy}
C {lab_pin.sym} 620 280 0 1 {name=l40 lab=cw}
C {lab_pin.sym} 620 220 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 620 250 0 1 {name=l42 lab=vdd}
T {pMOS 2x for equal edges} 540 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MNCK l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l43 lab=cv}
C {lab_pin.sym} 820 220 0 1 {name=l44 lab=ck}
C {lab_pin.sym} 820 280 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 820 250 0 1 {name=l46 lab=vss}
T {drives stage 1 and the retimer clock} 740 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MPCK l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l47 lab=cv}
C {lab_pin.sym} 1020 280 0 1 {name=l48 lab=ck}
C {lab_pin.sym} 1020 220 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1020 250 0 1 {name=l50 lab=vdd}
T {pMOS 2x for equal edges} 940 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MNRC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l51 lab=ck}
C {lab_pin.sym} 1220 220 0 1 {name=l52 lab=rck1}
C {lab_pin.sym} 1220 280 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1220 250 0 1 {name=l54 lab=vss}
T {two min inverters of delay place the sampling edge} 1140 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 250 0 0 {name=MPRC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=l55 lab=ck}
C {lab_pin.sym} 1420 280 0 1 {name=l56 lab=rck1}
C {lab_pin.sym} 1420 220 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1420 250 0 1 {name=l58 lab=vdd}
T {pMOS 2x for equal edges} 1340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNRC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l59 lab=rck1}
C {lab_pin.sym} 20 470 0 1 {name=l60 lab=rck}
C {lab_pin.sym} 20 530 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l62 lab=vss}
T {drives one TSPC clock} -60 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MPRC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l63 lab=rck1}
C {lab_pin.sym} 220 530 0 1 {name=l64 lab=rck}
C {lab_pin.sym} 220 470 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 220 500 0 1 {name=l66 lab=vdd}
T {pMOS 2x for equal edges} 140 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MPD1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l67 lab=qb1}
C {lab_pin.sym} 420 530 0 1 {name=l68 lab=D1_n1}
C {lab_pin.sym} 420 470 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 420 500 0 1 {name=l70 lab=vdd}
T {min L, 2x nMOS for the series pair} 340 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPD1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l71 lab=ck}
C {lab_pin.sym} 620 530 0 1 {name=l72 lab=D1_x}
C {lab_pin.sym} 620 470 0 1 {name=l73 lab=D1_n1}
C {lab_pin.sym} 620 500 0 1 {name=l74 lab=vdd}
T {clocked pMOS of the series pair, as PA} 540 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MND1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l75 lab=qb1}
C {lab_pin.sym} 820 470 0 1 {name=l76 lab=D1_x}
C {lab_pin.sym} 820 530 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l78 lab=vss}
T {min L, 1u holds the input latch} 740 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MPD1C l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 500 0 0 {name=l79 lab=ck}
C {lab_pin.sym} 1020 530 0 1 {name=l80 lab=D1_y}
C {lab_pin.sym} 1020 470 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1020 500 0 1 {name=l82 lab=vdd}
T {precharge, 2x for equal edges} 940 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MND1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l83 lab=D1_x}
C {lab_pin.sym} 1220 470 0 1 {name=l84 lab=D1_y}
C {lab_pin.sym} 1220 530 0 1 {name=l85 lab=D1_n2}
C {lab_pin.sym} 1220 500 0 1 {name=l86 lab=vss}
T {evaluate stack, 2u each, so D1_y falls early in a short clock high at slow} 1140 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MND1C l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 500 0 0 {name=l87 lab=ck}
C {lab_pin.sym} 1420 470 0 1 {name=l88 lab=D1_n2}
C {lab_pin.sym} 1420 530 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1420 500 0 1 {name=l90 lab=vss}
T {clocked foot of the stack, as D1B} 1340 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MPD1D l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l91 lab=D1_y}
C {lab_pin.sym} 20 780 0 1 {name=l92 lab=qb1}
C {lab_pin.sym} 20 720 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 20 750 0 1 {name=l94 lab=vdd}
T {output pull-up, 2x for equal edges} -60 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 750 0 0 {name=MND1D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 750 0 0 {name=l95 lab=ck}
C {lab_pin.sym} 220 720 0 1 {name=l96 lab=qb1}
C {lab_pin.sym} 220 780 0 1 {name=l97 lab=D1_n3}
C {lab_pin.sym} 220 750 0 1 {name=l98 lab=vss}
T {output stack, 1u each} 140 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MND1E l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l99 lab=D1_y}
C {lab_pin.sym} 420 720 0 1 {name=l100 lab=D1_n3}
C {lab_pin.sym} 420 780 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 420 750 0 1 {name=l102 lab=vss}
T {output foot} 340 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=l103 lab=qb1}
C {lab_pin.sym} 620 720 0 1 {name=l104 lab=q1}
C {lab_pin.sym} 620 780 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 620 750 0 1 {name=l106 lab=vss}
T {buffers the dynamic node} 540 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=MPB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=l107 lab=qb1}
C {lab_pin.sym} 820 780 0 1 {name=l108 lab=q1}
C {lab_pin.sym} 820 720 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 820 750 0 1 {name=l110 lab=vdd}
T {pMOS 2x for equal edges} 740 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=MPD2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l111 lab=qb2}
C {lab_pin.sym} 1020 780 0 1 {name=l112 lab=D2_n1}
C {lab_pin.sym} 1020 720 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1020 750 0 1 {name=l114 lab=vdd}
T {as in stage 1} 940 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=MPD2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=l115 lab=q1}
C {lab_pin.sym} 1220 780 0 1 {name=l116 lab=D2_x}
C {lab_pin.sym} 1220 720 0 1 {name=l117 lab=D2_n1}
C {lab_pin.sym} 1220 750 0 1 {name=l118 lab=vdd}
T {as in stage 1} 1140 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 750 0 0 {name=MND2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 750 0 0 {name=l119 lab=qb2}
C {lab_pin.sym} 1420 720 0 1 {name=l120 lab=D2_x}
C {lab_pin.sym} 1420 780 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1420 750 0 1 {name=l122 lab=vss}
T {as in stage 1} 1340 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPD2C l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l123 lab=q1}
C {lab_pin.sym} 20 1030 0 1 {name=l124 lab=D2_y}
C {lab_pin.sym} 20 970 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l126 lab=vdd}
T {as in stage 1} -60 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MND2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1000 0 0 {name=l127 lab=D2_x}
C {lab_pin.sym} 220 970 0 1 {name=l128 lab=D2_y}
C {lab_pin.sym} 220 1030 0 1 {name=l129 lab=D2_n2}
C {lab_pin.sym} 220 1000 0 1 {name=l130 lab=vss}
T {1u, clocked at half the rate of stage 1} 140 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MND2C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l131 lab=q1}
C {lab_pin.sym} 420 970 0 1 {name=l132 lab=D2_n2}
C {lab_pin.sym} 420 1030 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l134 lab=vss}
T {1u, as D2B} 340 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MPD2D l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l135 lab=D2_y}
C {lab_pin.sym} 620 1030 0 1 {name=l136 lab=qb2}
C {lab_pin.sym} 620 970 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 620 1000 0 1 {name=l138 lab=vdd}
T {as in stage 1} 540 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MND2D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l139 lab=q1}
C {lab_pin.sym} 820 970 0 1 {name=l140 lab=qb2}
C {lab_pin.sym} 820 1030 0 1 {name=l141 lab=D2_n3}
C {lab_pin.sym} 820 1000 0 1 {name=l142 lab=vss}
T {as in stage 1} 740 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MND2E l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1000 0 0 {name=l143 lab=D2_y}
C {lab_pin.sym} 1020 970 0 1 {name=l144 lab=D2_n3}
C {lab_pin.sym} 1020 1030 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1020 1000 0 1 {name=l146 lab=vss}
T {as in stage 1} 940 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l147 lab=qb2}
C {lab_pin.sym} 1220 970 0 1 {name=l148 lab=q2}
C {lab_pin.sym} 1220 1030 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l150 lab=vss}
T {min size at 1.6 GHz and below} 1140 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1000 0 0 {name=l151 lab=qb2}
C {lab_pin.sym} 1420 1030 0 1 {name=l152 lab=q2}
C {lab_pin.sym} 1420 970 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1420 1000 0 1 {name=l154 lab=vdd}
T {pMOS 2x for equal edges} 1340 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MPD3A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1250 0 0 {name=l155 lab=qb3}
C {lab_pin.sym} 20 1280 0 1 {name=l156 lab=D3_n1}
C {lab_pin.sym} 20 1220 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 20 1250 0 1 {name=l158 lab=vdd}
T {as in stage 1} -60 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1250 0 0 {name=MPD3B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1250 0 0 {name=l159 lab=q2}
C {lab_pin.sym} 220 1280 0 1 {name=l160 lab=D3_x}
C {lab_pin.sym} 220 1220 0 1 {name=l161 lab=D3_n1}
C {lab_pin.sym} 220 1250 0 1 {name=l162 lab=vdd}
T {as in stage 1} 140 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=MND3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1250 0 0 {name=l163 lab=qb3}
C {lab_pin.sym} 420 1220 0 1 {name=l164 lab=D3_x}
C {lab_pin.sym} 420 1280 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 420 1250 0 1 {name=l166 lab=vss}
T {as in stage 1} 340 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1250 0 0 {name=MPD3C l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1250 0 0 {name=l167 lab=q2}
C {lab_pin.sym} 620 1280 0 1 {name=l168 lab=D3_y}
C {lab_pin.sym} 620 1220 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 620 1250 0 1 {name=l170 lab=vdd}
T {as in stage 1} 540 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1250 0 0 {name=MND3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1250 0 0 {name=l171 lab=D3_x}
C {lab_pin.sym} 820 1220 0 1 {name=l172 lab=D3_y}
C {lab_pin.sym} 820 1280 0 1 {name=l173 lab=D3_n2}
C {lab_pin.sym} 820 1250 0 1 {name=l174 lab=vss}
T {1u, as in stage 2} 740 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1250 0 0 {name=MND3C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1250 0 0 {name=l175 lab=q2}
C {lab_pin.sym} 1020 1220 0 1 {name=l176 lab=D3_n2}
C {lab_pin.sym} 1020 1280 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1020 1250 0 1 {name=l178 lab=vss}
T {1u, as in stage 2} 940 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=MPD3D l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1250 0 0 {name=l179 lab=D3_y}
C {lab_pin.sym} 1220 1280 0 1 {name=l180 lab=qb3}
C {lab_pin.sym} 1220 1220 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1220 1250 0 1 {name=l182 lab=vdd}
T {as in stage 1} 1140 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1250 0 0 {name=MND3D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1250 0 0 {name=l183 lab=q2}
C {lab_pin.sym} 1420 1220 0 1 {name=l184 lab=qb3}
C {lab_pin.sym} 1420 1280 0 1 {name=l185 lab=D3_n3}
C {lab_pin.sym} 1420 1250 0 1 {name=l186 lab=vss}
T {as in stage 1} 1340 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MND3E l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l187 lab=D3_y}
C {lab_pin.sym} 20 1470 0 1 {name=l188 lab=D3_n3}
C {lab_pin.sym} 20 1530 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l190 lab=vss}
T {as in stage 1} -60 1425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MNB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1500 0 0 {name=l191 lab=qb3}
C {lab_pin.sym} 220 1470 0 1 {name=l192 lab=q3}
C {lab_pin.sym} 220 1530 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 220 1500 0 1 {name=l194 lab=vss}
T {as B2} 140 1425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MPB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l195 lab=qb3}
C {lab_pin.sym} 420 1530 0 1 {name=l196 lab=q3}
C {lab_pin.sym} 420 1470 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 420 1500 0 1 {name=l198 lab=vdd}
T {pMOS 2x for equal edges} 340 1425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MPD4A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1500 0 0 {name=l199 lab=qb4}
C {lab_pin.sym} 620 1530 0 1 {name=l200 lab=D4_n1}
C {lab_pin.sym} 620 1470 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 620 1500 0 1 {name=l202 lab=vdd}
T {as in stage 1} 540 1425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MPD4B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l203 lab=q3}
C {lab_pin.sym} 820 1530 0 1 {name=l204 lab=D4_x}
C {lab_pin.sym} 820 1470 0 1 {name=l205 lab=D4_n1}
C {lab_pin.sym} 820 1500 0 1 {name=l206 lab=vdd}
T {as in stage 1} 740 1425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MND4A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1500 0 0 {name=l207 lab=qb4}
C {lab_pin.sym} 1020 1470 0 1 {name=l208 lab=D4_x}
C {lab_pin.sym} 1020 1530 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1020 1500 0 1 {name=l210 lab=vss}
T {as in stage 1} 940 1425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MPD4C l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l211 lab=q3}
C {lab_pin.sym} 1220 1530 0 1 {name=l212 lab=D4_y}
C {lab_pin.sym} 1220 1470 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1220 1500 0 1 {name=l214 lab=vdd}
T {as in stage 1} 1140 1425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MND4B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1500 0 0 {name=l215 lab=D4_x}
C {lab_pin.sym} 1420 1470 0 1 {name=l216 lab=D4_y}
C {lab_pin.sym} 1420 1530 0 1 {name=l217 lab=D4_n2}
C {lab_pin.sym} 1420 1500 0 1 {name=l218 lab=vss}
T {1u, as in stage 2} 1340 1425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=MND4C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1750 0 0 {name=l219 lab=q3}
C {lab_pin.sym} 20 1720 0 1 {name=l220 lab=D4_n2}
C {lab_pin.sym} 20 1780 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 20 1750 0 1 {name=l222 lab=vss}
T {1u, as in stage 2} -60 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1750 0 0 {name=MPD4D l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1750 0 0 {name=l223 lab=D4_y}
C {lab_pin.sym} 220 1780 0 1 {name=l224 lab=qb4}
C {lab_pin.sym} 220 1720 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 220 1750 0 1 {name=l226 lab=vdd}
T {as in stage 1} 140 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1750 0 0 {name=MND4D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1750 0 0 {name=l227 lab=q3}
C {lab_pin.sym} 420 1720 0 1 {name=l228 lab=qb4}
C {lab_pin.sym} 420 1780 0 1 {name=l229 lab=D4_n3}
C {lab_pin.sym} 420 1750 0 1 {name=l230 lab=vss}
T {as in stage 1} 340 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1750 0 0 {name=MND4E l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1750 0 0 {name=l231 lab=D4_y}
C {lab_pin.sym} 620 1720 0 1 {name=l232 lab=D4_n3}
C {lab_pin.sym} 620 1780 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 620 1750 0 1 {name=l234 lab=vss}
T {as in stage 1} 540 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1750 0 0 {name=MNB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1750 0 0 {name=l235 lab=qb4}
C {lab_pin.sym} 820 1720 0 1 {name=l236 lab=q4}
C {lab_pin.sym} 820 1780 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 820 1750 0 1 {name=l238 lab=vss}
T {as B2} 740 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1750 0 0 {name=MPB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1750 0 0 {name=l239 lab=qb4}
C {lab_pin.sym} 1020 1780 0 1 {name=l240 lab=q4}
C {lab_pin.sym} 1020 1720 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 1020 1750 0 1 {name=l242 lab=vdd}
T {pMOS 2x for equal edges} 940 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1750 0 0 {name=MPRAA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1750 0 0 {name=l243 lab=q4}
C {lab_pin.sym} 1220 1780 0 1 {name=l244 lab=RA_n1}
C {lab_pin.sym} 1220 1720 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 1220 1750 0 1 {name=l246 lab=vdd}
T {as in stage 1} 1140 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1750 0 0 {name=MPRAB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1750 0 0 {name=l247 lab=q1}
C {lab_pin.sym} 1420 1780 0 1 {name=l248 lab=RA_x}
C {lab_pin.sym} 1420 1720 0 1 {name=l249 lab=RA_n1}
C {lab_pin.sym} 1420 1750 0 1 {name=l250 lab=vdd}
T {as in stage 1} 1340 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNRAA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l251 lab=q4}
C {lab_pin.sym} 20 1970 0 1 {name=l252 lab=RA_x}
C {lab_pin.sym} 20 2030 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l254 lab=vss}
T {as in stage 1} -60 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2000 0 0 {name=MPRAC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2000 0 0 {name=l255 lab=q1}
C {lab_pin.sym} 220 2030 0 1 {name=l256 lab=RA_y}
C {lab_pin.sym} 220 1970 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 220 2000 0 1 {name=l258 lab=vdd}
T {as in stage 1} 140 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=MNRAB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2000 0 0 {name=l259 lab=RA_x}
C {lab_pin.sym} 420 1970 0 1 {name=l260 lab=RA_y}
C {lab_pin.sym} 420 2030 0 1 {name=l261 lab=RA_n2}
C {lab_pin.sym} 420 2000 0 1 {name=l262 lab=vss}
T {1u, clocked by q1 at half rate} 340 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MNRAC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2000 0 0 {name=l263 lab=q1}
C {lab_pin.sym} 620 1970 0 1 {name=l264 lab=RA_n2}
C {lab_pin.sym} 620 2030 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 620 2000 0 1 {name=l266 lab=vss}
T {1u, as RAB} 540 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=MPRAD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2000 0 0 {name=l267 lab=RA_y}
C {lab_pin.sym} 820 2030 0 1 {name=l268 lab=raqb}
C {lab_pin.sym} 820 1970 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 820 2000 0 1 {name=l270 lab=vdd}
T {as in stage 1} 740 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2000 0 0 {name=MNRAD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2000 0 0 {name=l271 lab=q1}
C {lab_pin.sym} 1020 1970 0 1 {name=l272 lab=raqb}
C {lab_pin.sym} 1020 2030 0 1 {name=l273 lab=RA_n3}
C {lab_pin.sym} 1020 2000 0 1 {name=l274 lab=vss}
T {as in stage 1} 940 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MNRAE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2000 0 0 {name=l275 lab=RA_y}
C {lab_pin.sym} 1220 1970 0 1 {name=l276 lab=RA_n3}
C {lab_pin.sym} 1220 2030 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 1220 2000 0 1 {name=l278 lab=vss}
T {as in stage 1} 1140 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2000 0 0 {name=MNRA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2000 0 0 {name=l279 lab=raqb}
C {lab_pin.sym} 1420 1970 0 1 {name=l280 lab=ra}
C {lab_pin.sym} 1420 2030 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 1420 2000 0 1 {name=l282 lab=vss}
T {as B1} 1340 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=MPRA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2250 0 0 {name=l283 lab=raqb}
C {lab_pin.sym} 20 2280 0 1 {name=l284 lab=ra}
C {lab_pin.sym} 20 2220 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 20 2250 0 1 {name=l286 lab=vdd}
T {pMOS 2x for equal edges} -60 2175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2250 0 0 {name=MPRTA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2250 0 0 {name=l287 lab=ra}
C {lab_pin.sym} 220 2280 0 1 {name=l288 lab=RT_n1}
C {lab_pin.sym} 220 2220 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 220 2250 0 1 {name=l290 lab=vdd}
T {as in stage 1} 140 2175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2250 0 0 {name=MPRTB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2250 0 0 {name=l291 lab=rck}
C {lab_pin.sym} 420 2280 0 1 {name=l292 lab=RT_x}
C {lab_pin.sym} 420 2220 0 1 {name=l293 lab=RT_n1}
C {lab_pin.sym} 420 2250 0 1 {name=l294 lab=vdd}
T {as in stage 1} 340 2175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2250 0 0 {name=MNRTA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2250 0 0 {name=l295 lab=ra}
C {lab_pin.sym} 620 2220 0 1 {name=l296 lab=RT_x}
C {lab_pin.sym} 620 2280 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 620 2250 0 1 {name=l298 lab=vss}
T {as in stage 1} 540 2175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2250 0 0 {name=MPRTC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2250 0 0 {name=l299 lab=rck}
C {lab_pin.sym} 820 2280 0 1 {name=l300 lab=RT_y}
C {lab_pin.sym} 820 2220 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 820 2250 0 1 {name=l302 lab=vdd}
T {as in stage 1} 740 2175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2250 0 0 {name=MNRTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2250 0 0 {name=l303 lab=RT_x}
C {lab_pin.sym} 1020 2220 0 1 {name=l304 lab=RT_y}
C {lab_pin.sym} 1020 2280 0 1 {name=l305 lab=RT_n2}
C {lab_pin.sym} 1020 2250 0 1 {name=l306 lab=vss}
T {1u, enough at the 3.2 GHz that the loop runs} 940 2175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2250 0 0 {name=MNRTC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2250 0 0 {name=l307 lab=rck}
C {lab_pin.sym} 1220 2220 0 1 {name=l308 lab=RT_n2}
C {lab_pin.sym} 1220 2280 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 1220 2250 0 1 {name=l310 lab=vss}
T {1u, as RTB} 1140 2175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2250 0 0 {name=MPRTD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2250 0 0 {name=l311 lab=RT_y}
C {lab_pin.sym} 1420 2280 0 1 {name=l312 lab=rqb}
C {lab_pin.sym} 1420 2220 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 1420 2250 0 1 {name=l314 lab=vdd}
T {as in stage 1} 1340 2175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=MNRTD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2500 0 0 {name=l315 lab=rck}
C {lab_pin.sym} 20 2470 0 1 {name=l316 lab=rqb}
C {lab_pin.sym} 20 2530 0 1 {name=l317 lab=RT_n3}
C {lab_pin.sym} 20 2500 0 1 {name=l318 lab=vss}
T {as in stage 1} -60 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2500 0 0 {name=MNRTE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2500 0 0 {name=l319 lab=RT_y}
C {lab_pin.sym} 220 2470 0 1 {name=l320 lab=RT_n3}
C {lab_pin.sym} 220 2530 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 220 2500 0 1 {name=l322 lab=vss}
T {as in stage 1} 140 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2500 0 0 {name=MNO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2500 0 0 {name=l323 lab=rqb}
C {lab_pin.sym} 420 2470 0 1 {name=l324 lab=fbb}
C {lab_pin.sym} 420 2530 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 420 2500 0 1 {name=l326 lab=vss}
T {buffers the dynamic node} 340 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2500 0 0 {name=MPO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2500 0 0 {name=l327 lab=rqb}
C {lab_pin.sym} 620 2530 0 1 {name=l328 lab=fbb}
C {lab_pin.sym} 620 2470 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 620 2500 0 1 {name=l330 lab=vdd}
T {pMOS 2x for equal edges} 540 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2500 0 0 {name=MNO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2500 0 0 {name=l331 lab=fbb}
C {lab_pin.sym} 820 2470 0 1 {name=l332 lab=fb}
C {lab_pin.sym} 820 2530 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 820 2500 0 1 {name=l334 lab=vss}
T {drives PFD and div2_tspc} 740 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2500 0 0 {name=MPO2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2500 0 0 {name=l335 lab=fbb}
C {lab_pin.sym} 1020 2530 0 1 {name=l336 lab=fb}
C {lab_pin.sym} 1020 2470 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 1020 2500 0 1 {name=l338 lab=vdd}
T {pMOS 2x for equal edges} 940 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2500 0 0 {name=CWCK model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 2470 0 0 {name=l339 lab=ck}
C {lab_pin.sym} 1200 2530 0 0 {name=l340 lab=vss}
T {clock spine to stage 1 and the retimer} 1140 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2500 0 0 {name=CWRCK model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 2470 0 0 {name=l341 lab=rck}
C {lab_pin.sym} 1400 2530 0 0 {name=l342 lab=vss}
T {retimer clock} 1340 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2750 0 0 {name=CWQ1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2720 0 0 {name=l343 lab=q1}
C {lab_pin.sym} 0 2780 0 0 {name=l344 lab=vss}
T {stage link} -60 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 2750 0 0 {name=CWQ2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 2720 0 0 {name=l345 lab=q2}
C {lab_pin.sym} 200 2780 0 0 {name=l346 lab=vss}
T {stage link} 140 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2750 0 0 {name=CWQ3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 2720 0 0 {name=l347 lab=q3}
C {lab_pin.sym} 400 2780 0 0 {name=l348 lab=vss}
T {stage link} 340 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2750 0 0 {name=CWQ4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 2720 0 0 {name=l349 lab=q4}
C {lab_pin.sym} 600 2780 0 0 {name=l350 lab=vss}
T {route to the retimer} 540 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2750 0 0 {name=CWRA model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 2720 0 0 {name=l351 lab=ra}
C {lab_pin.sym} 800 2780 0 0 {name=l352 lab=vss}
T {retimer link} 740 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2750 0 0 {name=CWPAO model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 2720 0 0 {name=l353 lab=pa_o}
C {lab_pin.sym} 1000 2780 0 0 {name=l354 lab=vss}
T {mirror output} 940 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2750 0 0 {name=CWPAD model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 2720 0 0 {name=l355 lab=pa_d}
C {lab_pin.sym} 1200 2780 0 0 {name=l356 lab=vss}
T {mirror gate line} 1140 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2750 0 0 {name=CWCX model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 2720 0 0 {name=l357 lab=cx}
C {lab_pin.sym} 1400 2780 0 0 {name=l358 lab=vss}
T {inverter input} 1340 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=CWCZ model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l359 lab=cz}
C {lab_pin.sym} 0 3030 0 0 {name=l360 lab=vss}
T {inverter link} -60 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 3000 0 0 {name=CWCW model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 2970 0 0 {name=l361 lab=cw}
C {lab_pin.sym} 200 3030 0 0 {name=l362 lab=vss}
T {inverter link} 140 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 3000 0 0 {name=CWFB model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 2970 0 0 {name=l363 lab=fb}
C {lab_pin.sym} 400 3030 0 0 {name=l364 lab=vss}
T {output route} 340 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 3000 0 0 {name=CWINP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 2970 0 0 {name=l365 lab=in_p}
C {lab_pin.sym} 600 3030 0 0 {name=l366 lab=vss}
T {input route} 540 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 3000 0 0 {name=CWINN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 2970 0 0 {name=l367 lab=in_n}
C {lab_pin.sym} 800 3030 0 0 {name=l368 lab=vss}
T {input route} 740 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 3250 0 0 {name=CCH model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 3220 0 0 {name=l369 lab=cy}
C {lab_pin.sym} 1000 3280 0 0 {name=l370 lab=cz}
T {54 fF, because the level of cz follows MNG and not the trip point of H} 940 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 3250 0 0 {name=RFBH w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3220 0 0 {name=l371 lab=cy}
C {lab_pin.sym} 1200 3280 0 0 {name=l372 lab=cw}
T {20k, as RFB} 1140 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 3250 0 0 {name=CWCY model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 3220 0 0 {name=l373 lab=cy}
C {lab_pin.sym} 1400 3280 0 0 {name=l374 lab=vss}
T {inverter input} 1340 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3500 0 0 {name=MNH2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3500 0 0 {name=l375 lab=cw}
C {lab_pin.sym} 20 3470 0 1 {name=l376 lab=cv}
C {lab_pin.sym} 20 3530 0 1 {name=l377 lab=vss}
C {lab_pin.sym} 20 3500 0 1 {name=l378 lab=vss}
T {same as H, so it trips at the mean of cw, and adds the gain that H lacks at slow} -60 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3500 0 0 {name=MPH2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 3500 0 0 {name=l379 lab=cw}
C {lab_pin.sym} 220 3530 0 1 {name=l380 lab=cv}
C {lab_pin.sym} 220 3470 0 1 {name=l381 lab=vdd}
C {lab_pin.sym} 220 3500 0 1 {name=l382 lab=vdd}
T {pMOS 2x for equal edges} 140 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 3500 0 0 {name=CWCV model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 3470 0 0 {name=l383 lab=cv}
C {lab_pin.sym} 400 3530 0 0 {name=l384 lab=vss}
T {inverter link} 340 3425 0 0 0.2 0.2 {}
