v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: weak-inversion beta multiplier (2.5 uA a branch, gm = ln K / R), latched start-up, filtered EN input, soft start and V-to-I IB_DAC = VREF / R_u} -400 -200 0 0 0.4 0.4 {}
T {Rows: EN input and filter | beta multiplier | start-up latch | EN_VIN with soft start | output mirror | V-to-I amplifier | R_u string | EN filter Schmitt trigger. EN has one meaning: EN low for longer than the filter (1.5 to 4.0 us) turns everything off and raises EN_OFF, which resets the por at once; a shorter low changes nothing. About 11 uA from VIN at tt besides the delivered currents; with EN low no static current.} -400 -150 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=EN_VIN}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=IB_EA}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=IB_DAC}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=IB_CMP}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=IB_POR}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=EN_OFF}

C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=338e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=EN}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
T {EN pull-down, 1 MOhm rhigh: an open EN reads low, the regulator stays off} -40 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l3 lab=ENB1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=EN}
C {devices/lab_pin.sym} 360 30 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 360 0 0 0 {name=l6 lab=VSS}
T {EN input: at 1.08 V, ss, -20 C it sinks over 20x the pull-up current} 300 50 0 0 0.15 0.15 {}

C {sg13g2_pr/rhigh.sym} 680 0 0 0 {name=R2 w=0.5e-6 l=1014e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l7 lab=VIN}
C {devices/lab_pin.sym} 680 30 0 0 {name=l8 lab=ENB1}
T {ENB1 pull-up, 3 MOhm rhigh: off by default; 1.1 uA only while EN is high; with CEN it sets how long EN must stay low to turn the regulator off} 640 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1020 0 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l9 lab=SP}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l10 lab=ENB1}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l11 lab=EN1}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l12 lab=VIN}
T {EN filter Schmitt trigger (EN1 = not ENB1), series PMOS: the slow ENB1 edge crosses it once and snaps EN1} 980 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1360 0 0 0 {name=M3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l13 lab=EN1}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l14 lab=ENB1}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l15 lab=SN}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l16 lab=VSS}
T {Schmitt series NMOS} 1320 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l17 lab=VIN}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l18 lab=EN1}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l19 lab=EN_OFF}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l20 lab=VIN}
T {second inverter: EN_OFF low = enabled; EN_OFF high (VIN level) resets the por} 1660 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2040 0 0 0 {name=M5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 -30 0 0 {name=l21 lab=EN_OFF}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l22 lab=EN1}
C {devices/lab_pin.sym} 2060 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l24 lab=VSS}
T {second inverter} 2000 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=VIN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=VP}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=VP}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VIN}
T {beta multiplier PMOS diode: strong inversion, long L for a 1:1 mirror} -40 350 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 340 300 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 270 0 0 {name=l29 lab=VIN}
C {devices/lab_pin.sym} 320 300 0 0 {name=l30 lab=VP}
C {devices/lab_pin.sym} 360 330 0 0 {name=l31 lab=VN}
C {devices/lab_pin.sym} 360 300 0 0 {name=l32 lab=VIN}
T {beta multiplier PMOS mirror, 1:1 with M6} 300 350 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 680 300 0 0 {name=M8 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 0 {name=l33 lab=VN}
C {devices/lab_pin.sym} 660 300 0 0 {name=l34 lab=VN}
C {devices/lab_pin.sym} 700 330 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 700 300 0 0 {name=l36 lab=VSS}
T {NMOS diode, W/L 40: weak inversion at 2.5 uA (gm/Id about 25)} 640 350 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1020 300 0 0 {name=M9 l=1u w=320u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 270 0 0 {name=l37 lab=VP}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l38 lab=VN}
C {devices/lab_pin.sym} 1040 330 0 0 {name=l39 lab=RS}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l40 lab=VSS}
T {K = 8 times M8: n UT ln 8 = 66 mV across R3 sets 2.5 uA} 980 350 0 0 0.15 0.15 {}

