retime: retiming of the data samplers across the data offset (bench retime, no row)
*
* The data samplers are clocked by the data rotators, ROT1 at code c+8+offset (D0 on CK, D2 on CKB) and ROT3
* at c+24+offset (D1 on CK, D3 on CKB), and retimed on the edge rotator ROT2's clocks (c+16): rank A (D0, D1)
* on RCKB, rank B (D2, D3) on RCK (the interface page, "Timing of the eight samples"). A code is 31.25 ps, so
* the offset moves the four data sampling edges by offset x 31.25 ps against every other clock. This bench
* finds the offsets at which each data bit is still retimed into its own word.
*
* Circuit: giquart_afe's sampling and retiming level without its four rotators, every block a listed cell as
* transistors: rx_inbuf with its bias, the eight samplers on the shared input nets (200 um of wire a side),
* each on its own clk_buf (100 um of wire behind it, and the balancing gates), rank A (E0 D0 E1 D1 on RCKB,
* then on RCK), rank B (E2 D2 E3 D3 on RCK), the previous word on RCK (second tree), RCK and RCKB a second
* clk_buf behind E1's and E3's sampler clocks, the divide-by-2 on RCKB with its first 250 MHz
* buffers, and the output flops that the data words feed (D2, D3, D6, D7: the next stage of rank B), wire
* estimates as in giquart_afe. So each capture flop drives its real next stage and each clock tree its real
* load.
* Clock sources: each rotator output (CK, CKB of ROT0..ROT3) stands as four cmos_inv in parallel (the size of
* cml2cmos's output inverter, nfet 2 um and pfet 4 um), driving the one clk_buf input that giquart_afe hangs
* on it and 50 um of wire, from an ideal 500 MHz pulse with 100 ps edges through 100 ohm. The ideal part is the
* bench's: it places the edges, offset x 31.25 ps later on ROT1 and ROT3. The rotators' own deviation from
* their ideal codes (INL) is not in this bench: compare it with the margins printed.
* Input: ideal sources at 1.2 V common mode through 50 ohm a side into rx_inbuf's pads, 30 ps edges. Two
* transients for each offset: the tested cycle (1) carries a small input, +20 mV at the pins in run A and
* -20 mV in run B (the sampler row's drive, so Q comes as late as that row lets it), and the cycles before
* and after it (0 and 2) a large input of the other sign (0.3 V at the pads, rx_inbuf saturated, so Q comes
* as early as it can). Setup is then tried with the slowest Q, hold against the fastest following one, for
* both directions of D at every capture flop. The input changes 250 ps before D0's sampling edge each cycle
* (all four data samplers of a cycle see the same value), and follows the offset.
* Checks in each run, for D0..D3: the sampler's decision of cycle 1 (Q 550 ps after its CLK edge) is the
* input's sign, and the capture flop (rank A: ad0, ad1; rank B: wd2, wd3) holds that decision 500 ps after
* its cycle-1 capture edge (a capture one cycle early or late holds the other sign).
* Search: every offset 0, 1, 2 ... up and -1, -2 ... down until the first failure (or +31 / -32, the
* rotator's ends), then a bisection of the shift (in ps, 5 steps, 0.98 ps) between the last code that held
* and the first that failed. offset_max_codes is the largest code at or below the largest shift that held,
* margin_max_ps that shift less offset_max_codes x 31.25 ps (boundary_max_ps: the middle of the last
* bracket); likewise offset_min_codes, margin_min_ps and boundary_min_ps at the lower end.
* Also printed: at offset 0, D1's and D3's setup window (capture edge less Q's crossing of VDD/2 for the
* small input of cycle 1, run A and B, the worse) and D0's and D2's hold window (Q's crossing of cycle 2 less
* the capture edge, large input), and the small input's resolve time (D1, CLK to Q, worse of A and B).
* A search that cannot run prints offset_min_codes = failed.
* Runs (schematic, 2026-12-20, RCK and RCKB a second clk_buf behind E1's and E3's sampler clocks;
* offset_min_codes..offset_max_codes, margin at the lower / upper end): slow -25..+18, 15.6 / 1.0 ps
* (build/co/retime_slow); fast -24..+21, 21.5 / 1.0 ps (build/co/retime_fast); tt -25..+19, 4.9 / 15.6 ps
* (build/co/retime_tt). With the trees on ROT2's pins (2026-12-19, build/samp/retime_*) they were -28..+14,
* -26..+19 and -27..+16: the retiming clocks' extra buffer moves the window up by two to four codes. At every
* corner the upper end is D1's setup (rank A on RCKB, falling D) and the lower end D2's hold (rank B on RCK,
* against the next decision's fast rising Q).
* With tspc_dff's internal wire estimates (schematic, 2026-12-21, build/co/retime_slow2, 35.5 CPU minutes):
* slow -26..+13, margins 19.5 / 13.7 ps (the datasheet's run before them: -26..+13, 26.9 ps at the upper end).
* Runs with the matched sampler (8/0.3 input pair, the extraction of its drawing before the input bars'
* shields; 2026-12-21, build/co/rt_new_slow,
* rt_new_tt, rt_new_fast): offset 0 fails at every corner, D0 deciding cycle 1's +-20 mV bit wrong in both runs
* (D1 to D3 right), so the bench finds no window (and its figures end in an ngspice error on the hold window it
* could not measure). Cause: rx_inbuf's output, loaded by the larger pairs, has not crossed zero by D0's
* instant after the saturated bit (failure note samp-matched-front-settling); the stimulus is kept. Scratch
* copies of this deck at offset 0 alone (build/co/scr/w_*, rx_inbuf there at twice its current so that D0
* decides; the former sampler's windows move by at most 1.6 ps with that change), the matched sampler against
* the former one (3/0.15 pair): D1's setup window 505.6 against 506.5 ps at slow, 635.2 against 620.8 ps at
* fast; D2's hold window 841.1 against 868.0 ps at slow, 788.8 against 816.2 ps at fast (D3 and D0 alike, within
* 2 ps): the same small-input Q, a large-input Q 27 ps sooner. On the former boundaries (-833.5 / +433.1 ps
* at slow, -796.4 / +574.7 ps at fast, the logic's source) that gives about -806 / +432 ps at slow and -769 /
* +589 ps at fast: an estimate, not this bench's search.
* Runs with rx_inbuf re-sized for the matched sampler (three times the current, pair m=8, 222 ohm loads;
* the drawn sampler's extraction; 2026-12-21): offset 0 holds at slow, tt and fast, D0 deciding cycle 1's
* +-20 mV bit right in both runs (build/co/rt3_slow, rt3_tt, rt3_fast; signoff sim, each stopped by the
* bench's 30-minute time-out in the search, tt at +9 upward with 0..+8 held). The search resumed in scratch
* copies of the slow and fast decks by hand (the upward codes already found: +13 held and +14 failed at
* slow, +18 and +19 at fast; build/co/scr/rs_slow, rs_fast): slow -25..+13, margins 21.5 / 28.3 ps,
* boundaries -803.2 / +435.1 ps; fast -24..+18, margins 17.6 / 25.4 ps, boundaries -768.1 / +588.4 ps. Upper
* end D1's setup (and D3's at fast), lower end D2's hold, as before; the offset-0 windows were not printed
* by the resumed search. D0 at offset 0 (scratch copies, the tested cycle alone, build/co/scr/d0_*): the
* pins cross zero 59.8 / 111.0 / 143.5 ps before D0's CLK edge at slow / tt / fast, +14.6 / +19.0 / +18.9 mV
* there (the former sampler with the former rx_inbuf: 69.7 ps, +14.6 mV at slow).
.include bench/parts/ibias.sp
.option noinit
.options method=gear maxord=2 klu

* a rotator output stand-in (bench part): four cmos_inv in parallel, the size of cml2cmos's output inverter
.subckt rotout A Y VDD VSS
Xi1 A Y VDD VSS cmos_inv
Xi2 A Y VDD VSS cmos_inv
Xi3 A Y VDD VSS cmos_inv
Xi4 A Y VDD VSS cmos_inv
.ends rotout

Vdd vdd 0 {vdd}

* ---- bias and rx_inbuf
Xib ibias ibias_src
Xbias ibias ibin ibr0 ibr1 ibr2 ibr3 vdd 0 bias
XDr0 ibr0 ibr0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDr1 ibr1 ibr1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDr2 ibr2 ibr2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDr3 ibr3 ibr3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pad differential = Vcal + Vpat (set by alter in the .control part)
Vcal vc1 0 dc 0
Vpat vdiff vc1 PULSE(0 0 3n 30p 30p 1.97n 4n)
Vpcm pcm 0 1.2
Epp padp_s pcm vdiff 0 0.5
Epn padn_s pcm vdiff 0 -0.5
Rpp padp_s rxp 50
Rpn padn_s rxn 50
Xinbuf rxp rxn sp sn ibin vdd 0 rx_inbuf
Cwsp sp 0 30f
Cwsn sn 0 30f

* ---- rotator outputs: pulse (falls at the edge time) -> 100 ohm -> rotout -> 50 um of wire
* ROT0: CK E0 at T0, CKB E2 at T0+1n; ROT2: CK (E1, RCK) at T0+0.5n, CKB (E3, RCKB) at T0+1.5n;
* ROT1: CK D0 at T0+0.25n+s, CKB D2 at T0+1.25n+s; ROT3: CK D1 at T0+0.75n+s, CKB D3 at T0+1.75n+s;
* T0 = 1 ns, s = offset x 31.25 ps (set by alter)
Vr0a r0as 0 PULSE({vdd} 0 1.0n 100p 100p 0.9n 2n)
Vr0b r0bs 0 PULSE({vdd} 0 2.0n 100p 100p 0.9n 2n)
Vr1a r1as 0 PULSE({vdd} 0 1.25n 100p 100p 0.9n 2n)
Vr1b r1bs 0 PULSE({vdd} 0 2.25n 100p 100p 0.9n 2n)
Vr2a r2as 0 PULSE({vdd} 0 1.5n 100p 100p 0.9n 2n)
Vr2b r2bs 0 PULSE({vdd} 0 2.5n 100p 100p 0.9n 2n)
Vr3a r3as 0 PULSE({vdd} 0 1.75n 100p 100p 0.9n 2n)
Vr3b r3bs 0 PULSE({vdd} 0 2.75n 100p 100p 0.9n 2n)
Rr0a r0as r0a 100
Rr0b r0bs r0b 100
Rr1a r1as r1a 100
Rr1b r1bs r1b 100
Rr2a r2as r2a 100
Rr2b r2bs r2b 100
Rr3a r3as r3a 100
Rr3b r3bs r3b 100
Xo0a r0a ck0 vdd 0 rotout
Xo0b r0b ckb0 vdd 0 rotout
Xo1a r1a ck1 vdd 0 rotout
Xo1b r1b ckb1 vdd 0 rotout
Xo2a r2a ck2 vdd 0 rotout
Xo2b r2b ckb2 vdd 0 rotout
Xo3a r3a ck3 vdd 0 rotout
Xo3b r3b ckb3 vdd 0 rotout
Cwck0 ck0 0 7.5f
Cwckb0 ckb0 0 7.5f
Cwck1 ck1 0 7.5f
Cwckb1 ckb1 0 7.5f
Cwck2 ck2 0 7.5f
Cwckb2 ckb2 0 7.5f
Cwck3 ck3 0 7.5f
Cwckb3 ckb3 0 7.5f

* ---- sampler clocks, one clk_buf each (as giquart_afe)
Xcbe0 ck0 cke0 vdd 0 clk_buf
Xcbe2 ckb0 cke2 vdd 0 clk_buf
Xcbd0 ck1 ckd0 vdd 0 clk_buf
Xcbd2 ckb1 ckd2 vdd 0 clk_buf
Xcbe1 ck2 cke1 vdd 0 clk_buf
Xcbe3 ckb2 cke3 vdd 0 clk_buf
Xcbd1 ck3 ckd1 vdd 0 clk_buf
Xcbd3 ckb3 ckd3 vdd 0 clk_buf
Cwcke0 cke0 0 15f
Cwcke1 cke1 0 15f
Cwcke2 cke2 0 15f
Cwcke3 cke3 0 15f
Cwckd0 ckd0 0 15f
Cwckd1 ckd1 0 15f
Cwckd2 ckd2 0 15f
Cwckd3 ckd3 0 15f
* balancing gates (as giquart_afe): seven cmos_inv on each sampler clock but E1's and E3's, three on E3's
Xbalcke00 cke0 balcke00 vdd 0 cmos_inv
Xbalcke01 cke0 balcke01 vdd 0 cmos_inv
Xbalcke02 cke0 balcke02 vdd 0 cmos_inv
Xbalcke03 cke0 balcke03 vdd 0 cmos_inv
Xbalcke04 cke0 balcke04 vdd 0 cmos_inv
Xbalcke05 cke0 balcke05 vdd 0 cmos_inv
Xbalcke06 cke0 balcke06 vdd 0 cmos_inv
Xbalckd00 ckd0 balckd00 vdd 0 cmos_inv
Xbalckd01 ckd0 balckd01 vdd 0 cmos_inv
Xbalckd02 ckd0 balckd02 vdd 0 cmos_inv
Xbalckd03 ckd0 balckd03 vdd 0 cmos_inv
Xbalckd04 ckd0 balckd04 vdd 0 cmos_inv
Xbalckd05 ckd0 balckd05 vdd 0 cmos_inv
Xbalckd06 ckd0 balckd06 vdd 0 cmos_inv
Xbalckd10 ckd1 balckd10 vdd 0 cmos_inv
Xbalckd11 ckd1 balckd11 vdd 0 cmos_inv
Xbalckd12 ckd1 balckd12 vdd 0 cmos_inv
Xbalckd13 ckd1 balckd13 vdd 0 cmos_inv
Xbalckd14 ckd1 balckd14 vdd 0 cmos_inv
Xbalckd15 ckd1 balckd15 vdd 0 cmos_inv
Xbalckd16 ckd1 balckd16 vdd 0 cmos_inv
Xbalcke20 cke2 balcke20 vdd 0 cmos_inv
Xbalcke21 cke2 balcke21 vdd 0 cmos_inv
Xbalcke22 cke2 balcke22 vdd 0 cmos_inv
Xbalcke23 cke2 balcke23 vdd 0 cmos_inv
Xbalcke24 cke2 balcke24 vdd 0 cmos_inv
Xbalcke25 cke2 balcke25 vdd 0 cmos_inv
Xbalcke26 cke2 balcke26 vdd 0 cmos_inv
Xbalckd20 ckd2 balckd20 vdd 0 cmos_inv
Xbalckd21 ckd2 balckd21 vdd 0 cmos_inv
Xbalckd22 ckd2 balckd22 vdd 0 cmos_inv
Xbalckd23 ckd2 balckd23 vdd 0 cmos_inv
Xbalckd24 ckd2 balckd24 vdd 0 cmos_inv
Xbalckd25 ckd2 balckd25 vdd 0 cmos_inv
Xbalckd26 ckd2 balckd26 vdd 0 cmos_inv
Xbalckd30 ckd3 balckd30 vdd 0 cmos_inv
Xbalckd31 ckd3 balckd31 vdd 0 cmos_inv
Xbalckd32 ckd3 balckd32 vdd 0 cmos_inv
Xbalckd33 ckd3 balckd33 vdd 0 cmos_inv
Xbalckd34 ckd3 balckd34 vdd 0 cmos_inv
Xbalckd35 ckd3 balckd35 vdd 0 cmos_inv
Xbalckd36 ckd3 balckd36 vdd 0 cmos_inv
Xbalcke30 cke3 balcke30 vdd 0 cmos_inv
Xbalcke31 cke3 balcke31 vdd 0 cmos_inv
Xbalcke32 cke3 balcke32 vdd 0 cmos_inv

* ---- eight samplers on the shared inputs
Xse0 sp sn cke0 qe0 qbe0 vdd 0 sa_sampler
Xsd0 sp sn ckd0 qd0 qbd0 vdd 0 sa_sampler
Xse1 sp sn cke1 qe1 qbe1 vdd 0 sa_sampler
Xsd1 sp sn ckd1 qd1 qbd1 vdd 0 sa_sampler
Xse2 sp sn cke2 qe2 qbe2 vdd 0 sa_sampler
Xsd2 sp sn ckd2 qd2 qbd2 vdd 0 sa_sampler
Xse3 sp sn cke3 qe3 qbe3 vdd 0 sa_sampler
Xsd3 sp sn ckd3 qd3 qbd3 vdd 0 sa_sampler
Cwqe0 qe0 0 4.5f
Cwqd0 qd0 0 4.5f
Cwqe1 qe1 0 4.5f
Cwqd1 qd1 0 4.5f
Cwqe2 qe2 0 4.5f
Cwqd2 qd2 0 4.5f
Cwqe3 qe3 0 4.5f
Cwqd3 qd3 0 4.5f
Cwqbe0 qbe0 0 4.5f
Cwqbd0 qbd0 0 4.5f
Cwqbe1 qbe1 0 4.5f
Cwqbd1 qbd1 0 4.5f
Cwqbe2 qbe2 0 4.5f
Cwqbd2 qbd2 0 4.5f
Cwqbe3 qbe3 0 4.5f
Cwqbd3 qbd3 0 4.5f

* ---- retiming clocks, a second stage on ROT2's sampler clocks (as giquart_afe): RCK from E1's, RCKB from E3's
Xcbrck0 cke1 rck0 vdd 0 clk_buf
Xcbrck1 cke1 rck1 vdd 0 clk_buf
Xcbrckb cke3 rckb vdd 0 clk_buf
Cwrck0 rck0 0 15f
Cwrck1 rck1 0 15f
Cwrckb rckb 0 15f

* ---- rank A on RCKB, then on RCK; rank B on RCK; the previous word on RCK (second tree)
Xae0 qe0 rckb ae0 vdd 0 tspc_dff
Xad0 qd0 rckb ad0 vdd 0 tspc_dff
Xae1 qe1 rckb ae1 vdd 0 tspc_dff
Xad1 qd1 rckb ad1 vdd 0 tspc_dff
Xwe0 ae0 rck0 we0 vdd 0 tspc_dff
Xwd0 ad0 rck0 wd0 vdd 0 tspc_dff
Xwe1 ae1 rck0 we1 vdd 0 tspc_dff
Xwd1 ad1 rck0 wd1 vdd 0 tspc_dff
Xwe2 qe2 rck0 we2 vdd 0 tspc_dff
Xwd2 qd2 rck0 wd2 vdd 0 tspc_dff
Xwe3 qe3 rck0 we3 vdd 0 tspc_dff
Xwd3 qd3 rck0 wd3 vdd 0 tspc_dff
Xve0 we0 rck1 ve0 vdd 0 tspc_dff
Xvd0 wd0 rck1 vd0 vdd 0 tspc_dff
Xve1 we1 rck1 ve1 vdd 0 tspc_dff
Xvd1 wd1 rck1 vd1 vdd 0 tspc_dff
Xve2 we2 rck1 ve2 vdd 0 tspc_dff
Xvd2 wd2 rck1 vd2 vdd 0 tspc_dff
Xve3 we3 rck1 ve3 vdd 0 tspc_dff
Xvd3 wd3 rck1 vd3 vdd 0 tspc_dff
Cwae0 ae0 0 4.5f
Cwad0 ad0 0 4.5f
Cwae1 ae1 0 4.5f
Cwad1 ad1 0 4.5f
Cwwe0 we0 0 9f
Cwwd0 wd0 0 9f
Cwwe1 we1 0 9f
Cwwd1 wd1 0 9f
Cwwe2 we2 0 9f
Cwwd2 wd2 0 9f
Cwwe3 we3 0 9f
Cwwd3 wd3 0 9f
Cwve0 ve0 0 4.5f
Cwvd0 vd0 0 4.5f
Cwve1 ve1 0 4.5f
Cwvd1 vd1 0 4.5f
Cwve2 ve2 0 4.5f
Cwvd2 vd2 0 4.5f
Cwve3 ve3 0 4.5f
Cwvd3 vd3 0 4.5f

* ---- divide-by-2 on RCKB, its first buffers, and the output flops of rank B's bits
Xdiv dn rckb c250q vdd 0 tspc_dff
Xdivinv c250q dn vdd 0 cmos_inv
Xcb250 c250q c250 vdd 0 clk_buf
Xcb250a c250 c250a vdd 0 clk_buf
Cwc250q c250q 0 4.5f
Cwc250 c250 0 4.5f
Cwc250a c250a 0 15f
Xod2 vd2 c250a o2 vdd 0 tspc_dff
Xod3 vd3 c250a o3 vdd 0 tspc_dff
Xod6 wd2 c250a o6 vdd 0 tspc_dff
Xod7 wd3 c250a o7 vdd 0 tspc_dff
Cwo2 o2 0 15f
Cwo3 o3 0 15f
Cwo6 o6 0 15f
Cwo7 o7 0 15f

.control
set num_threads=1
op
let vs = v(vdd)
set vsup = $&vs
let vh = vs/2
set vh = $&vh
* ---- the pins' gain from the pads (two operating points at +-5 mV), for the 20 mV at the pins
alter @vpat[pulse] = [ 0 0 3e-09 3e-11 3e-11 1.97e-09 4e-09 ]
alter vcal dc = 0.005
op
let da = v(sp) - v(sn)
set da = $&da
alter vcal dc = -0.005
op
let db = v(sp) - v(sn)
set db = $&db
alter vcal dc = 0
op
let d0 = v(sp) - v(sn)
set dz = $&d0
let cm = (v(sp) + v(sn))/2
set cm = $&cm
let g = ($da - $db)/0.01
set g = $&g
* small input at the pads (20 mV at the pins, about the pins' zero-input value), large 0.3 V
let asml = (0.02 - $dz)/$g
set asml = $&asml
let asmn = (-0.02 - $dz)/$g
set asmn = $&asmn
set alrg = 0.3
alter vcal dc = $asml
op
let d = (v(sp) - v(sn))*1e3
set pinp = $&d
alter vcal dc = $asmn
op
let d = (v(sp) - v(sn))*1e3
set pinn = $&d
alter vcal dc = $alrg
op
let d = (v(sp) - v(sn))*1e3
set pinl = $&d
alter vcal dc = 0
destroy all
echo "pins: gain $g, zero-input differential $dz V, common mode $cm V; small input $pinp / $pinn mV, large $pinl mV"
* ---- reference at offset 0: the CLK pins' 50 % edges of cycle 1 and the capture edges of cycle 1
alter vcal dc = $alrg
tran 2p 6.5n 0 10p
meas tran r0 WHEN v(ckd0)=$vh RISE=1 TD=2.9n > /dev/null
meas tran r1 WHEN v(ckd1)=$vh RISE=1 TD=3.4n > /dev/null
meas tran r2 WHEN v(ckd2)=$vh RISE=1 TD=3.9n > /dev/null
meas tran r3 WHEN v(ckd3)=$vh RISE=1 TD=4.4n > /dev/null
meas tran ra WHEN v(rckb)=$vh RISE=1 TD=4.2n > /dev/null
meas tran rb WHEN v(rck0)=$vh RISE=1 TD=5.2n > /dev/null
set t0d0 = $&r0
set t0d1 = $&r1
set t0d2 = $&r2
set t0d3 = $&r3
set tca = $&ra
set tcb = $&rb
destroy all
alter vcal dc = 0
echo "reference, cycle 1: D0..D3 CLK at $t0d0 $t0d1 $t0d2 $t0d3 s, RCKB at $tca s, RCK at $tcb s"
set ok = 1
* ================= the search =================
* phase 1: codes up (0 .. 31); phase 2: codes down (-1 .. -32); phase 3/4: bisections in ps
set lastup = 0
set failup = 99
set lastdn = 0
set faildn = 99
set s1a = 0
set s3a = 0
set h0a = 0
set h2a = 0
set res1 = 0
let phase = 1
let co = 0
set shift = 0
set bislo = 0
set bishi = 0
let nb = 0
while phase < 5
  * ---- the shift of this trial (ps)
  if phase = 1
    let sh = co*31.25
  end
  if phase = 2
    let sh = co*31.25
  end
  if phase > 2
    let sh = ($bislo + $bishi)/2
  end
  set shift = $&sh
  let sps = sh*1e-12
  * ---- data clocks: ROT1 CK/CKB, ROT3 CK/CKB
  let t1 = 1.25e-9 + sps
  let t2 = 2.25e-9 + sps
  let t3 = 1.75e-9 + sps
  let t4 = 2.75e-9 + sps
  alter @vr1a[pulse] = [ $vsup 0 $&t1 1e-10 1e-10 9e-10 2e-09 ]
  alter @vr1b[pulse] = [ $vsup 0 $&t2 1e-10 1e-10 9e-10 2e-09 ]
  alter @vr3a[pulse] = [ $vsup 0 $&t3 1e-10 1e-10 9e-10 2e-09 ]
  alter @vr3b[pulse] = [ $vsup 0 $&t4 1e-10 1e-10 9e-10 2e-09 ]
  * ---- input: cycle 1 starts 250 ps before D0's cycle-1 edge, lasts 2 ns (30 ps edges at the middle)
  let tb = $t0d0 + sps - 250e-12 - 15e-12
  set pass = 1
  let run = 0
  while run < 2
    if run = 0
      let vlo = -$alrg
      let vhi = $asml
      set want = 1
    else
      let vlo = $alrg
      let vhi = $asmn
      set want = 0
    end
    alter @vpat[pulse] = [ $&vlo $&vhi $&tb 3e-11 3e-11 1.97e-09 4e-09 ]
    tran 2p 7.2n 0 10p
    set rep = ""
    let p = 0
    while p < 4
      if p = 0
        let te = $t0d0 + sps
        let tdm = te - 150e-12
        meas tran tk WHEN v(ckd0)=$vh RISE=1 TD=$&tdm > /dev/null
      end
      if p = 1
        let te = $t0d1 + sps
        let tdm = te - 150e-12
        meas tran tk WHEN v(ckd1)=$vh RISE=1 TD=$&tdm > /dev/null
      end
      if p = 2
        let te = $t0d2 + sps
        let tdm = te - 150e-12
        meas tran tk WHEN v(ckd2)=$vh RISE=1 TD=$&tdm > /dev/null
      end
      if p = 3
        let te = $t0d3 + sps
        let tdm = te - 150e-12
        meas tran tk WHEN v(ckd3)=$vh RISE=1 TD=$&tdm > /dev/null
      end
      let tdec = tk + 550e-12
      if p = 0
        meas tran dq FIND v(qd0) AT=$&tdec > /dev/null
        let tcap = $tca + 500e-12
        meas tran cq FIND v(ad0) AT=$&tcap > /dev/null
      end
      if p = 1
        meas tran dq FIND v(qd1) AT=$&tdec > /dev/null
        let tcap = $tca + 500e-12
        meas tran cq FIND v(ad1) AT=$&tcap > /dev/null
      end
      if p = 2
        meas tran dq FIND v(qd2) AT=$&tdec > /dev/null
        let tcap = $tcb + 500e-12
        meas tran cq FIND v(wd2) AT=$&tcap > /dev/null
      end
      if p = 3
        meas tran dq FIND v(qd3) AT=$&tdec > /dev/null
        let tcap = $tcb + 500e-12
        meas tran cq FIND v(wd3) AT=$&tcap > /dev/null
      end
      let gd = (dq gt $vh) eq $want
      let gc = (cq gt $vh) eq $want
      if gd = 0
        set pass = 0
        echo "shift $shift ps, run $&run: D$&p decided the wrong sign (Q $&dq V at $&tdec s): the bench's input timing"
        set ok = 0
      end
      if gc = 0
        set pass = 0
      end
      * windows at offset 0 (phase 1, first trial)
      if phase = 1
        if co = 0
          let tq1 = tk + 20e-12
          if p = 1
            meas tran xq WHEN v(qd1)=$vh CROSS=1 TD=$&tq1 > /dev/null
            let w = ($tca - xq)*1e12
            let rs = (xq - tk)*1e12
            if run = 0
              set s1a = $&w
              set res1 = $&rs
            else
              let w = ($s1a + w - abs($s1a - w))/2
              set s1a = $&w
              let rs = ($res1 + rs + abs($res1 - rs))/2
              set res1 = $&rs
            end
          end
          if p = 3
            meas tran xq WHEN v(qd3)=$vh CROSS=1 TD=$&tq1 > /dev/null
            let w = ($tcb - xq)*1e12
            if run = 0
              set s3a = $&w
            else
              let w = ($s3a + w - abs($s3a - w))/2
              set s3a = $&w
            end
          end
          let tq2 = tk + 2e-9 + 20e-12
          if p = 0
            meas tran xq WHEN v(qd0)=$vh CROSS=1 TD=$&tq2 > /dev/null
            let w = (xq - $tca)*1e12
            if run = 0
              set h0a = $&w
            else
              let w = ($h0a + w - abs($h0a - w))/2
              set h0a = $&w
            end
          end
          if p = 2
            meas tran xq WHEN v(qd2)=$vh CROSS=1 TD=$&tq2 > /dev/null
            let w = (xq - $tcb)*1e12
            if run = 0
              set h2a = $&w
            else
              let w = ($h2a + w - abs($h2a - w))/2
              set h2a = $&w
            end
          end
        end
      end
      set rep = "$rep D$&p decision right $&gd capture right $&gc,"
      let p = p + 1
    end
    echo "shift $shift ps, run $&run (cycle 1 input $&vhi V at the pads):$rep"
    destroy all
    let run = run + 1
  end
  * ---- bookkeeping
  if phase = 1
    if $pass = 1
      set lastup = $&co
      if co = 31
        let phase = 2
        let co = -1
      else
        let co = co + 1
      end
    else
      if co = 0
        echo "offset 0 fails"
        set ok = 0
        let phase = 5
      else
        set failup = $&co
        let phase = 2
        let co = -1
      end
    end
  else
    if phase = 2
      if $pass = 1
        set lastdn = $&co
        if co = -32
          let phase = 3
        else
          let co = co - 1
        end
      else
        set faildn = $&co
        let phase = 3
      end
      if phase = 3
        * set up the upper bisection, or skip it when +31 held
        if $failup = 99
          let phase = 4
        else
          let b1 = $lastup*31.25
          let b2 = $failup*31.25
          set bislo = $&b1
          set bishi = $&b2
          let nb = 0
        end
        if phase = 4
          if $faildn = 99
            let phase = 5
          else
            let b1 = $lastdn*31.25
            let b2 = $faildn*31.25
            set bislo = $&b1
            set bishi = $&b2
            let nb = 0
          end
        end
      end
    else
      * bisection: bislo holds, bishi fails (upper: bislo < bishi; lower: bislo > bishi)
      if $pass = 1
        set bislo = $shift
      else
        set bishi = $shift
      end
      let nb = nb + 1
      if nb = 5
        if phase = 3
          set bupok = $bislo
          set bupf = $bishi
          if $faildn = 99
            let phase = 5
          else
            let phase = 4
            let b1 = $lastdn*31.25
            let b2 = $faildn*31.25
            set bislo = $&b1
            set bishi = $&b2
            let nb = 0
          end
        else
          set bdnok = $bislo
          set bdnf = $bishi
          let phase = 5
        end
      end
    end
  end
end
* ================= figures =================
let pins_small_mv = $pinp
let pins_large_mv = $pinl
let inbuf_gain = $g
let setup_window_d1_ps = $s1a
let setup_window_d3_ps = $s3a
let hold_window_d0_ps = $h0a
let hold_window_d2_ps = $h2a
let resolve_small_ps = $res1
print pins_small_mv pins_large_mv inbuf_gain resolve_small_ps
print setup_window_d1_ps setup_window_d3_ps hold_window_d0_ps hold_window_d2_ps
if $ok = 1
  if $failup = 99
    let offset_max_codes = 31
    echo "offset_max_codes: +31 held (the rotator's last code); no upper boundary below it"
    print offset_max_codes
  else
    let bnd = ($bupok + $bupf)/2
    let offset_max_codes = floor($bupok/31.25)
    let margin_max_ps = $bupok - offset_max_codes*31.25
    let boundary_max_ps = bnd
    print offset_max_codes margin_max_ps boundary_max_ps
  end
  if $faildn = 99
    let offset_min_codes = -32
    echo "offset_min_codes: -32 held (the rotator's last code); no lower boundary above it"
    print offset_min_codes
  else
    let bnd = ($bdnok + $bdnf)/2
    let offset_min_codes = -floor(-$bdnok/31.25)
    let margin_min_ps = offset_min_codes*31.25 - $bdnok
    let boundary_min_ps = bnd
    print offset_min_codes margin_min_ps boundary_min_ps
  end
else
  echo "offset_min_codes = failed"
  echo "offset_max_codes = failed"
end
.endc
.end
