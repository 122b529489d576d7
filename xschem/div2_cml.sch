v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CML master-slave divide-by-2} -600 -1700 0 0 0.2 0.2 {}
C {iopin.sym} -600 -1600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1540 0 0 {name=p3 lab=vbn_cml}
C {ipin.sym} -600 -1510 0 0 {name=p4 lab=in_p}
C {ipin.sym} -600 -1480 0 0 {name=p5 lab=in_n}
C {opin.sym} -600 -1450 0 0 {name=p6 lab=out_p}
C {opin.sym} -600 -1420 0 0 {name=p7 lab=out_n}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ck_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=in_p}
T {38 fF, about 2x the two clock gates} -60 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CCN model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=ck_n}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=in_n}
T {matches CCP} 140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RBP w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=ckbias}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=ck_p}
T {20k keeps the tank Q} 340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RBN w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=ckbias}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=ck_n}
T {matches RBP} 540 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RDT w=0.5u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=ckbias}
T {clock bias at 0.89 vdd for tail headroom} 740 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RDB w=0.5u l=34u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=ckbias}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=vss}
T {61 uA divider with RDT} 940 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CDEC model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=ckbias}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=vss}
T {96 fF holds the clock bias quiet} 1140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=CWIP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 lab=in_p}
C {lab_pin.sym} 1400 30 0 0 {name=l16 lab=vss}
T {bottom plate of CCP and tank stub} 1340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 250 0 0 {name=CWIN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l17 lab=in_n}
C {lab_pin.sym} 0 280 0 0 {name=l18 lab=vss}
T {matches CWIP} -60 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MTM l=0.5u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=l19 lab=vbn_cml}
C {lab_pin.sym} 220 220 0 1 {name=l20 lab=tail_m}
C {lab_pin.sym} 220 280 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 220 250 0 1 {name=l22 lab=vss}
T {4x the 200 uA reference for 0.8 mA a latch} 140 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MCMT l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l23 lab=ck_p}
C {lab_pin.sym} 420 220 0 1 {name=l24 lab=ct_m}
C {lab_pin.sym} 420 280 0 1 {name=l25 lab=tail_m}
C {lab_pin.sym} 420 250 0 1 {name=l26 lab=vss}
T {min L, 8u leaves the tail 0.2 V at slow} 340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MCMH l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l27 lab=ck_n}
C {lab_pin.sym} 620 220 0 1 {name=l28 lab=ch_m}
C {lab_pin.sym} 620 280 0 1 {name=l29 lab=tail_m}
C {lab_pin.sym} 620 250 0 1 {name=l30 lab=vss}
T {matches MCMT} 540 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MDMP l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l31 lab=out_n}
C {lab_pin.sym} 820 220 0 1 {name=l32 lab=m_n}
C {lab_pin.sym} 820 280 0 1 {name=l33 lab=ct_m}
C {lab_pin.sym} 820 250 0 1 {name=l34 lab=vss}
T {min L, 12u, narrower loses swing at 8 GHz} 740 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MDMN l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l35 lab=out_p}
C {lab_pin.sym} 1020 220 0 1 {name=l36 lab=m_p}
C {lab_pin.sym} 1020 280 0 1 {name=l37 lab=ct_m}
C {lab_pin.sym} 1020 250 0 1 {name=l38 lab=vss}
T {matches MDMP} 940 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MXMP l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l39 lab=m_p}
C {lab_pin.sym} 1220 220 0 1 {name=l40 lab=m_n}
C {lab_pin.sym} 1220 280 0 1 {name=l41 lab=ch_m}
C {lab_pin.sym} 1220 250 0 1 {name=l42 lab=vss}
T {10u so the hold pair regenerates at slow} 1140 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MXMN l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=l43 lab=m_n}
C {lab_pin.sym} 1420 220 0 1 {name=l44 lab=m_p}
C {lab_pin.sym} 1420 280 0 1 {name=l45 lab=ch_m}
C {lab_pin.sym} 1420 250 0 1 {name=l46 lab=vss}
T {matches MXMP} 1340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RLMP w=2u l=5.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 0 530 0 0 {name=l48 lab=m_p}
T {710 ohm for 0.55 V, lower R loses loop gain} -60 425 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=RLMN w=2u l=5.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 470 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 200 530 0 0 {name=l50 lab=m_n}
T {matches RLMP} 140 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=CWMP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l51 lab=m_p}
C {lab_pin.sym} 400 530 0 0 {name=l52 lab=vss}
T {latch output route} 340 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=CWMN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l53 lab=m_n}
C {lab_pin.sym} 600 530 0 0 {name=l54 lab=vss}
T {latch output route} 540 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MTS l=0.5u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l55 lab=vbn_cml}
C {lab_pin.sym} 820 470 0 1 {name=l56 lab=tail_s}
C {lab_pin.sym} 820 530 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l58 lab=vss}
T {matches MTM} 740 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MCST l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 500 0 0 {name=l59 lab=ck_n}
C {lab_pin.sym} 1020 470 0 1 {name=l60 lab=ct_s}
C {lab_pin.sym} 1020 530 0 1 {name=l61 lab=tail_s}
C {lab_pin.sym} 1020 500 0 1 {name=l62 lab=vss}
T {matches MCMT} 940 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MCSH l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l63 lab=ck_p}
C {lab_pin.sym} 1220 470 0 1 {name=l64 lab=ch_s}
C {lab_pin.sym} 1220 530 0 1 {name=l65 lab=tail_s}
C {lab_pin.sym} 1220 500 0 1 {name=l66 lab=vss}
T {matches MCMT} 1140 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MDSP l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 500 0 0 {name=l67 lab=m_p}
C {lab_pin.sym} 1420 470 0 1 {name=l68 lab=out_n}
C {lab_pin.sym} 1420 530 0 1 {name=l69 lab=ct_s}
C {lab_pin.sym} 1420 500 0 1 {name=l70 lab=vss}
T {matches MDMP} 1340 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MDSN l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l71 lab=m_n}
C {lab_pin.sym} 20 720 0 1 {name=l72 lab=out_p}
C {lab_pin.sym} 20 780 0 1 {name=l73 lab=ct_s}
C {lab_pin.sym} 20 750 0 1 {name=l74 lab=vss}
T {matches MDMP} -60 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 750 0 0 {name=MXSP l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 750 0 0 {name=l75 lab=out_p}
C {lab_pin.sym} 220 720 0 1 {name=l76 lab=out_n}
C {lab_pin.sym} 220 780 0 1 {name=l77 lab=ch_s}
C {lab_pin.sym} 220 750 0 1 {name=l78 lab=vss}
T {matches MXMP} 140 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MXSN l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l79 lab=out_n}
C {lab_pin.sym} 420 720 0 1 {name=l80 lab=out_p}
C {lab_pin.sym} 420 780 0 1 {name=l81 lab=ch_s}
C {lab_pin.sym} 420 750 0 1 {name=l82 lab=vss}
T {matches MXMP} 340 675 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 750 0 0 {name=RLSP w=2u l=5.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 720 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 600 780 0 0 {name=l84 lab=out_p}
T {matches RLMP} 540 675 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 750 0 0 {name=RLSN w=2u l=5.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 720 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 800 780 0 0 {name=l86 lab=out_n}
T {matches RLMP} 740 675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 750 0 0 {name=CWSP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 720 0 0 {name=l87 lab=out_p}
C {lab_pin.sym} 1000 780 0 0 {name=l88 lab=vss}
T {latch output route} 940 675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 750 0 0 {name=CWSN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 720 0 0 {name=l89 lab=out_n}
C {lab_pin.sym} 1200 780 0 0 {name=l90 lab=vss}
T {latch output route} 1140 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 750 0 0 {name=MDUMP l=0.13u w=7u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 750 0 0 {name=l91 lab=m_p}
C {lab_pin.sym} 1420 720 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1420 780 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1420 750 0 1 {name=l94 lab=vss}
T {14 fF, the converter input that the slave drives} 1340 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MDUMN l=0.13u w=7u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l95 lab=m_n}
C {lab_pin.sym} 20 970 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 20 1030 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l98 lab=vss}
T {matches MDUMP} -60 925 0 0 0.2 0.2 {}
