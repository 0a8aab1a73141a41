* core: error amplifier, trim DAC, pass device and Cc; the drawn unit
.subckt core VIN VSS VOUT FB VREF EN_VIN IB_EA IB_DAC TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ TRIM_N6 TRIM_N5 TRIM_N4 TRIM_N3 TRIM_N2 TRIM_N1 TRIM_N0
* FB on INP, VREF on INN: ea non-inverting to G, the pass device inverts, the loop is negative
XEA   VIN VSS FB VREF G FOLDA FOLDB EN_VIN IB_EA ea
XDAC  FOLDA FOLDB VSS IB_DAC TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+     TRIM_N6 TRIM_N5 TRIM_N4 TRIM_N3 TRIM_N2 TRIM_N1 TRIM_N0 trimdac
XPASS VIN G VOUT passfet
* Cc 6.0 pF into FOLDB, the output-side fold node: the cascode MN6 carries its current to G,
* so the gate rides VIN at 100 kHz and there is no right-half-plane zero; f_u about 2.2 MHz
* at tt (gm1 170 uS). Five 28.2 um units (the Magic generator cuts sides above 30 um), top
* plates on FOLDB, bottom plates (substrate side) on VOUT
XCC0  FOLDB VOUT cap_cmim w=28.2u l=28.2u m=1
XCC1  FOLDB VOUT cap_cmim w=28.2u l=28.2u m=1
XCC2  FOLDB VOUT cap_cmim w=28.2u l=28.2u m=1
XCC3  FOLDB VOUT cap_cmim w=28.2u l=28.2u m=1
XCC4  FOLDB VOUT cap_cmim w=28.2u l=28.2u m=1
.ends core
