v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Self-test ring: NAND for the enable and six inverters, buffered out, with switched loads and a supply switch} -600 -1700 0 0 0.2 0.2 {}
C {iopin.sym} -600 -1600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1540 0 0 {name=p3 lab=en}
C {ipin.sym} -600 -1510 0 0 {name=p4 lab=set1}
C {ipin.sym} -600 -1480 0 0 {name=p5 lab=set0}
C {opin.sym} -600 -1450 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNENB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=en_b}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {0.3 um, 0.13 um long, the nMOS length that leaks least: on vdd, it leaks while the ring is off} -60 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPENB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=en}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=en_b}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {0.5 um: turns the header off in under 1 ns} 340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPHDR l=0.26u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=en_b}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vdd_gated}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {15 um in three fingers, 0.26 um long, where leakage times on resistance is least: 25 mV drop at typical, 33 nA off at ff, 1.14 V, 125 C} 740 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNDEC l=1u w=5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=vdd_gated}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {four 5 x 1 um gates, about 0.2 pF: hold the switched rail through each stage's edge} 1140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNCLAMP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=en_b}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=out}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {0.5 um: holds out low while the ring's supply is off} 1540 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNFB l=0.22u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=feedback}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=ring0}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=nand_mid}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {1 um, twice the inverters' 0.5 um: stacked pair, 0.22 um long as every ring stage device} 1940 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 330 0 0 {name=MNEN l=0.22u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 330 0 0 {name=l25 lab=en}
C {lab_pin.sym} 20 300 0 1 {name=l26 lab=nand_mid}
C {lab_pin.sym} 20 360 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l28 lab=vss}
T {1 um, the NAND's stacked pull-down} -60 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 330 0 0 {name=MPFB l=0.22u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 330 0 0 {name=l29 lab=feedback}
C {lab_pin.sym} 420 300 0 1 {name=l30 lab=vdd_gated}
C {lab_pin.sym} 420 360 0 1 {name=l31 lab=ring0}
C {lab_pin.sym} 420 330 0 1 {name=l32 lab=vdd_gated}
T {1 um as the inverters' pMOS} 340 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 330 0 0 {name=MPEN l=0.22u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 330 0 0 {name=l33 lab=en}
C {lab_pin.sym} 820 300 0 1 {name=l34 lab=vdd_gated}
C {lab_pin.sym} 820 360 0 1 {name=l35 lab=ring0}
C {lab_pin.sym} 820 330 0 1 {name=l36 lab=vdd_gated}
T {1 um: holds ring0 high while en is low, so every stage rests at a rail} 740 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 330 0 0 {name=MN1 l=0.22u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 330 0 0 {name=l37 lab=ring0}
C {lab_pin.sym} 1220 300 0 1 {name=l38 lab=ring1}
C {lab_pin.sym} 1220 360 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 330 0 1 {name=l40 lab=vss}
T {0.5 um, 0.22 um long: with 2 fF and the loads at setting 0 a stage sets 1.21 GHz at fast, 110 MHz of st_clk} 1140 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 330 0 0 {name=MP1 l=0.22u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 0 {name=l41 lab=ring0}
C {lab_pin.sym} 1620 300 0 1 {name=l42 lab=vdd_gated}
C {lab_pin.sym} 1620 360 0 1 {name=l43 lab=ring1}
C {lab_pin.sym} 1620 330 0 1 {name=l44 lab=vdd_gated}
T {1 um, twice the nMOS for balanced edges} 1540 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 330 0 0 {name=MN2 l=0.22u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 330 0 0 {name=l45 lab=ring1}
C {lab_pin.sym} 2020 300 0 1 {name=l46 lab=ring2}
C {lab_pin.sym} 2020 360 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2020 330 0 1 {name=l48 lab=vss}
T {0.5 um, 0.22 um long: with 2 fF and the loads at setting 0 a stage sets 1.21 GHz at fast, 110 MHz of st_clk} 1940 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MP2 l=0.22u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l49 lab=ring1}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=vdd_gated}
C {lab_pin.sym} 20 690 0 1 {name=l51 lab=ring2}
C {lab_pin.sym} 20 660 0 1 {name=l52 lab=vdd_gated}
T {1 um, twice the nMOS for balanced edges} -60 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=MN3 l=0.22u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 660 0 0 {name=l53 lab=ring2}
C {lab_pin.sym} 420 630 0 1 {name=l54 lab=ring3}
C {lab_pin.sym} 420 690 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 660 0 1 {name=l56 lab=vss}
T {0.5 um, 0.22 um long: with 2 fF and the loads at setting 0 a stage sets 1.21 GHz at fast, 110 MHz of st_clk} 340 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 660 0 0 {name=MP3 l=0.22u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 660 0 0 {name=l57 lab=ring2}
C {lab_pin.sym} 820 630 0 1 {name=l58 lab=vdd_gated}
C {lab_pin.sym} 820 690 0 1 {name=l59 lab=ring3}
C {lab_pin.sym} 820 660 0 1 {name=l60 lab=vdd_gated}
T {1 um, twice the nMOS for balanced edges} 740 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=MN4 l=0.22u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 660 0 0 {name=l61 lab=ring3}
C {lab_pin.sym} 1220 630 0 1 {name=l62 lab=ring4}
C {lab_pin.sym} 1220 690 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 660 0 1 {name=l64 lab=vss}
T {0.5 um, 0.22 um long: with 2 fF and the loads at setting 0 a stage sets 1.21 GHz at fast, 110 MHz of st_clk} 1140 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 660 0 0 {name=MP4 l=0.22u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 660 0 0 {name=l65 lab=ring3}
C {lab_pin.sym} 1620 630 0 1 {name=l66 lab=vdd_gated}
C {lab_pin.sym} 1620 690 0 1 {name=l67 lab=ring4}
C {lab_pin.sym} 1620 660 0 1 {name=l68 lab=vdd_gated}
T {1 um, twice the nMOS for balanced edges} 1540 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 660 0 0 {name=MN5 l=0.22u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 660 0 0 {name=l69 lab=ring4}
C {lab_pin.sym} 2020 630 0 1 {name=l70 lab=ring5}
C {lab_pin.sym} 2020 690 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2020 660 0 1 {name=l72 lab=vss}
T {0.5 um, 0.22 um long: with 2 fF and the loads at setting 0 a stage sets 1.21 GHz at fast, 110 MHz of st_clk} 1940 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 990 0 0 {name=MP5 l=0.22u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 990 0 0 {name=l73 lab=ring4}
C {lab_pin.sym} 20 960 0 1 {name=l74 lab=vdd_gated}
C {lab_pin.sym} 20 1020 0 1 {name=l75 lab=ring5}
C {lab_pin.sym} 20 990 0 1 {name=l76 lab=vdd_gated}
T {1 um, twice the nMOS for balanced edges} -60 915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 990 0 0 {name=MN6 l=0.22u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 990 0 0 {name=l77 lab=ring5}
C {lab_pin.sym} 420 960 0 1 {name=l78 lab=feedback}
C {lab_pin.sym} 420 1020 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 420 990 0 1 {name=l80 lab=vss}
T {0.5 um, 0.22 um long: with 2 fF and the loads at setting 0 a stage sets 1.21 GHz at fast, 110 MHz of st_clk} 340 915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 990 0 0 {name=MP6 l=0.22u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 990 0 0 {name=l81 lab=ring5}
C {lab_pin.sym} 820 960 0 1 {name=l82 lab=vdd_gated}
C {lab_pin.sym} 820 1020 0 1 {name=l83 lab=feedback}
C {lab_pin.sym} 820 990 0 1 {name=l84 lab=vdd_gated}
T {1 um, twice the nMOS for balanced edges} 740 915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 990 0 0 {name=MNT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 990 0 0 {name=l85 lab=ring5}
C {lab_pin.sym} 1220 960 0 1 {name=l86 lab=tap}
C {lab_pin.sym} 1220 1020 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1220 990 0 1 {name=l88 lab=vss}
T {0.5 um tap on ring5, low while stopped, so out rests low} 1140 915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 990 0 0 {name=MPT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 990 0 0 {name=l89 lab=ring5}
C {lab_pin.sym} 1620 960 0 1 {name=l90 lab=vdd_gated}
C {lab_pin.sym} 1620 1020 0 1 {name=l91 lab=tap}
C {lab_pin.sym} 1620 990 0 1 {name=l92 lab=vdd_gated}
T {1 um, twice the nMOS, a light load on ring5} 1540 915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 990 0 0 {name=MNO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 990 0 0 {name=l93 lab=tap}
C {lab_pin.sym} 2020 960 0 1 {name=l94 lab=out}
C {lab_pin.sym} 2020 1020 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2020 990 0 1 {name=l96 lab=vss}
T {1 um: drives the divider's clock inverter and wire} 1940 915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MPO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1320 0 0 {name=l97 lab=tap}
C {lab_pin.sym} 20 1290 0 1 {name=l98 lab=vdd_gated}
C {lab_pin.sym} 20 1350 0 1 {name=l99 lab=out}
C {lab_pin.sym} 20 1320 0 1 {name=l100 lab=vdd_gated}
T {2 um, twice the nMOS} -60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1320 0 0 {name=MNSETB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1320 0 0 {name=l101 lab=set0}
C {lab_pin.sym} 420 1290 0 1 {name=l102 lab=set0_b}
C {lab_pin.sym} 420 1350 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 420 1320 0 1 {name=l104 lab=vss}
T {0.5 um: holds the nMOS load plates against the stages' swing} 340 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1320 0 0 {name=MPSETB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1320 0 0 {name=l105 lab=set0}
C {lab_pin.sym} 820 1290 0 1 {name=l106 lab=vdd_gated}
C {lab_pin.sym} 820 1350 0 1 {name=l107 lab=set0_b}
C {lab_pin.sym} 820 1320 0 1 {name=l108 lab=vdd_gated}
T {1 um, twice the nMOS} 740 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1320 0 0 {name=MNSETP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1320 0 0 {name=l109 lab=set0_b}
C {lab_pin.sym} 1220 1290 0 1 {name=l110 lab=set0_p}
C {lab_pin.sym} 1220 1350 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1220 1320 0 1 {name=l112 lab=vss}
T {0.5 um: holds the pMOS load plates against the stages' swing} 1140 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1320 0 0 {name=MPSETP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1320 0 0 {name=l113 lab=set0_b}
C {lab_pin.sym} 1620 1290 0 1 {name=l114 lab=vdd_gated}
C {lab_pin.sym} 1620 1350 0 1 {name=l115 lab=set0_p}
C {lab_pin.sym} 1620 1320 0 1 {name=l116 lab=vdd_gated}
T {1 um, twice the nMOS} 1540 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1320 0 0 {name=MNSETB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1320 0 0 {name=l117 lab=set1}
C {lab_pin.sym} 2020 1290 0 1 {name=l118 lab=set1_b}
C {lab_pin.sym} 2020 1350 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2020 1320 0 1 {name=l120 lab=vss}
T {0.5 um: holds the nMOS load plates against the stages' swing} 1940 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1650 0 0 {name=MPSETB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1650 0 0 {name=l121 lab=set1}
C {lab_pin.sym} 20 1620 0 1 {name=l122 lab=vdd_gated}
C {lab_pin.sym} 20 1680 0 1 {name=l123 lab=set1_b}
C {lab_pin.sym} 20 1650 0 1 {name=l124 lab=vdd_gated}
T {1 um, twice the nMOS} -60 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1650 0 0 {name=MNSETP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1650 0 0 {name=l125 lab=set1_b}
C {lab_pin.sym} 420 1620 0 1 {name=l126 lab=set1_p}
C {lab_pin.sym} 420 1680 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 420 1650 0 1 {name=l128 lab=vss}
T {0.5 um: holds the pMOS load plates against the stages' swing} 340 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1650 0 0 {name=MPSETP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1650 0 0 {name=l129 lab=set1_b}
C {lab_pin.sym} 820 1620 0 1 {name=l130 lab=vdd_gated}
C {lab_pin.sym} 820 1680 0 1 {name=l131 lab=set1_p}
C {lab_pin.sym} 820 1650 0 1 {name=l132 lab=vdd_gated}
T {1 um, twice the nMOS} 740 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1650 0 0 {name=MCN0R0 l=0.24u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1650 0 0 {name=l133 lab=ring0}
C {lab_pin.sym} 1220 1620 0 1 {name=l134 lab=set0_b}
C {lab_pin.sym} 1220 1680 0 1 {name=l135 lab=set0_b}
C {lab_pin.sym} 1220 1650 0 1 {name=l136 lab=vss}
T {0.15 x 0.24 um gate, plate on set0_b: inverted over the upper swing while set0 is high; with its pMOS twin 3.5% of the period} 1140 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1650 0 0 {name=MCP0R0 l=0.24u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1650 0 0 {name=l137 lab=ring0}
C {lab_pin.sym} 1620 1620 0 1 {name=l138 lab=set0_p}
C {lab_pin.sym} 1620 1680 0 1 {name=l139 lab=set0_p}
C {lab_pin.sym} 1620 1650 0 1 {name=l140 lab=vdd_gated}
T {pMOS twin, plate on set0_p: inverted over the lower swing, so rising and falling edges see the same load} 1540 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1650 0 0 {name=MCN0R1 l=0.24u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1650 0 0 {name=l141 lab=ring1}
C {lab_pin.sym} 2020 1620 0 1 {name=l142 lab=set0_b}
C {lab_pin.sym} 2020 1680 0 1 {name=l143 lab=set0_b}
C {lab_pin.sym} 2020 1650 0 1 {name=l144 lab=vss}
T {0.15 x 0.24 um gate, plate on set0_b: inverted over the upper swing while set0 is high; with its pMOS twin 3.5% of the period} 1940 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=MCP0R1 l=0.24u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1980 0 0 {name=l145 lab=ring1}
C {lab_pin.sym} 20 1950 0 1 {name=l146 lab=set0_p}
C {lab_pin.sym} 20 2010 0 1 {name=l147 lab=set0_p}
C {lab_pin.sym} 20 1980 0 1 {name=l148 lab=vdd_gated}
T {pMOS twin, plate on set0_p: inverted over the lower swing, so rising and falling edges see the same load} -60 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1980 0 0 {name=MCN0R2 l=0.24u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1980 0 0 {name=l149 lab=ring2}
C {lab_pin.sym} 420 1950 0 1 {name=l150 lab=set0_b}
C {lab_pin.sym} 420 2010 0 1 {name=l151 lab=set0_b}
C {lab_pin.sym} 420 1980 0 1 {name=l152 lab=vss}
T {0.15 x 0.24 um gate, plate on set0_b: inverted over the upper swing while set0 is high; with its pMOS twin 3.5% of the period} 340 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1980 0 0 {name=MCP0R2 l=0.24u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1980 0 0 {name=l153 lab=ring2}
C {lab_pin.sym} 820 1950 0 1 {name=l154 lab=set0_p}
C {lab_pin.sym} 820 2010 0 1 {name=l155 lab=set0_p}
C {lab_pin.sym} 820 1980 0 1 {name=l156 lab=vdd_gated}
T {pMOS twin, plate on set0_p: inverted over the lower swing, so rising and falling edges see the same load} 740 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1980 0 0 {name=MCN0R3 l=0.24u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1980 0 0 {name=l157 lab=ring3}
C {lab_pin.sym} 1220 1950 0 1 {name=l158 lab=set0_b}
C {lab_pin.sym} 1220 2010 0 1 {name=l159 lab=set0_b}
C {lab_pin.sym} 1220 1980 0 1 {name=l160 lab=vss}
T {0.15 x 0.24 um gate, plate on set0_b: inverted over the upper swing while set0 is high; with its pMOS twin 3.5% of the period} 1140 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1980 0 0 {name=MCP0R3 l=0.24u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1980 0 0 {name=l161 lab=ring3}
C {lab_pin.sym} 1620 1950 0 1 {name=l162 lab=set0_p}
C {lab_pin.sym} 1620 2010 0 1 {name=l163 lab=set0_p}
C {lab_pin.sym} 1620 1980 0 1 {name=l164 lab=vdd_gated}
T {pMOS twin, plate on set0_p: inverted over the lower swing, so rising and falling edges see the same load} 1540 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1980 0 0 {name=MCN0R4 l=0.24u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1980 0 0 {name=l165 lab=ring4}
C {lab_pin.sym} 2020 1950 0 1 {name=l166 lab=set0_b}
C {lab_pin.sym} 2020 2010 0 1 {name=l167 lab=set0_b}
C {lab_pin.sym} 2020 1980 0 1 {name=l168 lab=vss}
T {0.15 x 0.24 um gate, plate on set0_b: inverted over the upper swing while set0 is high; with its pMOS twin 3.5% of the period} 1940 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2310 0 0 {name=MCP0R4 l=0.24u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2310 0 0 {name=l169 lab=ring4}
C {lab_pin.sym} 20 2280 0 1 {name=l170 lab=set0_p}
C {lab_pin.sym} 20 2340 0 1 {name=l171 lab=set0_p}
C {lab_pin.sym} 20 2310 0 1 {name=l172 lab=vdd_gated}
T {pMOS twin, plate on set0_p: inverted over the lower swing, so rising and falling edges see the same load} -60 2235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2310 0 0 {name=MCN0R5 l=0.24u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2310 0 0 {name=l173 lab=ring5}
C {lab_pin.sym} 420 2280 0 1 {name=l174 lab=set0_b}
C {lab_pin.sym} 420 2340 0 1 {name=l175 lab=set0_b}
C {lab_pin.sym} 420 2310 0 1 {name=l176 lab=vss}
T {0.15 x 0.24 um gate, plate on set0_b: inverted over the upper swing while set0 is high; with its pMOS twin 3.5% of the period} 340 2235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2310 0 0 {name=MCP0R5 l=0.24u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2310 0 0 {name=l177 lab=ring5}
C {lab_pin.sym} 820 2280 0 1 {name=l178 lab=set0_p}
C {lab_pin.sym} 820 2340 0 1 {name=l179 lab=set0_p}
C {lab_pin.sym} 820 2310 0 1 {name=l180 lab=vdd_gated}
T {pMOS twin, plate on set0_p: inverted over the lower swing, so rising and falling edges see the same load} 740 2235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2310 0 0 {name=MCN0FB l=0.24u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2310 0 0 {name=l181 lab=feedback}
C {lab_pin.sym} 1220 2280 0 1 {name=l182 lab=set0_b}
C {lab_pin.sym} 1220 2340 0 1 {name=l183 lab=set0_b}
C {lab_pin.sym} 1220 2310 0 1 {name=l184 lab=vss}
T {0.15 x 0.24 um gate, plate on set0_b: inverted over the upper swing while set0 is high; with its pMOS twin 3.5% of the period} 1140 2235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2310 0 0 {name=MCP0FB l=0.24u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2310 0 0 {name=l185 lab=feedback}
C {lab_pin.sym} 1620 2280 0 1 {name=l186 lab=set0_p}
C {lab_pin.sym} 1620 2340 0 1 {name=l187 lab=set0_p}
C {lab_pin.sym} 1620 2310 0 1 {name=l188 lab=vdd_gated}
T {pMOS twin, plate on set0_p: inverted over the lower swing, so rising and falling edges see the same load} 1540 2235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2310 0 0 {name=MCN1R0 l=0.24u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2310 0 0 {name=l189 lab=ring0}
C {lab_pin.sym} 2020 2280 0 1 {name=l190 lab=set1_b}
C {lab_pin.sym} 2020 2340 0 1 {name=l191 lab=set1_b}
C {lab_pin.sym} 2020 2310 0 1 {name=l192 lab=vss}
T {two set0 units, so set1 weighs twice set0} 1940 2235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2640 0 0 {name=MCP1R0 l=0.24u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2640 0 0 {name=l193 lab=ring0}
C {lab_pin.sym} 20 2610 0 1 {name=l194 lab=set1_p}
C {lab_pin.sym} 20 2670 0 1 {name=l195 lab=set1_p}
C {lab_pin.sym} 20 2640 0 1 {name=l196 lab=vdd_gated}
T {two set0 units, so set1 weighs twice set0} -60 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2640 0 0 {name=MCN1R1 l=0.24u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2640 0 0 {name=l197 lab=ring1}
C {lab_pin.sym} 420 2610 0 1 {name=l198 lab=set1_b}
C {lab_pin.sym} 420 2670 0 1 {name=l199 lab=set1_b}
C {lab_pin.sym} 420 2640 0 1 {name=l200 lab=vss}
T {two set0 units, so set1 weighs twice set0} 340 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2640 0 0 {name=MCP1R1 l=0.24u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2640 0 0 {name=l201 lab=ring1}
C {lab_pin.sym} 820 2610 0 1 {name=l202 lab=set1_p}
C {lab_pin.sym} 820 2670 0 1 {name=l203 lab=set1_p}
C {lab_pin.sym} 820 2640 0 1 {name=l204 lab=vdd_gated}
T {two set0 units, so set1 weighs twice set0} 740 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2640 0 0 {name=MCN1R2 l=0.24u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2640 0 0 {name=l205 lab=ring2}
C {lab_pin.sym} 1220 2610 0 1 {name=l206 lab=set1_b}
C {lab_pin.sym} 1220 2670 0 1 {name=l207 lab=set1_b}
C {lab_pin.sym} 1220 2640 0 1 {name=l208 lab=vss}
T {two set0 units, so set1 weighs twice set0} 1140 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2640 0 0 {name=MCP1R2 l=0.24u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2640 0 0 {name=l209 lab=ring2}
C {lab_pin.sym} 1620 2610 0 1 {name=l210 lab=set1_p}
C {lab_pin.sym} 1620 2670 0 1 {name=l211 lab=set1_p}
C {lab_pin.sym} 1620 2640 0 1 {name=l212 lab=vdd_gated}
T {two set0 units, so set1 weighs twice set0} 1540 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2640 0 0 {name=MCN1R3 l=0.24u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2640 0 0 {name=l213 lab=ring3}
C {lab_pin.sym} 2020 2610 0 1 {name=l214 lab=set1_b}
C {lab_pin.sym} 2020 2670 0 1 {name=l215 lab=set1_b}
C {lab_pin.sym} 2020 2640 0 1 {name=l216 lab=vss}
T {two set0 units, so set1 weighs twice set0} 1940 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2970 0 0 {name=MCP1R3 l=0.24u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2970 0 0 {name=l217 lab=ring3}
C {lab_pin.sym} 20 2940 0 1 {name=l218 lab=set1_p}
C {lab_pin.sym} 20 3000 0 1 {name=l219 lab=set1_p}
C {lab_pin.sym} 20 2970 0 1 {name=l220 lab=vdd_gated}
T {two set0 units, so set1 weighs twice set0} -60 2895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2970 0 0 {name=MCN1R4 l=0.24u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2970 0 0 {name=l221 lab=ring4}
C {lab_pin.sym} 420 2940 0 1 {name=l222 lab=set1_b}
C {lab_pin.sym} 420 3000 0 1 {name=l223 lab=set1_b}
C {lab_pin.sym} 420 2970 0 1 {name=l224 lab=vss}
T {two set0 units, so set1 weighs twice set0} 340 2895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2970 0 0 {name=MCP1R4 l=0.24u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2970 0 0 {name=l225 lab=ring4}
C {lab_pin.sym} 820 2940 0 1 {name=l226 lab=set1_p}
C {lab_pin.sym} 820 3000 0 1 {name=l227 lab=set1_p}
C {lab_pin.sym} 820 2970 0 1 {name=l228 lab=vdd_gated}
T {two set0 units, so set1 weighs twice set0} 740 2895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2970 0 0 {name=MCN1R5 l=0.24u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2970 0 0 {name=l229 lab=ring5}
C {lab_pin.sym} 1220 2940 0 1 {name=l230 lab=set1_b}
C {lab_pin.sym} 1220 3000 0 1 {name=l231 lab=set1_b}
C {lab_pin.sym} 1220 2970 0 1 {name=l232 lab=vss}
T {two set0 units, so set1 weighs twice set0} 1140 2895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2970 0 0 {name=MCP1R5 l=0.24u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2970 0 0 {name=l233 lab=ring5}
C {lab_pin.sym} 1620 2940 0 1 {name=l234 lab=set1_p}
C {lab_pin.sym} 1620 3000 0 1 {name=l235 lab=set1_p}
C {lab_pin.sym} 1620 2970 0 1 {name=l236 lab=vdd_gated}
T {two set0 units, so set1 weighs twice set0} 1540 2895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2970 0 0 {name=MCN1FB l=0.24u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2970 0 0 {name=l237 lab=feedback}
C {lab_pin.sym} 2020 2940 0 1 {name=l238 lab=set1_b}
C {lab_pin.sym} 2020 3000 0 1 {name=l239 lab=set1_b}
C {lab_pin.sym} 2020 2970 0 1 {name=l240 lab=vss}
T {two set0 units, so set1 weighs twice set0} 1940 2895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=MCP1FB l=0.24u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3300 0 0 {name=l241 lab=feedback}
C {lab_pin.sym} 20 3270 0 1 {name=l242 lab=set1_p}
C {lab_pin.sym} 20 3330 0 1 {name=l243 lab=set1_p}
C {lab_pin.sym} 20 3300 0 1 {name=l244 lab=vdd_gated}
T {two set0 units, so set1 weighs twice set0} -60 3225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 3300 0 0 {name=CWRING0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 3270 0 0 {name=l245 lab=ring0}
C {lab_pin.sym} 400 3330 0 0 {name=l246 lab=vss}
T {2 fF, stage wire, part of the load that sets the frequency} 370 3225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 3300 0 0 {name=CWRING1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 3270 0 0 {name=l247 lab=ring1}
C {lab_pin.sym} 800 3330 0 0 {name=l248 lab=vss}
T {2 fF, stage wire, part of the load that sets the frequency} 770 3225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3300 0 0 {name=CWRING2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 3270 0 0 {name=l249 lab=ring2}
C {lab_pin.sym} 1200 3330 0 0 {name=l250 lab=vss}
T {2 fF, stage wire, part of the load that sets the frequency} 1170 3225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3300 0 0 {name=CWRING3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 3270 0 0 {name=l251 lab=ring3}
C {lab_pin.sym} 1600 3330 0 0 {name=l252 lab=vss}
T {2 fF, stage wire, part of the load that sets the frequency} 1570 3225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3300 0 0 {name=CWRING4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 3270 0 0 {name=l253 lab=ring4}
C {lab_pin.sym} 2000 3330 0 0 {name=l254 lab=vss}
T {2 fF, stage wire, part of the load that sets the frequency} 1970 3225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3630 0 0 {name=CWRING5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 3600 0 0 {name=l255 lab=ring5}
C {lab_pin.sym} 0 3660 0 0 {name=l256 lab=vss}
T {2 fF, stage wire, part of the load that sets the frequency} -30 3555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 3630 0 0 {name=CWFEEDBACK model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 3600 0 0 {name=l257 lab=feedback}
C {lab_pin.sym} 400 3660 0 0 {name=l258 lab=vss}
T {2 fF, stage wire, part of the load that sets the frequency} 370 3555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 3630 0 0 {name=CWTAP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 3600 0 0 {name=l259 lab=tap}
C {lab_pin.sym} 800 3660 0 0 {name=l260 lab=vss}
T {1 fF, local node} 770 3555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3630 0 0 {name=CWOUT model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 3600 0 0 {name=l261 lab=out}
C {lab_pin.sym} 1200 3660 0 0 {name=l262 lab=vss}
T {3 fF, route to the divider} 1170 3555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3630 0 0 {name=CWENB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 3600 0 0 {name=l263 lab=en_b}
C {lab_pin.sym} 1600 3660 0 0 {name=l264 lab=vss}
T {1 fF, route to the header and the clamp} 1570 3555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3630 0 0 {name=CWSET0B model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 3600 0 0 {name=l265 lab=set0_b}
C {lab_pin.sym} 2000 3660 0 0 {name=l266 lab=vss}
T {2 fF, plate line along the seven stages} 1970 3555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3960 0 0 {name=CWSET0P model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 3930 0 0 {name=l267 lab=set0_p}
C {lab_pin.sym} 0 3990 0 0 {name=l268 lab=vss}
T {2 fF, plate line along the seven stages} -30 3885 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 3960 0 0 {name=CWSET1B model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 3930 0 0 {name=l269 lab=set1_b}
C {lab_pin.sym} 400 3990 0 0 {name=l270 lab=vss}
T {2 fF, plate line along the seven stages} 370 3885 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 3960 0 0 {name=CWSET1P model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 3930 0 0 {name=l271 lab=set1_p}
C {lab_pin.sym} 800 3990 0 0 {name=l272 lab=vss}
T {2 fF, plate line along the seven stages} 770 3885 0 0 0.2 0.2 {}
