* cmos_inv: placeholder, not yet designed
.subckt cmos_inv A Y VDD VSS
.ends cmos_inv
