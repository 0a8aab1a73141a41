v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ea: hv PMOS-input folded cascode, wide-swing PMOS mirror to VIN; FB on INP, VREF on INN (R1); non-inverting INP to OUT} 0 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} 120 -300 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 240 -300 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} 360 -300 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} 480 -300 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} 600 -300 0 0 {name=p6 lab=FOLDA}
C {devices/iopin.sym} 720 -300 0 0 {name=p7 lab=FOLDB}
C {devices/iopin.sym} 840 -300 0 0 {name=p8 lab=EN_VIN}
C {devices/iopin.sym} 960 -300 0 0 {name=p9 lab=IB}
T {Cc (in core) enters FOLDB, the output-side fold node (indirect Miller, R2). Currents at tt: tail 16, sinks 2 x 20, cascodes 2 x 13.6, bias legs 3 x 2 uA} 0 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=4u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {IB_EA diode: 5 units of 1 uA, L 4u in strong inversion so the tail and legs copy it closely} 70 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPT l=4u w=4u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VIN}
T {tail 16 uA (16 units): 8 uA a side, gm1 about 165 uS in weak inversion; gm1 tracks IB_EA, i.e. 1/R of the bias} 670 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPNB l=4u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=VIN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=NB}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VIN}
T {2 uA into the sink diode MNB} 1270 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPNC l=4u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=VIN}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=IB}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=NC}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VIN}
T {2 uA into the cascode bias diode MNC} 1870 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MPEN l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l17 lab=VIN}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l18 lab=EN_VIN}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l20 lab=VIN}
T {EN_VIN low pulls OUT to VIN: pass device off while the bias is down} 2470 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MP1 l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} -20 250 0 0 {name=l22 lab=INP}
C {devices/lab_pin.sym} 20 280 0 1 {name=l23 lab=FOLDA}
C {devices/lab_pin.sym} 20 250 0 1 {name=l24 lab=TAIL}
T {INP (FB) input: weak inversion, gm/Id 20, gm1 about 165 uS at 8 uA; 50 um2 for 0.6 mV sigma; about 0.15 pF on FB (R12); well on TAIL} 70 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=MP2 l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} 580 250 0 0 {name=l26 lab=INN}
C {devices/lab_pin.sym} 620 280 0 1 {name=l27 lab=FOLDB}
C {devices/lab_pin.sym} 620 250 0 1 {name=l28 lab=TAIL}
T {INN (VREF) input, matched to MP1 (common centroid)} 670 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=MP5 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l29 lab=VIN}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l30 lab=MA}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l31 lab=PA}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l32 lab=VIN}
T {mirror, FOLDA side: 13.6 uA, 40 um2, gm 80 uS (0.5 gm1)} 1270 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 250 0 0 {name=MP6 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l33 lab=VIN}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l34 lab=MA}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l35 lab=PB}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l36 lab=VIN}
T {mirror, OUT side, matched to MP5} 1870 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 250 0 0 {name=MPPC l=6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 220 0 1 {name=l37 lab=VIN}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l38 lab=PC}
C {devices/lab_pin.sym} 2420 280 0 1 {name=l39 lab=PC}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l40 lab=VIN}
T {wide-swing cascode bias: Vsg about 1.3 V at 2 uA keeps MP5/MP6 about 0.1 V out of triode} 2470 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MP7 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l41 lab=PA}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l42 lab=PC}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l43 lab=MA}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l44 lab=VIN}
T {mirror cascode; MA is the mirror gate (wide swing)} 1270 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 500 0 0 {name=MP8 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l45 lab=PB}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l46 lab=PC}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l47 lab=OUT}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l48 lab=VIN}
T {mirror cascode: OUT reaches within 0.2 V of VIN, pass device off at ff, 85 C (R6)} 1870 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=MN5 l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l49 lab=MA}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l50 lab=NC}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l51 lab=FOLDA}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l52 lab=VSS}
T {fold cascode 13.6 uA, weak inversion: gm about 370 uS, over 2 gm1, so the fold node carries Cc as a current buffer to 9 MHz} 1270 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 750 0 0 {name=MN6 l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l53 lab=OUT}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l54 lab=NC}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l55 lab=FOLDB}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l56 lab=VSS}
T {fold cascode, OUT side, matched to MN5} 1870 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 750 0 0 {name=MNC l=18u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 720 0 1 {name=l57 lab=NC}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l58 lab=NC}
C {devices/lab_pin.sym} 2420 780 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l60 lab=VSS}
T {cascode bias: Vgs about 1.45 V at 2 uA sets the fold nodes near 0.7 V, above the sinks Vdsat of 0.4 V} 2470 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MN3 l=12u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l61 lab=FOLDA}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l62 lab=NB}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l64 lab=VSS}
T {fold sink 20 uA (10 units): strong inversion, gm3/gm1 about 0.5, 240 um2} 70 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MN4 l=12u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l65 lab=FOLDB}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l66 lab=NB}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l68 lab=VSS}
T {fold sink, FOLDB side, matched to MN3} 670 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MNB l=12u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l69 lab=NB}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l70 lab=NB}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l72 lab=VSS}
T {sink diode: one sink unit at 2 uA (1:10)} 1270 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1000 0 0 {name=MNPC l=12u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l73 lab=PC}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l74 lab=NB}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l76 lab=VSS}
T {2 uA for the PC diode, one sink unit} 1870 955 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=CW1 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l77 lab=OUT}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l78 lab=VSS}
T {wire: OUT to the pass gate, about 150 um} 70 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1300 0 0 {name=CW2 model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 600 1270 0 1 {name=l79 lab=FOLDB}
C {devices/lab_pin.sym} 600 1330 0 1 {name=l80 lab=VSS}
T {wire: FOLDB to Cc and the DAC cascode} 670 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1300 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1270 0 1 {name=l81 lab=FOLDA}
C {devices/lab_pin.sym} 1200 1330 0 1 {name=l82 lab=VSS}
T {wire: FOLDA to the DAC cascode} 1270 1255 0 0 0.2 0.2 {}
