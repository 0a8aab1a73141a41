v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: lv NMOS-input preamplifier, StrongARM latch and NAND SR latch; VOUT domain (VDD = VOUT = 1.2 V); OUT = 1 when INP > INN} -300 -400 0 0 0.4 0.4 {}
T {CLK high = evaluate, low = reset (OUT holds); EN low opens the IB path, turns the mirrors off and forces OUT low; IB: 2.5 uA sunk by bias from the lv PMOS diode on VDD; 15 uA from VDD at tt with EN high} -300 -340 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -260 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -230 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -200 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -300 -170 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=CLK}
C {devices/iopin.sym} -300 -110 0 0 {name=p6 lab=EN}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=IB}
C {devices/iopin.sym} -300 -50 0 0 {name=p8 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=lMPB_0 lab=PB}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMPB_1 lab=PB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMPB_2 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMPB_3 lab=VDD}
T {IB diode: takes the 2.5 uA that bias sinks, from VDD, so no node rises above VDD; 4/2 um strong inversion for the mirror} 60 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=lMPS_0 lab=IB}
C {devices/lab_pin.sym} 880 0 0 0 {name=lMPS_1 lab=ENB}
C {devices/lab_pin.sym} 920 -30 0 0 {name=lMPS_2 lab=PB}
C {devices/lab_pin.sym} 920 0 0 0 {name=lMPS_3 lab=VDD}
T {EN switch in series with the diode: EN low opens the IB path (bias keeps sinking; IB falls to VSS, 0 current)} 960 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=lMPU_0 lab=PB}
C {devices/lab_pin.sym} 1780 0 0 0 {name=lMPU_1 lab=EN}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=lMPU_2 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 0 {name=lMPU_3 lab=VDD}
T {EN low pulls PB to VDD: mirrors off} 1860 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MPM l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 30 0 0 {name=lMPM_0 lab=NB}
C {devices/lab_pin.sym} 2680 0 0 0 {name=lMPM_1 lab=PB}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=lMPM_2 lab=VDD}
C {devices/lab_pin.sym} 2720 0 0 0 {name=lMPM_3 lab=VDD}
T {mirror 1:1 of the IB diode: 2.5 uA into the NMOS diode} 2760 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=lMNB_0 lab=NB}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMNB_1 lab=NB}
C {devices/lab_pin.sym} 20 230 0 0 {name=lMNB_2 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=lMNB_3 lab=VSS}
T {NMOS diode of the tail mirror, 2/4 um} 60 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=lMND_0 lab=NB}
C {devices/lab_pin.sym} 880 200 0 0 {name=lMND_1 lab=ENB}
C {devices/lab_pin.sym} 920 230 0 0 {name=lMND_2 lab=VSS}
C {devices/lab_pin.sym} 920 200 0 0 {name=lMND_3 lab=VSS}
T {EN low pulls NB to VSS: tail off, no static current} 960 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNT1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=lMNT1_0 lab=TP}
C {devices/lab_pin.sym} 1780 200 0 0 {name=lMNT1_1 lab=NT}
C {devices/lab_pin.sym} 1820 230 0 0 {name=lMNT1_2 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 0 {name=lMNT1_3 lab=VSS}
T {tail, four units of the NMOS diode, gate NT behind RT: 10 uA (one of four)} 1860 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=MNT2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 0 {name=lMNT2_0 lab=TP}
C {devices/lab_pin.sym} 2680 200 0 0 {name=lMNT2_1 lab=NT}
C {devices/lab_pin.sym} 2720 230 0 0 {name=lMNT2_2 lab=VSS}
C {devices/lab_pin.sym} 2720 200 0 0 {name=lMNT2_3 lab=VSS}
T {tail unit 2 of 4} 2760 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNT3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=lMNT3_0 lab=TP}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMNT3_1 lab=NT}
C {devices/lab_pin.sym} 20 430 0 0 {name=lMNT3_2 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=lMNT3_3 lab=VSS}
T {tail unit 3 of 4} 60 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNT4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=lMNT4_0 lab=TP}
C {devices/lab_pin.sym} 880 400 0 0 {name=lMNT4_1 lab=NT}
C {devices/lab_pin.sym} 920 430 0 0 {name=lMNT4_2 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 0 {name=lMNT4_3 lab=VSS}
T {tail unit 4 of 4} 960 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MI1 l=3u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=lMI1_0 lab=PN}
C {devices/lab_pin.sym} 1780 400 0 0 {name=lMI1_1 lab=INP}
C {devices/lab_pin.sym} 1820 430 0 0 {name=lMI1_2 lab=TP}
C {devices/lab_pin.sym} 1820 400 0 0 {name=lMI1_3 lab=VSS}
T {input pair, NMOS (ss -20 C: Vgs 0.33 V leaves 0.27-0.31 V for the tail; a PMOS pair leaves 0.09 V): 64/3 um = 192 um2, 3.9 mV um / sqrt(WL) = 0.28 mV a device, 0.40 mV a pair; weak inversion, gm 130 uS at 5 uA} 1860 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 400 0 0 {name=MI2 l=3u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 0 {name=lMI2_0 lab=PP}
C {devices/lab_pin.sym} 2680 400 0 0 {name=lMI2_1 lab=INN}
C {devices/lab_pin.sym} 2720 430 0 0 {name=lMI2_2 lab=TP}
C {devices/lab_pin.sym} 2720 400 0 0 {name=lMI2_3 lab=VSS}
T {input pair, matched to XMI1, common centroid in layout} 2760 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=ML1 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=lML1_0 lab=PN}
C {devices/lab_pin.sym} -20 600 0 0 {name=lML1_1 lab=CM}
C {devices/lab_pin.sym} 20 570 0 0 {name=lML1_2 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 0 {name=lML1_3 lab=VDD}
T {PMOS load, 16/4 um strong inversion: gm/Id 10 against 26 for the pair, 64 um2: refers 0.15 mV to the input} 60 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=ML2 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 0 {name=lML2_0 lab=PP}
C {devices/lab_pin.sym} 880 600 0 0 {name=lML2_1 lab=CM}
C {devices/lab_pin.sym} 920 570 0 0 {name=lML2_2 lab=VDD}
C {devices/lab_pin.sym} 920 600 0 0 {name=lML2_3 lab=VDD}
T {PMOS load, matched to XML1} 960 580 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1800 600 0 0 {name=RC1 w=0.5e-6 l=203e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 570 0 0 {name=lRC1_0 lab=PN}
C {devices/lab_pin.sym} 1800 630 0 0 {name=lRC1_1 lab=CM}
T {rhigh 600 kOhm: sets the differential load (gain 23 at tt, 18 at ff, 28 at ss with the devices ro); its midpoint CM biases the loads, so the common mode needs no amplifier and no current flows in it at balance} 1860 580 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2700 600 0 0 {name=RC2 w=0.5e-6 l=203e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 570 0 0 {name=lRC2_0 lab=PP}
C {devices/lab_pin.sym} 2700 630 0 0 {name=lRC2_1 lab=CM}
T {rhigh 600 kOhm, the other half of the load} 2760 580 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 3600 200 0 0 {name=RT w=0.5e-6 l=203e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3600 170 0 0 {name=lRT_0 lab=NB}
C {devices/lab_pin.sym} 3600 230 0 0 {name=lRT_1 lab=NT}
T {rhigh 600 kOhm with CT: the tail turns on and off over about 2 us, so the pair's gate charge reaches FB (30 kOhm) slowly and VOUT stays still when EN switches} 3660 180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3600 400 0 0 {name=CT model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 370 0 0 {name=lCT_0 lab=NT}
C {devices/lab_pin.sym} 3600 430 0 0 {name=lCT_1 lab=VSS}
T {0.94 pF cmim: NT about 1.1 pF with the tail gates, time constant about 0.6 us} 3660 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=lMEP_0 lab=ENB}
C {devices/lab_pin.sym} -20 800 0 0 {name=lMEP_1 lab=EN}
C {devices/lab_pin.sym} 20 770 0 0 {name=lMEP_2 lab=VDD}
C {devices/lab_pin.sym} 20 800 0 0 {name=lMEP_3 lab=VDD}
T {EN inverter} 60 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=lMEN_0 lab=ENB}
C {devices/lab_pin.sym} 880 800 0 0 {name=lMEN_1 lab=EN}
C {devices/lab_pin.sym} 920 830 0 0 {name=lMEN_2 lab=VSS}
C {devices/lab_pin.sym} 920 800 0 0 {name=lMEN_3 lab=VSS}
T {EN inverter} 960 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MCP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 830 0 0 {name=lMCP1_0 lab=CLKB}
C {devices/lab_pin.sym} 1780 800 0 0 {name=lMCP1_1 lab=CLK}
C {devices/lab_pin.sym} 1820 770 0 0 {name=lMCP1_2 lab=VDD}
C {devices/lab_pin.sym} 1820 800 0 0 {name=lMCP1_3 lab=VDD}
T {clock gate NAND(CLK, EN): EN low holds the latch in reset} 1860 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 800 0 0 {name=MCP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 830 0 0 {name=lMCP2_0 lab=CLKB}
C {devices/lab_pin.sym} 2680 800 0 0 {name=lMCP2_1 lab=EN}
C {devices/lab_pin.sym} 2720 770 0 0 {name=lMCP2_2 lab=VDD}
C {devices/lab_pin.sym} 2720 800 0 0 {name=lMCP2_3 lab=VDD}
T {clock gate NAND} 2760 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MCN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=lMCN1_0 lab=CLKB}
C {devices/lab_pin.sym} -20 1000 0 0 {name=lMCN1_1 lab=CLK}
C {devices/lab_pin.sym} 20 1030 0 0 {name=lMCN1_2 lab=X1}
C {devices/lab_pin.sym} 20 1000 0 0 {name=lMCN1_3 lab=VSS}
T {clock gate NAND} 60 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MCN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=lMCN2_0 lab=X1}
C {devices/lab_pin.sym} 880 1000 0 0 {name=lMCN2_1 lab=EN}
C {devices/lab_pin.sym} 920 1030 0 0 {name=lMCN2_2 lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 0 {name=lMCN2_3 lab=VSS}
T {clock gate NAND} 960 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MCIP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=lMCIP_0 lab=CLKI}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=lMCIP_1 lab=CLKB}
C {devices/lab_pin.sym} 1820 970 0 0 {name=lMCIP_2 lab=VDD}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=lMCIP_3 lab=VDD}
T {clock driver, weak (1/0.5 um): slower CLKI edges for less kickback} 1860 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1000 0 0 {name=MCIN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 970 0 0 {name=lMCIN_0 lab=CLKI}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=lMCIN_1 lab=CLKB}
C {devices/lab_pin.sym} 2720 1030 0 0 {name=lMCIN_2 lab=VSS}
C {devices/lab_pin.sym} 2720 1000 0 0 {name=lMCIN_3 lab=VSS}
T {clock driver, weak (0.5/0.5 um)} 2760 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=lMT_0 lab=LT}
C {devices/lab_pin.sym} -20 1200 0 0 {name=lMT_1 lab=CLKI}
C {devices/lab_pin.sym} 20 1230 0 0 {name=lMT_2 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=lMT_3 lab=VSS}
T {StrongARM tail switch, CLKI high = evaluate} 60 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=lM1_0 lab=D1}
C {devices/lab_pin.sym} 880 1200 0 0 {name=lM1_1 lab=PP}
C {devices/lab_pin.sym} 920 1230 0 0 {name=lM1_2 lab=LT}
C {devices/lab_pin.sym} 920 1200 0 0 {name=lM1_3 lab=VSS}
T {StrongARM input pair, 8/0.5 um (4 um2, 2.8 mV a pair, /23 of preamp gain = 0.12 mV)} 960 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=M2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=lM2_0 lab=D2}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=lM2_1 lab=PN}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=lM2_2 lab=LT}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=lM2_3 lab=VSS}
T {StrongARM input pair, matched to XM1} 1860 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1200 0 0 {name=M3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1170 0 0 {name=lM3_0 lab=LN}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=lM3_1 lab=LP}
C {devices/lab_pin.sym} 2720 1230 0 0 {name=lM3_2 lab=D1}
C {devices/lab_pin.sym} 2720 1200 0 0 {name=lM3_3 lab=VSS}
T {StrongARM NMOS cross-couple} 2760 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=lM4_0 lab=LP}
C {devices/lab_pin.sym} -20 1400 0 0 {name=lM4_1 lab=LN}
C {devices/lab_pin.sym} 20 1430 0 0 {name=lM4_2 lab=D2}
C {devices/lab_pin.sym} 20 1400 0 0 {name=lM4_3 lab=VSS}
T {StrongARM NMOS cross-couple} 60 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=M5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1430 0 0 {name=lM5_0 lab=LN}
C {devices/lab_pin.sym} 880 1400 0 0 {name=lM5_1 lab=LP}
C {devices/lab_pin.sym} 920 1370 0 0 {name=lM5_2 lab=VDD}
C {devices/lab_pin.sym} 920 1400 0 0 {name=lM5_3 lab=VDD}
T {StrongARM PMOS cross-couple} 960 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=M6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=lM6_0 lab=LP}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=lM6_1 lab=LN}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=lM6_2 lab=VDD}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=lM6_3 lab=VDD}
T {StrongARM PMOS cross-couple} 1860 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1400 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1430 0 0 {name=lM7_0 lab=LN}
C {devices/lab_pin.sym} 2680 1400 0 0 {name=lM7_1 lab=CLKI}
C {devices/lab_pin.sym} 2720 1370 0 0 {name=lM7_2 lab=VDD}
C {devices/lab_pin.sym} 2720 1400 0 0 {name=lM7_3 lab=VDD}
T {reset of LN to VDD while CLKI low} 2760 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=lM8_0 lab=LP}
C {devices/lab_pin.sym} -20 1600 0 0 {name=lM8_1 lab=CLKI}
C {devices/lab_pin.sym} 20 1570 0 0 {name=lM8_2 lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 0 {name=lM8_3 lab=VDD}
T {reset of LP to VDD while CLKI low} 60 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1630 0 0 {name=lM9_0 lab=D1}
C {devices/lab_pin.sym} 880 1600 0 0 {name=lM9_1 lab=CLKI}
C {devices/lab_pin.sym} 920 1570 0 0 {name=lM9_2 lab=VDD}
C {devices/lab_pin.sym} 920 1600 0 0 {name=lM9_3 lab=VDD}
T {reset of D1: no memory from the last decision} 960 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=lM10_0 lab=D2}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=lM10_1 lab=CLKI}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=lM10_2 lab=VDD}
C {devices/lab_pin.sym} 1820 1600 0 0 {name=lM10_3 lab=VDD}
T {reset of D2} 1860 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1600 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1630 0 0 {name=lMSP1_0 lab=Q}
C {devices/lab_pin.sym} 2680 1600 0 0 {name=lMSP1_1 lab=LN2}
C {devices/lab_pin.sym} 2720 1570 0 0 {name=lMSP1_2 lab=VDD}
C {devices/lab_pin.sym} 2720 1600 0 0 {name=lMSP1_3 lab=VDD}
T {SR latch Q = NAND(LN2, QB): holds OUT through reset} 2760 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 0 {name=lMSP2_0 lab=Q}
C {devices/lab_pin.sym} -20 1800 0 0 {name=lMSP2_1 lab=QB}
C {devices/lab_pin.sym} 20 1770 0 0 {name=lMSP2_2 lab=VDD}
C {devices/lab_pin.sym} 20 1800 0 0 {name=lMSP2_3 lab=VDD}
T {SR latch} 60 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MSN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 0 {name=lMSN1_0 lab=Q}
C {devices/lab_pin.sym} 880 1800 0 0 {name=lMSN1_1 lab=LN2}
C {devices/lab_pin.sym} 920 1830 0 0 {name=lMSN1_2 lab=Y1}
C {devices/lab_pin.sym} 920 1800 0 0 {name=lMSN1_3 lab=VSS}
T {SR latch} 960 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=lMSN2_0 lab=Y1}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=lMSN2_1 lab=QB}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=lMSN2_2 lab=VSS}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=lMSN2_3 lab=VSS}
T {SR latch} 1860 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1800 0 0 {name=MRP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1830 0 0 {name=lMRP1_0 lab=QB}
C {devices/lab_pin.sym} 2680 1800 0 0 {name=lMRP1_1 lab=LP2}
C {devices/lab_pin.sym} 2720 1770 0 0 {name=lMRP1_2 lab=VDD}
C {devices/lab_pin.sym} 2720 1800 0 0 {name=lMRP1_3 lab=VDD}
T {SR latch QB = NAND(LP2, Q, EN): EN low forces QB high, OUT low} 2760 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MRP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 0 {name=lMRP2_0 lab=QB}
C {devices/lab_pin.sym} -20 2000 0 0 {name=lMRP2_1 lab=Q}
C {devices/lab_pin.sym} 20 1970 0 0 {name=lMRP2_2 lab=VDD}
C {devices/lab_pin.sym} 20 2000 0 0 {name=lMRP2_3 lab=VDD}
T {SR latch} 60 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2000 0 0 {name=MRP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2030 0 0 {name=lMRP3_0 lab=QB}
C {devices/lab_pin.sym} 880 2000 0 0 {name=lMRP3_1 lab=EN}
C {devices/lab_pin.sym} 920 1970 0 0 {name=lMRP3_2 lab=VDD}
C {devices/lab_pin.sym} 920 2000 0 0 {name=lMRP3_3 lab=VDD}
T {SR latch} 960 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MRN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=lMRN1_0 lab=QB}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=lMRN1_1 lab=LP2}
C {devices/lab_pin.sym} 1820 2030 0 0 {name=lMRN1_2 lab=Z1}
C {devices/lab_pin.sym} 1820 2000 0 0 {name=lMRN1_3 lab=VSS}
T {SR latch} 1860 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2000 0 0 {name=MRN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1970 0 0 {name=lMRN2_0 lab=Z1}
C {devices/lab_pin.sym} 2680 2000 0 0 {name=lMRN2_1 lab=Q}
C {devices/lab_pin.sym} 2720 2030 0 0 {name=lMRN2_2 lab=Z2}
C {devices/lab_pin.sym} 2720 2000 0 0 {name=lMRN2_3 lab=VSS}
T {SR latch} 2760 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MRN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=lMRN3_0 lab=Z2}
C {devices/lab_pin.sym} -20 2200 0 0 {name=lMRN3_1 lab=EN}
C {devices/lab_pin.sym} 20 2230 0 0 {name=lMRN3_2 lab=VSS}
C {devices/lab_pin.sym} 20 2200 0 0 {name=lMRN3_3 lab=VSS}
T {SR latch} 60 2180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2200 0 0 {name=MOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2230 0 0 {name=lMOP_0 lab=OUT}
C {devices/lab_pin.sym} 880 2200 0 0 {name=lMOP_1 lab=QB}
C {devices/lab_pin.sym} 920 2170 0 0 {name=lMOP_2 lab=VDD}
C {devices/lab_pin.sym} 920 2200 0 0 {name=lMOP_3 lab=VDD}
T {OUT = not QB: buffers the latch from the FSM input} 960 2180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2200 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2170 0 0 {name=lMON_0 lab=OUT}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=lMON_1 lab=QB}
C {devices/lab_pin.sym} 1820 2230 0 0 {name=lMON_2 lab=VSS}
C {devices/lab_pin.sym} 1820 2200 0 0 {name=lMON_3 lab=VSS}
T {OUT inverter} 1860 2180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MBN1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 0 {name=lMBN1P_0 lab=LNB}
C {devices/lab_pin.sym} -20 2400 0 0 {name=lMBN1P_1 lab=LN}
C {devices/lab_pin.sym} 20 2370 0 0 {name=lMBN1P_2 lab=VDD}
C {devices/lab_pin.sym} 20 2400 0 0 {name=lMBN1P_3 lab=VDD}
T {buffer LN: the SR latch loads LN by its state; two inverters make the load the same after either decision (no memory)} 60 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=MBN1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2370 0 0 {name=lMBN1N_0 lab=LNB}
C {devices/lab_pin.sym} 880 2400 0 0 {name=lMBN1N_1 lab=LN}
C {devices/lab_pin.sym} 920 2430 0 0 {name=lMBN1N_2 lab=VSS}
C {devices/lab_pin.sym} 920 2400 0 0 {name=lMBN1N_3 lab=VSS}
T {buffer LN} 960 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2400 0 0 {name=MBN2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=lMBN2P_0 lab=LN2}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=lMBN2P_1 lab=LNB}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=lMBN2P_2 lab=VDD}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=lMBN2P_3 lab=VDD}
T {buffer LN, second stage} 1860 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2400 0 0 {name=MBN2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 2370 0 0 {name=lMBN2N_0 lab=LN2}
C {devices/lab_pin.sym} 2680 2400 0 0 {name=lMBN2N_1 lab=LNB}
C {devices/lab_pin.sym} 2720 2430 0 0 {name=lMBN2N_2 lab=VSS}
C {devices/lab_pin.sym} 2720 2400 0 0 {name=lMBN2N_3 lab=VSS}
T {buffer LN, second stage} 2760 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MBP1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2630 0 0 {name=lMBP1P_0 lab=LPB}
C {devices/lab_pin.sym} -20 2600 0 0 {name=lMBP1P_1 lab=LP}
C {devices/lab_pin.sym} 20 2570 0 0 {name=lMBP1P_2 lab=VDD}
C {devices/lab_pin.sym} 20 2600 0 0 {name=lMBP1P_3 lab=VDD}
T {buffer LP, matched to LN} 60 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2600 0 0 {name=MBP1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2570 0 0 {name=lMBP1N_0 lab=LPB}
C {devices/lab_pin.sym} 880 2600 0 0 {name=lMBP1N_1 lab=LP}
C {devices/lab_pin.sym} 920 2630 0 0 {name=lMBP1N_2 lab=VSS}
C {devices/lab_pin.sym} 920 2600 0 0 {name=lMBP1N_3 lab=VSS}
T {buffer LP} 960 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2600 0 0 {name=MBP2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2630 0 0 {name=lMBP2P_0 lab=LP2}
C {devices/lab_pin.sym} 1780 2600 0 0 {name=lMBP2P_1 lab=LPB}
C {devices/lab_pin.sym} 1820 2570 0 0 {name=lMBP2P_2 lab=VDD}
C {devices/lab_pin.sym} 1820 2600 0 0 {name=lMBP2P_3 lab=VDD}
T {buffer LP, second stage} 1860 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2600 0 0 {name=MBP2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 2570 0 0 {name=lMBP2N_0 lab=LP2}
C {devices/lab_pin.sym} 2680 2600 0 0 {name=lMBP2N_1 lab=LPB}
C {devices/lab_pin.sym} 2720 2630 0 0 {name=lMBP2N_2 lab=VSS}
C {devices/lab_pin.sym} 2720 2600 0 0 {name=lMBP2N_3 lab=VSS}
T {buffer LP, second stage} 2760 2580 0 0 0.15 0.15 {}
