# The sampler's own configuration: its row held to the schematic by the undrawn blocks around it

**Seen.** The clean-clone CI run of a0cea02 (2026-12-21, the first with the sampler drawn): signoff/sampler.toml
passed DRC, LVS, PEX and its layout fault, but its row failed: "sampler_resolve: bias, rx_inbuf, cmos_inv,
clk_buf, tspc_dff has no layout yet; met on the schematic". The run was stopped after that (giquart.toml's
benches unfinished), and the next run is the one the README names.

**Cause.** The bench listed the blocks around the sampler as cells (`[library]`, the fix of
ci-sampler-config-blocks.md, so that the deck got its bias and input buffer). signoff holds a row to the
schematic while any cell its bench lists has no layout, and those five are not drawn (nor are they the block
that the row judges).

**Fix.** As the rotator's row does with its loads: the bench of signoff/sampler.toml lists the drawn sampler
alone, and the row's deck (bench/rows/sampler.sp) includes the schematics of rx_inbuf, bias, clk_buf,
tspc_dff and cmos_inv itself; in signoff/giquart.toml, whose bench lists them all, they are served as well (the
same files). Two samples at slow gave 375.27 to 378.98 ps in both configurations, "met" on sampler.toml (hand
runs build/co/samp_alone2 and samp_giq2 of the main tree).
