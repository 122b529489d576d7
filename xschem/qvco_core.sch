v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Quadrature LC VCO core} -400 -760 0 0 0.5 0.5 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=band3}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=band2}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=band1}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=band0}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=i_p}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=i_n}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=q_p}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=q_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPI1 l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=i_n}
C {lab_pin.sym} 20 -370 0 1 {name=l2 lab=i_p}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {min L, 2 um fingers, starts at slow with coil Q 7.3} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -400 0 0 {name=MPI2 l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -400 0 0 {name=l5 lab=i_p}
C {lab_pin.sym} 500 -370 0 1 {name=l6 lab=i_n}
C {lab_pin.sym} 500 -430 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 500 -400 0 1 {name=l8 lab=vdd}
T {matches MPI1} 540 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNI1 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l9 lab=i_n}
C {lab_pin.sym} 20 -230 0 1 {name=l10 lab=i_p}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=vss}
T {2/3 of MP, holds the common mode down against the coupling pairs so the core starts at slow-cold, 7.1 mW core at typical} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -200 0 0 {name=MNI2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -200 0 0 {name=l13 lab=i_p}
C {lab_pin.sym} 500 -230 0 1 {name=l14 lab=i_n}
C {lab_pin.sym} 500 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 500 -200 0 1 {name=l16 lab=vss}
T {matches MNI1} 540 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -400 0 0 {name=MCI1 l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -400 0 0 {name=l17 lab=gq_p}
C {lab_pin.sym} 980 -370 0 1 {name=l18 lab=i_p}
C {lab_pin.sym} 980 -430 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 980 -400 0 1 {name=l20 lab=vdd}
T {equal to MP, ratio 1 holds I/Q error under 3.2 deg at slow} 1020 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -400 0 0 {name=MCI2 l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -400 0 0 {name=l21 lab=gq_n}
C {lab_pin.sym} 1460 -370 0 1 {name=l22 lab=i_n}
C {lab_pin.sym} 1460 -430 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1460 -400 0 1 {name=l24 lab=vdd}
T {equal to MP, ratio 1 holds I/Q error under 3.2 deg at slow} 1500 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 -150 0 0 {name=RGI1 w=2u l=3u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 960 -180 0 0 {name=l25 lab=i_p}
C {lab_pin.sym} 960 -120 0 0 {name=l26 lab=gi_p}
T {422 ohm, 45 deg lag with coupling gate C, 2 um wide to match} 1000 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 -150 0 0 {name=RGI2 w=2u l=3u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1440 -180 0 0 {name=l27 lab=i_n}
C {lab_pin.sym} 1440 -120 0 0 {name=l28 lab=gi_n}
T {422 ohm, 45 deg lag with coupling gate C, 2 um wide to match} 1480 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CBI0P model=cap_cmim w=3.465u l=3.465u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l29 lab=i_p}
C {lab_pin.sym} 0 230 0 0 {name=l30 lab=si0_p}
T {x1, step for 65% overlap, trimmed for DNL} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 200 0 0 {name=CBI0N model=cap_cmim w=3.465u l=3.465u m=1 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l31 lab=i_n}
C {lab_pin.sym} 320 230 0 0 {name=l32 lab=si0_n}
T {matches CBI0P} 360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MSI0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 200 0 0 {name=l33 lab=band0}
C {lab_pin.sym} 740 170 0 1 {name=l34 lab=si0_p}
C {lab_pin.sym} 740 230 0 1 {name=l35 lab=si0_n}
C {lab_pin.sym} 740 200 0 1 {name=l36 lab=vss}
T {4 um a unit x1, estimated cell Q 20 when on} 780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RBI0P w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l37 lab=si0_p}
C {lab_pin.sym} 1200 230 0 0 {name=l38 lab=bandb0}
T {20k, biases switch nodes, light tank load} 1240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 200 0 0 {name=RBI0N w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l39 lab=si0_n}
C {lab_pin.sym} 1520 230 0 0 {name=l40 lab=bandb0}
T {20k, matches} 1560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 460 0 0 {name=CBI1P model=cap_cmim w=3.398u l=3.398u m=2 spiceprefix=X}
C {lab_pin.sym} 0 430 0 0 {name=l45 lab=i_p}
C {lab_pin.sym} 0 490 0 0 {name=l46 lab=si1_p}
T {x2, step for 65% overlap, trimmed for DNL} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 460 0 0 {name=CBI1N model=cap_cmim w=3.398u l=3.398u m=2 spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l47 lab=i_n}
C {lab_pin.sym} 320 490 0 0 {name=l48 lab=si1_n}
T {matches CBI1P} 360 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 460 0 0 {name=MSI1 l=0.13u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 460 0 0 {name=l49 lab=band1}
C {lab_pin.sym} 740 430 0 1 {name=l50 lab=si1_p}
C {lab_pin.sym} 740 490 0 1 {name=l51 lab=si1_n}
C {lab_pin.sym} 740 460 0 1 {name=l52 lab=vss}
T {4 um a unit x2, estimated cell Q 20 when on} 780 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 460 0 0 {name=RBI1P w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1200 430 0 0 {name=l53 lab=si1_p}
C {lab_pin.sym} 1200 490 0 0 {name=l54 lab=bandb1}
T {20k, biases switch nodes, light tank load} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 460 0 0 {name=RBI1N w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l55 lab=si1_n}
C {lab_pin.sym} 1520 490 0 0 {name=l56 lab=bandb1}
T {20k, matches} 1560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=CBI2P model=cap_cmim w=3.364u l=3.364u m=4 spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l61 lab=i_p}
C {lab_pin.sym} 0 750 0 0 {name=l62 lab=si2_p}
T {x4, step for 65% overlap, trimmed for DNL} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 720 0 0 {name=CBI2N model=cap_cmim w=3.364u l=3.364u m=4 spiceprefix=X}
C {lab_pin.sym} 320 690 0 0 {name=l63 lab=i_n}
C {lab_pin.sym} 320 750 0 0 {name=l64 lab=si2_n}
T {matches CBI2P} 360 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 720 0 0 {name=MSI2 l=0.13u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 720 0 0 {name=l65 lab=band2}
C {lab_pin.sym} 740 690 0 1 {name=l66 lab=si2_p}
C {lab_pin.sym} 740 750 0 1 {name=l67 lab=si2_n}
C {lab_pin.sym} 740 720 0 1 {name=l68 lab=vss}
T {4 um a unit x4, estimated cell Q 20 when on} 780 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 720 0 0 {name=RBI2P w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1200 690 0 0 {name=l69 lab=si2_p}
C {lab_pin.sym} 1200 750 0 0 {name=l70 lab=bandb2}
T {20k, biases switch nodes, light tank load} 1240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 720 0 0 {name=RBI2N w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1520 690 0 0 {name=l71 lab=si2_n}
C {lab_pin.sym} 1520 750 0 0 {name=l72 lab=bandb2}
T {20k, matches} 1560 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 980 0 0 {name=CBI3P model=cap_cmim w=3.3u l=3.3u m=8 spiceprefix=X}
C {lab_pin.sym} 0 950 0 0 {name=l77 lab=i_p}
C {lab_pin.sym} 0 1010 0 0 {name=l78 lab=si3_p}
T {x8, step for 65% overlap, trimmed for DNL on the extracted core} 40 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 980 0 0 {name=CBI3N model=cap_cmim w=3.3u l=3.3u m=8 spiceprefix=X}
C {lab_pin.sym} 320 950 0 0 {name=l79 lab=i_n}
C {lab_pin.sym} 320 1010 0 0 {name=l80 lab=si3_n}
T {matches CBI3P} 360 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 980 0 0 {name=MSI3 l=0.13u w=4u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 980 0 0 {name=l81 lab=band3}
C {lab_pin.sym} 740 950 0 1 {name=l82 lab=si3_p}
C {lab_pin.sym} 740 1010 0 1 {name=l83 lab=si3_n}
C {lab_pin.sym} 740 980 0 1 {name=l84 lab=vss}
T {4 um a unit x8, estimated cell Q 20 when on} 780 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 980 0 0 {name=RBI3P w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1200 950 0 0 {name=l85 lab=si3_p}
C {lab_pin.sym} 1200 1010 0 0 {name=l86 lab=bandb3}
T {20k, biases switch nodes, light tank load} 1240 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 980 0 0 {name=RBI3N w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1520 950 0 0 {name=l87 lab=si3_n}
C {lab_pin.sym} 1520 1010 0 0 {name=l88 lab=bandb3}
T {20k, matches} 1560 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CVI1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l93 lab=i_p}
C {lab_pin.sym} 0 1330 0 0 {name=l94 lab=vi_p}
T {600 fF, 5x varactor C, keeps its span} 40 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MVI1 l=0.5u w=14.4u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} -20 1500 0 0 {name=l95 lab=vi_p}
C {lab_pin.sym} 20 1470 0 1 {name=l96 lab=vctrl}
C {lab_pin.sym} 20 1530 0 1 {name=l97 lab=vctrl}
C {lab_pin.sym} 20 1500 0 1 {name=l98 lab=vss}
T {Kvco 410 MHz/V near 6.4 GHz, 1.2 um fingers} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=RVI1 w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 0 1670 0 0 {name=l99 lab=vi_p}
C {lab_pin.sym} 0 1730 0 0 {name=l100 lab=vbv}
T {20k, gate bias, light tank load} 40 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1300 0 0 {name=CVI2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1270 0 0 {name=l101 lab=i_n}
C {lab_pin.sym} 800 1330 0 0 {name=l102 lab=vi_n}
T {600 fF, 5x varactor C, keeps its span} 840 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MVI2 l=0.5u w=14.4u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 780 1500 0 0 {name=l103 lab=vi_n}
C {lab_pin.sym} 820 1470 0 1 {name=l104 lab=vctrl}
C {lab_pin.sym} 820 1530 0 1 {name=l105 lab=vctrl}
C {lab_pin.sym} 820 1500 0 1 {name=l106 lab=vss}
T {Kvco 410 MHz/V near 6.4 GHz, 1.2 um fingers} 860 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1700 0 0 {name=RVI2 w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 800 1670 0 0 {name=l107 lab=vi_n}
C {lab_pin.sym} 800 1730 0 0 {name=l108 lab=vbv}
T {20k, gate bias, light tank load} 840 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -400 0 0 {name=MPQ1 l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -400 0 0 {name=l119 lab=q_n}
C {lab_pin.sym} 2260 -370 0 1 {name=l120 lab=q_p}
C {lab_pin.sym} 2260 -430 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2260 -400 0 1 {name=l122 lab=vdd}
T {min L, 2 um fingers, starts at slow with coil Q 7.3} 2300 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -400 0 0 {name=MPQ2 l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 -400 0 0 {name=l123 lab=q_p}
C {lab_pin.sym} 2740 -370 0 1 {name=l124 lab=q_n}
C {lab_pin.sym} 2740 -430 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2740 -400 0 1 {name=l126 lab=vdd}
T {matches MPQ1} 2780 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -200 0 0 {name=MNQ1 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -200 0 0 {name=l127 lab=q_n}
C {lab_pin.sym} 2260 -230 0 1 {name=l128 lab=q_p}
C {lab_pin.sym} 2260 -170 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 2260 -200 0 1 {name=l130 lab=vss}
T {2/3 of MP, holds the common mode down against the coupling pairs so the core starts at slow-cold, 7.1 mW core at typical} 2300 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 -200 0 0 {name=MNQ2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 -200 0 0 {name=l131 lab=q_p}
C {lab_pin.sym} 2740 -230 0 1 {name=l132 lab=q_n}
C {lab_pin.sym} 2740 -170 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2740 -200 0 1 {name=l134 lab=vss}
T {matches MNQ1} 2780 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -400 0 0 {name=MCQ1 l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -400 0 0 {name=l135 lab=gi_n}
C {lab_pin.sym} 3220 -370 0 1 {name=l136 lab=q_p}
C {lab_pin.sym} 3220 -430 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 3220 -400 0 1 {name=l138 lab=vdd}
T {equal to MP, ratio 1 holds I/Q error under 3.2 deg at slow} 3260 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 -400 0 0 {name=MCQ2 l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 -400 0 0 {name=l139 lab=gi_p}
C {lab_pin.sym} 3700 -370 0 1 {name=l140 lab=q_n}
C {lab_pin.sym} 3700 -430 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 3700 -400 0 1 {name=l142 lab=vdd}
T {equal to MP, ratio 1 holds I/Q error under 3.2 deg at slow} 3740 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 -150 0 0 {name=RGQ1 w=2u l=3u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 3200 -180 0 0 {name=l143 lab=q_p}
C {lab_pin.sym} 3200 -120 0 0 {name=l144 lab=gq_p}
T {422 ohm, 45 deg lag with coupling gate C, 2 um wide to match} 3240 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3680 -150 0 0 {name=RGQ2 w=2u l=3u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 3680 -180 0 0 {name=l145 lab=q_n}
C {lab_pin.sym} 3680 -120 0 0 {name=l146 lab=gq_n}
T {422 ohm, 45 deg lag with coupling gate C, 2 um wide to match} 3720 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 200 0 0 {name=CBQ0P model=cap_cmim w=3.465u l=3.465u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 170 0 0 {name=l147 lab=q_p}
C {lab_pin.sym} 2240 230 0 0 {name=l148 lab=sq0_p}
T {x1, step for 65% overlap, trimmed for DNL} 2280 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2560 200 0 0 {name=CBQ0N model=cap_cmim w=3.465u l=3.465u m=1 spiceprefix=X}
C {lab_pin.sym} 2560 170 0 0 {name=l149 lab=q_n}
C {lab_pin.sym} 2560 230 0 0 {name=l150 lab=sq0_n}
T {matches CBQ0P} 2600 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 200 0 0 {name=MSQ0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 200 0 0 {name=l151 lab=band0}
C {lab_pin.sym} 2980 170 0 1 {name=l152 lab=sq0_p}
C {lab_pin.sym} 2980 230 0 1 {name=l153 lab=sq0_n}
C {lab_pin.sym} 2980 200 0 1 {name=l154 lab=vss}
T {4 um a unit x1, estimated cell Q 20 when on} 3020 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3440 200 0 0 {name=RBQ0P w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 3440 170 0 0 {name=l155 lab=sq0_p}
C {lab_pin.sym} 3440 230 0 0 {name=l156 lab=bandb0}
T {20k, biases switch nodes, light tank load} 3480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3760 200 0 0 {name=RBQ0N w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 3760 170 0 0 {name=l157 lab=sq0_n}
C {lab_pin.sym} 3760 230 0 0 {name=l158 lab=bandb0}
T {20k, matches} 3800 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 460 0 0 {name=CBQ1P model=cap_cmim w=3.398u l=3.398u m=2 spiceprefix=X}
C {lab_pin.sym} 2240 430 0 0 {name=l163 lab=q_p}
C {lab_pin.sym} 2240 490 0 0 {name=l164 lab=sq1_p}
T {x2, step for 65% overlap, trimmed for DNL} 2280 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2560 460 0 0 {name=CBQ1N model=cap_cmim w=3.398u l=3.398u m=2 spiceprefix=X}
C {lab_pin.sym} 2560 430 0 0 {name=l165 lab=q_n}
C {lab_pin.sym} 2560 490 0 0 {name=l166 lab=sq1_n}
T {matches CBQ1P} 2600 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 460 0 0 {name=MSQ1 l=0.13u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 460 0 0 {name=l167 lab=band1}
C {lab_pin.sym} 2980 430 0 1 {name=l168 lab=sq1_p}
C {lab_pin.sym} 2980 490 0 1 {name=l169 lab=sq1_n}
C {lab_pin.sym} 2980 460 0 1 {name=l170 lab=vss}
T {4 um a unit x2, estimated cell Q 20 when on} 3020 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3440 460 0 0 {name=RBQ1P w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 3440 430 0 0 {name=l171 lab=sq1_p}
C {lab_pin.sym} 3440 490 0 0 {name=l172 lab=bandb1}
T {20k, biases switch nodes, light tank load} 3480 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3760 460 0 0 {name=RBQ1N w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 3760 430 0 0 {name=l173 lab=sq1_n}
C {lab_pin.sym} 3760 490 0 0 {name=l174 lab=bandb1}
T {20k, matches} 3800 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 720 0 0 {name=CBQ2P model=cap_cmim w=3.364u l=3.364u m=4 spiceprefix=X}
C {lab_pin.sym} 2240 690 0 0 {name=l179 lab=q_p}
C {lab_pin.sym} 2240 750 0 0 {name=l180 lab=sq2_p}
T {x4, step for 65% overlap, trimmed for DNL} 2280 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2560 720 0 0 {name=CBQ2N model=cap_cmim w=3.364u l=3.364u m=4 spiceprefix=X}
C {lab_pin.sym} 2560 690 0 0 {name=l181 lab=q_n}
C {lab_pin.sym} 2560 750 0 0 {name=l182 lab=sq2_n}
T {matches CBQ2P} 2600 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 720 0 0 {name=MSQ2 l=0.13u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 720 0 0 {name=l183 lab=band2}
C {lab_pin.sym} 2980 690 0 1 {name=l184 lab=sq2_p}
C {lab_pin.sym} 2980 750 0 1 {name=l185 lab=sq2_n}
C {lab_pin.sym} 2980 720 0 1 {name=l186 lab=vss}
T {4 um a unit x4, estimated cell Q 20 when on} 3020 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3440 720 0 0 {name=RBQ2P w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 3440 690 0 0 {name=l187 lab=sq2_p}
C {lab_pin.sym} 3440 750 0 0 {name=l188 lab=bandb2}
T {20k, biases switch nodes, light tank load} 3480 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3760 720 0 0 {name=RBQ2N w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 3760 690 0 0 {name=l189 lab=sq2_n}
C {lab_pin.sym} 3760 750 0 0 {name=l190 lab=bandb2}
T {20k, matches} 3800 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 980 0 0 {name=CBQ3P model=cap_cmim w=3.3u l=3.3u m=8 spiceprefix=X}
C {lab_pin.sym} 2240 950 0 0 {name=l195 lab=q_p}
C {lab_pin.sym} 2240 1010 0 0 {name=l196 lab=sq3_p}
T {x8, step for 65% overlap, trimmed for DNL on the extracted core} 2280 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2560 980 0 0 {name=CBQ3N model=cap_cmim w=3.3u l=3.3u m=8 spiceprefix=X}
C {lab_pin.sym} 2560 950 0 0 {name=l197 lab=q_n}
C {lab_pin.sym} 2560 1010 0 0 {name=l198 lab=sq3_n}
T {matches CBQ3P} 2600 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 980 0 0 {name=MSQ3 l=0.13u w=4u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 980 0 0 {name=l199 lab=band3}
C {lab_pin.sym} 2980 950 0 1 {name=l200 lab=sq3_p}
C {lab_pin.sym} 2980 1010 0 1 {name=l201 lab=sq3_n}
C {lab_pin.sym} 2980 980 0 1 {name=l202 lab=vss}
T {4 um a unit x8, estimated cell Q 20 when on} 3020 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3440 980 0 0 {name=RBQ3P w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 3440 950 0 0 {name=l203 lab=sq3_p}
C {lab_pin.sym} 3440 1010 0 0 {name=l204 lab=bandb3}
T {20k, biases switch nodes, light tank load} 3480 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3760 980 0 0 {name=RBQ3N w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 3760 950 0 0 {name=l205 lab=sq3_n}
C {lab_pin.sym} 3760 1010 0 0 {name=l206 lab=bandb3}
T {20k, matches} 3800 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 1300 0 0 {name=CVQ1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1270 0 0 {name=l211 lab=q_p}
C {lab_pin.sym} 2240 1330 0 0 {name=l212 lab=vq_p}
T {600 fF, 5x varactor C, keeps its span} 2280 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1500 0 0 {name=MVQ1 l=0.5u w=14.4u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 2220 1500 0 0 {name=l213 lab=vq_p}
C {lab_pin.sym} 2260 1470 0 1 {name=l214 lab=vctrl}
C {lab_pin.sym} 2260 1530 0 1 {name=l215 lab=vctrl}
C {lab_pin.sym} 2260 1500 0 1 {name=l216 lab=vss}
T {Kvco 410 MHz/V near 6.4 GHz, 1.2 um fingers} 2300 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 1700 0 0 {name=RVQ1 w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 2240 1670 0 0 {name=l217 lab=vq_p}
C {lab_pin.sym} 2240 1730 0 0 {name=l218 lab=vbv}
T {20k, gate bias, light tank load} 2280 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3040 1300 0 0 {name=CVQ2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 3040 1270 0 0 {name=l219 lab=q_n}
C {lab_pin.sym} 3040 1330 0 0 {name=l220 lab=vq_n}
T {600 fF, 5x varactor C, keeps its span} 3080 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 1500 0 0 {name=MVQ2 l=0.5u w=14.4u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 3020 1500 0 0 {name=l221 lab=vq_n}
C {lab_pin.sym} 3060 1470 0 1 {name=l222 lab=vctrl}
C {lab_pin.sym} 3060 1530 0 1 {name=l223 lab=vctrl}
C {lab_pin.sym} 3060 1500 0 1 {name=l224 lab=vss}
T {Kvco 410 MHz/V near 6.4 GHz, 1.2 um fingers} 3100 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3040 1700 0 0 {name=RVQ2 w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 3040 1670 0 0 {name=l225 lab=vq_n}
C {lab_pin.sym} 3040 1730 0 0 {name=l226 lab=vbv}
T {20k, gate bias, light tank load} 3080 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4800 900 0 0 {name=RDT w=0.5u l=9.8u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 4800 870 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 4800 930 0 0 {name=l238 lab=vbv}
T {5.2k, varactor gates at 0.79 vdd} 4840 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4800 1100 0 0 {name=RDB w=0.5u l=38u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 4800 1070 0 0 {name=l239 lab=vbv}
C {lab_pin.sym} 4800 1130 0 0 {name=l240 lab=vss}
T {19.7k, 48 uA divider} 4840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5120 1100 0 0 {name=CDV model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 5120 1070 0 0 {name=l241 lab=vbv}
C {lab_pin.sym} 5120 1130 0 0 {name=l242 lab=vss}
T {150 fF, quiets varactor bias} 5160 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -400 0 0 {name=MPB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 -400 0 0 {name=l243 lab=band0}
C {lab_pin.sym} 4820 -370 0 1 {name=l244 lab=bandb0}
C {lab_pin.sym} 4820 -430 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 4820 -400 0 1 {name=l246 lab=vdd}
T {minimum, drives 20k loads only} 4860 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -300 0 0 {name=MNB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 -300 0 0 {name=l247 lab=band0}
C {lab_pin.sym} 4820 -330 0 1 {name=l248 lab=bandb0}
C {lab_pin.sym} 4820 -270 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 4820 -300 0 1 {name=l250 lab=vss}
T {1 um, so that the drawn gate via clears the drain stripes; drives 20k loads only} 4860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -100 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 -100 0 0 {name=l251 lab=band1}
C {lab_pin.sym} 4820 -70 0 1 {name=l252 lab=bandb1}
C {lab_pin.sym} 4820 -130 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 4820 -100 0 1 {name=l254 lab=vdd}
T {minimum, drives 20k loads only} 4860 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 0 0 0 {name=l255 lab=band1}
C {lab_pin.sym} 4820 -30 0 1 {name=l256 lab=bandb1}
C {lab_pin.sym} 4820 30 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 4820 0 0 1 {name=l258 lab=vss}
T {1 um, so that the drawn gate via clears the drain stripes; drives 20k loads only} 4860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 200 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 200 0 0 {name=l259 lab=band2}
C {lab_pin.sym} 4820 230 0 1 {name=l260 lab=bandb2}
C {lab_pin.sym} 4820 170 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 4820 200 0 1 {name=l262 lab=vdd}
T {minimum, drives 20k loads only} 4860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 300 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 300 0 0 {name=l263 lab=band2}
C {lab_pin.sym} 4820 270 0 1 {name=l264 lab=bandb2}
C {lab_pin.sym} 4820 330 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 4820 300 0 1 {name=l266 lab=vss}
T {1 um, so that the drawn gate via clears the drain stripes; drives 20k loads only} 4860 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 500 0 0 {name=MPB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 500 0 0 {name=l267 lab=band3}
C {lab_pin.sym} 4820 530 0 1 {name=l268 lab=bandb3}
C {lab_pin.sym} 4820 470 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 4820 500 0 1 {name=l270 lab=vdd}
T {minimum, drives 20k loads only} 4860 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 600 0 0 {name=MNB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 600 0 0 {name=l271 lab=band3}
C {lab_pin.sym} 4820 570 0 1 {name=l272 lab=bandb3}
C {lab_pin.sym} 4820 630 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 4820 600 0 1 {name=l274 lab=vss}
T {1 um, so that the drawn gate via clears the drain stripes; drives 20k loads only} 4860 580 0 0 0.2 0.2 {}
