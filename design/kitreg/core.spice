* core: error amplifier, trim DAC, pass device and Cc of kitreg; the drawn unit.
* Loop: FB on ea.INP and VREF on ea.INN (R1); ea is non-inverting from INP to G and the pass
* device inverts from G to VOUT, so the loop through the divider is negative.
* Cc from VOUT into FOLDB, the output-side fold node (indirect Miller, R2): the cascode MN6
* passes the Cc current to G, so the gate rides VIN through the pass device at 100 kHz and
* there is no right-half-plane zero. Unity gain f_u = (FB/VOUT) gm1 / (2 pi Cc), about 2.2 MHz
* at tt with gm1 170 uS and Cc 6 pF.
.subckt core VIN VSS VOUT FB VREF EN_VIN IB_EA IB_DAC TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ TRIM_N6 TRIM_N5 TRIM_N4 TRIM_N3 TRIM_N2 TRIM_N1 TRIM_N0
XEA   VIN VSS FB VREF G FOLDA FOLDB EN_VIN IB_EA ea
XDAC  FOLDA FOLDB VSS IB_DAC TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+     TRIM_N6 TRIM_N5 TRIM_N4 TRIM_N3 TRIM_N2 TRIM_N1 TRIM_N0 trimdac
XPASS VIN G VOUT passfet
* Cc: five cmim units of 28.2 x 28.2 um, 6.0 pF (the Magic generator cuts sides above 30 um);
* top plates on FOLDB, bottom plates (substrate side) on VOUT
XCC0  FOLDB VOUT cap_cmim w=28.2u l=28.2u m=1
XCC1  FOLDB VOUT cap_cmim w=28.2u l=28.2u m=1
XCC2  FOLDB VOUT cap_cmim w=28.2u l=28.2u m=1
XCC3  FOLDB VOUT cap_cmim w=28.2u l=28.2u m=1
XCC4  FOLDB VOUT cap_cmim w=28.2u l=28.2u m=1
.ends core
