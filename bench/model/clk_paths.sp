clk_paths: the rotator's pins and clock paths as giquart_afe loads them, against the rotator table deck's loads (bench model)
* Run by bench/model.tcl (run clk_paths, at the model bench's corner, in the first wave beside the rotator
* table); its figures are printed here (ngspice's print, 'name = number' in ngspice.log) and read by
* bench/model/build_params.py (clk_paths()).
*
* Why: the rotator table (bench/model/rot_table.sp) holds the rotator row deck's circuit, whose rotator is
* loaded as ROT2 of giquart_afe (it was loaded as ROT2 once was, CK three clk_buf and CKB two, until the
* revision that gave the rotator its selector drivers). In giquart_afe every rotator output drives one
* clk_buf (its sampler's clock), the retiming trees hang on ROT2's sampler clocks, and the other six sampler
* clocks carry balancing gates (rx/giquart_afe.sp). A rotator's pins move with their load:
* this deck gives, at one code, what the table's phases need to stand for each of giquart_afe's rotators,
* and each rotator's clock paths from its pins to its sampler clocks, for the model (rot_ck_s, rot_ckb_s,
* clk_delay_s). It costs three rotators for 12.5 ns, against the table's one for 359 ns.
*
* Circuit: three drawn rotators (the listed cell, extracted) side by side on the bench phases
* (bench/parts/phases.sp, 50 ohm each; each phase net also 45 fF of wire and 5 fF for giquart_afe's fourth
* rotator's selector pins, so each net carries what it has in giquart_afe), each with its own 69.4 uA
* (bench/parts/ibias.sp, rp = 10 Meg, cp = 0.2 pF), all at code 0 (static controls through 1 kohm and 200 um
* of wire, as in the table deck):
* - A loaded as the rotator table deck's rotator (its circuit's loads, copied: ROT2's since this revision,
*   so A and B are alike and corr_ck_b_ps, corr_ckb_b_ps come out near 0);
* - B loaded as ROT2 of giquart_afe (E1's and E3's sampler clocks with the retiming trees' buffers and flop
*   clock gates behind them, and E3's three balancing cmos_inv);
* - C loaded as ROT0, ROT1 or ROT3 (each sampler clock with seven balancing cmos_inv).
* The samplers' inputs sit 20 mV apart about VDD - 0.25 V through 500 ohm and 200 um of wire, as in the
* table deck.
* Start: as the table deck (its header gives the reason), the operating point at code 0, then the
* interpolators' outputs (xrota.outp, ...) held by .ic at their mean plus a tenth of each one's offset from
* it; CK's phase is then within 0.2 ps of its settled value by 20 ns. The figures are differences between
* rotators that start alike (corr) and buffer delays (path), which settle sooner than a phase: at slow, the
* same means taken from each later window of one 26.5 ns run of this deck (its raw file, hand run
* build/co/x/cp_gear10raw_slow, extracted rotators) moved by at most 0.07 ps from the windows at 6.7 ns on
* to those at 20.7 ns (by 0.10 ps from 4.7 ns), so the windows start at 6.7 ns and the run ends at 12.5 ns.
* Measured (ngspice meas, rising VDD/2 crossings, each the mean over three periods): CK edges from 6.7 ns,
* CKB edges from 5.7 ns (so each window starts about a nanosecond before the pins' edges at every corner:
* PH0 crosses at 1.075 ns + n x 2 ns, and the code-0 delay is 0.5 to 0.8 ns):
* - corr_ck_b_ps, corr_ck_c_ps: B's and C's CK edge less A's (corr_ckb_b_ps, corr_ckb_c_ps for CKB): what
*   the table's phases move by under giquart_afe's loads;
* - path_ck_b_ps, path_ckb_b_ps: B's CK to E1's sampler clock and CKB to E3's; path_ck_c_ps, path_ckb_c_ps:
*   C's CK and CKB to their sampler clocks (clk_buf and what it drives).
* Simulation: KLU, gear (order 2), a 10 ps maximum step. The table deck's trapezoidal rule at 20 ps moved
* the paths here by up to 0.32 ps at slow (hand run build/co/x/cp_trap20_slow), so this deck keeps gear at
* 10 ps and is short instead. The 26.5 ns run took 34 s of CPU at tt on an idle core (build/co/cp_tt);
* this 12.5 ns run makes 5,025 Newton iterations at slow against 10,725 (hand run build/co/x/cp_new_slow
* against the model bench's reference run at slow, build/base/model_slow; 20.4 s of CPU on a loaded
* machine). Against the reference runs of the 26.5 ns deck at tt and slow, the figures moved by at most
* 0.08 ps (hand runs build/co/x/cp_new_tt and cp_new_slow), and at fast by at most 0.045 ps against the old
* deck (build/co/x/fast/cp_new_fast and cp_old_fast; Lane cost, "The rotator row, the rotator table and
* the clock paths at a lower cost").
* Figures (the lanes' model steps, extracted rotators): at tt CK -17.82 ps, CKB -8.86 ps (B and C alike
* within 0.01 ps), paths 107.17 to 107.76 ps (spread 0.59 ps); at slow -20.93 and -10.66 ps, paths 139.35
* to 139.93 ps (0.58 ps); at fast -16.06 and -8.00 ps, paths 86.13 to 86.69 ps (0.55 ps). The supply
* deck's path (build_params' check) is 0.41, 0.77 and 0.22 ps longer than C's.
* Those were on the rotator before its 100 uA selectors; in the clean-clone CI run of 3fdfbe2 (2026-12-20,
* the lanes' model steps, build/signoff/giquart/spec/model/CORNER of that clone): CK -17.76 / -20.74 / -16.06
* ps and CKB -8.97 / -10.59 / -7.93 ps at tt / slow / fast, paths 107.11 to 107.61, 138.73 to 139.29 and
* 86.40 to 86.92 ps. build_params takes the eight's mean as the model's one clock path and moves each side's
* table (CK's, CKB's) by its own paths' mean less that; ROT2's and the others' paths on one side must agree
* within 3 ps. The figures above were with A loaded as the table deck then was (CK three clk_buf, CKB two);
* with A loaded as ROT2 (this revision) B's corrections come out near 0 and C's are the difference of the
* other rotators' loads from ROT2's; no model bench run of this revision is recorded here yet.
* the rotator: a listed cell (the drawn block, extracted), served by signoff
* the loads' cells: listed cells in signoff/giquart.toml (the model bench serves them all)
.include rx/clk_buf.sp
.include rx/sa_sampler.sp
.include rx/cmos_inv.sp
.include bench/parts/phases.sp
.include bench/parts/ibias.sp

Vdd vdd 0 {vdd}

* --- bench phases: three rotators' pins here, 45 fF of wire and 5 fF for a fourth rotator on each net
Xph ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phases
Cph0 ph0 0 50f
Cph1 ph1 0 50f
Cph2 ph2 0 50f
Cph3 ph3 0 50f
Cph4 ph4 0 50f
Cph5 ph5 0 50f
Cph6 ph6 0 50f
Cph7 ph7 0 50f

* --- bias: 69.4 uA each from the bias block's mirror outputs
Xiba iba ibias_src i=69.4u rp=10Meg cp=0.2p
Xibb ibb ibias_src i=69.4u rp=10Meg cp=0.2p
Xibc ibc ibias_src i=69.4u rp=10Meg cp=0.2p

* --- the rotators
Xrota ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 se0a se1a se2a se3a so0a so1a so2a so3a
+ w0a w1a w2a w3a w4a w5a w6a w7a cka ckba iba vdd 0 rotator
Xrotb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 se0b se1b se2b se3b so0b so1b so2b so3b
+ w0b w1b w2b w3b w4b w5b w6b w7b ckb ckbb ibb vdd 0 rotator
Xrotc ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 se0c se1c se2c se3c so0c so1c so2c so3c
+ w0c w1c w2c w3c w4c w5c w6c w7c ckc ckbc ibc vdd 0 rotator

* --- controls: code 0 (SE0 and SO0 high, every other pin low), each rotator's pins through 1 kohm and
* 200 um of wire (30 fF) from one set of DC sources
Vse0 se0s 0 {vdd}
Vse1 se1s 0 0
Vse2 se2s 0 0
Vse3 se3s 0 0
Vso0 so0s 0 {vdd}
Vso1 so1s 0 0
Vso2 so2s 0 0
Vso3 so3s 0 0
Vw0 w0s 0 0
Vw1 w1s 0 0
Vw2 w2s 0 0
Vw3 w3s 0 0
Vw4 w4s 0 0
Vw5 w5s 0 0
Vw6 w6s 0 0
Vw7 w7s 0 0
* rotator A's control pins
Rse0a se0s se0a 1k
Rse1a se1s se1a 1k
Rse2a se2s se2a 1k
Rse3a se3s se3a 1k
Rso0a so0s so0a 1k
Rso1a so1s so1a 1k
Rso2a so2s so2a 1k
Rso3a so3s so3a 1k
Rw0a w0s w0a 1k
Rw1a w1s w1a 1k
Rw2a w2s w2a 1k
Rw3a w3s w3a 1k
Rw4a w4s w4a 1k
Rw5a w5s w5a 1k
Rw6a w6s w6a 1k
Rw7a w7s w7a 1k
Cwse0a se0a 0 30f
Cwse1a se1a 0 30f
Cwse2a se2a 0 30f
Cwse3a se3a 0 30f
Cwso0a so0a 0 30f
Cwso1a so1a 0 30f
Cwso2a so2a 0 30f
Cwso3a so3a 0 30f
Cww0a w0a 0 30f
Cww1a w1a 0 30f
Cww2a w2a 0 30f
Cww3a w3a 0 30f
Cww4a w4a 0 30f
Cww5a w5a 0 30f
Cww6a w6a 0 30f
Cww7a w7a 0 30f
* rotator B's control pins
Rse0b se0s se0b 1k
Rse1b se1s se1b 1k
Rse2b se2s se2b 1k
Rse3b se3s se3b 1k
Rso0b so0s so0b 1k
Rso1b so1s so1b 1k
Rso2b so2s so2b 1k
Rso3b so3s so3b 1k
Rw0b w0s w0b 1k
Rw1b w1s w1b 1k
Rw2b w2s w2b 1k
Rw3b w3s w3b 1k
Rw4b w4s w4b 1k
Rw5b w5s w5b 1k
Rw6b w6s w6b 1k
Rw7b w7s w7b 1k
Cwse0b se0b 0 30f
Cwse1b se1b 0 30f
Cwse2b se2b 0 30f
Cwse3b se3b 0 30f
Cwso0b so0b 0 30f
Cwso1b so1b 0 30f
Cwso2b so2b 0 30f
Cwso3b so3b 0 30f
Cww0b w0b 0 30f
Cww1b w1b 0 30f
Cww2b w2b 0 30f
Cww3b w3b 0 30f
Cww4b w4b 0 30f
Cww5b w5b 0 30f
Cww6b w6b 0 30f
Cww7b w7b 0 30f
* rotator C's control pins
Rse0c se0s se0c 1k
Rse1c se1s se1c 1k
Rse2c se2s se2c 1k
Rse3c se3s se3c 1k
Rso0c so0s so0c 1k
Rso1c so1s so1c 1k
Rso2c so2s so2c 1k
Rso3c so3s so3c 1k
Rw0c w0s w0c 1k
Rw1c w1s w1c 1k
Rw2c w2s w2c 1k
Rw3c w3s w3c 1k
Rw4c w4s w4c 1k
Rw5c w5s w5c 1k
Rw6c w6s w6c 1k
Rw7c w7s w7c 1k
Cwse0c se0c 0 30f
Cwse1c se1c 0 30f
Cwse2c se2c 0 30f
Cwse3c se3c 0 30f
Cwso0c so0c 0 30f
Cwso1c so1c 0 30f
Cwso2c so2c 0 30f
Cwso3c so3c 0 30f
Cww0c w0c 0 30f
Cww1c w1c 0 30f
Cww2c w2c 0 30f
Cww3c w3c 0 30f
Cww4c w4c 0 30f
Cww5c w5c 0 30f
Cww6c w6c 0 30f
Cww7c w7c 0 30f

* --- sampler inputs: 20 mV apart about VDD - 0.25 V through 500 ohm and 200 um of wire, one pair a rotator
Vsp spx 0 {vdd-0.24}
Vsn snx 0 {vdd-0.26}
Rspa spx spa 500
Rsna snx sna 500
Rspb spx spb 500
Rsnb snx snb 500
Rspc spx spc 500
Rsnc snx snc 500
Cwspa spa 0 30f
Cwsna sna 0 30f
Cwspb spb 0 30f
Cwsnb snb 0 30f
Cwspc spc 0 30f
Cwsnc snc 0 30f

* --- rotator A: loaded as the rotator table deck's (bench/model/rot_table.sp, its circuit): ROT2's of
* giquart_afe, as rotator B (CK and CKB one clk_buf each, the retiming trees' buffers on E1's and E3's sampler
* clocks, E3's three balancing cmos_inv, each tree its flops' clock gates)
Cwcka cka 0 7.5f
Cwckba ckba 0 7.5f
Xbea cka ckea vdd 0 clk_buf
Xbeba ckba ckeba vdd 0 clk_buf
Cwckea ckea 0 15f
Cwckeba ckeba 0 15f
Xsea spa sna ckea qea qbea vdd 0 sa_sampler
Xseba spa sna ckeba qeba qbeba vdd 0 sa_sampler
Cwqea qea 0 4.5f
Cwqbea qbea 0 4.5f
Cwqeba qeba 0 4.5f
Cwqbeba qbeba 0 4.5f
Xbr0a ckea rck0a vdd 0 clk_buf
Xbr1a ckea rck1a vdd 0 clk_buf
Xbrba ckeba rckba vdd 0 clk_buf
Cwrck0a rck0a 0 15f
Cwrck1a rck1a 0 15f
Cwrckba rckba 0 15f
Xbalba0 ckeba balba0 vdd 0 cmos_inv
Xbalba1 ckeba balba1 vdd 0 cmos_inv
Xbalba2 ckeba balba2 vdd 0 cmos_inv
XLr0ap1 vdd rck0a vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 m=8 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLr0ap2 vdd rck0a vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLr0an1 0 rck0a 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=8 ad=0.203 as=0.203 pd=1.98 ps=1.98
XLr0an2 0 rck0a 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLr1ap1 vdd rck1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 m=8 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLr1ap2 vdd rck1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLr1an1 0 rck1a 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=8 ad=0.203 as=0.203 pd=1.98 ps=1.98
XLr1an2 0 rck1a 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLrbap1 vdd rckba vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 m=5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLrbap2 vdd rckba vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLrban1 0 rckba 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XLrban2 0 rckba 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* --- rotator B: loaded as ROT2 of giquart_afe: CK and CKB one clk_buf each (E1's and E3's sampler clocks),
* and on those the retiming trees' buffers (two on E1's clock, RCK0 and RCK1; one on E3's, RCKB, with three
* balancing cmos_inv), each tree its flops' clock gates
Cwckb ckb 0 7.5f
Cwckbb ckbb 0 7.5f
Xbeb ckb ckeb vdd 0 clk_buf
Xbebb ckbb ckebb vdd 0 clk_buf
Cwckeb ckeb 0 15f
Cwckebb ckebb 0 15f
Xseb spb snb ckeb qeb qbeb vdd 0 sa_sampler
Xsebb spb snb ckebb qebb qbebb vdd 0 sa_sampler
Cwqeb qeb 0 4.5f
Cwqbeb qbeb 0 4.5f
Cwqebb qebb 0 4.5f
Cwqbebb qbebb 0 4.5f
Xbr0b ckeb rck0b vdd 0 clk_buf
Xbr1b ckeb rck1b vdd 0 clk_buf
Xbrbb ckebb rckbb vdd 0 clk_buf
Cwrck0b rck0b 0 15f
Cwrck1b rck1b 0 15f
Cwrckbb rckbb 0 15f
Xbalbb0 ckebb balbb0 vdd 0 cmos_inv
Xbalbb1 ckebb balbb1 vdd 0 cmos_inv
Xbalbb2 ckebb balbb2 vdd 0 cmos_inv
XLr0bp1 vdd rck0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 m=8 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLr0bp2 vdd rck0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLr0bn1 0 rck0b 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=8 ad=0.203 as=0.203 pd=1.98 ps=1.98
XLr0bn2 0 rck0b 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLr1bp1 vdd rck1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 m=8 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLr1bp2 vdd rck1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLr1bn1 0 rck1b 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=8 ad=0.203 as=0.203 pd=1.98 ps=1.98
XLr1bn2 0 rck1b 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLrbbp1 vdd rckbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 m=5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLrbbp2 vdd rckbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLrbbn1 0 rckbb 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XLrbbn2 0 rckbb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* --- rotator C: loaded as ROT0, ROT1 or ROT3 of giquart_afe: CK and CKB one clk_buf each, each sampler clock
* with seven balancing cmos_inv
Cwckc ckc 0 7.5f
Cwckbc ckbc 0 7.5f
Xbec ckc ckec vdd 0 clk_buf
Xbebc ckbc ckebc vdd 0 clk_buf
Cwckec ckec 0 15f
Cwckebc ckebc 0 15f
Xsec spc snc ckec qec qbec vdd 0 sa_sampler
Xsebc spc snc ckebc qebc qbebc vdd 0 sa_sampler
Cwqec qec 0 4.5f
Cwqbec qbec 0 4.5f
Cwqebc qebc 0 4.5f
Cwqbebc qbebc 0 4.5f
Xbalc0 ckec balc0 vdd 0 cmos_inv
Xbalc1 ckec balc1 vdd 0 cmos_inv
Xbalc2 ckec balc2 vdd 0 cmos_inv
Xbalc3 ckec balc3 vdd 0 cmos_inv
Xbalc4 ckec balc4 vdd 0 cmos_inv
Xbalc5 ckec balc5 vdd 0 cmos_inv
Xbalc6 ckec balc6 vdd 0 cmos_inv
Xbalbc0 ckebc balbc0 vdd 0 cmos_inv
Xbalbc1 ckebc balbc1 vdd 0 cmos_inv
Xbalbc2 ckebc balbc2 vdd 0 cmos_inv
Xbalbc3 ckebc balbc3 vdd 0 cmos_inv
Xbalbc4 ckebc balbc4 vdd 0 cmos_inv
Xbalbc5 ckebc balbc5 vdd 0 cmos_inv
Xbalbc6 ckebc balbc6 vdd 0 cmos_inv

.param tstopp=12.5n tmaxstep=10p
.csparam vddc={vdd}
.csparam tstopc={tstopp}
.csparam tmaxc={tmaxstep}
.param vicpa=0 vicna=0 vicpb=0 vicnb=0 vicpc=0 vicnc=0
.ic v(xrota.outp)={vicpa} v(xrota.outn)={vicna} v(xrotb.outp)={vicpb} v(xrotb.outn)={vicnb}
+ v(xrotc.outp)={vicpc} v(xrotc.outn)={vicnc}

.options method=gear maxord=2 klu

.control
set num_threads=1
* --- the start: the operating point at code 0, then each interpolator's outputs by .ic (the table deck's)
op
let vcm = (v(xrota.outp) + v(xrota.outn))/2
let vpa = vcm + 0.1*(vcm - v(xrota.outp))
let vna = vcm + 0.1*(vcm - v(xrota.outn))
let vcm = (v(xrotb.outp) + v(xrotb.outn))/2
let vpb = vcm + 0.1*(vcm - v(xrotb.outp))
let vnb = vcm + 0.1*(vcm - v(xrotb.outn))
let vcm = (v(xrotc.outp) + v(xrotc.outn))/2
let vpc = vcm + 0.1*(vcm - v(xrotc.outp))
let vnc = vcm + 0.1*(vcm - v(xrotc.outn))
alterparam vicpa = $&vpa
alterparam vicna = $&vna
alterparam vicpb = $&vpb
alterparam vicnb = $&vnb
alterparam vicpc = $&vpc
alterparam vicnc = $&vnc
reset
save v(cka) v(ckba) v(ckb) v(ckbb) v(ckc) v(ckbc) v(ckeb) v(ckebb) v(ckec) v(ckebc) v(ph0) v(ph4)
tran 2p $&tstopc 0 $&tmaxc
let vh = vddc/2
meas tran corr_ck_b_1 trig v(cka) val=$&vh rise=1 td=6.7n targ v(ckb) val=$&vh rise=1 td=6.7n
meas tran corr_ck_b_2 trig v(cka) val=$&vh rise=2 td=6.7n targ v(ckb) val=$&vh rise=2 td=6.7n
meas tran corr_ck_b_3 trig v(cka) val=$&vh rise=3 td=6.7n targ v(ckb) val=$&vh rise=3 td=6.7n
let corr_ck_b_ps = 1e12*(corr_ck_b_1 + corr_ck_b_2 + corr_ck_b_3)/3
print corr_ck_b_ps
meas tran corr_ck_c_1 trig v(cka) val=$&vh rise=1 td=6.7n targ v(ckc) val=$&vh rise=1 td=6.7n
meas tran corr_ck_c_2 trig v(cka) val=$&vh rise=2 td=6.7n targ v(ckc) val=$&vh rise=2 td=6.7n
meas tran corr_ck_c_3 trig v(cka) val=$&vh rise=3 td=6.7n targ v(ckc) val=$&vh rise=3 td=6.7n
let corr_ck_c_ps = 1e12*(corr_ck_c_1 + corr_ck_c_2 + corr_ck_c_3)/3
print corr_ck_c_ps
meas tran corr_ckb_b_1 trig v(ckba) val=$&vh rise=1 td=5.7n targ v(ckbb) val=$&vh rise=1 td=5.7n
meas tran corr_ckb_b_2 trig v(ckba) val=$&vh rise=2 td=5.7n targ v(ckbb) val=$&vh rise=2 td=5.7n
meas tran corr_ckb_b_3 trig v(ckba) val=$&vh rise=3 td=5.7n targ v(ckbb) val=$&vh rise=3 td=5.7n
let corr_ckb_b_ps = 1e12*(corr_ckb_b_1 + corr_ckb_b_2 + corr_ckb_b_3)/3
print corr_ckb_b_ps
meas tran corr_ckb_c_1 trig v(ckba) val=$&vh rise=1 td=5.7n targ v(ckbc) val=$&vh rise=1 td=5.7n
meas tran corr_ckb_c_2 trig v(ckba) val=$&vh rise=2 td=5.7n targ v(ckbc) val=$&vh rise=2 td=5.7n
meas tran corr_ckb_c_3 trig v(ckba) val=$&vh rise=3 td=5.7n targ v(ckbc) val=$&vh rise=3 td=5.7n
let corr_ckb_c_ps = 1e12*(corr_ckb_c_1 + corr_ckb_c_2 + corr_ckb_c_3)/3
print corr_ckb_c_ps
meas tran path_ck_b_1 trig v(ckb) val=$&vh rise=1 td=6.7n targ v(ckeb) val=$&vh rise=1 td=6.7n
meas tran path_ck_b_2 trig v(ckb) val=$&vh rise=2 td=6.7n targ v(ckeb) val=$&vh rise=2 td=6.7n
meas tran path_ck_b_3 trig v(ckb) val=$&vh rise=3 td=6.7n targ v(ckeb) val=$&vh rise=3 td=6.7n
let path_ck_b_ps = 1e12*(path_ck_b_1 + path_ck_b_2 + path_ck_b_3)/3
print path_ck_b_ps
meas tran path_ckb_b_1 trig v(ckbb) val=$&vh rise=1 td=5.7n targ v(ckebb) val=$&vh rise=1 td=5.7n
meas tran path_ckb_b_2 trig v(ckbb) val=$&vh rise=2 td=5.7n targ v(ckebb) val=$&vh rise=2 td=5.7n
meas tran path_ckb_b_3 trig v(ckbb) val=$&vh rise=3 td=5.7n targ v(ckebb) val=$&vh rise=3 td=5.7n
let path_ckb_b_ps = 1e12*(path_ckb_b_1 + path_ckb_b_2 + path_ckb_b_3)/3
print path_ckb_b_ps
meas tran path_ck_c_1 trig v(ckc) val=$&vh rise=1 td=6.7n targ v(ckec) val=$&vh rise=1 td=6.7n
meas tran path_ck_c_2 trig v(ckc) val=$&vh rise=2 td=6.7n targ v(ckec) val=$&vh rise=2 td=6.7n
meas tran path_ck_c_3 trig v(ckc) val=$&vh rise=3 td=6.7n targ v(ckec) val=$&vh rise=3 td=6.7n
let path_ck_c_ps = 1e12*(path_ck_c_1 + path_ck_c_2 + path_ck_c_3)/3
print path_ck_c_ps
meas tran path_ckb_c_1 trig v(ckbc) val=$&vh rise=1 td=5.7n targ v(ckebc) val=$&vh rise=1 td=5.7n
meas tran path_ckb_c_2 trig v(ckbc) val=$&vh rise=2 td=5.7n targ v(ckebc) val=$&vh rise=2 td=5.7n
meas tran path_ckb_c_3 trig v(ckbc) val=$&vh rise=3 td=5.7n targ v(ckebc) val=$&vh rise=3 td=5.7n
let path_ckb_c_ps = 1e12*(path_ckb_c_1 + path_ckb_c_2 + path_ckb_c_3)/3
print path_ckb_c_ps
rusage all
quit
.endc
.end
