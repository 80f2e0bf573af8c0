* cml2cmos: giquart's CML-to-CMOS clock converter.
*
* Topology: AC-coupled, replica-biased inverters, pseudo-differential, with a weak cross-coupled pair.
*   INP -> Cc (MIM, ~90 fF) -> gp -> inv1p -> ap -> inv2p -> bp -> inv3p -> CKB   (three inversions)
*   INN -> Cc (MIM, ~90 fF) -> gn -> inv1n -> an -> inv2n -> bn -> inv3n -> CK
*   so CK is high while INP > INN.
*   Bias: a replica of inv1 (one finger of each of its devices, input tied to output) sits at inv1's own
*   switching threshold vb (about 0.8 V at tt); a 30 kohm res_high_po from vb to gp and to gn holds each
*   gate's average there. No DC current flows through the bias resistors, so each gate's average is exactly
*   the replica's threshold: inv1 switches at the middle of its input swing whatever the input common mode
*   (VDD-0.3 to VDD-0.1 V all look alike) and whatever the corner. (A plain feedback resistor around inv1
*   would set inv1's output average instead, and skew the duty by the threshold's offset from mid-rail.)
*   Cross-coupling: two weak inverters (bp -> bn, bn -> bp) pull the two paths into complementary edges,
*   averaging each path's rise/fall mismatch, so CK and CKB stay near 50 % duty and CKB rises half a period
*   after CK.
* Sizes and reasons (L = 0.15 throughout; nfets of the signal path are nfet_01v8_lvt, pfets pfet_01v8):
*   lvt nfets: more overdrive at the ~0.8 V thresholds, so the stage delays, and their share of the
*     supply sensitivity, are smaller (0.295 against 0.350 ps/mV with nfet_01v8 at slow, converter
*     plus clk_buf, tb_cml2cmos sens_ps_per_mv: signoff sim build/co/c2c_slow and the hand run
*     build/co/c2c_std_slow, every nfet_01v8_lvt of the block as nfet_01v8, 2026-12-21, ROT2's loads).
*     pfet_01v8_lvt is not used: its minimum L is 0.35 um.
*   Cc 6.5 x 6.5 um MIM, about 90 fF: with the gate's ~10 fF (inv1 plus Miller) it passes about 0.9 of the
*     swing. tau = 30 kohm x 90 fF, about 3 ns at tt (4 ns at slow: res high, hot): the gate droops
*     ~15 % towards vb over a half period (symmetric, so it moves both crossings equally and leaves the
*     duty alone); from power-up the gates centre in some 30 ns.
*   inv1: nfet_lvt 3 x W=0.5, pfet 3 x W=1. It is the interpolator's load (14.3 / 13.5 / 15.2 fF at
*     tt / slow / fast, tb_cml2cmos cin_c2c_ff, input capacitance less the bench's wire), so small.
*     Biased at its threshold it is a high-gain class-A stage: most of the static current.
*   replica: one finger each (nfet_lvt W=0.5, pfet W=1): same fingers, so the same threshold, at a third
*     of inv1's current. A 2 um x 1 um nfet gate (about 20 fF) quiets vb.
*   inv2: nfet_lvt W=1, pfet W=2: restores rail-to-rail edges, fan-out ~2 into inv3.
*   cross pair: nfet_lvt W=0.42, pfet W=0.84: about 40 % of inv2, enough to align the two paths (CKB
*     rises -0.004 / -0.021 / -0.001 ps off half a period after CK at tt / slow / fast under ROT2's
*     loads, tb_cml2cmos skew_ck_ps) without slowing inv2 much.
*   inv3 (outputs): nfet_lvt 2 x W=1, pfet 2 x W=2 per side. Each output drives one clk_buf input (its
*     sampler's clock) and 50 um of wire in giquart_afe, some 15 fF; it was sized for three clk_buf
*     inputs, the load that the rotator row's deck carried until this revision. Kept at that size: CK's
*     20-80 % edges are 36 ps rise / 25 ps fall at tt under ROT2's loads (tb_cml2cmos tr_ck_ps,
*     tf_ck_ps; 44 / 35 at slow), and one finger a side (m=1) gave 0.313 ps/mV at slow against 0.295,
*     71 / 52 ps edges, for 115 uA against 126 (the same deck, hand run build/co/c2c_m1_slow).
* No IB pin: the replica sets the converter's bias, so it takes no bias current.
* Current (500 MHz, ROT2's loads, tb_cml2cmos i_c2c_ua): 145 uA at tt, 126 uA at slow, 203 uA at fast
*   (replica and inv1 class-A current, plus switching), all from VDD; no IB (signoff sim
*   build/co/c2c_CORNER, 2026-12-21, schematic).
* Assumes: INP/INN from a CML stage with ~1 kohm per side, 0.6-1.0 Vppd, edges up to ~250 ps 20-80 %, any
*   common mode from VDD-0.3 to VDD-0.1 V, and a running clock (AC coupling: after power-up or a stopped
*   clock it needs ~30 ns to centre); CK/CKB each load one clk_buf and 50 um of wire, as in giquart_afe
*   (docs/interfaces.md), where ROT2's sampler clocks also carry the retiming trees' buffers; the rotator
*   row's, the model's table and the boundary decks load it so. Pseudo-differential: a common-mode step
*   at its inputs moves its edges (the interpolator's output common mode rose some 40 mV when IB was
*   kicked, and one CKB edge moved 47 ps: docs/failures/rot-sel4-boundary-kick.md), so its inputs' common
*   mode must stay quiet.
* Wires: drawn in the rotator's layout (layout/rotator.tcl); the extraction gives their capacitance.
* Junctions: ad=as=W*0.29, pd=ps=2*(W+0.29) per finger (docs/interfaces.md).
.subckt cml2cmos INP INN CK CKB VDD VSS
* replica threshold generator
XMrn vb vb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrp vb vb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrc VSS vb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* coupling capacitors and bias resistors
* top plate (first) on the gate side, so that the bottom plate's substrate capacitance loads the
* interpolator's driven output and not the high-impedance gate node
XCcp gp INP sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XCcn gn INN sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XRbp vb gp VSS sky130_fd_pr__res_high_po_0p35 l=31
XRbn vb gn VSS sky130_fd_pr__res_high_po_0p35 l=31
* inv1 (P path and N path)
XM1pn ap gp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM1pp ap gp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1nn an gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM1np an gn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inv2
XM2pn bp ap VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2pp bp ap VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2nn bn an VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2np bn an VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak cross-coupled inverters between bp and bn
XMxpn bn bp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxpp bn bp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMxnn bp bn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxnp bp bn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* inv3: output drivers
XM3pn CKB bp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3pp CKB bp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3nn CK bn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3np CK bn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cml2cmos