C {sg13g2_pr/rppd.sym} 1360 300 0 0 {name=R3 w=0.5e-6 l=51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 270 0 0 {name=l41 lab=RS}
C {devices/lab_pin.sym} 1360 330 0 0 {name=l42 lab=VSS}
T {R, one 26.3 kOhm rppd unit, the unit of R_u: gm1 and IB_DAC track} 1320 350 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1700 300 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l43 lab=VIN}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l44 lab=EN1}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l45 lab=VP}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l46 lab=VIN}
T {disable: VP to VIN with EN low, every PMOS source off} 1660 350 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2040 300 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 270 0 0 {name=l47 lab=VN}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l48 lab=EN_OFF}
C {devices/lab_pin.sym} 2060 330 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l50 lab=VSS}
T {disable: VN to VSS with EN low} 2000 350 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l51 lab=VIN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l52 lab=EN1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l53 lab=X}
C {devices/lab_pin.sym} 20 600 0 0 {name=l54 lab=VIN}
T {start-up preset: X high (inject) while disabled; no current, M18 is open} -40 650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 340 600 0 0 {name=M13 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 570 0 0 {name=l55 lab=VIN}
C {devices/lab_pin.sym} 320 600 0 0 {name=l56 lab=Y}
C {devices/lab_pin.sym} 360 630 0 0 {name=l57 lab=X}
C {devices/lab_pin.sym} 360 600 0 0 {name=l58 lab=VIN}
T {latch keeper, about 1 uA: weaker than what M16 sinks once the bias runs} 300 650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 680 600 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 0 {name=l59 lab=VIN}
C {devices/lab_pin.sym} 660 600 0 0 {name=l60 lab=X}
C {devices/lab_pin.sym} 700 630 0 0 {name=l61 lab=Y}
C {devices/lab_pin.sym} 700 600 0 0 {name=l62 lab=VIN}
T {latch inverter: Y = not X; Y high turns M13 off after start} 640 650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1020 600 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 570 0 0 {name=l63 lab=Y}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l64 lab=X}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1040 600 0 0 {name=l66 lab=VSS}
T {latch inverter} 980 650 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 1360 600 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 570 0 0 {name=l67 lab=X}
C {devices/lab_pin.sym} 1360 630 0 0 {name=l68 lab=VIN}
T {0.1 pF from VIN: X rises with a VIN ramp, the latch powers up injecting; bottom plate on VIN, so its substrate parasitic does not load X} 1320 650 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 1700 600 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l69 lab=Y}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l70 lab=VSS}
T {0.1 pF to VSS: Y powers up low, M13 on during a VIN ramp} 1660 650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2040 600 0 0 {name=M16 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 570 0 0 {name=l71 lab=X}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l72 lab=VN}
C {devices/lab_pin.sym} 2060 630 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l74 lab=VSS}
T {start-up sense: 2.5 uA from the running bias resets the latch; no current once X is low} 2000 650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2380 600 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l75 lab=VP}
C {devices/lab_pin.sym} 2360 600 0 0 {name=l76 lab=X}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l77 lab=SI}
C {devices/lab_pin.sym} 2400 600 0 0 {name=l78 lab=VSS}
T {injector: pulls VP down and VN up only while X is high} 2340 650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2720 600 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 570 0 0 {name=l79 lab=SI}
C {devices/lab_pin.sym} 2700 600 0 0 {name=l80 lab=EN1}
C {devices/lab_pin.sym} 2740 630 0 0 {name=l81 lab=VN}
C {devices/lab_pin.sym} 2740 600 0 0 {name=l82 lab=VSS}
T {injector switch: open while disabled} 2680 650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=M19 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l83 lab=VIN}
C {devices/lab_pin.sym} -20 900 0 0 {name=l84 lab=EN_OFF}
C {devices/lab_pin.sym} 20 930 0 0 {name=l85 lab=NA}
C {devices/lab_pin.sym} 20 900 0 0 {name=l86 lab=VIN}
T {EN_VIN = NOR(EN_OFF, X) = EN and BIAS_OK; series PMOS 4x the NMOS width} -40 950 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 340 900 0 0 {name=M20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 870 0 0 {name=l87 lab=NA}
C {devices/lab_pin.sym} 320 900 0 0 {name=l88 lab=X}
C {devices/lab_pin.sym} 360 930 0 0 {name=l89 lab=ENVP}
C {devices/lab_pin.sym} 360 900 0 0 {name=l90 lab=VIN}
T {NOR series PMOS; its drain ENVP feeds EN_VIN through RSS} 300 950 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 680 900 0 0 {name=M21 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 870 0 0 {name=l91 lab=EN_VIN}
C {devices/lab_pin.sym} 660 900 0 0 {name=l92 lab=EN_OFF}
C {devices/lab_pin.sym} 700 930 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 700 900 0 0 {name=l94 lab=VSS}
T {NOR pull-down: EN_VIN low with EN low} 640 950 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1020 900 0 0 {name=M22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 870 0 0 {name=l95 lab=EN_VIN}
C {devices/lab_pin.sym} 1000 900 0 0 {name=l96 lab=X}
C {devices/lab_pin.sym} 1040 930 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1040 900 0 0 {name=l98 lab=VSS}
T {NOR pull-down: EN_VIN low until the bias has started} 980 950 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M23 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l99 lab=VIN}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l100 lab=VP}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l101 lab=NO}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l102 lab=VIN}
T {ea branch: half of M6, 1.25 uA into M24} -40 1250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 340 1200 0 0 {name=M24 l=8u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 1170 0 0 {name=l103 lab=NO}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l104 lab=NO}
C {devices/lab_pin.sym} 360 1230 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 360 1200 0 0 {name=l106 lab=VSS}
T {ea mirror diode, five 1u/8u units: long L holds IB_EA within 5% from 0.7 to 2.7 V; drives M26 alone} 300 1250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 680 1200 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 1170 0 0 {name=l107 lab=NO}
C {devices/lab_pin.sym} 660 1200 0 0 {name=l108 lab=EN_OFF}
C {devices/lab_pin.sym} 700 1230 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l110 lab=VSS}
T {disable: output gates to VSS with EN low} 640 1250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1200 0 0 {name=M26 l=8u w=20u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 1170 0 0 {name=l111 lab=IB_EA}
C {devices/lab_pin.sym} 1000 1200 0 0 {name=l112 lab=NO}
C {devices/lab_pin.sym} 1040 1230 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1040 1200 0 0 {name=l114 lab=VSS}
T {IB_EA 5 uA sunk from the ea's PMOS diode: 20 units} 980 1250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1200 0 0 {name=M27 l=8u w=10u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1170 0 0 {name=l115 lab=IB_CMP}
C {devices/lab_pin.sym} 1340 1200 0 0 {name=l116 lab=NOC}
C {devices/lab_pin.sym} 1380 1230 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l118 lab=VSS}
T {IB_CMP 2.5 uA sunk from the comparator's lv PMOS diode: 10 units} 1320 1250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1200 0 0 {name=M28 l=8u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1170 0 0 {name=l119 lab=IB_POR}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l120 lab=NOC}
C {devices/lab_pin.sym} 1720 1230 0 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 1720 1200 0 0 {name=l122 lab=VSS}
T {IB_POR 0.5 uA sunk from the por's lv PMOS diode: 2 units} 1660 1250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 1350 0 0 {name=M23B l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l201 lab=VIN}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l202 lab=VP}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l203 lab=NOC}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l204 lab=VIN}
T {comparator and por branch, as M23: their enable steps stay off the ea's gate line NO} -40 1400 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 340 1350 0 0 {name=M24B l=8u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 1320 0 0 {name=l205 lab=NOC}
C {devices/lab_pin.sym} 320 1350 0 0 {name=l206 lab=NOC}
C {devices/lab_pin.sym} 360 1380 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 360 1350 0 0 {name=l208 lab=VSS}
T {diode of M27 and M28, as M24} 300 1400 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 680 1350 0 0 {name=M25B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 1320 0 0 {name=l209 lab=NOC}
C {devices/lab_pin.sym} 660 1350 0 0 {name=l210 lab=EN_OFF}
C {devices/lab_pin.sym} 700 1380 0 0 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 700 1350 0 0 {name=l212 lab=VSS}
T {disable, as M25} 640 1400 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=M29 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l123 lab=VIN}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l124 lab=VP}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l125 lab=TAIL}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l126 lab=VIN}
T {V-to-I amplifier tail, 0.6 uA from the beta multiplier} -40 1550 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 340 1500 0 0 {name=M30 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 1470 0 0 {name=l127 lab=TAIL}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l128 lab=VREF}
C {devices/lab_pin.sym} 360 1530 0 0 {name=l129 lab=DA}
C {devices/lab_pin.sym} 360 1500 0 0 {name=l130 lab=VIN}
T {input (VREF): strong inversion, low gm for one dominant pole} 300 1550 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 680 1500 0 0 {name=M31 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 1470 0 0 {name=l131 lab=TAIL}
C {devices/lab_pin.sym} 660 1500 0 0 {name=l132 lab=VR}
C {devices/lab_pin.sym} 700 1530 0 0 {name=l133 lab=OA}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l134 lab=VIN}
T {input (VR), matched to M30} 640 1550 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1500 0 0 {name=M32 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 1470 0 0 {name=l135 lab=DA}
C {devices/lab_pin.sym} 1000 1500 0 0 {name=l136 lab=DA}
C {devices/lab_pin.sym} 1040 1530 0 0 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 1040 1500 0 0 {name=l138 lab=VSS}
T {amplifier mirror diode} 980 1550 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1500 0 0 {name=M33 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1470 0 0 {name=l139 lab=OA}
C {devices/lab_pin.sym} 1340 1500 0 0 {name=l140 lab=DA}
C {devices/lab_pin.sym} 1380 1530 0 0 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l142 lab=VSS}
T {mirror output: OA near 1.3 V keeps M31 saturated} 1320 1550 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 1700 1500 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1470 0 0 {name=l143 lab=OA}
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l144 lab=VSS}
T {0.15 pF at OA: the dominant pole of the V-to-I loop, crossover near 0.9 MHz, settled within 2 us of EN} 1660 1550 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2040 1500 0 0 {name=M34 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 1470 0 0 {name=l145 lab=OA}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l146 lab=EN_OFF}
C {devices/lab_pin.sym} 2060 1530 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 2060 1500 0 0 {name=l148 lab=VSS}
T {disable: OA to VSS with EN low, M35 off} 2000 1550 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2380 1500 0 0 {name=M35 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 1470 0 0 {name=l149 lab=G2}
C {devices/lab_pin.sym} 2360 1500 0 0 {name=l150 lab=OA}
C {devices/lab_pin.sym} 2400 1530 0 0 {name=l151 lab=VR}
C {devices/lab_pin.sym} 2400 1500 0 0 {name=l152 lab=VSS}
T {follower: forces VREF on VR, its drain current is VREF / R_u} 2340 1550 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2720 1500 0 0 {name=M36 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 1470 0 0 {name=l153 lab=VIN}
C {devices/lab_pin.sym} 2700 1500 0 0 {name=l154 lab=G2}
C {devices/lab_pin.sym} 2740 1530 0 0 {name=l155 lab=G2}
C {devices/lab_pin.sym} 2740 1500 0 0 {name=l156 lab=VIN}
T {PMOS diode for IB_DAC, long L for mirror accuracy} 2680 1550 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3060 1500 0 0 {name=M37 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 1470 0 0 {name=l157 lab=VIN}
C {devices/lab_pin.sym} 3040 1500 0 0 {name=l158 lab=G2}
C {devices/lab_pin.sym} 3080 1530 0 0 {name=l159 lab=IB_DAC}
C {devices/lab_pin.sym} 3080 1500 0 0 {name=l160 lab=VIN}
T {IB_DAC = VREF / R_u = 2.5 uA sourced into the trimdac's diode} 3020 1550 0 0 0.15 0.15 {}

C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R4 w=0.5e-6 l=51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l161 lab=VR}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l162 lab=RU1}
T {R_u: nine units of R3 in series, 237 kOhm} -40 1850 0 0 0.15 0.15 {}

C {sg13g2_pr/rppd.sym} 340 1800 0 0 {name=R5 w=0.5e-6 l=51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 340 1770 0 0 {name=l163 lab=RU1}
C {devices/lab_pin.sym} 340 1830 0 0 {name=l164 lab=RU2}
T {R_u unit} 300 1850 0 0 0.15 0.15 {}

C {sg13g2_pr/rppd.sym} 680 1800 0 0 {name=R6 w=0.5e-6 l=51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 680 1770 0 0 {name=l165 lab=RU2}
C {devices/lab_pin.sym} 680 1830 0 0 {name=l166 lab=RU3}
T {R_u unit} 640 1850 0 0 0.15 0.15 {}

C {sg13g2_pr/rppd.sym} 1020 1800 0 0 {name=R7 w=0.5e-6 l=51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l167 lab=RU3}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l168 lab=RU4}
T {R_u unit} 980 1850 0 0 0.15 0.15 {}

C {sg13g2_pr/rppd.sym} 1360 1800 0 0 {name=R8 w=0.5e-6 l=51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 1770 0 0 {name=l169 lab=RU4}
C {devices/lab_pin.sym} 1360 1830 0 0 {name=l170 lab=RU5}
T {R_u unit} 1320 1850 0 0 0.15 0.15 {}

C {sg13g2_pr/rppd.sym} 1700 1800 0 0 {name=R9 w=0.5e-6 l=51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 1770 0 0 {name=l171 lab=RU5}
C {devices/lab_pin.sym} 1700 1830 0 0 {name=l172 lab=RU6}
T {R_u unit} 1660 1850 0 0 0.15 0.15 {}

C {sg13g2_pr/rppd.sym} 2040 1800 0 0 {name=R10 w=0.5e-6 l=51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2040 1770 0 0 {name=l173 lab=RU6}
C {devices/lab_pin.sym} 2040 1830 0 0 {name=l174 lab=RU7}
T {R_u unit} 2000 1850 0 0 0.15 0.15 {}

C {sg13g2_pr/rppd.sym} 2380 1800 0 0 {name=R11 w=0.5e-6 l=51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2380 1770 0 0 {name=l175 lab=RU7}
C {devices/lab_pin.sym} 2380 1830 0 0 {name=l176 lab=RU8}
T {R_u unit} 2340 1850 0 0 0.15 0.15 {}

C {sg13g2_pr/rppd.sym} 2720 1800 0 0 {name=R12 w=0.5e-6 l=51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2720 1770 0 0 {name=l177 lab=RU8}
C {devices/lab_pin.sym} 2720 1830 0 0 {name=l178 lab=VSS}
T {R_u unit} 2680 1850 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 2380 0 0 0 {name=CEN model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -30 0 0 {name=l213 lab=ENB1}
C {devices/lab_pin.sym} 2380 30 0 0 {name=l214 lab=VIN}
T {EN filter, 1.2 pF from VIN: with R2 (3 MOhm) ENB1 reaches the Schmitt trigger's upper threshold (about VIN / 2) 1.5 us (ff) to 4 us (ss) after EN falls; EN rising discharges it through M1 within ns. Bottom plate on VIN: ENB1 follows VIN up at power-up with EN low, so the filter does not start off (and a DC start from all supplies off converges, failure notes)} 2340 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2720 0 0 0 {name=M2A l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 -30 0 0 {name=l215 lab=VIN}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l216 lab=ENB1}
C {devices/lab_pin.sym} 2740 30 0 0 {name=l217 lab=SP}
C {devices/lab_pin.sym} 2740 0 0 0 {name=l218 lab=VIN}
T {Schmitt PMOS to VIN} 2680 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3060 0 0 0 {name=M2F l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 -30 0 0 {name=l219 lab=SP}
C {devices/lab_pin.sym} 3040 0 0 0 {name=l220 lab=EN1}
C {devices/lab_pin.sym} 3080 30 0 0 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l222 lab=VIN}
T {Schmitt feedback PMOS, weak (long L): a hysteresis of a few percent of VIN is enough on the slow ENB1 edge; a strong one snapped so fast that ngspice stopped there (failure notes)} 3020 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3400 0 0 0 {name=M3A l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l223 lab=SN}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l224 lab=ENB1}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l226 lab=VSS}
T {Schmitt NMOS to VSS} 3360 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3740 0 0 0 {name=M3F l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3760 -30 0 0 {name=l227 lab=VIN}
C {devices/lab_pin.sym} 3720 0 0 0 {name=l228 lab=EN1}
C {devices/lab_pin.sym} 3760 30 0 0 {name=l229 lab=SN}
C {devices/lab_pin.sym} 3760 0 0 0 {name=l230 lab=VSS}
T {Schmitt feedback NMOS, weak as M2F: raises the rising threshold a little above VIN / 2} 3700 50 0 0 0.15 0.15 {}

C {sg13g2_pr/rhigh.sym} 1360 900 0 0 {name=RSS w=0.5e-6 l=400e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 870 0 0 {name=l231 lab=ENVP}
C {devices/lab_pin.sym} 1360 930 0 0 {name=l232 lab=EN_VIN}
T {soft start, 1.2 MOhm rhigh: EN_VIN rises over about 0.5 us, so the ea's pull-up on the pass gate (MPEN) lets go gradually and a restart from a charged VOUT does not overshoot} 1320 950 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 1700 900 0 0 {name=CSS model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l233 lab=EN_VIN}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l234 lab=VSS}
T {soft start, 0.22 pF on EN_VIN (tau 0.26 us with RSS): settled well before the por releases; M21 and M22 discharge it at once} 1660 950 0 0 0.15 0.15 {}
