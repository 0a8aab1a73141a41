v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {passfet: hv PMOS pass device, 40 fingers} 0 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} 120 -300 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 240 -300 0 0 {name=p3 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=0.5u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VOUT}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {Vsg 0.98 V at 1 mA (ss, -20 C): gate at 1.7 V from VIN 2.7 V; 0.11 mA at Vsg 0.54 V (ff, 85 C), weak inversion; Cgg 0.6 pF} 70 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CW1 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l5 lab=G}
C {devices/lab_pin.sym} 700 30 0 1 {name=l6 lab=VIN}
T {wire: gate strap over the 40 fingers, beside the VIN strap} 770 -45 0 0 0.2 0.2 {}
