** a netlist cut short: the subcircuit's card, a device line broken off, no .ends
.subckt garbled A VSS
XM1 A A
