** two resistors in series from A to VSS: the inner node n1 carries 2 terminals (3 fF)
.subckt pair A VSS
XR1 A n1 VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XR2 n1 VSS VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
.ends
