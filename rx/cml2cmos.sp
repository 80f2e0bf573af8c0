* cml2cmos: placeholder, not yet designed
.subckt cml2cmos INP INN CK CKB IB VDD VSS
.ends cml2cmos
