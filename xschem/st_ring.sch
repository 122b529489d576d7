v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Self-test ring: NAND for the enable and six inverters, buffered out} -600 -1700 0 0 0.2 0.2 {}
C {iopin.sym} -600 -1600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1540 0 0 {name=p3 lab=en}
C {opin.sym} -600 -1510 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNFB l=0.26u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=feedback}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=ring0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nand_mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {1 um, twice the inverters' 0.5 um: stacked pair, 0.26 um long as every ring device} -60 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNEN l=0.26u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=en}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=nand_mid}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {1 um, the NAND's stacked pull-down} 340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPFB l=0.26u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=feedback}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=ring0}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {1.0 um as the inverters' pMOS} 740 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPEN l=0.26u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=en}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=ring0}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {1.0 um: holds ring0 high while en is low, so every stage rests at a rail} 1140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN1 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=ring0}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=ring1}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {0.5 um, 0.26 um long: with 2 fF a stage sets 1.18 GHz at fast, under the 1.2 GHz budget} 1540 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP1 l=0.26u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=ring0}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=ring1}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
T {1.0 um, twice the nMOS for balanced edges} 1940 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 330 0 0 {name=MN2 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 330 0 0 {name=l25 lab=ring1}
C {lab_pin.sym} 20 300 0 1 {name=l26 lab=ring2}
C {lab_pin.sym} 20 360 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l28 lab=vss}
T {0.5 um, 0.26 um long: with 2 fF a stage sets 1.18 GHz at fast, under the 1.2 GHz budget} -60 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 330 0 0 {name=MP2 l=0.26u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 330 0 0 {name=l29 lab=ring1}
C {lab_pin.sym} 420 300 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 420 360 0 1 {name=l31 lab=ring2}
C {lab_pin.sym} 420 330 0 1 {name=l32 lab=vdd}
T {1.0 um, twice the nMOS for balanced edges} 340 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 330 0 0 {name=MN3 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 330 0 0 {name=l33 lab=ring2}
C {lab_pin.sym} 820 300 0 1 {name=l34 lab=ring3}
C {lab_pin.sym} 820 360 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 330 0 1 {name=l36 lab=vss}
T {0.5 um, 0.26 um long: with 2 fF a stage sets 1.18 GHz at fast, under the 1.2 GHz budget} 740 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 330 0 0 {name=MP3 l=0.26u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 330 0 0 {name=l37 lab=ring2}
C {lab_pin.sym} 1220 300 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1220 360 0 1 {name=l39 lab=ring3}
C {lab_pin.sym} 1220 330 0 1 {name=l40 lab=vdd}
T {1.0 um, twice the nMOS for balanced edges} 1140 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 330 0 0 {name=MN4 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 0 {name=l41 lab=ring3}
C {lab_pin.sym} 1620 300 0 1 {name=l42 lab=ring4}
C {lab_pin.sym} 1620 360 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 330 0 1 {name=l44 lab=vss}
T {0.5 um, 0.26 um long: with 2 fF a stage sets 1.18 GHz at fast, under the 1.2 GHz budget} 1540 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 330 0 0 {name=MP4 l=0.26u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 330 0 0 {name=l45 lab=ring3}
C {lab_pin.sym} 2020 300 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 2020 360 0 1 {name=l47 lab=ring4}
C {lab_pin.sym} 2020 330 0 1 {name=l48 lab=vdd}
T {1.0 um, twice the nMOS for balanced edges} 1940 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MN5 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l49 lab=ring4}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=ring5}
C {lab_pin.sym} 20 690 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l52 lab=vss}
T {0.5 um, 0.26 um long: with 2 fF a stage sets 1.18 GHz at fast, under the 1.2 GHz budget} -60 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 660 0 0 {name=MP5 l=0.26u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 660 0 0 {name=l53 lab=ring4}
C {lab_pin.sym} 420 630 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 420 690 0 1 {name=l55 lab=ring5}
C {lab_pin.sym} 420 660 0 1 {name=l56 lab=vdd}
T {1.0 um, twice the nMOS for balanced edges} 340 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 660 0 0 {name=MN6 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 660 0 0 {name=l57 lab=ring5}
C {lab_pin.sym} 820 630 0 1 {name=l58 lab=feedback}
C {lab_pin.sym} 820 690 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 820 660 0 1 {name=l60 lab=vss}
T {0.5 um, 0.26 um long: with 2 fF a stage sets 1.18 GHz at fast, under the 1.2 GHz budget} 740 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 660 0 0 {name=MP6 l=0.26u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 660 0 0 {name=l61 lab=ring5}
C {lab_pin.sym} 1220 630 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1220 690 0 1 {name=l63 lab=feedback}
C {lab_pin.sym} 1220 660 0 1 {name=l64 lab=vdd}
T {1.0 um, twice the nMOS for balanced edges} 1140 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=MNT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 660 0 0 {name=l65 lab=ring5}
C {lab_pin.sym} 1620 630 0 1 {name=l66 lab=tap}
C {lab_pin.sym} 1620 690 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1620 660 0 1 {name=l68 lab=vss}
T {0.5 um tap on ring5, low while stopped, so out rests low} 1540 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 660 0 0 {name=MPT l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 660 0 0 {name=l69 lab=ring5}
C {lab_pin.sym} 2020 630 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 2020 690 0 1 {name=l71 lab=tap}
C {lab_pin.sym} 2020 660 0 1 {name=l72 lab=vdd}
T {1 um, twice the nMOS, a light load on ring5} 1940 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 990 0 0 {name=MNO l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 990 0 0 {name=l73 lab=tap}
C {lab_pin.sym} 20 960 0 1 {name=l74 lab=out}
C {lab_pin.sym} 20 1020 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 990 0 1 {name=l76 lab=vss}
T {1 um: drives the divider's clock inverter and wire} -60 915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 990 0 0 {name=MPO l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 990 0 0 {name=l77 lab=tap}
C {lab_pin.sym} 420 960 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 420 1020 0 1 {name=l79 lab=out}
C {lab_pin.sym} 420 990 0 1 {name=l80 lab=vdd}
T {2 um, twice the nMOS} 340 915 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 990 0 0 {name=CWRING0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 960 0 0 {name=l81 lab=ring0}
C {lab_pin.sym} 800 1020 0 0 {name=l82 lab=vss}
T {2 fF, stage wire, part of the load that sets the frequency} 770 915 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 990 0 0 {name=CWRING1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 960 0 0 {name=l83 lab=ring1}
C {lab_pin.sym} 1200 1020 0 0 {name=l84 lab=vss}
T {2 fF, stage wire, part of the load that sets the frequency} 1170 915 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 990 0 0 {name=CWRING2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 960 0 0 {name=l85 lab=ring2}
C {lab_pin.sym} 1600 1020 0 0 {name=l86 lab=vss}
T {2 fF, stage wire, part of the load that sets the frequency} 1570 915 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 990 0 0 {name=CWRING3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 960 0 0 {name=l87 lab=ring3}
C {lab_pin.sym} 2000 1020 0 0 {name=l88 lab=vss}
T {2 fF, stage wire, part of the load that sets the frequency} 1970 915 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1320 0 0 {name=CWRING4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1290 0 0 {name=l89 lab=ring4}
C {lab_pin.sym} 0 1350 0 0 {name=l90 lab=vss}
T {2 fF, stage wire, part of the load that sets the frequency} -30 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1320 0 0 {name=CWRING5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1290 0 0 {name=l91 lab=ring5}
C {lab_pin.sym} 400 1350 0 0 {name=l92 lab=vss}
T {2 fF, stage wire, part of the load that sets the frequency} 370 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1320 0 0 {name=CWFEEDBACK model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1290 0 0 {name=l93 lab=feedback}
C {lab_pin.sym} 800 1350 0 0 {name=l94 lab=vss}
T {2 fF, stage wire, part of the load that sets the frequency} 770 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1320 0 0 {name=CWTAP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1290 0 0 {name=l95 lab=tap}
C {lab_pin.sym} 1200 1350 0 0 {name=l96 lab=vss}
T {1 fF, local node} 1170 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1320 0 0 {name=CWOUT model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 1290 0 0 {name=l97 lab=out}
C {lab_pin.sym} 1600 1350 0 0 {name=l98 lab=vss}
T {3 fF, route to the divider} 1570 1245 0 0 0.2 0.2 {}
