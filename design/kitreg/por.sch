v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {por: VOUT-domain reset release. RST_N high only when VOUT > 1.0 V (rising), VIN > 2.5 V and EN_OFF low; low again when VOUT < about 0.55 V, at once when EN_OFF rises (the bias's EN filter has turned the regulator off), or when the bias is gone for over 1 us} -400 -200 0 0 0.4 0.4 {}
T {Rows: bias from IB (0.5 uA sunk by bias) | VOUT comparator with switched divider (hysteresis) | VIN comparator on an rhigh divider | wired NOR Q, RST_N driver | Q Schmitt trigger. Q is pulled up only by a mirror of IB and down by rhigh: no bias, no release. About 1.8 uA at tt (1.3 uA from VDD, 0.5 uA in the VIN divider).} -400 -150 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VIN}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=EN_OFF}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=IB}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=RST_N}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {IB diode: 0.5 uA sunk by bias; W/L 4 keeps Vsg near 0.3 V so the bias's sink stays saturated down to VDD 0.5 V} -40 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=M2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 320 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 360 30 0 0 {name=l7 lab=NB}
C {devices/lab_pin.sym} 360 0 0 0 {name=l8 lab=VDD}
T {quarter of M1: 0.125 uA into the NMOS diode M3} 300 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l9 lab=NB}
C {devices/lab_pin.sym} 660 0 0 0 {name=l10 lab=NB}
C {devices/lab_pin.sym} 700 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 700 0 0 0 {name=l12 lab=VSS}
T {NMOS diode for the comparator tails} 640 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l13 lab=T1}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l16 lab=VSS}
T {VOUT comparator tail, 0.125 uA} 980 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l17 lab=T2}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l20 lab=VSS}
T {VIN comparator tail, 0.125 uA} 1320 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l22 lab=IB}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l23 lab=Q}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l24 lab=VDD}
T {Q pull-up, 0.5 uA: the only source that can release reset, so no bias means reset} 1660 50 0 0 0.15 0.15 {}

