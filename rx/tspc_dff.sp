* tspc_dff: placeholder, not yet designed
.subckt tspc_dff D CLK Q VDD VSS
.ends tspc_dff
