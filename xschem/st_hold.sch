v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Self-test sampler: SR hold latch} -600 -1700 0 0 0.2 0.2 {}
C {iopin.sym} -600 -1600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1540 0 0 {name=p3 lab=in_p}
C {ipin.sym} -600 -1510 0 0 {name=p4 lab=in_n}
C {opin.sym} -600 -1480 0 0 {name=p5 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MBPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in_n}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=set}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {buffers keep the SR state off the sense nodes, so no decision is remembered} -60 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MBNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=in_n}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=set}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {set buffer, low while the sense stage resets} 140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MBPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=in_p}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=reset}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
T {matches MBPN} 340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MBNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=in_p}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=reset}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
T {matches MBNN} 540 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=reset}
C {lab_pin.sym} 820 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=q_mid}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
T {NOR2 of the SR latch: set high clears qb, reset high clears q} 740 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=qb}
C {lab_pin.sym} 1020 -30 0 1 {name=l22 lab=q_mid}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=q}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
T {series pMOS of the q NOR, twice the n width} 940 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MSN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=reset}
C {lab_pin.sym} 1220 -30 0 1 {name=l26 lab=q}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
T {q NOR pull-down} 1140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MSN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 1420 -30 0 1 {name=l30 lab=q}
C {lab_pin.sym} 1420 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=vss}
T {holds q low through the reset phase} 1340 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MRP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l33 lab=set}
C {lab_pin.sym} 20 220 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l35 lab=qb_mid}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=vdd}
T {mirror of MSP1} -60 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MRP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=l37 lab=q}
C {lab_pin.sym} 220 220 0 1 {name=l38 lab=qb_mid}
C {lab_pin.sym} 220 280 0 1 {name=l39 lab=qb}
C {lab_pin.sym} 220 250 0 1 {name=l40 lab=vdd}
T {mirror of MSP2} 140 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MRN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l41 lab=set}
C {lab_pin.sym} 420 220 0 1 {name=l42 lab=qb}
C {lab_pin.sym} 420 280 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l44 lab=vss}
T {mirror of MSN1} 340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MRN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l45 lab=q}
C {lab_pin.sym} 620 220 0 1 {name=l46 lab=qb}
C {lab_pin.sym} 620 280 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l48 lab=vss}
T {mirror of MSN2} 540 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MPO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 820 220 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 820 280 0 1 {name=l51 lab=out}
C {lab_pin.sym} 820 250 0 1 {name=l52 lab=vdd}
T {output inverter, drives a counter flop} 740 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MNO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l53 lab=qb}
C {lab_pin.sym} 1020 220 0 1 {name=l54 lab=out}
C {lab_pin.sym} 1020 280 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1020 250 0 1 {name=l56 lab=vss}
T {output inverter} 940 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1220 220 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1220 280 0 1 {name=l59 lab=q_dummy}
C {lab_pin.sym} 1220 250 0 1 {name=l60 lab=vdd}
T {dummy of MPO, so q and qb carry equal load} 1140 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1420 220 0 1 {name=l62 lab=q_dummy}
C {lab_pin.sym} 1420 280 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1420 250 0 1 {name=l64 lab=vss}
T {dummy of MNO} 1340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=CWO model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l65 lab=out}
C {lab_pin.sym} 0 530 0 0 {name=l66 lab=vss}
T {route to the counter} -60 425 0 0 0.2 0.2 {}