C {sg13g2_pr/rhigh.sym} 2040 0 0 0 {name=R1 w=0.5e-6 l=1353e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2040 -30 0 0 {name=l25 lab=Q}
C {devices/lab_pin.sym} 2040 30 0 0 {name=l26 lab=VSS}
T {Q pull-down, 4 MOhm rhigh: resistor-defined reset when unbiased or unpowered} 2000 50 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 2380 0 0 0 {name=C1 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -30 0 0 {name=l27 lab=Q}
C {devices/lab_pin.sym} 2380 30 0 0 {name=l28 lab=VSS}
T {0.8 pF: with the 0.5 uA pull-up, RST_N follows about 1.4 us after the last reset condition clears (Q at about 0.6 V/us); a faster Q (0.4 pF) stopped ngspice at the Schmitt trigger's snap in the whole-circuit bench (failure notes)} 2340 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l29 lab=A1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l30 lab=VREF}
C {devices/lab_pin.sym} 20 330 0 0 {name=l31 lab=T1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l32 lab=VSS}
T {VOUT comparator, VREF side: long L, Vgs about 0.45 V, so the pair works at VDD 0.55 V} -40 350 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 340 300 0 0 {name=M8 l=20u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 270 0 0 {name=l33 lab=DB1}
C {devices/lab_pin.sym} 320 300 0 0 {name=l34 lab=TAPO}
C {devices/lab_pin.sym} 360 330 0 0 {name=l35 lab=T1}
C {devices/lab_pin.sym} 360 300 0 0 {name=l36 lab=VSS}
T {VOUT side, twice M7: trips about 50 mV below VREF, so RST_N falls near 0.55 V} 300 350 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 680 300 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 660 300 0 0 {name=l38 lab=DB1}
C {devices/lab_pin.sym} 700 330 0 0 {name=l39 lab=DB1}
C {devices/lab_pin.sym} 700 300 0 0 {name=l40 lab=VDD}
T {load diode on the VOUT side: wide, Vsg about 0.25 V for headroom} 640 350 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1020 300 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 270 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l42 lab=DB1}
C {devices/lab_pin.sym} 1040 330 0 0 {name=l43 lab=A1}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l44 lab=VDD}
T {mirror: A1 high (VOUT ok) only while the VOUT side carries more than the VREF side} 980 350 0 0 0.15 0.15 {}

C {sg13g2_pr/rhigh.sym} 1360 300 0 0 {name=R2 w=0.5e-6 l=298e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 270 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1360 330 0 0 {name=l46 lab=TAPO}
T {divider top, 0.88 MOhm: TAPO = 0.56 VDD in reset, trips at VDD 1.0 V} 1320 350 0 0 0.15 0.15 {}

C {sg13g2_pr/rhigh.sym} 1700 300 0 0 {name=R3 w=0.5e-6 l=380e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l47 lab=TAPO}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l48 lab=RB1}
T {divider bottom, 1.13 MOhm; 0.5 uA at 1 V, only while in reset} 1660 350 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 2040 300 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 270 0 0 {name=l49 lab=TAPO}
C {devices/lab_pin.sym} 2040 330 0 0 {name=l50 lab=VSS}
T {54 fF on TAPO: filters VOUT spikes and softens the snap when M11 opens} 2000 350 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2380 300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l51 lab=RB1}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l52 lab=QB}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 2400 300 0 0 {name=l54 lab=VSS}
T {hysteresis: opens the divider once released, TAPO = VDD, so RST_N falls only below about 0.55 V} 2340 350 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2720 300 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 270 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 2700 300 0 0 {name=l56 lab=A1}
C {devices/lab_pin.sym} 2740 330 0 0 {name=l57 lab=NOK1}
C {devices/lab_pin.sym} 2740 300 0 0 {name=l58 lab=VDD}
T {NOK1 = not A1} 2680 350 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3060 300 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 270 0 0 {name=l59 lab=NOK1}
C {devices/lab_pin.sym} 3040 300 0 0 {name=l60 lab=A1}
C {devices/lab_pin.sym} 3080 330 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 3080 300 0 0 {name=l62 lab=VSS}
T {inverter} 3020 350 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M14 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l63 lab=A2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l64 lab=VREF}
C {devices/lab_pin.sym} 20 630 0 0 {name=l65 lab=T2}
C {devices/lab_pin.sym} 20 600 0 0 {name=l66 lab=VSS}
T {VIN comparator, VREF side, as M7} -40 650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 340 600 0 0 {name=M15 l=20u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 570 0 0 {name=l67 lab=DB2}
C {devices/lab_pin.sym} 320 600 0 0 {name=l68 lab=TAPV}
C {devices/lab_pin.sym} 360 630 0 0 {name=l69 lab=T2}
C {devices/lab_pin.sym} 360 600 0 0 {name=l70 lab=VSS}
T {VIN side, twice M14: trips about 50 mV below VREF} 300 650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 680 600 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 660 600 0 0 {name=l72 lab=DB2}
C {devices/lab_pin.sym} 700 630 0 0 {name=l73 lab=DB2}
C {devices/lab_pin.sym} 700 600 0 0 {name=l74 lab=VDD}
T {load diode on the VIN side} 640 650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1020 600 0 0 {name=M17 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 570 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l76 lab=DB2}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l77 lab=A2}
C {devices/lab_pin.sym} 1040 600 0 0 {name=l78 lab=VDD}
T {mirror: A2 high = VIN ok} 980 650 0 0 0.15 0.15 {}

