* The sampler's schematic for signoff/sampler.toml: rx/sa_sampler.sp, and the .subckt of every block that the
* row's deck (bench/rows/sampler.sp) places around it: its input buffer and bias, its clock buffers and the
* retiming flops that load it. Not a block of its own: a list of includes.
.include rx/sa_sampler.sp
.include rx/cmos_inv.sp
.include rx/clk_buf.sp
.include rx/tspc_dff.sp
.include rx/rx_inbuf.sp
.include rx/bias.sp
