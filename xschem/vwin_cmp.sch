v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Control window comparator} -600 -1700 0 0 0.2 0.2 {}
C {iopin.sym} -600 -1600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1540 0 0 {name=p3 lab=vbn}
C {ipin.sym} -600 -1510 0 0 {name=p4 lab=vctrl}
C {opin.sym} -600 -1480 0 0 {name=p5 lab=low}
C {opin.sym} -600 -1450 0 0 {name=p6 lab=high}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RTOP w=1u l=44u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ref_high}
T {60k: 6.7 uA through the divider} -60 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=RMID w=1u l=44u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=ref_high}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=ref_low}
T {matches RTOP, ref_high at 2 vdd/3} 140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RBOT w=1u l=44u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=ref_low}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=vss}
T {matches RTOP, ref_low at vdd/3} 340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MBN l=1.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 620 -30 0 1 {name=l8 lab=bias_p}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=vss}
T {1/72 of the pump's sink: 2 uA} 540 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MBP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=bias_p}
C {lab_pin.sym} 820 30 0 1 {name=l12 lab=bias_p}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l14 lab=vdd}
T {diode for the pMOS sources} 740 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MLT l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l15 lab=bias_p}
C {lab_pin.sym} 1020 30 0 1 {name=l16 lab=tail_low}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l18 lab=vdd}
T {matches MBP: 2 uA tail} 940 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MLA l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=vctrl}
C {lab_pin.sym} 1220 30 0 1 {name=l20 lab=mirror_low}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=tail_low}
C {lab_pin.sym} 1220 0 0 1 {name=l22 lab=vdd}
T {2/0.5 um pMOS pair: works at 0.4 V input, a few mV of offset} 1140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MLB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l23 lab=ref_low}
C {lab_pin.sym} 1420 30 0 1 {name=l24 lab=stage_low}
C {lab_pin.sym} 1420 -30 0 1 {name=l25 lab=tail_low}
C {lab_pin.sym} 1420 0 0 1 {name=l26 lab=vdd}
T {matches MLA} 1340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MLC l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l27 lab=mirror_low}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=mirror_low}
C {lab_pin.sym} 20 280 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l30 lab=vss}
T {mirror load, long for gain} -60 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MLD l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=l31 lab=mirror_low}
C {lab_pin.sym} 220 220 0 1 {name=l32 lab=stage_low}
C {lab_pin.sym} 220 280 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 220 250 0 1 {name=l34 lab=vss}
T {matches MLC} 140 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MLE l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l35 lab=stage_low}
C {lab_pin.sym} 420 220 0 1 {name=l36 lab=gain_low}
C {lab_pin.sym} 420 280 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l38 lab=vss}
T {second stage} 340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MLF l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l39 lab=bias_p}
C {lab_pin.sym} 620 280 0 1 {name=l40 lab=gain_low}
C {lab_pin.sym} 620 220 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 620 250 0 1 {name=l42 lab=vdd}
T {matches MBP: 2 uA load} 540 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MLG l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l43 lab=gain_low}
C {lab_pin.sym} 820 280 0 1 {name=l44 lab=buffer_low}
C {lab_pin.sym} 820 220 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 820 250 0 1 {name=l46 lab=vdd}
T {squares the second stage} 740 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MLH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l47 lab=gain_low}
C {lab_pin.sym} 1020 220 0 1 {name=l48 lab=buffer_low}
C {lab_pin.sym} 1020 280 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1020 250 0 1 {name=l50 lab=vss}
T {squares the second stage} 940 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MLI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l51 lab=buffer_low}
C {lab_pin.sym} 1220 280 0 1 {name=l52 lab=low}
C {lab_pin.sym} 1220 220 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1220 250 0 1 {name=l54 lab=vdd}
T {drives a synchroniser} 1140 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MLJ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=l55 lab=buffer_low}
C {lab_pin.sym} 1420 220 0 1 {name=l56 lab=low}
C {lab_pin.sym} 1420 280 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1420 250 0 1 {name=l58 lab=vss}
T {drives a synchroniser} 1340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MHT l=1.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l59 lab=vbn}
C {lab_pin.sym} 20 470 0 1 {name=l60 lab=tail_high}
C {lab_pin.sym} 20 530 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l62 lab=vss}
T {matches MBN: 2 uA tail} -60 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MHA l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l63 lab=vctrl}
C {lab_pin.sym} 220 470 0 1 {name=l64 lab=mirror_high}
C {lab_pin.sym} 220 530 0 1 {name=l65 lab=tail_high}
C {lab_pin.sym} 220 500 0 1 {name=l66 lab=vss}
T {2/0.5 um nMOS pair: works at vdd - 0.4 V input} 140 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MHB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l67 lab=ref_high}
C {lab_pin.sym} 420 470 0 1 {name=l68 lab=stage_high}
C {lab_pin.sym} 420 530 0 1 {name=l69 lab=tail_high}
C {lab_pin.sym} 420 500 0 1 {name=l70 lab=vss}
T {matches MHA} 340 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MHC l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l71 lab=mirror_high}
C {lab_pin.sym} 620 530 0 1 {name=l72 lab=mirror_high}
C {lab_pin.sym} 620 470 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 620 500 0 1 {name=l74 lab=vdd}
T {mirror load, long for gain} 540 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MHD l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l75 lab=mirror_high}
C {lab_pin.sym} 820 530 0 1 {name=l76 lab=stage_high}
C {lab_pin.sym} 820 470 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 820 500 0 1 {name=l78 lab=vdd}
T {matches MHC} 740 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MHE l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 500 0 0 {name=l79 lab=stage_high}
C {lab_pin.sym} 1020 530 0 1 {name=l80 lab=gain_high}
C {lab_pin.sym} 1020 470 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1020 500 0 1 {name=l82 lab=vdd}
T {second stage} 940 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MHF l=1.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l83 lab=vbn}
C {lab_pin.sym} 1220 470 0 1 {name=l84 lab=gain_high}
C {lab_pin.sym} 1220 530 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l86 lab=vss}
T {matches MBN: 2 uA load} 1140 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MHI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 500 0 0 {name=l87 lab=gain_high}
C {lab_pin.sym} 1420 530 0 1 {name=l88 lab=high}
C {lab_pin.sym} 1420 470 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1420 500 0 1 {name=l90 lab=vdd}
T {drives a synchroniser} 1340 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MHJ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l91 lab=gain_high}
C {lab_pin.sym} 20 720 0 1 {name=l92 lab=high}
C {lab_pin.sym} 20 780 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l94 lab=vss}
T {drives a synchroniser} -60 675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 750 0 0 {name=CWV model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 720 0 0 {name=l95 lab=vctrl}
C {lab_pin.sym} 200 780 0 0 {name=l96 lab=vss}
T {tap from the loop filter} 140 675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 750 0 0 {name=CWRH model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 720 0 0 {name=l97 lab=ref_high}
C {lab_pin.sym} 400 780 0 0 {name=l98 lab=vss}
T {divider tap} 340 675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 750 0 0 {name=CWRL model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l99 lab=ref_low}
C {lab_pin.sym} 600 780 0 0 {name=l100 lab=vss}
T {divider tap} 540 675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 750 0 0 {name=CWB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 720 0 0 {name=l101 lab=bias_p}
C {lab_pin.sym} 800 780 0 0 {name=l102 lab=vss}
T {bias route} 740 675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 750 0 0 {name=CWL model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 720 0 0 {name=l103 lab=low}
C {lab_pin.sym} 1000 780 0 0 {name=l104 lab=vss}
T {route to the synchroniser} 940 675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 750 0 0 {name=CWH model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 720 0 0 {name=l105 lab=high}
C {lab_pin.sym} 1200 780 0 0 {name=l106 lab=vss}
T {route to the synchroniser} 1140 675 0 0 0.2 0.2 {}