C {sg13g2_pr/rhigh.sym} 1360 600 0 0 {name=R4 w=0.5e-6 l=1563e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 570 0 0 {name=l79 lab=VIN}
C {devices/lab_pin.sym} 1360 630 0 0 {name=l80 lab=TAPV}
T {VIN divider top, 4.6 MOhm rhigh: 0.55 uA at 3.3 V} 1320 650 0 0 0.15 0.15 {}

C {sg13g2_pr/rhigh.sym} 1700 600 0 0 {name=R5 w=0.5e-6 l=445e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l81 lab=TAPV}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l82 lab=VSS}
T {bottom, 1.3 MOhm: TAPV = 0.22 VIN, 0.80 V at 3.6 V (lv gate rating), trips at VIN 2.5 V} 1660 650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2040 600 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 570 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l84 lab=A2}
C {devices/lab_pin.sym} 2060 630 0 0 {name=l85 lab=NOK2}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l86 lab=VDD}
T {NOK2 = not A2} 2000 650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2380 600 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l87 lab=NOK2}
C {devices/lab_pin.sym} 2360 600 0 0 {name=l88 lab=A2}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 2400 600 0 0 {name=l90 lab=VSS}
T {inverter} 2340 650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1360 900 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 870 0 0 {name=l103 lab=Q}
C {devices/lab_pin.sym} 1340 900 0 0 {name=l104 lab=NOK1}
C {devices/lab_pin.sym} 1380 930 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l106 lab=VSS}
T {wired NOR on Q: VOUT low resets; sinks several times the 0.5 uA pull-up} 1320 950 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1700 900 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 870 0 0 {name=l107 lab=Q}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l108 lab=NOK2}
C {devices/lab_pin.sym} 1720 930 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1720 900 0 0 {name=l110 lab=VSS}
T {VIN low resets} 1660 950 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2040 900 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 870 0 0 {name=l111 lab=Q}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l112 lab=EN_OFF}
C {devices/lab_pin.sym} 2060 930 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 2060 900 0 0 {name=l114 lab=VSS}
T {EN_OFF high (the bias has turned the regulator off) resets at once; hv, its gate swings to VIN} 2000 950 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3060 900 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 870 0 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 3040 900 0 0 {name=l124 lab=QB}
C {devices/lab_pin.sym} 3080 930 0 0 {name=l125 lab=RST_N}
C {devices/lab_pin.sym} 3080 900 0 0 {name=l126 lab=VDD}
T {RST_N driver: a few fF of reset-synchroniser pins} 3020 950 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3400 900 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 870 0 0 {name=l127 lab=RST_N}
C {devices/lab_pin.sym} 3380 900 0 0 {name=l128 lab=QB}
C {devices/lab_pin.sym} 3420 930 0 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 3420 900 0 0 {name=l130 lab=VSS}
T {RST_N driver} 3360 950 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l224 lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l225 lab=Q}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l226 lab=QPM}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l227 lab=VDD}
T {Q Schmitt trigger: Q moves at 0.6 V/us; the hysteresis snaps QB and RST_N} -40 1550 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 340 1500 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 1470 0 0 {name=l228 lab=QPM}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l229 lab=Q}
C {devices/lab_pin.sym} 360 1530 0 0 {name=l230 lab=QB}
C {devices/lab_pin.sym} 360 1500 0 0 {name=l231 lab=VDD}
T {Schmitt series PMOS} 300 1550 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 680 1500 0 0 {name=M33 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 1470 0 0 {name=l232 lab=QPM}
C {devices/lab_pin.sym} 660 1500 0 0 {name=l233 lab=QB}
C {devices/lab_pin.sym} 700 1530 0 0 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l235 lab=VDD}
T {Schmitt feedback PMOS, weak (L 1 um): a few tens of mV of hysteresis on the slow Q is enough, and a strong snap stopped ngspice (failure notes)} 640 1550 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1500 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 1470 0 0 {name=l236 lab=QB}
C {devices/lab_pin.sym} 1000 1500 0 0 {name=l237 lab=Q}
C {devices/lab_pin.sym} 1040 1530 0 0 {name=l238 lab=QNM}
C {devices/lab_pin.sym} 1040 1500 0 0 {name=l239 lab=VSS}
T {Schmitt series NMOS: QB high in reset closes M11} 980 1550 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1500 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1470 0 0 {name=l240 lab=QNM}
C {devices/lab_pin.sym} 1340 1500 0 0 {name=l241 lab=Q}
C {devices/lab_pin.sym} 1380 1530 0 0 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l243 lab=VSS}
T {Schmitt NMOS} 1320 1550 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1500 0 0 {name=M36 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1470 0 0 {name=l244 lab=VDD}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l245 lab=QB}
C {devices/lab_pin.sym} 1720 1530 0 0 {name=l246 lab=QNM}
C {devices/lab_pin.sym} 1720 1500 0 0 {name=l247 lab=VSS}
T {Schmitt feedback NMOS, weak as M33} 1660 1550 0 0 0.15 0.15 {}
