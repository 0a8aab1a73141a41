v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trimdac: 7-bit binary current trim into the fold nodes; 127 lv NMOS units of 26 nA, a set bit (TRIMk high) sinks from FOLDB and raises FB} 0 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=FOLDA}
C {devices/iopin.sym} 120 -300 0 0 {name=p2 lab=FOLDB}
C {devices/iopin.sym} 240 -300 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} 360 -300 0 0 {name=p4 lab=IB}
C {devices/iopin.sym} 480 -300 0 0 {name=p5 lab=TRIM6}
C {devices/iopin.sym} 600 -300 0 0 {name=p6 lab=TRIM5}
C {devices/iopin.sym} 720 -300 0 0 {name=p7 lab=TRIM4}
C {devices/iopin.sym} 840 -300 0 0 {name=p8 lab=TRIM3}
C {devices/iopin.sym} 960 -300 0 0 {name=p9 lab=TRIM2}
C {devices/iopin.sym} 1080 -300 0 0 {name=p10 lab=TRIM1}
C {devices/iopin.sym} 1200 -300 0 0 {name=p11 lab=TRIM0}
C {devices/iopin.sym} 1320 -300 0 0 {name=p12 lab=TRIM_N6}
C {devices/iopin.sym} 1440 -300 0 0 {name=p13 lab=TRIM_N5}
C {devices/iopin.sym} 1560 -300 0 0 {name=p14 lab=TRIM_N4}
C {devices/iopin.sym} 1680 -300 0 0 {name=p15 lab=TRIM_N3}
C {devices/iopin.sym} 1800 -300 0 0 {name=p16 lab=TRIM_N2}
C {devices/iopin.sym} 1920 -300 0 0 {name=p17 lab=TRIM_N1}
C {devices/iopin.sym} 2040 -300 0 0 {name=p18 lab=TRIM_N0}
T {step = 2 Iu / gm1 = 0.3 mV at the ea input; Iu = IB_DAC / 96 = VREF / (96 R_u) (R7). Units are separate instances (MUk[..]) so that they mismatch as real units (R9)} 0 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=RD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {cascode replica diode, density of MCA/MCB: CA and CB sit at about RD (0.36 V at tt), every lv node below 0.6 V} 70 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MD l=100u w=0.5u ng=1 m=96 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l5 lab=RD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6 lab=RD}
C {devices/lab_pin.sym} 20 330 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l8 lab=VSS}
T {reference diode: 96 units (kit m, one draw for the whole diode) at 2.5 uA: Iu 26 nA} 70 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MCA l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 lab=FOLDA}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 lab=CA}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=VSS}
T {hv cascode, FOLDA side: the fold node (0.7 V, up to VIN at fault) never reaches an lv device} 770 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MCB l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l13 lab=FOLDB}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l14 lab=IB}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l15 lab=CB}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l16 lab=VSS}
T {hv cascode, FOLDB side} 1470 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CW1 model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l17 lab=RD}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l18 lab=VSS}
T {wire: RD, the gate line across the unit array} 2170 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MSA0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l19 lab=CA}
C {devices/lab_pin.sym} 680 600 0 0 {name=l20 lab=TRIM_N0}
C {devices/lab_pin.sym} 720 630 0 1 {name=l21 lab=D0}
C {devices/lab_pin.sym} 720 600 0 1 {name=l22 lab=VSS}
T {bit 0 to FOLDA when TRIM_N0 is high (0.85 V of gate drive, 1 mV drop at 1 units)} 770 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MSB0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l23 lab=CB}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l24 lab=TRIM0}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l25 lab=D0}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l26 lab=VSS}
T {bit 0 to FOLDB when TRIM0 is high} 1470 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MU0 l=100u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l27 lab=D0}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l28 lab=RD}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l30 lab=VSS}
T {bit 0: 1 unit of 50 um2, gm/Id 10: unit sigma about 1%} 2170 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=MSA1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 870 0 1 {name=l31 lab=CA}
C {devices/lab_pin.sym} 680 900 0 0 {name=l32 lab=TRIM_N1}
C {devices/lab_pin.sym} 720 930 0 1 {name=l33 lab=D1}
C {devices/lab_pin.sym} 720 900 0 1 {name=l34 lab=VSS}
T {bit 1 to FOLDA when TRIM_N1 is high (0.85 V of gate drive, 1 mV drop at 2 units)} 770 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MSB1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l35 lab=CB}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l36 lab=TRIM1}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l37 lab=D1}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l38 lab=VSS}
T {bit 1 to FOLDB when TRIM1 is high} 1470 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MU1[1:0] l=100u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l39 lab=D1}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l40 lab=RD}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l42 lab=VSS}
T {bit 1: 2 units of 50 um2, gm/Id 10: unit sigma about 1%} 2170 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MSA2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l43 lab=CA}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l44 lab=TRIM_N2}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l45 lab=D2}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l46 lab=VSS}
T {bit 2 to FOLDA when TRIM_N2 is high (0.85 V of gate drive, 1 mV drop at 4 units)} 770 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MSB2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l47 lab=CB}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l48 lab=TRIM2}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l49 lab=D2}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l50 lab=VSS}
T {bit 2 to FOLDB when TRIM2 is high} 1470 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MU2[3:0] l=100u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l51 lab=D2}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l52 lab=RD}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l54 lab=VSS}
T {bit 2: 4 units of 50 um2, gm/Id 10: unit sigma about 1%} 2170 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1500 0 0 {name=MSA3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l55 lab=CA}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l56 lab=TRIM_N3}
C {devices/lab_pin.sym} 720 1530 0 1 {name=l57 lab=D3}
C {devices/lab_pin.sym} 720 1500 0 1 {name=l58 lab=VSS}
T {bit 3 to FOLDA when TRIM_N3 is high (0.85 V of gate drive, 1 mV drop at 8 units)} 770 1455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MSB3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l59 lab=CB}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l60 lab=TRIM3}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l61 lab=D3}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l62 lab=VSS}
T {bit 3 to FOLDB when TRIM3 is high} 1470 1455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1500 0 0 {name=MU3[7:0] l=100u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l63 lab=D3}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l64 lab=RD}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 2120 1500 0 1 {name=l66 lab=VSS}
T {bit 3: 8 units of 50 um2, gm/Id 10: unit sigma about 1%} 2170 1455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1800 0 0 {name=MSA4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l67 lab=CA}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l68 lab=TRIM_N4}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l69 lab=D4}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l70 lab=VSS}
T {bit 4 to FOLDA when TRIM_N4 is high (0.85 V of gate drive, 1 mV drop at 16 units)} 770 1755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=MSB4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l71 lab=CB}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l72 lab=TRIM4}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l73 lab=D4}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l74 lab=VSS}
T {bit 4 to FOLDB when TRIM4 is high} 1470 1755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MU4[15:0] l=100u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l75 lab=D4}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l76 lab=RD}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=l78 lab=VSS}
T {bit 4: 16 units of 50 um2, gm/Id 10: unit sigma about 1%} 2170 1755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2100 0 0 {name=MSA5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2070 0 1 {name=l79 lab=CA}
C {devices/lab_pin.sym} 680 2100 0 0 {name=l80 lab=TRIM_N5}
C {devices/lab_pin.sym} 720 2130 0 1 {name=l81 lab=D5}
C {devices/lab_pin.sym} 720 2100 0 1 {name=l82 lab=VSS}
T {bit 5 to FOLDA when TRIM_N5 is high (0.85 V of gate drive, 1 mV drop at 32 units)} 770 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2100 0 0 {name=MSB5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2070 0 1 {name=l83 lab=CB}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l84 lab=TRIM5}
C {devices/lab_pin.sym} 1420 2130 0 1 {name=l85 lab=D5}
C {devices/lab_pin.sym} 1420 2100 0 1 {name=l86 lab=VSS}
T {bit 5 to FOLDB when TRIM5 is high} 1470 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2100 0 0 {name=MU5[31:0] l=100u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2070 0 1 {name=l87 lab=D5}
C {devices/lab_pin.sym} 2080 2100 0 0 {name=l88 lab=RD}
C {devices/lab_pin.sym} 2120 2130 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 2120 2100 0 1 {name=l90 lab=VSS}
T {bit 5: 32 units of 50 um2, gm/Id 10: unit sigma about 1%} 2170 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2400 0 0 {name=MSA6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2370 0 1 {name=l91 lab=CA}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l92 lab=TRIM_N6}
C {devices/lab_pin.sym} 720 2430 0 1 {name=l93 lab=D6}
C {devices/lab_pin.sym} 720 2400 0 1 {name=l94 lab=VSS}
T {bit 6 to FOLDA when TRIM_N6 is high (0.85 V of gate drive, 1 mV drop at 64 units)} 770 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=MSB6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2370 0 1 {name=l95 lab=CB}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l96 lab=TRIM6}
C {devices/lab_pin.sym} 1420 2430 0 1 {name=l97 lab=D6}
C {devices/lab_pin.sym} 1420 2400 0 1 {name=l98 lab=VSS}
T {bit 6 to FOLDB when TRIM6 is high} 1470 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2400 0 0 {name=MU6[63:0] l=100u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2370 0 1 {name=l99 lab=D6}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l100 lab=RD}
C {devices/lab_pin.sym} 2120 2430 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 2120 2400 0 1 {name=l102 lab=VSS}
T {bit 6: 64 units of 50 um2, gm/Id 10: unit sigma about 1%} 2170 2355 0 0 0.2 0.2 {}
