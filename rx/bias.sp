* bias: placeholder, not yet designed
.subckt bias IBIAS IBIN IBR0 IBR1 IBR2 IBR3 VDD VSS
.ends bias
