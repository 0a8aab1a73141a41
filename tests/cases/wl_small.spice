** a small block for the wire-load tests: ports A VSS B OUT (VSS not last)
** expected terminals a net: A 2, B 2 (XM2's bulk not counted), OUT 3 (spelled Out once),
** n1 2, n2 6 (XM3 is m=2), nbulk 0 (bulk only); VSS gets no capacitor
.subckt small A VSS B OUT
*.PININFO A:B VSS:B B:B OUT:B
XM1 OUT A n1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 Out A B B sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XR1 n1 VSS VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XC1 OUT n2 cap_cmim w=5e-6 l=5e-6 m=1
XR2 n2 B VSS rhigh
+ w=0.5e-6 l=20e-6 m=1 b=0
XM3 n2 n2 VSS nbulk sg13_hv_nmos w=1u l=0.45u ng=1 m=2
.ends
