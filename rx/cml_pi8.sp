* cml_pi8: placeholder, not yet designed
.subckt cml_pi8 EP EN OP ON W0 W1 W2 W3 W4 W5 W6 W7 OUTP OUTN IB VDD VSS
.ends cml_pi8
