# rotcore: cml_sel4 select pins shorted to the pair sources (node names differ only in case)

**Seen.** First tb_cml_sel4 run at tt: output common mode 0.66 V, 1.13 mA from the selector's supply, the
same figures whichever S was high; the start-up operating point showed S1..S3 at 0.42-0.48 V.

**Cause.** The pair source nodes inside the subcircuit were named s0..s3, the select ports S0..S3. SPICE
node names are case-insensitive, so each pair's source was tied to its select pin: the bench's 1 kohm
select drivers fed current into the tails and the steering switches were bypassed.

**Fix.** Internal nodes renamed src0..src3. Rule kept for both blocks: no internal node may equal a port
name in any case (cml_pi8 uses t*, se*, so*, wb* beside W0..W7).
