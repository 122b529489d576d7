v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {0.5 um: arms while the clock is low, half a period to do it} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1U l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=su}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {0.5 um: blocks arming during reset, same as MP1} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2U l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=rst}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=xu}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=su}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {2.5 um: fast disarm on reset, part of the reset loop} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN1U l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=rst}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=xu}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {6 um: fast restore of the output node on reset. The width keeps the pulse at slow-mos-low-mim long enough for UP to grow linearly while slow-cold stays under 150 ps} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP3U l=0.13u w=6.0u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=xu}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=yu}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {2 um stack: output node falls soon after the clock edge} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN2U l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=xu}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=yu}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=ku}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {2 um: clock foot, same as MN2} 2040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN3U l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=ref}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=ku}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {0.6 um n, 1.2 um p: light load on the dynamic node} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPAU l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=yu}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=au}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {0.6 um n, 1.2 um p: light load on the dynamic node} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNAU l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=yu}
C {lab_pin.sym} 420 270 0 1 {name=l30 lab=au}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=vss}
T {0.8 um n, 1.6 um p: delay equal to the pass gate into the driver} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPBU l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=au}
C {lab_pin.sym} 820 330 0 1 {name=l34 lab=bu}
C {lab_pin.sym} 820 270 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vdd}
T {0.8 um n, 1.6 um p: delay equal to the pass gate into the driver} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNBU l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l37 lab=au}
C {lab_pin.sym} 1220 270 0 1 {name=l38 lab=bu}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vss}
T {0.8 um: always-on pass gate, aligns the complement with the true output} 1640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNTU l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1620 270 0 1 {name=l42 lab=cu}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=au}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=vss}
T {1.6 um: pairs with MNT} 2040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MPTU l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 2020 330 0 1 {name=l46 lab=cu}
C {lab_pin.sym} 2020 270 0 1 {name=l47 lab=au}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=vdd}
T {2 um n, 4 um p: drives 15 fF of pump switch gates} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPOU l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=bu}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=up}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {2 um n, 4 um p: drives 15 fF of pump switch gates} 440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNOU l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l53 lab=bu}
C {lab_pin.sym} 420 570 0 1 {name=l54 lab=up}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=vss}
T {2 um n, 4 um p: same as the true driver} 840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPQU l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l57 lab=cu}
C {lab_pin.sym} 820 630 0 1 {name=l58 lab=upb}
C {lab_pin.sym} 820 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=vdd}
T {2 um n, 4 um p: same as the true driver} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNQU l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l61 lab=cu}
C {lab_pin.sym} 1220 570 0 1 {name=l62 lab=upb}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=vss}
T {1 fF, local node} 1630 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=CXU model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l65 lab=xu}
C {lab_pin.sym} 1600 630 0 0 {name=l66 lab=vss}
T {1 fF, local node to the NOR} 2030 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 600 0 0 {name=CYU model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l67 lab=yu}
C {lab_pin.sym} 2000 630 0 0 {name=l68 lab=vss}
T {2 fF, route to the pump} 30 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=COU model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l69 lab=up}
C {lab_pin.sym} 0 930 0 0 {name=l70 lab=vss}
T {2 fF, route to the pump} 430 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=CBU model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l71 lab=upb}
C {lab_pin.sym} 400 930 0 0 {name=l72 lab=vss}
T {0.5 um: arms while the clock is low, half a period to do it} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MP1D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l73 lab=fb}
C {lab_pin.sym} 820 930 0 1 {name=l74 lab=sd}
C {lab_pin.sym} 820 870 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 820 900 0 1 {name=l76 lab=vdd}
T {0.5 um: blocks arming during reset, same as MP1} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MP2D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l77 lab=rst}
C {lab_pin.sym} 1220 930 0 1 {name=l78 lab=xd}
C {lab_pin.sym} 1220 870 0 1 {name=l79 lab=sd}
C {lab_pin.sym} 1220 900 0 1 {name=l80 lab=vdd}
T {2.5 um: fast disarm on reset, part of the reset loop} 1640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MN1D l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l81 lab=rst}
C {lab_pin.sym} 1620 870 0 1 {name=l82 lab=xd}
C {lab_pin.sym} 1620 930 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l84 lab=vss}
T {6 um: fast restore of the output node on reset. The width keeps the pulse at slow-mos-low-mim long enough for UP to grow linearly while slow-cold stays under 150 ps} 2040 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MP3D l=0.13u w=6.0u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l85 lab=xd}
C {lab_pin.sym} 2020 930 0 1 {name=l86 lab=yd}
C {lab_pin.sym} 2020 870 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2020 900 0 1 {name=l88 lab=vdd}
T {2 um stack: output node falls soon after the clock edge} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN2D l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l89 lab=xd}
C {lab_pin.sym} 20 1170 0 1 {name=l90 lab=yd}
C {lab_pin.sym} 20 1230 0 1 {name=l91 lab=kd}
C {lab_pin.sym} 20 1200 0 1 {name=l92 lab=vss}
T {2 um: clock foot, same as MN2} 440 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MN3D l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l93 lab=fb}
C {lab_pin.sym} 420 1170 0 1 {name=l94 lab=kd}
C {lab_pin.sym} 420 1230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l96 lab=vss}
T {0.6 um n, 1.2 um p: light load on the dynamic node} 840 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPAD l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l97 lab=yd}
C {lab_pin.sym} 820 1230 0 1 {name=l98 lab=ad}
C {lab_pin.sym} 820 1170 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 820 1200 0 1 {name=l100 lab=vdd}
T {0.6 um n, 1.2 um p: light load on the dynamic node} 1240 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNAD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l101 lab=yd}
C {lab_pin.sym} 1220 1170 0 1 {name=l102 lab=ad}
C {lab_pin.sym} 1220 1230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l104 lab=vss}
T {0.8 um n, 1.6 um p: delay equal to the pass gate into the driver} 1640 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPBD l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l105 lab=ad}
C {lab_pin.sym} 1620 1230 0 1 {name=l106 lab=bd}
C {lab_pin.sym} 1620 1170 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1620 1200 0 1 {name=l108 lab=vdd}
T {0.8 um n, 1.6 um p: delay equal to the pass gate into the driver} 2040 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNBD l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l109 lab=ad}
C {lab_pin.sym} 2020 1170 0 1 {name=l110 lab=bd}
C {lab_pin.sym} 2020 1230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l112 lab=vss}
T {0.8 um: always-on pass gate, aligns the complement with the true output} 40 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNTD l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 20 1470 0 1 {name=l114 lab=cd}
C {lab_pin.sym} 20 1530 0 1 {name=l115 lab=ad}
C {lab_pin.sym} 20 1500 0 1 {name=l116 lab=vss}
T {1.6 um: pairs with MNT} 440 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MPTD l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 420 1530 0 1 {name=l118 lab=cd}
C {lab_pin.sym} 420 1470 0 1 {name=l119 lab=ad}
C {lab_pin.sym} 420 1500 0 1 {name=l120 lab=vdd}
T {2 um n, 4 um p: drives 15 fF of pump switch gates} 840 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MPOD l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l121 lab=bd}
C {lab_pin.sym} 820 1530 0 1 {name=l122 lab=dn}
C {lab_pin.sym} 820 1470 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 820 1500 0 1 {name=l124 lab=vdd}
T {2 um n, 4 um p: drives 15 fF of pump switch gates} 1240 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MNOD l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l125 lab=bd}
C {lab_pin.sym} 1220 1470 0 1 {name=l126 lab=dn}
C {lab_pin.sym} 1220 1530 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l128 lab=vss}
T {2 um n, 4 um p: same as the true driver} 1640 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=MPQD l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l129 lab=cd}
C {lab_pin.sym} 1620 1530 0 1 {name=l130 lab=dnb}
C {lab_pin.sym} 1620 1470 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1620 1500 0 1 {name=l132 lab=vdd}
T {2 um n, 4 um p: same as the true driver} 2040 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MNQD l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=l133 lab=cd}
C {lab_pin.sym} 2020 1470 0 1 {name=l134 lab=dnb}
C {lab_pin.sym} 2020 1530 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2020 1500 0 1 {name=l136 lab=vss}
T {1 fF, local node} 30 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CXD model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l137 lab=xd}
C {lab_pin.sym} 0 1830 0 0 {name=l138 lab=vss}
T {1 fF, local node to the NOR} 430 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=CYD model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l139 lab=yd}
C {lab_pin.sym} 400 1830 0 0 {name=l140 lab=vss}
T {2 fF, route to the pump} 830 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1800 0 0 {name=COD model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l141 lab=dn}
C {lab_pin.sym} 800 1830 0 0 {name=l142 lab=vss}
T {2 fF, route to the pump} 1230 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=CBD model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l143 lab=dnb}
C {lab_pin.sym} 1200 1830 0 0 {name=l144 lab=vss}
T {3 um: series pull-up that drives rst directly. Its gate sits behind RYU, so it does not load the dynamic node. The width sets the NOR's trip point on the delayed ramps} 1640 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MPR1 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1800 0 0 {name=l145 lab=yu_delay}
C {lab_pin.sym} 1620 1830 0 1 {name=l146 lab=nr}
C {lab_pin.sym} 1620 1770 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1620 1800 0 1 {name=l148 lab=vdd}
T {3 um: same as MPR1} 2040 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MPR2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1800 0 0 {name=l149 lab=yd_delay}
C {lab_pin.sym} 2020 1830 0 1 {name=l150 lab=rst}
C {lab_pin.sym} 2020 1770 0 1 {name=l151 lab=nr}
C {lab_pin.sym} 2020 1800 0 1 {name=l152 lab=vdd}
T {0.5 um: releases reset, not timed} 40 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MNR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l153 lab=yu_delay}
C {lab_pin.sym} 20 2070 0 1 {name=l154 lab=rst}
C {lab_pin.sym} 20 2130 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l156 lab=vss}
T {0.5 um: same as MNR1} 440 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2100 0 0 {name=l157 lab=yd_delay}
C {lab_pin.sym} 420 2070 0 1 {name=l158 lab=rst}
C {lab_pin.sym} 420 2130 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 420 2100 0 1 {name=l160 lab=vss}
T {rppd 0.5 x 8.25 um, 4.4 kohm: sets the reset delay into the NOR, whose gates are the capacitance. A MIM here would follow the cap corner, which slow-mos-low-mim sets against the MOS corner} 830 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2100 0 0 {name=RYU w=0.5e-6 l=8.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2070 0 0 {name=l161 lab=yu_mid}
C {lab_pin.sym} 800 2130 0 0 {name=l162 lab=yu_delay}
T {3 fF, reset runs to both flops} 1230 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2100 0 0 {name=CR model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 0 {name=l163 lab=rst}
C {lab_pin.sym} 1200 2130 0 0 {name=l164 lab=vss}
T {same as RYU} 1630 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2100 0 0 {name=RYD w=0.5e-6 l=8.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2070 0 0 {name=l165 lab=yd_mid}
C {lab_pin.sym} 1600 2130 0 0 {name=l166 lab=yd_delay}
T {rsil 0.5 x 70 um, 1 kohm from the flop output to RYU. At ss the gates run slower when cold, and its +3100 ppm/K takes that back, so slow-cold stays within 3% of slow and the slow pulse stays long enough for the gain near lock} 2030 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2000 2100 0 0 {name=RSU w=0.5e-6 l=70e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2070 0 0 {name=l167 lab=yu}
C {lab_pin.sym} 2000 2130 0 0 {name=l168 lab=yu_mid}
T {same as RSU} 30 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 2400 0 0 {name=RSD w=0.5e-6 l=70e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l169 lab=yd}
C {lab_pin.sym} 0 2430 0 0 {name=l170 lab=yd_mid}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=fb}
C {opin.sym} -400 -180 0 0 {name=p5 lab=up}
C {opin.sym} -400 -150 0 0 {name=p6 lab=upb}
C {opin.sym} -400 -120 0 0 {name=p7 lab=dn}
C {opin.sym} -400 -90 0 0 {name=p8 lab=dnb}
