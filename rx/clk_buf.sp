* clk_buf: placeholder, not yet designed
.subckt clk_buf A Y VDD VSS
.ends clk_buf
