# The sampler's own configuration: its row's deck found no bias block

**Seen.** signoff/sampler.toml (kind analog, the locked sampler row on the sampler alone) failed in the
clean-clone CI run of 33782ca: "16 of 16 runs gave no value: at slow sample 1, ngspice: Error: unknown
subckt: xbias ibias ibin ibr0 ibr1 ibr2 ibr3 vdd 0 bias".

**Cause.** Its one cell, sa_sampler, named a schematic file that .included rx/sa_sampler.sp and the blocks
around it in the row's deck (rx_inbuf, bias, clk_buf, tspc_dff, cmos_inv). signoff serves a cell's own
hierarchy from its schematic (as the rotator's file serves the rotator's leaves), not other subcircuits of the
file, so the deck's bias, input buffer and clock buffers were not in its netlist.

**Fix.** The blocks around the sampler are cells of the configuration of their own (`[library]`, their
schematics, no layout), and the bench lists them in `cell`, as bench sampler of giquart.toml does
(commit 1c111c4; `signoff sim signoff/sampler.toml sampler --corner slow --samples 0`: resolve 369.6 ps).
The next clean-clone run gave SIGNOFF OPEN on sampler.toml with only its pending row.
