v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Pump and CML bias} -400 -400 0 0 0.4 0.4 {}
T {40u wide, near weak inversion for a clean PTAT step} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {8 units, sets the PTAT step across RA} 390 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=MA2 l=1u w=40u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l5 sig_type=std_logic lab=pa}
C {lab_pin.sym} 430 0 0 0 {name=l6 sig_type=std_logic lab=na}
C {lab_pin.sym} 470 30 0 1 {name=l7 sig_type=std_logic lab=ra}
C {lab_pin.sym} 470 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {rsil, its +3100 ppm/K cancels the PTAT step, so 11u nearly holds over temperature. Length fitted over the corners} 840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 0 0 0 {name=RA w=1u l=1016u b=0 m=1 body=vss model=rsil spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l9 sig_type=std_logic lab=ra}
C {lab_pin.sym} 900 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {4 units, 11u} 1290 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 0 0 0 {name=MPA1 l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 30 0 1 {name=l11 sig_type=std_logic lab=na}
C {lab_pin.sym} 1330 0 0 0 {name=l12 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1370 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {diode, 4 units, long L for supply rejection} 1740 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPA2 l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l15 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1780 0 0 0 {name=l16 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {0.4p loop compensation} 2190 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2250 0 0 0 {name=CA w=16.3u l=16.3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2250 -30 0 0 {name=l19 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2250 30 0 0 {name=l20 sig_type=std_logic lab=vss}
T {weak pull-up, under 1u} -60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=MSA1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 380 0 1 {name=l21 sig_type=std_logic lab=sua}
C {lab_pin.sym} -20 350 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 350 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {releases start-up once vbn is up} 390 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 350 0 0 {name=MSA2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 320 0 1 {name=l25 sig_type=std_logic lab=sua}
C {lab_pin.sym} 430 350 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 470 380 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 350 0 1 {name=l28 sig_type=std_logic lab=vss}
T {kicks the mirror gate low} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=MSA3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 320 0 1 {name=l29 sig_type=std_logic lab=pa}
C {lab_pin.sym} 880 350 0 0 {name=l30 sig_type=std_logic lab=sua}
C {lab_pin.sym} 920 380 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 350 0 1 {name=l32 sig_type=std_logic lab=vss}
T {3u/sq as in the first cut, its Vgs share is fitted with MP3B} 1290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 350 0 0 {name=MN1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 320 0 1 {name=l33 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1330 350 0 0 {name=l34 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1370 380 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 350 0 1 {name=l36 sig_type=std_logic lab=vss}
T {follower driving Rrep} 1740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 350 0 0 {name=MN2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 320 0 1 {name=l37 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1780 350 0 0 {name=l38 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1820 380 0 1 {name=l39 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1820 350 0 1 {name=l40 sig_type=std_logic lab=vss}
T {14.25k, 2 x the R1 unit, so the Vgs share of Icp*R1 is free of the resistor corner} 2190 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2250 350 0 0 {name=RREP w=1u l=110.7u b=0 m=2 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 2250 320 0 0 {name=l41 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2250 380 0 0 {name=l42 sig_type=std_logic lab=vss}
T {8 units, 25u into MN1} -60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MP1 l=2u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l43 sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 700 0 0 {name=l44 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 670 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {diode, 8 units of 3u, long L for supply rejection} 390 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 700 0 0 {name=MP2 l=2u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 730 0 1 {name=l47 sig_type=std_logic lab=pg}
C {lab_pin.sym} 430 700 0 0 {name=l48 sig_type=std_logic lab=pg}
C {lab_pin.sym} 470 670 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 700 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {0.4p loop compensation} 840 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 700 0 0 {name=CC w=16.3u l=16.3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 900 670 0 0 {name=l51 sig_type=std_logic lab=fb}
C {lab_pin.sym} 900 730 0 0 {name=l52 sig_type=std_logic lab=vss}
T {weak pull-up, under 1u} 1290 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 700 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 730 0 1 {name=l53 sig_type=std_logic lab=su}
C {lab_pin.sym} 1330 700 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 670 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 700 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {releases start-up once fb is up} 1740 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MS2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l57 sig_type=std_logic lab=su}
C {lab_pin.sym} 1780 700 0 0 {name=l58 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1820 730 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 700 0 1 {name=l60 sig_type=std_logic lab=vss}
T {kicks the mirror gate low} 2190 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 700 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 670 0 1 {name=l61 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2230 700 0 0 {name=l62 sig_type=std_logic lab=su}
C {lab_pin.sym} 2270 730 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 700 0 1 {name=l64 sig_type=std_logic lab=vss}
T {40u wide, near weak inversion for a clean PTAT step} -60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=MC1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l65 sig_type=std_logic lab=nc}
C {lab_pin.sym} -20 1050 0 0 {name=l66 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 1080 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1050 0 1 {name=l68 sig_type=std_logic lab=vss}
T {8 units, sets the PTAT step across RC} 390 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1050 0 0 {name=MC2 l=1u w=40u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1020 0 1 {name=l69 sig_type=std_logic lab=pc}
C {lab_pin.sym} 430 1050 0 0 {name=l70 sig_type=std_logic lab=nc}
C {lab_pin.sym} 470 1080 0 1 {name=l71 sig_type=std_logic lab=rc}
C {lab_pin.sym} 470 1050 0 1 {name=l72 sig_type=std_logic lab=vss}
T {about 13k rppd, 6u of PTAT current} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1050 0 0 {name=RC w=1u l=50u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 900 1020 0 0 {name=l73 sig_type=std_logic lab=rc}
C {lab_pin.sym} 900 1080 0 0 {name=l74 sig_type=std_logic lab=vss}
T {4 units, 6u} 1290 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1050 0 0 {name=MPC1 l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 1080 0 1 {name=l75 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1330 1050 0 0 {name=l76 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1370 1020 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 1050 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {diode, 4 units, long L for supply rejection} 1740 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1050 0 0 {name=MPC2 l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1080 0 1 {name=l79 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1780 1050 0 0 {name=l80 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1820 1020 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1050 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {0.4p loop compensation} 2190 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2250 1050 0 0 {name=CCP w=16.3u l=16.3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2250 1020 0 0 {name=l83 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2250 1080 0 0 {name=l84 sig_type=std_logic lab=vss}
T {weak pull-down, well under the 6u of MSC2 at every corner} -60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MSC1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l85 sig_type=std_logic lab=suc}
C {lab_pin.sym} -20 1400 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1430 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l88 sig_type=std_logic lab=vss}
T {4 units, lifts suc to vdd once core C runs} 390 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1400 0 0 {name=MSC2 l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 1430 0 1 {name=l89 sig_type=std_logic lab=suc}
C {lab_pin.sym} 430 1400 0 0 {name=l90 sig_type=std_logic lab=pc}
C {lab_pin.sym} 470 1370 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 1400 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {feeds MC1 while suc is low} 840 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MSC3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1430 0 1 {name=l93 sig_type=std_logic lab=nc}
C {lab_pin.sym} 880 1400 0 0 {name=l94 sig_type=std_logic lab=suc}
C {lab_pin.sym} 920 1370 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1400 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {17 units of core A, two thirds of the 75u} 1290 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1400 0 0 {name=MP3 l=2u w=4u ng=1 m=17 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 1430 0 1 {name=l97 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1330 1400 0 0 {name=l98 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1370 1370 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 1400 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {8 units of core B. The share is fitted so that Icp*R1 holds over process and temperature} 1740 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MP3B l=2u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 1 {name=l101 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1780 1400 0 0 {name=l102 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1820 1370 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1400 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {pump n source unit, diode} 2190 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1400 0 0 {name=MNB1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1370 0 1 {name=l105 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2230 1400 0 0 {name=l106 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2270 1430 0 1 {name=l107 sig_type=std_logic lab=yb}
C {lab_pin.sym} 2270 1400 0 1 {name=l108 sig_type=std_logic lab=vss}
T {replica of the n switch} -60 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=MNB2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l109 sig_type=std_logic lab=yb}
C {lab_pin.sym} -20 1750 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1780 0 1 {name=l111 sig_type=std_logic lab=hb}
C {lab_pin.sym} 20 1750 0 1 {name=l112 sig_type=std_logic lab=vss}
T {replica of the n hold device} 390 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1750 0 0 {name=MNB3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1720 0 1 {name=l113 sig_type=std_logic lab=hb}
C {lab_pin.sym} 430 1750 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 1780 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 1750 0 1 {name=l116 sig_type=std_logic lab=vss}
T {copy of MNB1 sinking 75u} 840 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1750 0 0 {name=MNB4 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1720 0 1 {name=l117 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 1750 0 0 {name=l118 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 1780 0 1 {name=l119 sig_type=std_logic lab=yc}
C {lab_pin.sym} 920 1750 0 1 {name=l120 sig_type=std_logic lab=vss}
T {replica of the n switch} 1290 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1750 0 0 {name=MNB5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1720 0 1 {name=l121 sig_type=std_logic lab=yc}
C {lab_pin.sym} 1330 1750 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 1780 0 1 {name=l123 sig_type=std_logic lab=hc}
C {lab_pin.sym} 1370 1750 0 1 {name=l124 sig_type=std_logic lab=vss}
T {replica of the n hold device} 1740 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1750 0 0 {name=MNB6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1720 0 1 {name=l125 sig_type=std_logic lab=hc}
C {lab_pin.sym} 1780 1750 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1780 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1750 0 1 {name=l128 sig_type=std_logic lab=vss}
T {pump p source unit, diode} 2190 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1750 0 0 {name=MPB1 l=0.25u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 1780 0 1 {name=l129 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2230 1750 0 0 {name=l130 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2270 1720 0 1 {name=l131 sig_type=std_logic lab=xc}
C {lab_pin.sym} 2270 1750 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {replica of the p switch} -60 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPB2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l133 sig_type=std_logic lab=xc}
C {lab_pin.sym} -20 2100 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2070 0 1 {name=l135 sig_type=std_logic lab=wc}
C {lab_pin.sym} 20 2100 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {replica of the p hold device} 390 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 2100 0 0 {name=MPB3 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 2130 0 1 {name=l137 sig_type=std_logic lab=wc}
C {lab_pin.sym} 430 2100 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 2070 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 2100 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {41 units of core B, 125u falling with temperature} 840 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2100 0 0 {name=MP4 l=2u w=4u ng=1 m=41 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2130 0 1 {name=l141 sig_type=std_logic lab=vbn_cml}
C {lab_pin.sym} 880 2100 0 0 {name=l142 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 2070 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2100 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {27 units of core C, 40u rising with temperature} 1290 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 2100 0 0 {name=MP5 l=2u w=4u ng=1 m=27 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 2130 0 1 {name=l145 sig_type=std_logic lab=vbn_cml}
C {lab_pin.sym} 1330 2100 0 0 {name=l146 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1370 2070 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 2100 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {13 units of core A, 37u. Shares fitted over the corners for 200u} 1740 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2100 0 0 {name=MP6 l=2u w=4u ng=1 m=13 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2130 0 1 {name=l149 sig_type=std_logic lab=vbn_cml}
C {lab_pin.sym} 1780 2100 0 0 {name=l150 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1820 2070 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 2100 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {size fixed by the CML mirrors} 2190 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 2100 0 0 {name=MNCML l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 2070 0 1 {name=l153 sig_type=std_logic lab=vbn_cml}
C {lab_pin.sym} 2230 2100 0 0 {name=l154 sig_type=std_logic lab=vbn_cml}
C {lab_pin.sym} 2270 2130 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 2100 0 1 {name=l156 sig_type=std_logic lab=vss}
T {about 50k, holds the pump output in hold at 12u of supply current} -60 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2450 0 0 {name=RM1 w=0.5u l=47.5u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 0 2420 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2480 0 0 {name=l158 sig_type=std_logic lab=vmid}
T {about 50k, matches RM1} 390 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 2450 0 0 {name=RM2 w=0.5u l=47.5u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 450 2420 0 0 {name=l159 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 450 2480 0 0 {name=l160 sig_type=std_logic lab=vss}
T {0.4p against kicks through the hold gate} 840 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2450 0 0 {name=CM w=16.3u l=16.3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 900 2420 0 0 {name=l161 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 900 2480 0 0 {name=l162 sig_type=std_logic lab=vss}
T {mirror gate bus to four arrays} 1290 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 2450 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1350 2420 0 0 {name=l163 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1350 2480 0 0 {name=l164 sig_type=std_logic lab=vss}
T {route to the pump} 1740 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2450 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 2420 0 0 {name=l165 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1800 2480 0 0 {name=l166 sig_type=std_logic lab=vss}
T {route to the pump} 2190 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2250 2450 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2250 2420 0 0 {name=l167 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2250 2480 0 0 {name=l168 sig_type=std_logic lab=vss}
T {mirror gate bus to four arrays} -60 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2800 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l169 sig_type=std_logic lab=pa}
C {lab_pin.sym} 0 2830 0 0 {name=l170 sig_type=std_logic lab=vss}
T {mirror gate bus to four arrays} 390 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 2800 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 450 2770 0 0 {name=l171 sig_type=std_logic lab=pc}
C {lab_pin.sym} 450 2830 0 0 {name=l172 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -240 0 0 {name=p3 lab=vbn_cml}
C {opin.sym} -400 -210 0 0 {name=p4 lab=vbp}
C {opin.sym} -400 -180 0 0 {name=p5 lab=vbn}
C {opin.sym} -400 -150 0 0 {name=p6 lab=vmid}
