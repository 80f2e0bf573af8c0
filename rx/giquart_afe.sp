* giquart_afe: the whole analog receiver of giquart (hierarchy level; its leaves are listed cells, the
* drawn rotator among them, which the benches take as its extraction).
*
* Data path: RXP/RXN -> rx_term (50 ohm a side to a decoupled centre tap) -> rx_inbuf (CML, no boost)
* -> sp/sn, the inputs of eight StrongARM samplers: four data (D0..D3) and four edge (E0..E3) a 500 MHz
* period, 250 ps apart in the order E0 D0 E1 D1 E2 D2 E3 D3.
* Clocks: four rotators on the bench's eight phases; ROT0 edge at code c (E0 on CK, E2 on CKB), ROT1 data
* at c+8+offset (D0, D2), ROT2 edge at c+16 (E1, E3), ROT3 data at c+24+offset (D1, D3). Each rotator
* output drives one clk_buf, its sampler's clock, so that the four rotators carry equal loads; the retiming
* clocks are a second stage on ROT2's two sampler clocks (E1's for RCK, E3's for RCKB), and the other six
* sampler clocks carry equal gates (cmos_inv) so that every sampler clock net has the load of E1's.
* Retiming, in two ranks (t = 0 at E0's clock; docs/interfaces.md):
*   rank A: E0 D0 E1 D1 (sampled 0..750 ps, valid from about 1 ns) on RCKB = E3's clock (ROT2 CKB, 1500 ps)
*           through one more clk_buf, then on RCK = E1's clock (ROT2 CK, 2500 ps) through one more clk_buf;
*   rank B: E2 D2 E3 D3 (sampled 1000..1750 ps, valid from about 2 ns) on RCK (2500 ps).
*   RCK and RCKB are each two clk_buf after the rotator pins, one more than the sampler clocks: both about
*   100 ps behind E1's and E3's clocks, so the ranks keep their places against each other, while the data
*   offset's retiming window (bench retime) sits some three codes higher than with one clk_buf.
*   One retiming phase for all eight would leave a window of only 250 ps less the sampler's resolve time;
*   two ranks leave about 500 ps of setup and 500 ps of hold at each flop.
* Demux 1:2: the word w moves on RCK into v (the previous word); the divide-by-2 (tspc_dff with cmos_inv
* feedback) runs on RCKB, so CLK250 rises half a 500 MHz period away from the word's changes, and loads v
* (older) and w (newer) into sixteen output flops: D0..D3 = v's D0..D3, D4..D7 = w's D0..D3; E likewise.
* D0..D7 and E0..E7 are therefore in time order, E_i just before D_i.
*
* Estimated wire loads (0.15 fF/um, met1/met2): 300 um for each phase net to the four rotators, 50 um for
* each rotator CK/CKB to its clk_buf input, 200 um for each sampler input net, 100 um for each sampler and retiming clock
* (the retiming trees' clk_buf inputs and the balancing gates sit on their sampler clock's 100 um), 30 um for each sampler and flop output
* (60 um for each rank A word flop's output w, which runs to two flops: its v flop and its output flop),
* 100 um for each output to the logic's edge; the bias routes (IBIN 100 um, IBR0..IBR3 61.5 to 144.6 um) and
* the rotators' 64 control nets (141.5 um each) by the floorplan's pitch, at their nets below.
.subckt giquart_afe RXP RXN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 IBIAS
+ SE00 SE01 SE02 SE03 SO00 SO01 SO02 SO03 W00 W01 W02 W03 W04 W05 W06 W07
+ SE10 SE11 SE12 SE13 SO10 SO11 SO12 SO13 W10 W11 W12 W13 W14 W15 W16 W17
+ SE20 SE21 SE22 SE23 SO20 SO21 SO22 SO23 W20 W21 W22 W23 W24 W25 W26 W27
+ SE30 SE31 SE32 SE33 SO30 SO31 SO32 SO33 W30 W31 W32 W33 W34 W35 W36 W37
+ D0 D1 D2 D3 D4 D5 D6 D7 E0 E1 E2 E3 E4 E5 E6 E7 CLK250 VDD VSS

* --- input, bias, decoupling
Xterm RXP RXN vtt VDD VSS rx_term
Xinbuf RXP RXN sp sn ibin VDD VSS rx_inbuf
Xbias IBIAS ibin ibr0 ibr1 ibr2 ibr3 VDD VSS bias
Xdecap0 VDD VSS decap
Xdecap1 VDD VSS decap
Xdecap2 VDD VSS decap
Xdecap3 VDD VSS decap
Xdecap4 VDD VSS decap
Cwsp sp VSS 30f
Cwsn sn VSS 30f
Cwph0 PH0 VSS 45f
Cwph1 PH1 VSS 45f
Cwph2 PH2 VSS 45f
Cwph3 PH3 VSS 45f
Cwph4 PH4 VSS 45f
Cwph5 PH5 VSS 45f
Cwph6 PH6 VSS 45f
Cwph7 PH7 VSS 45f
* bias routes (met2, 0.15 fF/um; the floorplan: four rotators in a row at 83.08 um pitch, the samplers and
* retiming flops below them, the logic below those; bias 20 um below the rotators' bottom edge under the
* middle of the row, between ROT1 and ROT2, and rx_inbuf in the middle of the sampler row below it): IBIN
* 100 um down to rx_inbuf; IBR1 and IBR2 half a pitch across and 20 um up to their rotator's IB pin on its
* bottom edge, 61.5 um; IBR0 and IBR3 one and a half pitches across and 20 um up, 144.6 um
Cwibin ibin VSS 15f
Cwibr0 ibr0 VSS 21.7f
Cwibr1 ibr1 VSS 9.2f
Cwibr2 ibr2 VSS 9.2f
Cwibr3 ibr3 VSS 21.7f

* --- four rotators
Xrot0 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 SE00 SE01 SE02 SE03 SO00 SO01 SO02 SO03
+ W00 W01 W02 W03 W04 W05 W06 W07 ck0 ckb0 ibr0 VDD VSS rotator
Xrot1 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 SE10 SE11 SE12 SE13 SO10 SO11 SO12 SO13
+ W10 W11 W12 W13 W14 W15 W16 W17 ck1 ckb1 ibr1 VDD VSS rotator
Xrot2 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 SE20 SE21 SE22 SE23 SO20 SO21 SO22 SO23
+ W20 W21 W22 W23 W24 W25 W26 W27 ck2 ckb2 ibr2 VDD VSS rotator
Xrot3 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 SE30 SE31 SE32 SE33 SO30 SO31 SO32 SO33
+ W30 W31 W32 W33 W34 W35 W36 W37 ck3 ckb3 ibr3 VDD VSS rotator

* the rotators' 64 control nets (SEr0..3, SOr0..3, Wr0..7), each from the logic's top edge up across the
* sampler and retiming rows to its rotator's bottom edge (100 um, as the outputs' wires to the logic's edge)
* and on average half a pitch (41.5 um) across to its pin: 141.5 um of met2-met3, 21.2 fF each
Cwse00 SE00 VSS 21.2f
Cwse01 SE01 VSS 21.2f
Cwse02 SE02 VSS 21.2f
Cwse03 SE03 VSS 21.2f
Cwso00 SO00 VSS 21.2f
Cwso01 SO01 VSS 21.2f
Cwso02 SO02 VSS 21.2f
Cwso03 SO03 VSS 21.2f
Cww00 W00 VSS 21.2f
Cww01 W01 VSS 21.2f
Cww02 W02 VSS 21.2f
Cww03 W03 VSS 21.2f
Cww04 W04 VSS 21.2f
Cww05 W05 VSS 21.2f
Cww06 W06 VSS 21.2f
Cww07 W07 VSS 21.2f
Cwse10 SE10 VSS 21.2f
Cwse11 SE11 VSS 21.2f
Cwse12 SE12 VSS 21.2f
Cwse13 SE13 VSS 21.2f
Cwso10 SO10 VSS 21.2f
Cwso11 SO11 VSS 21.2f
Cwso12 SO12 VSS 21.2f
Cwso13 SO13 VSS 21.2f
Cww10 W10 VSS 21.2f
Cww11 W11 VSS 21.2f
Cww12 W12 VSS 21.2f
Cww13 W13 VSS 21.2f
Cww14 W14 VSS 21.2f
Cww15 W15 VSS 21.2f
Cww16 W16 VSS 21.2f
Cww17 W17 VSS 21.2f
Cwse20 SE20 VSS 21.2f
Cwse21 SE21 VSS 21.2f
Cwse22 SE22 VSS 21.2f
Cwse23 SE23 VSS 21.2f
Cwso20 SO20 VSS 21.2f
Cwso21 SO21 VSS 21.2f
Cwso22 SO22 VSS 21.2f
Cwso23 SO23 VSS 21.2f
Cww20 W20 VSS 21.2f
Cww21 W21 VSS 21.2f
Cww22 W22 VSS 21.2f
Cww23 W23 VSS 21.2f
Cww24 W24 VSS 21.2f
Cww25 W25 VSS 21.2f
Cww26 W26 VSS 21.2f
Cww27 W27 VSS 21.2f
Cwse30 SE30 VSS 21.2f
Cwse31 SE31 VSS 21.2f
Cwse32 SE32 VSS 21.2f
Cwse33 SE33 VSS 21.2f
Cwso30 SO30 VSS 21.2f
Cwso31 SO31 VSS 21.2f
Cwso32 SO32 VSS 21.2f
Cwso33 SO33 VSS 21.2f
Cww30 W30 VSS 21.2f
Cww31 W31 VSS 21.2f
Cww32 W32 VSS 21.2f
Cww33 W33 VSS 21.2f
Cww34 W34 VSS 21.2f
Cww35 W35 VSS 21.2f
Cww36 W36 VSS 21.2f
Cww37 W37 VSS 21.2f

* 50 um each, rotator CK/CKB to its one clk_buf input (docs/interfaces.md: one clk_buf and 50 um)
Cwck0 ck0 VSS 7.5f
Cwckb0 ckb0 VSS 7.5f
Cwck1 ck1 VSS 7.5f
Cwckb1 ckb1 VSS 7.5f
Cwck2 ck2 VSS 7.5f
Cwckb2 ckb2 VSS 7.5f
Cwck3 ck3 VSS 7.5f
Cwckb3 ckb3 VSS 7.5f

* --- sampler clocks, one clk_buf each, the only load of each rotator output
Xcbe0 ck0 cke0 VDD VSS clk_buf
Xcbe2 ckb0 cke2 VDD VSS clk_buf
Xcbd0 ck1 ckd0 VDD VSS clk_buf
Xcbd2 ckb1 ckd2 VDD VSS clk_buf
Xcbe1 ck2 cke1 VDD VSS clk_buf
Xcbe3 ckb2 cke3 VDD VSS clk_buf
Xcbd1 ck3 ckd1 VDD VSS clk_buf
Xcbd3 ckb3 ckd3 VDD VSS clk_buf
Cwcke0 cke0 VSS 15f
Cwcke1 cke1 VSS 15f
Cwcke2 cke2 VSS 15f
Cwcke3 cke3 VSS 15f
Cwckd0 ckd0 VSS 15f
Cwckd1 ckd1 VSS 15f
Cwckd2 ckd2 VSS 15f
Cwckd3 ckd3 VSS 15f

* --- balancing gates: E1's clock carries two clk_buf inputs (the RCK trees' buffers below) and E3's one
* (RCKB's); an unloaded cmos_inv input (1.5 um of gate) stands for about a third of a clk_buf input (5 um),
* so the six other sampler clocks carry seven each and E3's three more. Sized on the sampler clock's rising
* edge, the sampling one (hand runs of a clk_buf driven as by cml2cmos, loaded with a sampler, 100 um of wire
* and each set, build/co/tune: tt, and ss at 1.71 V with high resistors and capacitors but 27 C): two clk_buf
* inputs 102.3 ps (tt) and 127.4 ps (ss) from the buffer's input, seven cmos_inv 102.4 and 127.5, one clk_buf
* input and three cmos_inv 102.0 and 126.9 (four: 102.8 and 127.9); no balance gates at all 96.7 and 120.4.
* The clock paths from a rotator's pins to its sampler clocks (bench/model/clk_paths.sp, path_*_ps: ROT2's
* CK and CKB with the trees, the others' with the gates; extracted rotators, schematic buffers and gates)
* lie within 0.51 ps of one another at tt, 107.10 to 107.61 ps (the lane's model step, build/co/lane_vtt,
* 2026-12-21). The gates' outputs are unloaded (their own
* drains only), so each costs its input's charge and little more: 45 gates, about 110 fF switched at
* 500 MHz, some 0.18 mW. The lane prints the eight sampling instants' spacing at the sampler CLK pins as
* instant_skew_ps, the worst deviation from 250 ps (bench lane, bench/measure/lane_report.py; schematic
* leaves, extracted rotators): 7.21 / 3.44 / 1.84 ps at tt / slow / fast with this file as it now is
* (build/co/lane_vtt, lane_vtt_slow and lane_vtt_fast, 2026-12-21); 7.27 ps at tt and 3.54 ps at slow on the
* lane's present deck settings before rx_term's divider and the added wires (hand runs build/co/new3_tt and
* build/co/bsrc_trap15_slow, 2026-12-21, in the lane's cost page, "The bench phases without breakpoints"),
* against 28.2 ps at tt and 32.0 ps at slow when ROT2's pins drove the retiming trees too (the clean-clone CI
* run of cb39f95). The lane's energy is 5.44 pJ/bit at tt in the clean-clone CI run of bf05f69 (2026-12-21),
* and 5.48 / 5.07 / 6.11 pJ/bit at tt / slow / fast in build/co/lane_vtt, lane_vtt_slow and lane_vtt_fast
* (with this file's and tspc_dff's added wires and rx_term's divider). When the gates were added (2026-12-20),
* the lane's deck alone at one code (58, tt) cost 0.11 pJ/bit (0.23 mW) more with them than without
* (build/co/deck_base_tt against deck_a_tt) and took instant_skew_ps from 26.8 to 2.5 ps.
Xbalcke00 cke0 balcke00 VDD VSS cmos_inv
Xbalcke01 cke0 balcke01 VDD VSS cmos_inv
Xbalcke02 cke0 balcke02 VDD VSS cmos_inv
Xbalcke03 cke0 balcke03 VDD VSS cmos_inv
Xbalcke04 cke0 balcke04 VDD VSS cmos_inv
Xbalcke05 cke0 balcke05 VDD VSS cmos_inv
Xbalcke06 cke0 balcke06 VDD VSS cmos_inv
Xbalckd00 ckd0 balckd00 VDD VSS cmos_inv
Xbalckd01 ckd0 balckd01 VDD VSS cmos_inv
Xbalckd02 ckd0 balckd02 VDD VSS cmos_inv
Xbalckd03 ckd0 balckd03 VDD VSS cmos_inv
Xbalckd04 ckd0 balckd04 VDD VSS cmos_inv
Xbalckd05 ckd0 balckd05 VDD VSS cmos_inv
Xbalckd06 ckd0 balckd06 VDD VSS cmos_inv
Xbalckd10 ckd1 balckd10 VDD VSS cmos_inv
Xbalckd11 ckd1 balckd11 VDD VSS cmos_inv
Xbalckd12 ckd1 balckd12 VDD VSS cmos_inv
Xbalckd13 ckd1 balckd13 VDD VSS cmos_inv
Xbalckd14 ckd1 balckd14 VDD VSS cmos_inv
Xbalckd15 ckd1 balckd15 VDD VSS cmos_inv
Xbalckd16 ckd1 balckd16 VDD VSS cmos_inv
Xbalcke20 cke2 balcke20 VDD VSS cmos_inv
Xbalcke21 cke2 balcke21 VDD VSS cmos_inv
Xbalcke22 cke2 balcke22 VDD VSS cmos_inv
Xbalcke23 cke2 balcke23 VDD VSS cmos_inv
Xbalcke24 cke2 balcke24 VDD VSS cmos_inv
Xbalcke25 cke2 balcke25 VDD VSS cmos_inv
Xbalcke26 cke2 balcke26 VDD VSS cmos_inv
Xbalckd20 ckd2 balckd20 VDD VSS cmos_inv
Xbalckd21 ckd2 balckd21 VDD VSS cmos_inv
Xbalckd22 ckd2 balckd22 VDD VSS cmos_inv
Xbalckd23 ckd2 balckd23 VDD VSS cmos_inv
Xbalckd24 ckd2 balckd24 VDD VSS cmos_inv
Xbalckd25 ckd2 balckd25 VDD VSS cmos_inv
Xbalckd26 ckd2 balckd26 VDD VSS cmos_inv
Xbalckd30 ckd3 balckd30 VDD VSS cmos_inv
Xbalckd31 ckd3 balckd31 VDD VSS cmos_inv
Xbalckd32 ckd3 balckd32 VDD VSS cmos_inv
Xbalckd33 ckd3 balckd33 VDD VSS cmos_inv
Xbalckd34 ckd3 balckd34 VDD VSS cmos_inv
Xbalckd35 ckd3 balckd35 VDD VSS cmos_inv
Xbalckd36 ckd3 balckd36 VDD VSS cmos_inv
Xbalcke30 cke3 balcke30 VDD VSS cmos_inv
Xbalcke31 cke3 balcke31 VDD VSS cmos_inv
Xbalcke32 cke3 balcke32 VDD VSS cmos_inv

* --- eight samplers on the shared inputs
Xse0 sp sn cke0 qe0 qbe0 VDD VSS sa_sampler
Xsd0 sp sn ckd0 qd0 qbd0 VDD VSS sa_sampler
Xse1 sp sn cke1 qe1 qbe1 VDD VSS sa_sampler
Xsd1 sp sn ckd1 qd1 qbd1 VDD VSS sa_sampler
Xse2 sp sn cke2 qe2 qbe2 VDD VSS sa_sampler
Xsd2 sp sn ckd2 qd2 qbd2 VDD VSS sa_sampler
Xse3 sp sn cke3 qe3 qbe3 VDD VSS sa_sampler
Xsd3 sp sn ckd3 qd3 qbd3 VDD VSS sa_sampler
Cwqe0 qe0 VSS 4.5f
Cwqd0 qd0 VSS 4.5f
Cwqe1 qe1 VSS 4.5f
Cwqd1 qd1 VSS 4.5f
Cwqe2 qe2 VSS 4.5f
Cwqd2 qd2 VSS 4.5f
Cwqe3 qe3 VSS 4.5f
Cwqd3 qd3 VSS 4.5f
* the unused complementary outputs carry the same stub, so both latch sides see one load
Cwqbe0 qbe0 VSS 4.5f
Cwqbd0 qbd0 VSS 4.5f
Cwqbe1 qbe1 VSS 4.5f
Cwqbd1 qbd1 VSS 4.5f
Cwqbe2 qbe2 VSS 4.5f
Cwqbd2 qbd2 VSS 4.5f
Cwqbe3 qbe3 VSS 4.5f
Cwqbd3 qbd3 VSS 4.5f

* --- retiming clocks, a second stage on ROT2's sampler clocks: RCK from E1's (two trees of eight flops),
* RCKB from E3's (four flops and the divider)
Xcbrck0 cke1 rck0 VDD VSS clk_buf
Xcbrck1 cke1 rck1 VDD VSS clk_buf
Xcbrckb cke3 rckb VDD VSS clk_buf
Cwrck0 rck0 VSS 15f
Cwrck1 rck1 VSS 15f
Cwrckb rckb VSS 15f

* --- rank A: E0 D0 E1 D1 on RCKB, then on RCK
Xae0 qe0 rckb ae0 VDD VSS tspc_dff
Xad0 qd0 rckb ad0 VDD VSS tspc_dff
Xae1 qe1 rckb ae1 VDD VSS tspc_dff
Xad1 qd1 rckb ad1 VDD VSS tspc_dff
Xwe0 ae0 rck0 we0 VDD VSS tspc_dff
Xwd0 ad0 rck0 wd0 VDD VSS tspc_dff
Xwe1 ae1 rck0 we1 VDD VSS tspc_dff
Xwd1 ad1 rck0 wd1 VDD VSS tspc_dff
* --- rank B: E2 D2 E3 D3 on RCK
Xwe2 qe2 rck0 we2 VDD VSS tspc_dff
Xwd2 qd2 rck0 wd2 VDD VSS tspc_dff
Xwe3 qe3 rck0 we3 VDD VSS tspc_dff
Xwd3 qd3 rck0 wd3 VDD VSS tspc_dff
* --- the previous word, on RCK
Xve0 we0 rck1 ve0 VDD VSS tspc_dff
Xvd0 wd0 rck1 vd0 VDD VSS tspc_dff
Xve1 we1 rck1 ve1 VDD VSS tspc_dff
Xvd1 wd1 rck1 vd1 VDD VSS tspc_dff
Xve2 we2 rck1 ve2 VDD VSS tspc_dff
Xvd2 wd2 rck1 vd2 VDD VSS tspc_dff
Xve3 we3 rck1 ve3 VDD VSS tspc_dff
Xvd3 wd3 rck1 vd3 VDD VSS tspc_dff
Cwae0 ae0 VSS 4.5f
Cwad0 ad0 VSS 4.5f
Cwae1 ae1 VSS 4.5f
Cwad1 ad1 VSS 4.5f
Cwwe0 we0 VSS 9f
Cwwd0 wd0 VSS 9f
Cwwe1 we1 VSS 9f
Cwwd1 wd1 VSS 9f
Cwwe2 we2 VSS 9f
Cwwd2 wd2 VSS 9f
Cwwe3 we3 VSS 9f
Cwwd3 wd3 VSS 9f
Cwve0 ve0 VSS 4.5f
Cwvd0 vd0 VSS 4.5f
Cwve1 ve1 VSS 4.5f
Cwvd1 vd1 VSS 4.5f
Cwve2 ve2 VSS 4.5f
Cwvd2 vd2 VSS 4.5f
Cwve3 ve3 VSS 4.5f
Cwvd3 vd3 VSS 4.5f

* --- divide-by-2 on RCKB and the 250 MHz clock trees
Xdiv dn rckb c250q VDD VSS tspc_dff
Xdivinv c250q dn VDD VSS cmos_inv
Xcb250 c250q c250 VDD VSS clk_buf
Xcb250a c250 c250a VDD VSS clk_buf
Xcb250b c250 c250b VDD VSS clk_buf
Xcb250o c250 CLK250 VDD VSS clk_buf
Cwc250q c250q VSS 4.5f
Cwc250 c250 VSS 4.5f
Cwc250a c250a VSS 15f
Cwc250b c250b VSS 15f
Cwclk250 CLK250 VSS 15f

* --- sixteen output flops on CLK250: the older word to 0..3, the newer to 4..7
Xod0 vd0 c250a D0 VDD VSS tspc_dff
Xod1 vd1 c250a D1 VDD VSS tspc_dff
Xod2 vd2 c250a D2 VDD VSS tspc_dff
Xod3 vd3 c250a D3 VDD VSS tspc_dff
Xod4 wd0 c250a D4 VDD VSS tspc_dff
Xod5 wd1 c250a D5 VDD VSS tspc_dff
Xod6 wd2 c250a D6 VDD VSS tspc_dff
Xod7 wd3 c250a D7 VDD VSS tspc_dff
Xoe0 ve0 c250b E0 VDD VSS tspc_dff
Xoe1 ve1 c250b E1 VDD VSS tspc_dff
Xoe2 ve2 c250b E2 VDD VSS tspc_dff
Xoe3 ve3 c250b E3 VDD VSS tspc_dff
Xoe4 we0 c250b E4 VDD VSS tspc_dff
Xoe5 we1 c250b E5 VDD VSS tspc_dff
Xoe6 we2 c250b E6 VDD VSS tspc_dff
Xoe7 we3 c250b E7 VDD VSS tspc_dff
Cwod0 D0 VSS 15f
Cwod1 D1 VSS 15f
Cwod2 D2 VSS 15f
Cwod3 D3 VSS 15f
Cwod4 D4 VSS 15f
Cwod5 D5 VSS 15f
Cwod6 D6 VSS 15f
Cwod7 D7 VSS 15f
Cwoe0 E0 VSS 15f
Cwoe1 E1 VSS 15f
Cwoe2 E2 VSS 15f
Cwoe3 E3 VSS 15f
Cwoe4 E4 VSS 15f
Cwoe5 E5 VSS 15f
Cwoe6 E6 VSS 15f
Cwoe7 E7 VSS 15f
.ends giquart_afe
