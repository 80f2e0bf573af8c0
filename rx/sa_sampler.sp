* sa_sampler: placeholder, not yet designed
.subckt sa_sampler INP INN CLK Q QB VDD VSS
.ends sa_sampler
