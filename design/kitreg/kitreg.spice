* kitreg: capacitor-less 1.2 V LDO with start-up offset calibration
* bias, por, divider and comparator are simulated as their schematics with their estimated
* wire loads (wrappers <block>_wl from make xsch, in the file that a deck placing this cell
* includes beside it), the core as its extraction and the FSM as kit cells
.subckt kitreg VIN VSS VOUT VREF EN CLK DONE
* VIN domain: bias, the EN filter and the currents for every block. EN has one meaning: an EN
* low longer than the bias's filter (1.5 to 4.0 us) turns the regulator off (EN_VIN low) and
* resets the FSM (EN_OFF into the por) together; a shorter one changes nothing
XBIAS  VIN VSS VREF EN EN_VIN IB_EA IB_DAC IB_CMP IB_POR EN_OFF bias_wl
* the regulator: error amplifier, trim DAC, pass device and Cc
XCORE  VIN VSS VOUT FB VREF EN_VIN IB_EA IB_DAC TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+      TRIM_N6 TRIM_N5 TRIM_N4 TRIM_N3 TRIM_N2 TRIM_N1 TRIM_N0 core
XDIV   VOUT FB VSS divider_wl
* VOUT domain (lv devices): power-on reset, comparator and the SAR FSM
XPOR   VOUT VSS VIN VREF EN_OFF IB_POR RST_N por_wl
XCMP   VOUT VSS FB VREF CMP_CLK CMP_EN IB_CMP CMP comparator_wl
* CMP = 1 when FB > VREF; a higher code raises FB, so the FSM clears a trial bit on CMP = 1
XFSM   VOUT VSS CLK RST_N CMP TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+      TRIM_N6 TRIM_N5 TRIM_N4 TRIM_N3 TRIM_N2 TRIM_N1 TRIM_N0 CMP_CLK CMP_EN DONE sar_fsm
.ends kitreg
