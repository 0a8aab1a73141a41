v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider: VOUT to FB = VOUT / 2 for the error amplifier and the comparator (rppd, 10 uA at 1.2 V)} -200 -200 0 0 0.4 0.4 {}
T {two equal legs of 60 kOhm, each six 10 kOhm rppd units; upper units RU, lower units RL,
interleaved in layout U L L U U L L U U L L U with a dummy at each end, both legs' centroids at the
row's centre, so linear gradients cancel (layout/divider.tcl)} -200 -150 0 0 0.25 0.25 {}
T {unit: w 2 um, l 76.9 um: 35 Ohm heads + 260 Ohm/sq x 38.3 sq = 10.0 kOhm; WL 154 um2 gives
0.12% a unit (1.5% um / sqrt(WL)), 0.05% a leg of six, ratio sigma 0.035% = 0.4 mV at VOUT} 60 -60 0 0 0.2 0.2 {}
T {legs at 60 kOhm: 10 uA from VOUT (plan budget) and a 30 kOhm Thevenin at FB} 460 -60 0 0 0.2 0.2 {}
T {CU: 0.38 pF cap_cmim across the upper leg, equal to the about 0.4 pF of ea and comparator
gates on FB, so R_up C_up = R_low C_FB: the FB pole near 12 MHz becomes a pole-zero pair
(compensated divider), and comparator kickback on FB is shunted to VOUT;
top plate (PLUS) on FB keeps the bottom-plate parasitic on VOUT} 860 60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -160 -80 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} -160 -40 0 0 {name=p2 lab=FB}
C {devices/iopin.sym} -160 0 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RU1 w=2e-6 l=76.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=pU1a lab=VOUT}
C {devices/lab_pin.sym} 0 30 0 0 {name=pU1b lab=u1}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RU2 w=2e-6 l=76.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=pU2a lab=u1}
C {devices/lab_pin.sym} 0 130 0 0 {name=pU2b lab=u2}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RU3 w=2e-6 l=76.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=pU3a lab=u2}
C {devices/lab_pin.sym} 0 230 0 0 {name=pU3b lab=u3}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RU4 w=2e-6 l=76.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=pU4a lab=u3}
C {devices/lab_pin.sym} 0 330 0 0 {name=pU4b lab=u4}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RU5 w=2e-6 l=76.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=pU5a lab=u4}
C {devices/lab_pin.sym} 0 430 0 0 {name=pU5b lab=u5}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RU6 w=2e-6 l=76.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=pU6a lab=u5}
C {devices/lab_pin.sym} 0 530 0 0 {name=pU6b lab=FB}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RL1 w=2e-6 l=76.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=pL1a lab=FB}
C {devices/lab_pin.sym} 400 30 0 0 {name=pL1b lab=l1}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=RL2 w=2e-6 l=76.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=pL2a lab=l1}
C {devices/lab_pin.sym} 400 130 0 0 {name=pL2b lab=l2}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RL3 w=2e-6 l=76.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=pL3a lab=l2}
C {devices/lab_pin.sym} 400 230 0 0 {name=pL3b lab=l3}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RL4 w=2e-6 l=76.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=pL4a lab=l3}
C {devices/lab_pin.sym} 400 330 0 0 {name=pL4b lab=l4}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RL5 w=2e-6 l=76.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=pL5a lab=l4}
C {devices/lab_pin.sym} 400 430 0 0 {name=pL5b lab=l5}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=RL6 w=2e-6 l=76.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 470 0 0 {name=pL6a lab=l5}
C {devices/lab_pin.sym} 400 530 0 0 {name=pL6b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=CU model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 0 {name=pCUa lab=FB}
C {devices/lab_pin.sym} 800 130 0 0 {name=pCUb lab=VOUT}
