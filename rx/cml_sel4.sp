* cml_sel4: placeholder, not yet designed
.subckt cml_sel4 AP AN BP BN S0 S1 S2 S3 OUTP OUTN IB VDD VSS
.ends cml_sel4
