* decap: placeholder, not yet designed
.subckt decap VDD VSS
.ends decap
