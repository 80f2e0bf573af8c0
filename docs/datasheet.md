# giquart datasheet

A 2 Gb/s quarter-rate receiver IP on SKY130 for a plesiochronous chip-to-chip link across one package
substrate: a 2x-oversampled phase-tracking CDR (eight StrongARM samplers, four CML phase rotators, TSPC
retiming and demultiplexing), its SystemVerilog loop and checker, and C++ bring-up firmware. 1.8 V +-5 %,
-40 to 125 C.

Every figure below names its source: **model** (the statistical model, `model/`, with its parameters from
that corner's block simulations; its error rates and margins are estimates), **schematic** (hand-written
SPICE subcircuits of kit devices with junction areas and estimated wire loads), **extracted** (the drawn
rotator's layout, capacitance extracted, in all four positions), **RTL** (the logic in Icarus), **routed**
(the logic through the kit's stock OpenROAD flow), and the run that made it. Nothing here is measured on
silicon. The channel, package and transmitter are the project's own bench models; no compliance with any
standard is claimed.

Figures from: the clean-clone CI run of commit cb39f95 (2026-12-20, `bash .ci/run`, this machine, 8 cores,
nothing else running; run folders build/signoff/giquart/spec/BENCH/CORNER of that clone) for the transistor
lane, the row benches, the model, the firmware's bring-up, the routed logic and the RTL rows. It was green
in 1,619 s: SIGNOFF PASS on signoff/giquart.toml (spec 17 of 17 items, the stretch row printed as missed;
faults 3 of 3) and on signoff/rotator.toml (rotator_inl 1.834 degrees at slow, the worse of CK and CKB).
The two clean-clone CI runs of 8d38598 before it (idle, and beside eight CPU-bound processes) gave every row
the same figure but rotator_inl (CK's alone then, 1.614), and that of 45ec432 before them had failed
(section 10). The schematic comparisons of the rotator are from `signoff sim ... --schematic` (build/cmp, on
the decks before); the longer bring-up sweep from `make bringup-sweep`. The README's results table names
the same run and what came before it.

That run is of the tree with the changes of 2026-12-20: the model bench's block runs are new
short decks, the row decks of the rotator, the supply and the sampler run on KLU with larger steps, the
rotator row deck sequences its octant boundaries, every code load ramps one code a word, the logic has a
loop hold-off tracking mode that the firmware sets after lock, and the flow times the ports from their real
clocks. Figures of hand runs of 2026-12-20 (on a machine loaded by other runs: CPU times there are inflated)
name their run folders.

## 1. Function

```
                 package RLC supply, neighbour steps
                               |
 RXP/RXN --- rx_term --- rx_inbuf --+-- 4 data StrongARM samplers D0..D3 --+
 (50 ohm a side,     (CML, no boost) +-- 4 edge StrongARM samplers E0..E3 --+-- TSPC retime (2 ranks) -- TSPC 1:2 --> D0..D7 E0..E7, CLK250
  untrimmed)                                                                                                   |
 PH0..PH7 (500 MHz, 8 phases) --> 4 x rotator (2 x 4:1 CML selector, 8-cell CML interpolator,                  v
                                  CML-to-CMOS) --> clk_buf --> sampler and retiming clocks      giquart_logic (125 MHz): 1:2 to 16+16 bits,
 IBIAS (50 uA) --> bias --> tails                                                               Alexander votes, loop step, code counter +
                                                                                               data offset, decode --> 4 x (SE0..3 SO0..3 W0..7);
                                                                                               PRBS7 checker, sequencer, registers
```

- Four rotators, 64 codes of 31.25 ps over the 500 MHz period (16 codes a UI): ROT0 edge at code c (E0 on
  CK, E2 on CKB), ROT1 data at c + 8 + offset (D0, D2), ROT2 edge at c + 16 (E1, E3; also the retiming
  clock), ROT3 data at c + 24 + offset (D1, D3). A larger code is a later clock.
- The loop (von Bueren et al., "5.75 to 44 Gb/s Quarter Rate CDR with Data Rate Selection in 90 nm Bulk
  CMOS", section III.B): early and late votes counted within each 16-bit word; all four rotators step one
  code when either count leads by more than three, at most once a word: a slew of up to 3,906 ppm. A tracking
  mode (LOOP_CFG.HOLDOFF, off at reset; the firmware sets it after lock) blocks a second step the same way
  for the two words after a step, while the loop tracks with a net slew below about 1,100 ppm; above that,
  and out of tracking, the loop is the specification's.
- Every rotator's code moves by at most one code a word: loads (a start, a forced code, a data offset) ramp.
- The data offset (register OFFSET) moves the two data rotators against the edge rotators; the firmware
  sweeps it with the PRBS7 checker to find the eye's edges and centres it.

## 2. Pins and levels

Analog receiver (`rx/giquart_afe.sp`):

| pin | direction | level |
|---|---|---|
| RXP, RXN | in | differential NRZ at 2 Gb/s; terminated 50 ohm a side (res_generic_po, untrimmed) to a decoupled centre tap; common mode set by the far end (1.2 V in the benches); up to +-0.36 V a pad, less the channel's loss |
| PH0..PH7 | in | eight 500 MHz CML phases, 45 degrees apart, PHk and PH(k+4) complementary: VDD to VDD - 0.4 V (0.6 to 1.0 Vppd, common mode VDD - 0.3 to VDD - 0.1 V), each net to four rotators |
| IBIAS | in | 50 uA reference current into the bias block (compliance about VSS + 0.5 to 1.2 V at its outputs) |
| SErk, SOrk, Wrk (r = 0..3) | in | the rotators' controls, CMOS 0 / VDD, from giquart_logic |
| D0..D7, E0..E7 | out | data and edge bits in time order (bit 0 the oldest), CMOS, change after CLK250 rises |
| CLK250 | out | 250 MHz, CMOS, to the logic's clk250 |
| VDD, VSS | supply | 1.8 V +-5 % |

Logic (`rtl/giquart_logic.sv`): clk250, rst_n (active low, asynchronous assertion), d8[7:0], e8[7:0] in;
clk125 out (the register bus is synchronous to it); reg_addr[7:0], reg_wdata[31:0], reg_we, reg_re in,
reg_rdata[31:0] out; rot_se[15:0], rot_so[15:0], rot_w[31:0] out (from flops: on clk125's rising edge, and
at an octant boundary the second half of a step on its falling edge 4 ns later); irq out. The timing budgets
at these ports are those of `flow/giquart_logic.sdc`, each counted from the clock that launches or captures
the data outside the block where that clock meets it, never from the logic's own clock arrival: d8/e8 from
CLK250 at the clk250 port, 0.10 to 0.20 ns (the AFE's clock-to-Q at the logic's port, 100.5 to 113.7 ps at
fast and 168.0 to 199.3 ps at slow, rounded outwards: schematic of the AFE's last stage, bench/flow/afe_clk_q.sp,
runs build/h3/afe_fast and build/h3/afe_slow); the register bus and the rotator controls from the forwarded
clock at port clk125 (bus inputs within 2.0 ns of its rising edge, reg_rdata and irq 4.0 ns, the rotator
controls 4.0 ns after the edge, rising or falling, that moves them).

## 3. Supplies and currents

One supply, VDD = 1.8 V +-5 % (1.71 V at the slow corner, 1.89 V at the fast one), VSS = 0, for the analog
receiver and the logic. No trim, no second supply.

| what | tt (1.8 V, 25 C) | slow (ss, 1.71 V, 125 C) | fast (ff, 1.89 V, -40 C) | source |
|---|---|---|---|---|
| analog receiver, whole die supply, PRBS7 at 2 Gb/s | 7.22 pJ/bit, 14.4 mW, 8.0 mA | 6.74 pJ/bit, 13.5 mW, 7.9 mA | 7.95 pJ/bit, 15.9 mW, 8.4 mA | transistor lane, extracted rotators (row energy_per_bit at tt), bench sources excluded |
| front end: rx_inbuf, bias, eight samplers and their clock buffers | 3.59 mA | 3.58 mA | 3.62 mA | schematic (model bench, front-end deck, mean 20 to 64 ns: idd_frontend_ma 3.5871 / 3.5768 / 3.6173, the clean-clone CI run of 8d38598 (2026-12-20), build/signoff/giquart/spec/model/CORNER of that clone; 45ec432's the same) |
| each rotator, from VDD | 1.00 mA | 0.96 mA | 1.08 mA | extracted rotator (model bench, its supply gain slices: i_rotator_ua 996.5 / 956.9 / 1081.9, the same run) |
| each of the other clock buffers | 68 uA | 69 uA | 70 uA | schematic (the model bench's supply gain slices, as above: i_clkbuf_ua 68.0 / 68.8 / 70.3) |
| IBIAS, into the bias block | 50 uA | 50 uA | 50 uA | the bench's reference (200 kohm, 1 pF source) |
| logic, 125 MHz, tracking | 27.0 mW (an estimate) | | | routed layout, OpenSTA at tt_025C_1v80 with d8/e8 at 0.5 transitions a cycle and its own propagation (`docs/flow.md`; power_mw 26.98, the clean-clone CI run of 8d38598 (2026-12-20), build/signoff/giquart/spec/flow/tt of that clone; 45ec432's 26.84; the CI run of 5638a82 gave 18.3 mW, the flow's hand runs of 2026-12-20 26.97 mW on that run's RTL, build/h3/head/build/flow, cause not analysed) |

The bias block turns IBIAS into 50 uA for rx_inbuf and 200 uA for each rotator (four 50 uA tails). The
lane's figure is the die's supply through the package network over the compared window, with the
neighbouring lanes' 20 mA step on the package; the logic's power is not in it.

## 4. Register map

Byte addresses of 32-bit registers (`rtl/README.md` holds the full table with every bit; `rtl/reg_block.sv`
the same). R read, W write, W1C write 1 to clear, P write 1 for a one-word pulse.

| addr | name | access | what |
|---|---|---|---|
| 0x00 | ID | R | 0x47510100: "GQ", major 1, minor 0 |
| 0x04 | CTRL | R/W, P | 0 LOOP_EN (reset 1), 1 CNT_FREEZE; 8 SEQ_START (P), 9 CNT_CLEAR (P) |
| 0x08 | STATUS | R | 1:0 state (0 start, 1 acquire, 2 track, 3 error), 2 LOCKED, 3 STUCK_ERR, 4 LOCK_ERR, 5 CHK_SYNC, 6 LOCK_DET, 7 IRQ |
| 0x0C | IRQ_STATUS | W1C | lock reached, stuck lane, lock time-out, lock lost |
| 0x10 | IRQ_ENABLE | R/W | reset 0xF |
| 0x14 | CODE | R, W | the edge code now; a write forces it: the code ramps there one code a word, the shorter way (32 codes: up), the loop taking no step until it arrives |
| 0x18 | START_CODE | R/W | the code a (re)start loads (after reset and on SEQ_START), ramping there as a forced code |
| 0x1C | OFFSET | R/W | data offset in codes, clamped to -24..+13 and read back at once; the offset the controls apply ramps to it one code a word, through the range |
| 0x20 | ROT_CODES | R | the four rotators' codes that the controls apply now (c, c+8+offset, c+16, c+24+offset), with the offset as it ramps |
| 0x24 | STUCK_TIMEOUT | R/W | words without a transition before STUCK_ERR (reset 512, 4.1 us) |
| 0x28 | LOCK_TIMEOUT | R/W | words without lock before LOCK_ERR (reset 4096, 32.8 us) |
| 0x2C | LOCK_CFG | R/W | window 64 words, 4 near words a good window, 2 windows |
| 0x30 | LOCK_TIME | R | words from the last start to lock |
| 0x34 | CHK_STATUS | R | checker in sync, lost sync, sync losses |
| 0x38, 0x3C | ERR_COUNT, BIT_COUNT | R | checker errors and bits compared in sync |
| 0x40, 0x44, 0x48 | VOTES, STEPS, WORD_COUNT | R | loop statistics |
| 0x4C | LOOP_CFG | R/W, R | 0 HOLDOFF (R/W, reset 0): the loop's tracking mode, after a step no second step the same way for two words; 0 is the specification's loop. 8 ENGAGED (R): the mode acts now (HOLDOFF, state track, and the net steps of the last 256 words of tracking at most 72 in size, about 1,100 ppm). 31:16 NET (R): those net steps (up less down), two's complement, sign-extended |

Every rotator's code moves by at most one code a word (8 ns), loads included: ROT2 makes CLK250, and a jump
of its code would shorten or stretch a CLK250 cycle. A step inside an octant changes one W bit on clk125's
rising edge; at an octant boundary the selector and the cell change on the rising and the falling edge 4 ns
apart, in the order that leaves no cell on a selector while it changes (the logic's README, "Rotator
controls").

## 5. Bring-up

The firmware (`fw/`, one header `fw/include/giquart_fw.h`, a C++ library with C linkage) reaches the logic
only through register accessors that the caller supplies (read, write, wait a number of words, and
optionally pulse rst_n). `gq_bringup`:

1. reset (the caller's rst_n pulse), ID checked, the lane set up (OFFSET 0, START_CODE, time-outs,
   LOOP_EN), the sequencer restarted (the code ramps to START_CODE one code a word);
2. wait for LOCKED, polling STATUS every 8 words, up to the firmware's own limit of 8,192 words; a stuck
   lane, the sequencer's lock time-out, a status word the map can't give or no verdict each end it with
   their own code; after lock, LOCK_TIME read and LOOP_CFG.HOLDOFF set (the loop's tracking mode, which the
   logic engages only while it tracks below about 1,100 ppm of net slew, so that re-acquisition and larger
   offsets keep the specification's loop; a bring-up that never locks leaves it off, its reset value);
3. with the loop tracking, sweep OFFSET outwards from the tracked centre: 0, then +1, +2, ... to the first
   offset that is not clean (the high edge), back to 0 (40 words to settle, LOCKED regained), then -1,
   -2, ... to the low edge; at each offset 40 words to settle, then 64 words (1,024 bits) counted by the
   PRBS7 checker; an offset is clean with no error, no sync loss and the checker in sync. The loop's votes
   use the data samples too, so it can't track with the data samplers on a crossing: a lost lock at an
   unclean offset ends that side, at a clean one it is an error. If offset 0 is not clean, the whole range
   is swept and the longest clean run taken;
4. write OFFSET to the middle of the clean run, wait for LOCKED again and count it clean once more. An even
   run's middle (between two offsets) is rounded towards the edge that was less unclean (its errors plus 16
   for each sync loss; a point that compared no bit counts as the most unclean): up when the high edge was
   the cleaner, else down. Fewer errors at an edge means the eye closes further out on that side;
5. report the margin each side in codes and in UI (16 codes a UI), the sweep, and the status by name.

Error codes: GQ_OK 0, GQ_ERR_ARGUMENT 1, GQ_ERR_BAD_ID 2, GQ_ERR_BAD_STATUS 3, GQ_ERR_STUCK_LANE 4,
GQ_ERR_LOCK_TIMEOUT 5, GQ_ERR_NO_LOCK 6, GQ_ERR_LOCK_LOST 7, GQ_ERR_NEVER_CLEAN 8, GQ_ERR_EDGE_LOW 9,
GQ_ERR_EDGE_HIGH 10, GQ_ERR_CENTRE_NOT_CLEAN 11, GQ_ERR_OFFSET_RANGE 12.

Reset to centred tracking on the model (the firmware on the RTL in Icarus through cocotb, closed around the
time-domain lane model of the corner's parameters, seed 1, PRBS7, noise on):

| corner | +1000 ppm | -1000 ppm | firmware's margin (low / high, codes) | centre offset (+1000 / -1000) | run |
|---|---|---|---|---|---|
| tt | 18.82 us | 16.86 us | 6 / 6 (0.375 UI; +1000 ppm 7 / 7, -1000 ppm 6 / 6) | -1 / +1 | build/signoff/giquart/spec/model/tt |
| slow | 17.81 us | 18.75 us | 7 / 6 (0.375 UI; +1000 ppm 7 / 6, -1000 ppm 7 / 7) | -1 / +1 | build/signoff/giquart/spec/model/slow |
| fast | 15.92 us | 17.81 us | 5 / 6 (0.3125 UI; +1000 ppm 5 / 6, -1000 ppm 6 / 7) | -1 / +1 | build/signoff/giquart/spec/model/fast |

The runs named are the model benches of the clean-clone CI run of 8d38598 (2026-12-20; folders of that
clone; 45ec432's gave the same figures), with the tracking mode, the load ramps and the centring rule: GQ_OK at both ppm at every corner,
LOOP_CFG.HOLDOFF read 1 after the return. The firmware's margin is the smaller side at the worse ppm, each
ppm's in brackets. The clean-clone CI run of 5638a82, before those changes, gave 13.07 us and 0.25 UI at
each corner. The time is mostly the sweep: 14 to 17 offsets of about 104 words each (40 to settle, 64
counted; 12 to 15 of them clean) and one recovery of lock at offset 0 between the two sides; the lock
itself takes 120 words (0.96 us).

With the tree of 2026-12-20 (the tracking mode set after lock, the centring rule, the logic with the load
ramps and the order of change; the tail of the model bench, bring-up then estimate, run by hand on a loaded
machine, seed 1): at tt on tests/cases/model_params_tt.json (schematic blocks; build/h6/tail2_tt_case/bringup)
GQ_OK at both ppm, lock_time_us 17.81 at both, the clean runs -8..+5 (+1000 ppm) and -5..+8 (-1000 ppm),
centres -1 and +1, margins 7 / 6 and 6 / 7 codes (fw_margin_ui 0.375 UI), 16 offsets swept, 14 clean,
LOOP_CFG.HOLDOFF read 1 after the return; at slow (params from block runs of the committed benches,
build/h6/slowp/params.json; build/h6/tail_slow/bringup) the same centres and lock_time_us 17.81. The mode's
steadier sampling widens the clean run by about 4 codes, so more offsets are swept (13.07 us before). No
fast run. The firmware's margin means no error in 1,024 bits at each offset, a far weaker statement than the
model's margin at an estimated 1e-12 (margin_ui, below), which is printed beside it. The centre moves against
the ppm offset (-1 code at +1000 ppm, +1 at -1000 ppm): the loop lags the data's drift by about 20 ps.

A longer sweep (`make bringup-sweep`, bench/bringup/sweep.py; not in CI; run 2026-12-19, build/bringup/sweep,
model with the tt parameters of tests/cases/model_params_tt.json): noise seeds 1 to 6, start codes 0 and 40,
+-1000 and +-3500 ppm, 48 runs: all returned GQ_OK, reset to centred in 12.13 to 15.97 us (the longest at
+3500 ppm), the firmware's margin 0.1875 to 0.3125 UI (3 to 5 codes on the smaller side). That sweep was
made before the tracking mode, the load ramps and the centring rule, and has not been run again.

## 6. The specification, row by row

Limits are the specification's; every row holds at every corner unless it names fewer. Sources: lane = the
transistor lane (every block of the data path as its schematic, the rotators as their extraction), model =
the statistical model (estimates), RTL = the logic in Icarus, routed = the flow's layout and extraction.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| prbs_errors_tt, prbs_errors | 0 errors | 0 errors in 264 bits | 0 errors in 264 bits | 0 errors in 264 bits | lane, extracted rotators, the logic's codes 2 / 59 / 6 |
| prbs_bits | at least 254 bits | 264 | 264 | 264 | lane |
| eye_width | at least 0.5 UI | 0.953 UI | 0.956 UI | 0.951 UI | lane, at the sampler inputs (at +-20 mV: 0.942 / 0.945 / 0.939) |
| energy_per_bit | at most 50 pJ/bit at tt | 7.22 | (6.74) | (7.95) | lane, bench sources excluded |
| model_agreement | at most 20 % | 0.17 % | 3.62 % | 2.20 % | model against lane, same codes (margins, model / transistors: 0.4195 / 0.4188, 0.3938 / 0.4086, 0.4289 / 0.4385 UI) |
| rotator_inl | at most 15 degrees at slow | | 1.834 degrees, the worse of CK's 1.614 and CKB's 1.834 (DNL 1.473), in both configurations; boundary_excursion_ps 47.18; eight mismatch samples 2.12 to 3.24 (below the table; not in CI) | | extracted rotator (3.60 on the schematic, CK's, before) |
| supply_sensitivity | at most 0.8 ps/mV at slow | | 0.528 ps/mV | | extracted rotator and schematic clock buffer (0.348 on the schematic, before) |
| sampler_resolve | at most 400 ps at slow, each of 16 mismatch samples | | 268.5 ps, the worst of 16 | | schematic |
| tracking_ber | log10 at most -12 | -30 | -30 | -30 | model, estimates, the specification's loop (HOLDOFF = 0), the worse of +-1000 ppm; printed floored at -30: below 1e-30 at both ppm (noise 0.838 / 0.9755 / 0.750 mV rms, 2 ps rms jitter assumed) |
| reset_to_centred | at most 100 us | 18.82 us | 18.75 us | 17.81 us | model: firmware on the RTL and the time-domain model, the worse of +-1000 ppm (section 5) |
| margin_1e12 (stretch) | at least 0.3 UI at slow | (0.2989) | **0.2985 UI: missed** | (0.3011) | model, estimate; the tracking mode's (HOLDOFF = 1) at the firmware's centred offsets (the specification's loop: 0.1765 / 0.1752 / 0.1682) |
| logic_bench | 0 failed checks | 0 of 156 (5 listed misses) | | | RTL on the model (tt parameters) |
| stuck_lane_flag | flag set | set, 513 words after the start | | | RTL |
| reset_unknowns | 0 unknown outputs | 0 of 98 bits | | | RTL (Icarus) |
| flow_route_violations | 0 | 0 | | | routed |
| flow_setup_slack | at least 0 ns | | +0.1688 ns | +2.7807 ns | routed, the kit's maximum RC extraction at slow, its minimum at fast, one corner a session, 5 % derate |
| flow_hold_slack | at least 0 ns | | +0.0634 ns | +0.0456 ns | routed, as above |

The figures of the table are the clean-clone CI run's of cb39f95 (2026-12-20; build/signoff/giquart/spec/
BENCH/CORNER of that clone, and for the rotator configuration build/signoff/rotator/spec/rotator/slow). The
lane there also printed the spacing of the eight sampling instants at the sampler CLK pins
(instant_skew_ps, the worst deviation from 250 ps; no row): 28.2 / 32.0 / 21.6 ps at tt / slow / fast,
spacings 221.8 to 276.6 ps at tt: ROT2's CK drives three clk_buf and its CKB two, every other rotator output
one (giquart_afe), which the model does not take (one rotator's phases stand for all four). The rotator row
at slow on eight mismatch samples (`make rotator-mismatch`, docs/rotator-layout.md): INL 2.12 to 3.24
degrees, DNL 1.81 to 2.56, boundary excursion 44.1 to 49.9 ps, no glitch. Hand
runs of the benches on a loaded machine (2026-12-20), made before the CI runs of that day and not a whole
configuration's:
- rotator_inl: 1.614 degrees at slow (DNL 1.387, no code-step or ramp glitch; tt 2.056, fast 2.709),
  extracted rotator, the row deck with its sequenced boundaries and restart ramp (`signoff sim ... rotator`,
  build/h1/row_slow, row_tt, row_fast). The deck before gave 1.854 at slow: its code 63 going down was
  reached across the wrap in one word, an 18 ps excursion not settled 4 ns later.
- supply_sensitivity: 0.528 ps/mV at slow (extracted rotator, schematic clock buffer; the row deck on KLU
  at 10 ps, build/h2/supply_slow); the deck before, 0.5286.
- sampler_resolve: 268.50 ps on samples 1 to 4 of 16 at slow (schematic, build/h2/samp_slow); the same
  samples gave 262.36 to 268.49 ps on the deck before.
- tracking_ber: -30 printed ("below 1e-30"; uncut -432.5 at slow, -327.2 at tt) and margin_1e12: 0.302 UI
  at slow (tt 0.2922), the specification's loop 0.1689 (tt 0.1464): model, the tail of the model bench run by
  hand (build/h6/tail_slow, build/h6/tail2_tt_case); the slow parameters rest on block runs of the committed
  benches (the rotator's row deck as it was), the tt ones on tests/cases/model_params_tt.json.
- reset_to_centred: 17.81 us at tt and slow (same runs; section 5).
- logic_bench: 0 failed checks of 156 (and the 5 listed misses), RTL on the model, tt parameters
  (`signoff sim ... logic`, build/h6/logic_run1); reset_unknowns 0 of 98 bits (build/h4/logic3). Both on the
  RTL before rot_ctrl's last change (the falling-edge values registered on the A edge), which the CI run's
  logic and logic_reset benches then ran (the table).
- flow: on the RTL of the CI run with the present SDC (the ports from their real clocks, slow on the kit's
  maximum RC, fast on its minimum): 0 route violations, setup +0.1530 / +2.8629 ns, hold +0.0806 / +0.0549 ns
  (slow / fast; build/h3/head/build/flow). On an earlier state of the present RTL (build/h3/live/build/flow):
  setup -2.2238 ns at slow, **missed**, on rot_ctrl's falling-edge flops; the clean-clone CI run of 45ec432
  missed setup at slow by 0.9079 ns on its RTL, the landing CI run after it by 0.3596 ns; 8d38598 routes the
  RTL of the table (docs/failures/flow-rot-ctrl-half-period.md).

Figures in brackets are printed but not judged at that corner. The model's figures at tt, slow and fast
come from its parameters at the same corner (block simulations of the extracted rotator and the schematic
front end and samplers). 264 bits prove no low error rate: the lane's rows say that none of the simulated
bits was wrong; the error rates are the model's estimates under the assumptions of section 8.

### Input common mode (make lane-cm)

rx_term's centre tap VTT is decoupled only, so the pads sit at the far-end transmitter's common mode. The
lane's deck alone (`make -j 4 lane-cm`: bench lane with GIQUART_TX_CM and GIQUART_CODES on the codes that the
logic locked to, tests/cases/lane_codes_cm.txt; schematic blocks and extracted rotators; run folders
build/lane/cm_CORNER_CM, 2026-12-20, four runs side by side with the rotator's mismatch runs; hand runs, not
sign-off figures) at the two ends of the range stated here, 1.0 and 1.4 V (the bench's own 1.2 V):

| corner | common mode | bit errors | eye_width_ui | at +-20 mV | energy_pj_per_bit |
|---|---|---|---|---|---|
| tt | 1.0 V | 0 in 264 | 0.9530 | 0.9416 | 7.19 |
| tt | 1.2 V (the CI run of 8d38598) | 0 in 264 | 0.9530 | 0.9421 | 7.22 |
| tt | 1.4 V | 0 in 264 | 0.9530 | 0.9415 | 7.25 |
| slow | 1.0 V | 0 in 264 | 0.9559 | 0.9442 | 6.69 |
| slow | 1.2 V (the CI run of 8d38598) | 0 in 264 | 0.9560 | 0.9450 | 6.74 |
| slow | 1.4 V | 0 in 264 | 0.9559 | 0.9451 | 6.75 |

Over that range the eye at the sampler inputs moves by under 0.001 UI (rx_inbuf's differential pair rejects
the common mode; its tail's headroom at 1.0 V was not read out). The fast corner and common modes beyond 1.0
to 1.4 V were not run.

## 7. Area

| block | size | area | source |
|---|---|---|---|
| rotator (drawn, `layout/rotator.tcl`) | 81.08 x 100.00 um | 8,108 um2 each; four in a row at 83.08 um pitch, 332 x 100 um | layout (DRC and LVS clean, `signoff run signoff/rotator.toml`) |
| logic (routed, `flow/`) | core 332.6 x 329.1 um, die 335.4 x 335.4 um | core 109,459 um2, die 112,480 um2; 5,387 cells, 48.1 % of the core | routed layout (ORFS sky130hd), the clean-clone CI run of 8d38598 (2026-12-20), build/signoff/giquart/spec/flow/tt of that clone; the CI run of 5638a82, on its RTL, gave 4,513 cells, core 88,238 um2 |
| the rest of the analog receiver | not drawn | | schematic only |

## 8. The model's assumptions

Error rates and margins from the model are estimates. They assume random data (PRBS7), Gaussian noise at
the sampler inputs (the termination's, channel's, transmitter resistors' and rx_inbuf's noise by `.noise`
at the balanced point, with the sampler's own input-referred noise from its noise deck: 0.75 to 0.98 mV rms
in all, by corner), an assumed Gaussian random jitter of 2 ps rms on each sampling instant, each sampler's
own untrimmed trip point and its own aperture (one mismatch sample each, seeds 1 to 8), the rotator's
per-code phase (quantised code and INL, from the extracted rotator's table at the corner), the loop's
dither (the logic's loop, latency one word, tracking +-1000 ppm at the firmware's centred data offsets), and
the supply-to-phase gain times the die supply's droop under the neighbouring lanes' step.

- Both of the logic's loops are estimated. The binding row tracking_ber takes the specification's loop
  (LOOP_CFG.HOLDOFF = 0); the stretch row margin_1e12 takes the tracking mode (HOLDOFF = 1, which the
  firmware sets after lock) at the firmware's centred offsets; the bench prints the specification's loop's
  margin beside it (margin_ui_spec).
- The random jitter's Gaussian is convolved uncut over the eye's grid. (Cut at +-8 sigma, as before, it left
  the rate at the eye's centre to the voltage noise alone, log10 -12,770 to -13,840 in the CI run; uncut, the
  jitter's tail gives a few hundred: -327 at tt and -432 at slow in the hand runs named in section 6.) Neither number means anything that far out, so the bench prints
  log10_ber floored at -30: -30 means "below 1e-30".
- The margin is the eye's opening at an estimated 1e-12 each side of the tracked sampling positions, the worst
  data sampler and ppm; eye_centre_ps is the centre of the 1e-12 opening at one sampling position (about
  22 ps before the step response's crossing plus half a UI).

ngspice's devices are silent in transient, so no transistor run gives an error rate: the transistor lane's
"0 errors" are in the bits it simulated.

## 9. Plots

| plot | what | source |
|---|---|---|
| `docs/plots/channel_loss.png` | the channel's differential loss | the project's channel model |
| `docs/plots/eye_tt.png`, `eye_slow.png`, `eye_fast.png` | the eye at the sampler inputs | transistor lane, extracted rotators |
| `docs/plots/model_bathtub_tt.png`, `model_bathtub_slow.png` | bathtub of each data sampler | model |
| `docs/plots/model_stateye_slow.png` | the statistical eye | model |
| `docs/plots/training_trace.png` | the code from reset to tracking at +1000 ppm | RTL on the model |
| `docs/plots/bringup_trace.png` | the firmware's bring-up: code, offset and the sweep's error counts against time | firmware on the RTL and the model |
| `docs/plots/rotator_layout.png` | the drawn rotator | layout |
| `docs/plots/logic_layout.png` | the routed logic | routed layout |

The plots are of the runs of 2026-12-19, before the changes of 2026-12-20 (the short model decks, the load
ramps and the order of change, the tracking mode); none has been redrawn since.

## 10. Not met

- **Stretch row margin_1e12**: 0.2985 UI at slow in the clean-clone CI run of 8d38598 (2026-12-20; model,
  estimate, build/signoff/giquart/spec/model/slow of that clone; 45ec432's the same), against at least 0.3
  UI: missed by 0.0015 UI (tt 0.2989, fast 0.3011, not judged). The row takes the logic's tracking mode
  (LOOP_CFG.HOLDOFF, set by the firmware after lock), whose dither was 3.07 codes peak to peak at +-1000 ppm.
  The specification's loop steps a whole code (31.25 ps) in any word whose votes lead by more than three,
  with a delay of about three words from the samples to the rotators, so that it dithers about 7 codes peak
  to peak (6.7 to 6.9 at slow), while the eye is about 440 ps wide at 1e-12 at one position (0.44 UI each
  side of its centre; docs/failures/model-margin-1e12.md); its margin is 0.1752 UI at slow (margin_ui_spec),
  and was 0.133 UI in the clean-clone CI run of 5638a82. A hand run of 2026-12-20 gave 0.302 UI for the
  tracking mode at slow (model, build/h6/tail_slow) on block runs of the benches before that day's short
  decks. It gates nothing.
- The flow's own two-corner final session reads setup -1.3062 ns at slow (its corners' clock latencies mixed
  through the divider: docs/flow.md); the row is judged one corner a session, where it is met (+0.1688 ns).
  The slow corner's margin is small: +0.17 ns on the OFFSET register into the offset's ramp.
- At the octant boundary 39 | 40 the even selector's own change still moves one CKB edge beyond the step's
  range (47 ps going down, about 20 ps going up, extracted rotator, the row bench's sequenced boundaries, runs
  build/h1/row_*; 47.18 and 20.42 ps in the rotator configuration's run of the clean-clone CI run of
  8d38598, as of 45ec432), in either order of change, with no glitch (docs/failures/rot-idle-selector.md).
- The sampling instants are not evenly spaced: instant_skew_ps 28.2 / 32.0 / 21.6 at tt / slow / fast (the
  clean-clone CI run of cb39f95), from ROT2's CK and CKB driving the retiming clocks' clk_buf besides their
  samplers'; the model takes one rotator's phases for all four and so does not see it (model_agreement still
  holds: 0.17 / 3.62 / 2.20 %).
- Only the rotator is drawn. The front end, samplers, clock buffers, retiming and the hierarchy are
  hand-written schematics with estimated wire loads; their rows are met on the schematic.
- The lane's error-free figures are of 264 simulated bits a corner; error rates are the model's estimates.
- The logic's power is OpenSTA's estimate with an assumed activity; no gate-level simulation gave it.
- The register bus master must present its inputs within 2.0 ns of clk125's rising edge at the port clk125
  (the forwarded clock; the SDC's budget): the read's decode and select need the rest of the period at the
  slow corner.
- Sampler offset is untrimmed throughout, as the specification states; the model takes each sampler's own
  trip point from one mismatch sample.
- CI took 1,619 s (27.0 minutes) and 170 CPU minutes in the clean-clone CI run of cb39f95, and 1,746 s and
  192 CPU minutes in that of 8d38598, on this machine's 8 cores with nothing else running: within the 30
  minutes and 200 CPU minutes it aims at, with little to spare; 2,949 s (green) for 8d38598 with eight
  CPU-bound processes beside it (docs/lane-cost.md, "CI, bench by bench";
  docs/failures/ci-wall-time.md).
