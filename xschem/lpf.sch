v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Loop filter} -400 -400 0 0 0.4 0.4 {}
T {R1 4.75k, 6 x 28.5k unit shared with the bias replica so Icp*R1 tracks. Halved with every other impedance of the filter, because the detector and pump give about twice Icp near lock} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=110.7u b=0 m=6 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=zero}
T {C1 140p, 100 x 1.4p unit} 390 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 0 0 0 {name=C1 w=30.5u l=30.5u m=100 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 450 -30 0 0 {name=l3 sig_type=std_logic lab=zero}
C {lab_pin.sym} 450 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {C2 1.6p, 4 x 0.4p unit} 840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2 w=16.3u l=16.3u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 900 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {R3 750, two 1.5k in parallel, 1u wide like R1} 1290 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 0 0 0 {name=R3 w=1u l=5.57u b=0 m=2 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1350 -30 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 1350 30 0 0 {name=l8 sig_type=std_logic lab=vctrl}
T {C3 2.2p, 6 x 0.37p unit, plus about 0.15p measured on the QVCO control node} 1740 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C3 w=15.6u l=15.6u m=6 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l9 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1800 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {wire between R1 and the C1 array} 2190 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2250 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2250 -30 0 0 {name=l11 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2250 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=in}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vctrl}
