v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Order latch: sampling gates and differential comparator} -600 -1700 0 0 0.2 0.2 {}
C {iopin.sym} -600 -1600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1540 0 0 {name=p3 lab=ck_p}
C {ipin.sym} -600 -1510 0 0 {name=p4 lab=ck_n}
C {ipin.sym} -600 -1480 0 0 {name=p5 lab=d_p}
C {ipin.sym} -600 -1450 0 0 {name=p6 lab=d_n}
C {opin.sym} -600 -1420 0 0 {name=p7 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTNP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ck_n}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=hold_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=d_p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {0.8 um: tracks the tank while ck_p is low} -60 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MTPP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=ck_p}
C {lab_pin.sym} 220 30 0 1 {name=l6 lab=hold_p}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=d_p}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
T {0.8 um, as MTNP, so ck_p and ck_n carry equal gate load} 140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MTNN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=ck_n}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=hold_n}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=d_n}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {matches MTNP, so d_n loads its tank as d_p does} 340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MTPN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=ck_p}
C {lab_pin.sym} 620 30 0 1 {name=l14 lab=hold_n}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=d_n}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
T {matches MTPP} 540 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MBT l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 820 30 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
T {1/0.5 um, gate on vss: 6 to 19 uA over corners, flag settles in 3.6 ns from start} 740 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MIP l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=hold_p}
C {lab_pin.sym} 1020 30 0 1 {name=l22 lab=mirror}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
T {p input: held levels sit 0.4 to 0.6 V at slow, too low for an n pair} 940 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MIN l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=hold_n}
C {lab_pin.sym} 1220 30 0 1 {name=l26 lab=amp}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vdd}
T {matches MIP, 0.25 um long for offset well under the 0.1 V it reads} 1140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MMD l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} 1420 -30 0 1 {name=l30 lab=mirror}
C {lab_pin.sym} 1420 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=vss}
T {mirror diode, long for gain} 1340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MMO l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l33 lab=mirror}
C {lab_pin.sym} 20 220 0 1 {name=l34 lab=amp}
C {lab_pin.sym} 20 280 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=vss}
T {matches MMD} -60 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=l37 lab=amp}
C {lab_pin.sym} 220 280 0 1 {name=l38 lab=amp_b}
C {lab_pin.sym} 220 220 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 220 250 0 1 {name=l40 lab=vdd}
T {0.5 um p, 0.3 um n: light load on the amplifier output} 140 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l41 lab=amp}
C {lab_pin.sym} 420 220 0 1 {name=l42 lab=amp_b}
C {lab_pin.sym} 420 280 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l44 lab=vss}
T {0.5 um p, 0.3 um n: light load on the amplifier output} 340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MPO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l45 lab=amp_b}
C {lab_pin.sym} 620 280 0 1 {name=l46 lab=out}
C {lab_pin.sym} 620 220 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 620 250 0 1 {name=l48 lab=vdd}
T {1 um p, 0.5 um n: drives a synchroniser} 540 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MNO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l49 lab=amp_b}
C {lab_pin.sym} 820 220 0 1 {name=l50 lab=out}
C {lab_pin.sym} 820 280 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 820 250 0 1 {name=l52 lab=vss}
T {1 um p, 0.5 um n: drives a synchroniser} 740 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 250 0 0 {name=CWHP model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1000 220 0 0 {name=l53 lab=hold_p}
C {lab_pin.sym} 1000 280 0 0 {name=l54 lab=vss}
T {local hold node} 940 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 250 0 0 {name=CWHN model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 220 0 0 {name=l55 lab=hold_n}
C {lab_pin.sym} 1200 280 0 0 {name=l56 lab=vss}
T {matches CWHP} 1140 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 250 0 0 {name=CWA model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1400 220 0 0 {name=l57 lab=amp}
C {lab_pin.sym} 1400 280 0 0 {name=l58 lab=vss}
T {local node} 1340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=CWCKP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l59 lab=ck_p}
C {lab_pin.sym} 0 530 0 0 {name=l60 lab=vss}
T {tap from the tank} -60 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 500 0 0 {name=CWCKN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l61 lab=ck_n}
C {lab_pin.sym} 200 530 0 0 {name=l62 lab=vss}
T {matches CWCKP} 140 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=CWDP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l63 lab=d_p}
C {lab_pin.sym} 400 530 0 0 {name=l64 lab=vss}
T {tap from the other tank} 340 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=CWDN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l65 lab=d_n}
C {lab_pin.sym} 600 530 0 0 {name=l66 lab=vss}
T {matches CWDP} 540 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=CWO model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l67 lab=out}
C {lab_pin.sym} 800 530 0 0 {name=l68 lab=vss}
T {route to the synchroniser} 740 425 0 0 0.2 0.2 {}
