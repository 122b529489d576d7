v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Charge pump} -400 -400 0 0 0.4 0.4 {}
T {hold off, 2 units for 150u} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPH l=0.13u w=12u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=vddp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {hold off, 2 units for 150u} 390 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=MNH l=0.13u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l5 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 430 0 0 0 {name=l6 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 470 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {hold inverter, slow path} 840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPHI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l9 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 880 0 0 0 {name=l10 sig_type=std_logic lab=hold}
C {lab_pin.sym} 920 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {hold inverter, slow path} 1290 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 0 0 0 {name=MNHI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 1 {name=l13 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1330 0 0 0 {name=l14 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1370 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {hold gate to vmid, about 1k, well under the divider} 1740 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 1780 0 0 0 {name=l18 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1820 30 0 1 {name=l19 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1820 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {hold gate to vmid, about 1k, well under the divider} 2190 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 0 0 0 {name=MPT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 30 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 2230 0 0 0 {name=l22 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2270 -30 0 1 {name=l23 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2270 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {2u n, 4u p: one inverting stage from upb into about 20 fF of turn-off and dummy switch} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 350 0 0 {name=MPD2UP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 380 0 1 {name=l33 sig_type=std_logic lab=up_d}
C {lab_pin.sym} 880 350 0 0 {name=l34 sig_type=std_logic lab=upb}
C {lab_pin.sym} 920 320 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 350 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {2u n, 4u p: one inverting stage from upb into about 20 fF of turn-off and dummy switch} 1290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 350 0 0 {name=MND2UP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 320 0 1 {name=l37 sig_type=std_logic lab=up_d}
C {lab_pin.sym} 1330 350 0 0 {name=l38 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1370 380 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 350 0 1 {name=l40 sig_type=std_logic lab=vss}
T {2u n, 4u p: one inverting stage from up, fanout 2 into the p switch and dummy turn-off} -60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPD2UPB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l49 sig_type=std_logic lab=upb_d}
C {lab_pin.sym} -20 700 0 0 {name=l50 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 670 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {2u n, 4u p: one inverting stage from up, fanout 2 into the p switch and dummy turn-off} 390 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 700 0 0 {name=MND2UPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 670 0 1 {name=l53 sig_type=std_logic lab=upb_d}
C {lab_pin.sym} 430 700 0 0 {name=l54 sig_type=std_logic lab=up}
C {lab_pin.sym} 470 730 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 700 0 1 {name=l56 sig_type=std_logic lab=vss}
T {2u n, 4u p: the same 13 fF on the PFD as the up side, the n switch needs two stages for its polarity} 840 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=MPD1DN l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 730 0 1 {name=l57 sig_type=std_logic lab=dn_i}
C {lab_pin.sym} 880 700 0 0 {name=l58 sig_type=std_logic lab=dn}
C {lab_pin.sym} 920 670 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 700 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {2u n, 4u p: the same 13 fF on the PFD as the up side, the n switch needs two stages for its polarity} 1290 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 700 0 0 {name=MND1DN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 670 0 1 {name=l61 sig_type=std_logic lab=dn_i}
C {lab_pin.sym} 1330 700 0 0 {name=l62 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1370 730 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 700 0 1 {name=l64 sig_type=std_logic lab=vss}
T {2u n, 4u p: fanout 2 into 25 fF of n switch and dummy turn-off} 1740 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=MPD2DN l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 730 0 1 {name=l65 sig_type=std_logic lab=dn_d}
C {lab_pin.sym} 1780 700 0 0 {name=l66 sig_type=std_logic lab=dn_i}
C {lab_pin.sym} 1820 670 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 700 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {2u n, 4u p: fanout 2 into 25 fF of n switch and dummy turn-off} 2190 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 700 0 0 {name=MND2DN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 670 0 1 {name=l69 sig_type=std_logic lab=dn_d}
C {lab_pin.sym} 2230 700 0 0 {name=l70 sig_type=std_logic lab=dn_i}
C {lab_pin.sym} 2270 730 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 700 0 1 {name=l72 sig_type=std_logic lab=vss}
T {2u n, 4u p: same as the dn stage} -60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=MPD1DNB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1080 0 1 {name=l73 sig_type=std_logic lab=dnb_i}
C {lab_pin.sym} -20 1050 0 0 {name=l74 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 20 1020 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1050 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {2u n, 4u p: same as the dn stage} 390 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1050 0 0 {name=MND1DNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1020 0 1 {name=l77 sig_type=std_logic lab=dnb_i}
C {lab_pin.sym} 430 1050 0 0 {name=l78 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 470 1080 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 1050 0 1 {name=l80 sig_type=std_logic lab=vss}
T {2u n, 4u p: same as the dn stage} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1050 0 0 {name=MPD2DNB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1080 0 1 {name=l81 sig_type=std_logic lab=dnb_d}
C {lab_pin.sym} 880 1050 0 0 {name=l82 sig_type=std_logic lab=dnb_i}
C {lab_pin.sym} 920 1020 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1050 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {2u n, 4u p: same as the dn stage} 1290 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1050 0 0 {name=MND2DNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1020 0 1 {name=l85 sig_type=std_logic lab=dnb_d}
C {lab_pin.sym} 1330 1050 0 0 {name=l86 sig_type=std_logic lab=dnb_i}
C {lab_pin.sym} 1370 1080 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 1050 0 1 {name=l88 sig_type=std_logic lab=vss}
T {p switch 6u, small so that one stage switches it with a fast edge, the replica loop takes up its drop} 1740 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1050 0 0 {name=MPSU l=0.13u w=3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1080 0 1 {name=l89 sig_type=std_logic lab=xu}
C {lab_pin.sym} 1780 1050 0 0 {name=l90 sig_type=std_logic lab=upb_d}
C {lab_pin.sym} 1820 1020 0 1 {name=l91 sig_type=std_logic lab=vddp}
C {lab_pin.sym} 1820 1050 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {p source unit 75u, short L keeps xu light, the replica loop takes up its output conductance} 2190 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1050 0 0 {name=MPCU l=0.25u w=12u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 1080 0 1 {name=l93 sig_type=std_logic lab=out}
C {lab_pin.sym} 2230 1050 0 0 {name=l94 sig_type=std_logic lab=vbpa}
C {lab_pin.sym} 2270 1020 0 1 {name=l95 sig_type=std_logic lab=xu}
C {lab_pin.sym} 2270 1050 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {3u, pulls xu to vbp, p type so it keeps its drive down to vbp} -60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPOU l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l97 sig_type=std_logic lab=xu}
C {lab_pin.sym} -20 1400 0 0 {name=l98 sig_type=std_logic lab=up_d}
C {lab_pin.sym} 20 1370 0 1 {name=l99 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1400 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {n switch unit, kept at the size of its replica in the bias cell, discharges xd in under 10 ps} 390 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1400 0 0 {name=MNSD l=0.13u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1370 0 1 {name=l101 sig_type=std_logic lab=xd}
C {lab_pin.sym} 430 1400 0 0 {name=l102 sig_type=std_logic lab=dn_d}
C {lab_pin.sym} 470 1430 0 1 {name=l103 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 470 1400 0 1 {name=l104 sig_type=std_logic lab=vss}
T {n source unit 75u, short L keeps xd light, wide so vbn sits low and the off source leaks little at 0.35 V} 840 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MNCD l=0.5u w=6u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l105 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 1400 0 0 {name=l106 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 1430 0 1 {name=l107 sig_type=std_logic lab=xd}
C {lab_pin.sym} 920 1400 0 1 {name=l108 sig_type=std_logic lab=vss}
T {2u, pulls xd to vbnoff, n type so it keeps its drive up to vbn} 1290 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1400 0 0 {name=MNOD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1370 0 1 {name=l109 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1330 1400 0 0 {name=l110 sig_type=std_logic lab=dnb_d}
C {lab_pin.sym} 1370 1430 0 1 {name=l111 sig_type=std_logic lab=vbnoff}
C {lab_pin.sym} 1370 1400 0 1 {name=l112 sig_type=std_logic lab=vss}
T {dummy, same as MPSU} 1740 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MPSUD l=0.13u w=3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 1 {name=l113 sig_type=std_logic lab=xud}
C {lab_pin.sym} 1780 1400 0 0 {name=l114 sig_type=std_logic lab=up_d}
C {lab_pin.sym} 1820 1370 0 1 {name=l115 sig_type=std_logic lab=vddp}
C {lab_pin.sym} 1820 1400 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {dummy, same as MPCU} 2190 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1400 0 0 {name=MPCUD l=0.25u w=12u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 1430 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2230 1400 0 0 {name=l118 sig_type=std_logic lab=vbpa}
C {lab_pin.sym} 2270 1370 0 1 {name=l119 sig_type=std_logic lab=xud}
C {lab_pin.sym} 2270 1400 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {dummy, same as MPOU} -60 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1750 0 0 {name=MPOUD l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1780 0 1 {name=l121 sig_type=std_logic lab=xud}
C {lab_pin.sym} -20 1750 0 0 {name=l122 sig_type=std_logic lab=upb_d}
C {lab_pin.sym} 20 1720 0 1 {name=l123 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1750 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {dummy, same as MNSD} 390 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1750 0 0 {name=MNSDD l=0.13u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1720 0 1 {name=l125 sig_type=std_logic lab=xdd}
C {lab_pin.sym} 430 1750 0 0 {name=l126 sig_type=std_logic lab=dnb_d}
C {lab_pin.sym} 470 1780 0 1 {name=l127 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 470 1750 0 1 {name=l128 sig_type=std_logic lab=vss}
T {dummy, same as MNCD} 840 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1750 0 0 {name=MNCDD l=0.5u w=6u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1720 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1750 0 0 {name=l130 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 1780 0 1 {name=l131 sig_type=std_logic lab=xdd}
C {lab_pin.sym} 920 1750 0 1 {name=l132 sig_type=std_logic lab=vss}
T {dummy, same as MNOD} 1290 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1750 0 0 {name=MNODD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1720 0 1 {name=l133 sig_type=std_logic lab=xdd}
C {lab_pin.sym} 1330 1750 0 0 {name=l134 sig_type=std_logic lab=dn_d}
C {lab_pin.sym} 1370 1780 0 1 {name=l135 sig_type=std_logic lab=vbnoff}
C {lab_pin.sym} 1370 1750 0 1 {name=l136 sig_type=std_logic lab=vss}
T {half a p source unit, about 40u} 1740 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1750 0 0 {name=MPOF l=0.25u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1780 0 1 {name=l137 sig_type=std_logic lab=vbnoff}
C {lab_pin.sym} 1780 1750 0 0 {name=l138 sig_type=std_logic lab=vbpa}
C {lab_pin.sym} 1820 1720 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1750 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {half an n source unit, so vbnoff sits at vbn and takes the turn-off charge off the gate line} 2190 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1750 0 0 {name=MNOF l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1720 0 1 {name=l141 sig_type=std_logic lab=vbnoff}
C {lab_pin.sym} 2230 1750 0 0 {name=l142 sig_type=std_logic lab=vbnoff}
C {lab_pin.sym} 2270 1780 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 1750 0 1 {name=l144 sig_type=std_logic lab=vss}
T {1.4p holds vbnoff through the turn-off kicks} -60 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=COF w=30.5u l=30.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l145 sig_type=std_logic lab=vbnoff}
C {lab_pin.sym} 0 2130 0 0 {name=l146 sig_type=std_logic lab=vss}
T {replica of MPH, one unit} 390 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 2100 0 0 {name=MPHR l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 2130 0 1 {name=l147 sig_type=std_logic lab=vddr}
C {lab_pin.sym} 430 2100 0 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 2070 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 2100 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {replica of MPSU, one unit} 840 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2100 0 0 {name=MPSR l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2130 0 1 {name=l151 sig_type=std_logic lab=xur}
C {lab_pin.sym} 880 2100 0 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2070 0 1 {name=l153 sig_type=std_logic lab=vddr}
C {lab_pin.sym} 920 2100 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {replica of MPCU, one unit} 1290 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 2100 0 0 {name=MPCR l=0.25u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 2130 0 1 {name=l155 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1330 2100 0 0 {name=l156 sig_type=std_logic lab=vbpa}
C {lab_pin.sym} 1370 2070 0 1 {name=l157 sig_type=std_logic lab=xur}
C {lab_pin.sym} 1370 2100 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {replica of MNCD, one unit} 1740 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2100 0 0 {name=MNCR l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 1 {name=l159 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1780 2100 0 0 {name=l160 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 2130 0 1 {name=l161 sig_type=std_logic lab=xdr}
C {lab_pin.sym} 1820 2100 0 1 {name=l162 sig_type=std_logic lab=vss}
T {replica of MNSD, one unit} 2190 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 2100 0 0 {name=MNSR l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 2070 0 1 {name=l163 sig_type=std_logic lab=xdr}
C {lab_pin.sym} 2230 2100 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2270 2130 0 1 {name=l165 sig_type=std_logic lab=vssr}
C {lab_pin.sym} 2270 2100 0 1 {name=l166 sig_type=std_logic lab=vss}
T {replica of MNH, one unit} -60 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2450 0 0 {name=MNHR l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2420 0 1 {name=l167 sig_type=std_logic lab=vssr}
C {lab_pin.sym} -20 2450 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2480 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2450 0 1 {name=l170 sig_type=std_logic lab=vss}
T {weak inversion so rep can sit at 0.35 V} 390 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 2450 0 0 {name=MNA1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 2420 0 1 {name=l171 sig_type=std_logic lab=amid}
C {lab_pin.sym} 430 2450 0 0 {name=l172 sig_type=std_logic lab=rep}
C {lab_pin.sym} 470 2480 0 1 {name=l173 sig_type=std_logic lab=atail}
C {lab_pin.sym} 470 2450 0 1 {name=l174 sig_type=std_logic lab=vss}
T {weak inversion so out can sit at 0.35 V} 840 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2450 0 0 {name=MNA2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2420 0 1 {name=l175 sig_type=std_logic lab=vbpa}
C {lab_pin.sym} 880 2450 0 0 {name=l176 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 2480 0 1 {name=l177 sig_type=std_logic lab=atail}
C {lab_pin.sym} 920 2450 0 1 {name=l178 sig_type=std_logic lab=vss}
T {mirror load, long for gain} 1290 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 2450 0 0 {name=MPA1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 2480 0 1 {name=l179 sig_type=std_logic lab=amid}
C {lab_pin.sym} 1330 2450 0 0 {name=l180 sig_type=std_logic lab=amid}
C {lab_pin.sym} 1370 2420 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 2450 0 1 {name=l182 sig_type=std_logic lab=vdd}
T {mirror load, long for gain} 1740 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2450 0 0 {name=MPA2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2480 0 1 {name=l183 sig_type=std_logic lab=vbpa}
C {lab_pin.sym} 1780 2450 0 0 {name=l184 sig_type=std_logic lab=amid}
C {lab_pin.sym} 1820 2420 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 2450 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {tail about 4u from vbn} 2190 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 2450 0 0 {name=MNAT l=2.5u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 2420 0 1 {name=l187 sig_type=std_logic lab=atail}
C {lab_pin.sym} 2230 2450 0 0 {name=l188 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2270 2480 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 2450 0 1 {name=l190 sig_type=std_logic lab=vss}
T {2.8p dominant pole of the replica loop} -60 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=CB w=30.5u l=30.5u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l191 sig_type=std_logic lab=vbpa}
C {lab_pin.sym} 0 2830 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {1.4p against switching kicks on vbn} 390 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 2800 0 0 {name=CDN w=30.5u l=30.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 450 2770 0 0 {name=l193 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 450 2830 0 0 {name=l194 sig_type=std_logic lab=vss}
T {1.4p absorbs the charge of the off devices} 840 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2800 0 0 {name=CDP w=30.5u l=30.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 900 2770 0 0 {name=l195 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 900 2830 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {switch to source, short} 1290 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 2800 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1350 2770 0 0 {name=l197 sig_type=std_logic lab=xu}
C {lab_pin.sym} 1350 2830 0 0 {name=l198 sig_type=std_logic lab=vss}
T {switch to source, short} 1740 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2800 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 2770 0 0 {name=l199 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1800 2830 0 0 {name=l200 sig_type=std_logic lab=vss}
T {output strap to the filter} 2190 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2250 2800 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2250 2770 0 0 {name=l201 sig_type=std_logic lab=out}
C {lab_pin.sym} 2250 2830 0 0 {name=l202 sig_type=std_logic lab=vss}
T {replica node to amplifier} -60 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3150 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 3120 0 0 {name=l203 sig_type=std_logic lab=rep}
C {lab_pin.sym} 0 3180 0 0 {name=l204 sig_type=std_logic lab=vss}
T {driver to switch and dummy} 390 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 3150 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 450 3120 0 0 {name=l205 sig_type=std_logic lab=up_d}
C {lab_pin.sym} 450 3180 0 0 {name=l206 sig_type=std_logic lab=vss}
T {driver to switch and dummy} 840 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 3150 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 3120 0 0 {name=l207 sig_type=std_logic lab=upb_d}
C {lab_pin.sym} 900 3180 0 0 {name=l208 sig_type=std_logic lab=vss}
T {driver to switch and dummy} 1290 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 3150 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1350 3120 0 0 {name=l209 sig_type=std_logic lab=dn_d}
C {lab_pin.sym} 1350 3180 0 0 {name=l210 sig_type=std_logic lab=vss}
T {driver to switch and dummy} 1740 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 3150 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 3120 0 0 {name=l211 sig_type=std_logic lab=dnb_d}
C {lab_pin.sym} 1800 3180 0 0 {name=l212 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=upb}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=dnb}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=hold}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=vbp}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=vbn}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=vmid}
C {opin.sym} -400 0 0 0 {name=p11 lab=out}
