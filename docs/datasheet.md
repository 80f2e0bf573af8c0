# giquart datasheet

A 2 Gb/s quarter-rate receiver IP on SKY130 for a plesiochronous chip-to-chip link across one package
substrate: a 2x-oversampled phase-tracking CDR (eight StrongARM samplers, four CML phase rotators, TSPC
retiming and demultiplexing), its SystemVerilog loop and checker, and C++ bring-up firmware. 1.8 V +-5 %,
-40 to 125 C.

Every figure below names its source: **model** (the statistical model, `model/`, with its parameters from
that corner's block simulations; its error rates and margins are estimates), **schematic** (hand-written
SPICE subcircuits of kit devices with junction areas and estimated wire loads), **extracted** (the drawn
rotator's and sampler's layouts, capacitance extracted, the rotator in all four positions and the sampler in
all eight), **RTL** (the logic in Icarus), **routed**
(the logic through the kit's stock OpenROAD flow), and the run that made it. Nothing here is measured on
silicon. The channel, package and transmitter are the project's own bench models; no compliance with any
standard is claimed.

Figures from: the clean-clone CI run of commit e241179 (2026-12-22, `bash .ci/run`, 8 cores,
nothing else running; run folders build/signoff/CONFIG/spec/BENCH/CORNER of that clone) for the transistor
lane, the row benches, the model, the firmware's bring-up, the routed logic and the RTL rows: green in 2,521 s
(42.0 minutes; 17,322 CPU s busy by /proc/stat from its start to some 5 minutes after its end, the machine
otherwise idle): SIGNOFF PASS on signoff/giquart.toml (spec 26 of 26 items, the project's rows boundary_excursion, ck_ckb_skew, data_port_errors, data_port_mismatches and data_port_bits among them; faults 3 of 3: the converter fault caught by ck_ckb_skew at slow, 149.556 ps; the loop's fault by 9 failed checks of logic_bench; the clock buffer's by 1.591 ps/mV), on signoff/rotator.toml (its DRC, LVS, extraction, row and layout fault) and on signoff/sampler.toml (the same for the drawn sampler). Against the run of d3cb5f4 the figures moved where the design did (the front end's model deck at a 5 ps step, the firmware's exit state, the logic's data output, the regenerated test case); the lanes' transistor figures are the same. The clean-clone CI runs of 3cb710b (documents changed alone) gave
every row's figure equal to these, on a host about twice as fast: green in 1,107 s on 8 cores and in 3,886 s
(64.8 minutes) on 2 cores under `taskset -c 0,1` (docs/lane-cost.md, "CI on a faster host").
"Extracted" now covers both drawn blocks, the rotator (four positions) and the sampler (eight). Figures of
hand runs name their run folders. The README's results table names the same run; earlier runs are in
docs/ci-history.md.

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
  mode (LOOP_CFG.HOLDOFF, off at reset; the firmware sets it after lock and leaves it on: the loop that
  ships) is a second-order loop while the sequencer tracks: a frequency path F that takes a steady offset
  (within +-1,144 ppm), a phase path that steps on two accumulated decisions with a two-word hold-off, and a
  release to the specification's stepping for 120 words after twelve decisions the same way in a row
  (docs/loop.md); out of tracking the loop is the specification's. In HR and FR a word's decision is its
  majority (any lead).
- Every rotator's code moves by at most one code a word: loads (a start, a forced code, a data offset) ramp.
- The data offset (register OFFSET) moves the two data rotators against the edge rotators; the firmware
  sweeps it with the PRBS7 checker to find the eye's edges and centres it.

### Data-rate modes (register MODE)

The same eight samplers and four rotators serve three data rates by the roles that the logic gives their
samples (von Bueren et al., section III.B and Fig. 3); the analog receiver does not change, and its clocks
run at the same rate in every mode. A 125 MHz word holds d[0..15] (D0 D1 D2 D3 of four 500 MHz cycles) and
e[0..15] (E0..E3 likewise), bit 0 the oldest; a pair is a data sample and the edge sample just before it.

| mode (MODE) | rate | UI | pairs a word | data samples | edge role | codes (edge code c, OFFSET o) | OFFSET | the loop's count |
|---|---|---|---|---|---|---|---|---|
| QR (0, reset) | 2 Gb/s | 500 ps, 16 codes | 16 | d[i]: D0..D3 | e[i]: E0..E3 | c, c+8+o, c+16, c+24+o | moves ROT1 and ROT3 | each word's own |
| HR (1) | 1 Gb/s | 1 ns, 32 codes | 8 | d[2j+1]: D1, D3 (ROT3) | d[2j]: D0, D2 (ROT1) | c, c+8, c+16, c+24+o | moves ROT3 against ROT1 | each word's own |
| FR (2) | 500 Mb/s | 2 ns, 64 codes | 4 | d[4j+3]: D3 (ROT3's CKB) | d[4j+1]: D1 (ROT3's CK) | c, c+8, c+16, c+24 | held, no effect (both roles on ROT3, half a UI apart) | carried over words |

- The votes (the Alexander rule a pair) and the step rule (one code when early leads late, or late early, by
  more than three) are the same in every mode; the bit before a word's first pair is the previous word's
  d[15] in all three. In FR a word has four pairs, and a word's own count leads by more than three only when
  all four bits change and vote alike (about one PRBS7 word in sixteen): a slew of about 244 ppm, short of
  +-1000 ppm. So FR carries the lead over words until a decision (a lead beyond three, taken or blocked)
  clears it, as the paper's loop filter accumulates its early and late bits (docs/failures/fr-per-word-count.md:
  on the model at +1000 ppm the per-word count drifted -0.019 codes a word against the -0.256 needed).
- The data word that the PRBS7 checker reads holds 16, 8 or 4 valid bits (the mode's data samples, oldest
  first) with a valid count; BIT_COUNT counts them. The stuck-lane time-out and the lock detector use the
  mode's pairs.
- A MODE write changes the mode in effect (MODE bits 9:8) once the applied data offset has ramped to 0 (one
  code a word), so that no rotator moves by more than one code a word; the offset then ramps to OFFSET's
  value as the new mode applies it. The firmware restarts the sequencer after a mode change (the edge role
  moves to another rotator).
- ROT0's and ROT2's samples (E0..E3) are read in QR alone. No rotator is powered down in HR or FR: the bias
  block has no switch a rotator, so all four run (ROT2 makes CLK250 in every mode), and the analog power is
  the same in the three modes: its energy a bit doubles with each halving of the rate (section 3).

## 2. Pins and levels

Analog receiver (`rx/giquart_afe.sp`):

| pin | direction | level |
|---|---|---|
| RXP, RXN | in | differential NRZ at 2 Gb/s (1 Gb/s and 500 Mb/s in the HR and FR modes); terminated 50 ohm a side (res_generic_po, untrimmed) to a decoupled centre tap, which three equal 60.6 kohm res_xhigh_po hold at 2/3 VDD (about 40 kohm of common-mode termination at DC, 9.9 uA at tt); common mode set by the far end (1.2 V in the benches), and 1.20 / 1.14 / 1.26 V at tt / slow / fast with the transmitter off (bench tb_rx_vtt, schematic, build/co/vtt_CORNER, 2026-12-21; docs/interfaces.md); up to +-0.36 V a pad, less the channel's loss |
| PH0..PH7 | in | eight 500 MHz CML phases, 45 degrees apart, PHk and PH(k+4) complementary: VDD to VDD - 0.4 V (0.6 to 1.0 Vppd, common mode VDD - 0.3 to VDD - 0.1 V), each net to four rotators |
| IBIAS | in | 50 uA reference current into the bias block (compliance about VSS + 0.5 to 1.2 V at its outputs) |
| SErk, SOrk, Wrk (r = 0..3) | in | the rotators' controls, CMOS 0 / VDD, from giquart_logic |
| D0..D7, E0..E7 | out | data and edge bits in time order (bit 0 the oldest), CMOS, change after CLK250 rises |
| CLK250 | out | 250 MHz, CMOS, to the logic's clk250 |
| VDD, VSS | supply | 1.8 V +-5 % |

Logic (`rtl/giquart_logic.sv`): clk250, rst_n (active low, asynchronous assertion), d8[7:0], e8[7:0] in;
clk125 out (the register bus is synchronous to it); reg_addr[7:0], reg_wdata[31:0], reg_we, reg_re in,
reg_rdata[31:0] out; the data output on clk125 (rtl/data_gather.sv, flops on its rising edge): data_word[15:0] (the recovered bits, bit 0 the oldest), data_valid (every word in QR, every second in HR, every fourth in FR), data_flag (with data_valid: the word may not follow the last valid one bit for bit, after reset, a mode change or an offset ramp; docs/interfaces.md, "Logic data output"), data_locked (the sequencer tracking, one word late), which CTRL.CHK_OFF never stops; rot_se[15:0], rot_so[15:0], rot_w[31:0] out (from flops: on clk125's rising edge, and
at an octant boundary the second half of a step on its falling edge 4 ns later); irq out. The timing budgets
at these ports are those of `flow/giquart_logic.sdc`, each counted from the clock that launches or captures
the data outside the block where that clock meets it, never from the logic's own clock arrival: d8/e8 from
CLK250 at the clk250 port, 0.10 to 0.20 ns (the AFE's clock-to-Q at the logic's port, 100.5 to 113.7 ps at
fast and 168.0 to 199.3 ps at slow, rounded outwards: schematic of the AFE's last stage, bench/flow/afe_clk_q.sp,
runs build/h3/afe_fast and build/h3/afe_slow); the register bus and the rotator controls from the forwarded
clock at port clk125 (bus inputs within 2.0 ns of its rising edge, reg_rdata and irq 4.0 ns, the rotator
controls 4.0 ns after the edge, rising or falling, that moves them; the data output within 4.0 ns of the rising edge). The bus's read latency, clk125's origin, the
clock-domain crossing an SoC needs, the power-up and reset order and IBIAS's range: section 11.

## 3. Supplies and currents

One supply, VDD = 1.8 V +-5 % (1.71 V at the slow corner, 1.89 V at the fast one), VSS = 0, for the analog
receiver and the logic. No trim, no second supply.

| what | tt (1.8 V, 25 C) | slow (ss, 1.71 V, 125 C) | fast (ff, 1.89 V, -40 C) | source |
|---|---|---|---|---|
| analog receiver, whole die supply, PRBS7 at 2 Gb/s | 7.61 pJ/bit, 15.2 mW, 8.46 mA | 7.07 pJ/bit, 14.1 mW, 8.27 mA | 8.39 pJ/bit, 16.8 mW, 8.87 mA | transistor lane, extracted rotators and samplers, the clean-clone CI run of e241179 (row energy_per_bit at tt: energy_pj_per_bit 7.61019 / 7.0678 / 8.38586; power and current from it at 2 Gb/s and the corner's VDD), bench sources excluded |
| front end: rx_inbuf, bias, eight samplers and their clock buffers | 4.54 mA | 4.50 mA | 4.62 mA | model bench's front-end deck, the same run (idd_frontend_ma 4.54233 / 4.50024 / 4.61691; 2.20 / 2.19 / 2.24 with the former sampler and rx_inbuf) |
| each rotator, from VDD | 0.80 mA | 0.76 mA | 0.89 mA | extracted rotator (model bench, its supply gain slices, the same run: i_rotator_ua 802.8 / 764.2 / 886.4) |
| each sampler clock buffer with its sampler's clock and seven balancing gates | 110 uA | 107 uA | 115 uA | the model bench's supply gain slices, the same run (i_clkbuf_ua 110.5 / 106.9 / 115.0; the matched sampler's larger tail and precharge gates; 80 to 83 before) |
| IBIAS, into the bias block | 50 uA | 50 uA | 50 uA | the bench's reference (200 kohm, 1 pF source) |
| logic, 125 MHz, locked and tracking (QR), mission mode, the data flowing out | 7.83 mW, 3.91 pJ/bit (an estimate; 7.22 mW before the data output, when CHK_OFF held the word still) | | | routed layout, OpenSTA at tt_025C_1v80 on the activity of a locked, tracking lane with CTRL.STATS_OFF and CHK_OFF set (the loop counts and the checker stopped, the data output running: the firmware's exit state, section 4's CTRL; the clean-clone CI run of e241179, build/signoff/giquart/spec/flow/tt of that clone, docs/flow.md "The data output"; power_mw 7.8286: clock 1.99, sequential 3.05, combinational 2.79 mW; 7.2222 in that of d3cb5f4 before the data output: clock 1.89, sequential 2.86, combinational 2.46; 6.2337 with the earlier tracking mode, build/co/pw7 of 2026-12-21: clock 1.85, sequential 2.69, combinational 1.69); 8.92 mW (clock 3.11, sequential 3.50, combinational 2.31) in the clean-clone CI run of e1d6441, before the mission mode's gates and the tree without insertion delay; with OpenSTA's own activity (d8/e8 at 0.5 transitions a cycle, propagated) 54.99 mW (power_vectorless_mw, the same CI run; 54.20 in that of d3cb5f4) |
| **whole receiver at tt** | **11.52 pJ/bit, 23.0 mW** | | | the analog lane's 7.61 and the logic's 3.91 pJ/bit, each as above |
| analog receiver in HR, PRBS7 at 1 Gb/s | 10.86 pJ/bit, 10.86 mW | | | transistor lane at tt, `make lane-hr` (build/co/lane_hr_logic, a hand run, 2026-12-20, on the former design: before the matched, drawn sampler, rx_inbuf at three times its current and the rotator's make-before-break selectors; docs/lane-modes.md) |
| analog receiver in FR, PRBS7 at 500 Mb/s | 21.71 pJ/bit, 10.85 mW | | | transistor lane at tt, `make lane-fr` (build/co/lane_fr_logic2, a hand run, 2026-12-20, on the former design, as HR) |

Figures from the clean-clone CI run of e241179 (2026-12-22; build/signoff/giquart/spec/lane/CORNER,
model/CORNER and flow/tt of that clone) unless a row names another run. The logic's activity: the flow bench replays a locked, tracking lane
from the RTL (bench/logic/test_activity.py: the lane model on the typical corner's parameters, +1000 ppm,
seed 41, the tracking mode set after reset, locked at 128 words, then 512 words, then a 1,024-word window of
8.192 us with the register bus idle and the checker clean) into the routed netlist in Icarus with the kit's
cell models (3,367 samples, 0 mismatches against the RTL's outputs); OpenSTA reads that VCD (read_vcd) on
the final layout with its parasitics: 23,931 of 23,932 pins take their activity from it (the one left, the
antenna diode, OpenSTA's default). docs/flow.md gives the method and where the power goes. The logic's
power is not in the lane's figure; the aim of 3 pJ/bit (6 mW) for the logic is not reached.

The bias block turns IBIAS into 50 uA for rx_inbuf and 69.4 uA for each rotator (three 23 uA shares: the
two selectors' and the interpolator's w=2 unit diodes; the converter takes no bias current). The
lane's figure is the die's supply through the package network over the compared window, with the
neighbouring lanes' 20 mA step on the package.

What took the analog lane from 5.44 to 7.61 pJ/bit at tt in this revision: rx_inbuf at three times its
current for the matched samplers' load (about 1.2 pJ/bit) and the samplers themselves (about 0.7; section 6).
What took it from 7.22 to 5.44 pJ/bit before (each on its own block bench and its own lane run
first, hand runs of 2026-12-20 on fixed codes; the CI run above has them all): the selectors at 100 uA with
4 kohm loads, smaller unit diodes, none in the converter, the bias block's rotator outputs at 69.4 uA
(lane 6.09 pJ/bit alone; rx/cml_sel4.sp, rx/bias.sp); rx_inbuf at half its current with twice its load
resistance (6.65 alone; rx/rx_inbuf.sp); the sampler's 3/0.15 input pair and NAND latch (240.5 against 320.5
fJ a cycle, tb_sa_sampler at tt; 7.05 alone; rx/sa_sampler.sp); and the balanced clock loads cost 0.11
pJ/bit (rx/giquart_afe.sp). The decap's damping resistor costs no energy (rx/decap.sp).

## 4. Register map

Byte addresses of 32-bit registers (`rtl/README.md` holds the full table with every bit; `rtl/reg_block.sv`
the same). R read, W write, W1C write 1 to clear, P write 1 for a one-word pulse.

| addr | name | access | what |
|---|---|---|---|
| 0x00 | ID | R | 0x47510100: "GQ", major 1, minor 0 |
| 0x04 | CTRL | R/W, P | 0 LOOP_EN (reset 1), 1 CNT_FREEZE, 2 STATS_OFF (the loop counts stopped), 3 CHK_OFF (the checker stopped, out of sync; both reset 0: the mission mode sets them); 8 SEQ_START (P), 9 CNT_CLEAR (P) |
| 0x08 | STATUS | R | 1:0 state (0 start, 1 acquire, 2 track, 3 error), 2 LOCKED, 3 STUCK_ERR, 4 LOCK_ERR, 5 CHK_SYNC, 6 LOCK_DET, 7 IRQ |
| 0x0C | IRQ_STATUS | W1C | lock reached, stuck lane, lock time-out, lock lost |
| 0x10 | IRQ_ENABLE | R/W | reset 0xF |
| 0x14 | CODE | R, W | the edge code now; a write forces it: the code ramps there one code a word, the shorter way (32 codes: up), the loop taking no step until it arrives |
| 0x18 | START_CODE | R/W | the code a (re)start loads (after reset and on SEQ_START), ramping there as a forced code |
| 0x1C | OFFSET | R/W | data offset in codes, clamped to -24..+13 and read back at once; the offset the controls apply ramps to it one code a word, through the range |
| 0x20 | ROT_CODES | R | the four rotators' codes that the controls apply now (c, c+8+offset, c+16, c+24+offset in QR; the offset on ROT3 alone in HR, on none in FR), with the offset as it ramps |
| 0x24 | STUCK_TIMEOUT | R/W | words without a transition before STUCK_ERR (reset 512, 4.1 us) |
| 0x28 | LOCK_TIMEOUT | R/W | words without lock before LOCK_ERR (reset 4096, 32.8 us) |
| 0x2C | LOCK_CFG | R/W | window 64 words, 4 near words a good window, 2 windows |
| 0x30 | LOCK_TIME | R | words from the last start to lock |
| 0x34 | CHK_STATUS | R | checker in sync, lost sync, sync losses |
| 0x38, 0x3C | ERR_COUNT, BIT_COUNT | R | checker errors and bits compared in sync (16, 8 or 4 bits a word by mode) |
| 0x40, 0x44, 0x48 | VOTES, STEPS, WORD_COUNT | R | loop statistics |
| 0x4C | LOOP_CFG | R/W, R | 0 HOLDOFF (R/W, reset 0): the loop's tracking mode, the second-order loop; 0 is the specification's loop. 8 ENGAGED (R): the mode acts now and is not released (HOLDOFF, state track). 9 RELEASED (R): the mode acts now and is released. 31:16 FREQ (R): the frequency path's rate F, 1/1024 code a word, two's complement, sign-extended (-300..300; 0 where the mode does not act) |
| 0x50 | MODE | R/W, R | 1:0 the data-rate mode (R/W, reset 0): 0 QR 2 Gb/s, 1 HR 1 Gb/s, 2 FR 500 Mb/s; a write of 3 leaves it as it was. 9:8 (R) the mode in effect: it takes MODE's value once the applied data offset has ramped to 0 (section 1, Data-rate modes) |

Every rotator's code moves by at most one code a word (8 ns), loads included: ROT2 makes CLK250, and a jump
of its code would shorten or stretch a CLK250 cycle. A step inside an octant changes one W bit on clk125's
rising edge; at an octant boundary the selector and the cell change on the rising and the falling edge 4 ns
apart, in the order that leaves no cell on a selector while it changes (the logic's README, "Rotator
controls").

## 5. Bring-up

The firmware (`fw/`, one header `fw/include/giquart_fw.h`, a C++ library with C linkage) reaches the logic
only through register accessors that the caller supplies (read, write, wait a number of words, and
optionally reset: hold rst_n low for at least 8 CLK250 cycles with CLK250 running, release it, and return no
sooner than the 7th CLK250 rising edge after the release, when the bus can be used; section 11, "Power-up,
reset and the logic's levels"). `gq_bringup` reads ID as soon as the reset callback returns, so a callback
that returns at the release fails with GQ_ERR_BAD_ID. `gq_bringup`:

1. reset (the caller's rst_n pulse, returning once the bus can be used), ID checked, the lane set up
   (OFFSET 0, START_CODE, time-outs, LOOP_EN), the sequencer restarted (the code ramps to START_CODE one code a word);
2. wait for LOCKED, polling STATUS every 8 words (the first read 8 words after SEQ_START, past the word
   that still shows the old state and the START word that still shows the old STUCK_ERR or LOCK_ERR, so
   that a run without a reset after an error reads the new start), up to the firmware's own limit of 8,192 words; a stuck
   lane, the sequencer's lock time-out, a status word the map can't give or no verdict each end it with
   their own code; after lock, LOCK_TIME read and LOOP_CFG.HOLDOFF set (the loop's tracking mode, the
   second-order loop, which the logic runs only while the sequencer tracks, so that re-acquisition keeps the
   specification's loop; a bring-up that never locks leaves it off, its reset value);
3. with the loop tracking, sweep OFFSET outwards from the tracked centre: 0, then +1, +2, ... to the first
   offset that is not clean (the high edge), back to 0 (40 words to settle, LOCKED regained, and offset 0
   counted clean again, since LOCKED stays set while the loop slips), then -1,
   -2, ... to the low edge; at each offset 40 words to settle, then 64 words (1,024 bits) counted by the
   PRBS7 checker; an offset is clean with no error, no sync loss and the checker in sync. The loop's votes
   use the data samples too, so it can't track with the data samplers on a crossing: a lost lock at an
   unclean offset ends that side; at a clean one the offset is counted once more, and it is an error when
   that count is clean too (unclean, it ends the side). If offset 0 is not clean, the whole range
   is swept and the longest clean run taken;
4. write OFFSET to the middle of the clean run, wait for LOCKED again and count it clean once more. An even
   run's middle (between two offsets) is rounded towards 0, the loop's own centre (the tracking mode has no
   lag: OFFSET 0 puts the data samplers half a UI from the crossings it tracks, and 1,024 bits at each edge
   tell nothing of the eye at 1e-12; docs/failures/fw-centre-even-run.md); in HR a side clean to the end of
   the range rounds towards that side;
5. report the margin each side in codes and in UI (16 codes a UI), the sweep (each point with LOOP_CFG's
   ENGAGED, RELEASED and FREQ after its count: whether the loop's tracking mode acted there, released or not,
   and its frequency path's rate), the margin's basis
   (`margin_basis = 0 errors in 1024 bits a point`: an error rate below -ln(0.05)/1024 = 2.93e-3 at 95 %
   confidence, not 1e-12),
   and the status by name.

Error codes: GQ_OK 0, GQ_ERR_ARGUMENT 1, GQ_ERR_BAD_ID 2, GQ_ERR_BAD_STATUS 3, GQ_ERR_STUCK_LANE 4,
GQ_ERR_LOCK_TIMEOUT 5, GQ_ERR_NO_LOCK 6, GQ_ERR_LOCK_LOST 7, GQ_ERR_NEVER_CLEAN 8, GQ_ERR_EDGE_LOW 9,
GQ_ERR_EDGE_HIGH 10, GQ_ERR_CENTRE_NOT_CLEAN 11, GQ_ERR_OFFSET_RANGE 12, GQ_ERR_MODE_NOT_IN_EFFECT 13.

The mode (gq_config.mode: GQ_MODE_QR 0, the default, GQ_MODE_HR 1, GQ_MODE_FR 2): before the restart the
firmware writes MODE and polls its bits 9:8 until they read the mode (at most mode_polls reads, else
GQ_ERR_MODE_NOT_IN_EFFECT); a QR bring-up after a reset touches no MODE, access for access as before the
modes. HR sweeps and centres as QR, over 32 codes a UI; the offset range (-24..+13) is narrower than HR's eye
on the high side, so a side clean to the range's end is reported "at least" that far (a flag in the report,
never an edge found), and an even run's middle is rounded towards the open side. FR does not sweep (OFFSET
moves no sampling point in FR): after lock one count at offset 0 checks the centre, and the margin is flagged
not measured, not given as zero (fw/README.md, Data-rate modes).

In the lower modes at tt (the model bench's side run, bench/bringup/bringup.py --modes hr,fr; the clean-clone
CI run of e241179, build/signoff/giquart/spec/model/tt of that clone, seed 1): HR GQ_OK at both ppm, reset to
centred in 31.22 us at the worse ppm (row reset_to_centred_hr; 31.19 in that of d3cb5f4, before the firmware's
exit state), the firmware's margin 14 / 13 codes (+1000 ppm) and 13 / 13 (-1000 ppm) of 32 a UI (0.406 UI, the
smaller side), centres 0 / 0; FR GQ_OK at both ppm, 2.36 us (row reset_to_centred_fr), no error in 256 bits at offset 0 at
either ppm, the margin not measured. HR's time is mostly its sweep (29 offsets against QR's 14 to 17); FR has
none. (The hand run build/co/m_tt1 of 2026-12-20, on the former design and the earlier tracking mode, gave HR
31.05 / 29.17 us with centres -1 / 0 and FR 3.33 / 2.33 us.)

Reset to centred tracking on the model (the firmware on the RTL in Icarus through cocotb, closed around the
time-domain lane model of the corner's parameters, seed 1, PRBS7, noise on):

| corner | +1000 ppm | -1000 ppm | firmware's margin (low / high, codes) | centre offset (+1000 / -1000) | run |
|---|---|---|---|---|---|
| tt | 17.75 us (the worse ppm) | | 6 / 5 (0.3125 UI; +1000 ppm 6 / 6, -1000 ppm 6 / 5) | 0 / 0 | build/signoff/giquart/spec/model/tt |
| slow | 17.75 us (the worse ppm) | | 6 / 6 (0.375 UI; both ppm 6 / 6) | 0 / 0 | build/signoff/giquart/spec/model/slow |
| fast | 17.75 us (the worse ppm) | | 5 / 5 (0.3125 UI; +1000 ppm 5 / 5, -1000 ppm 6 / 6) | 1 / 0 | build/signoff/giquart/spec/model/fast |

The firmware's margin is 0 errors in 1,024 bits at each offset of its sweep: an error rate below about 2.93e-3
at 95 % confidence (-ln(0.05)/1024), not 1e-12 (fw/README.md). These rows are the model benches of the clean-clone CI run of e241179
(2026-12-22; folders of that clone; the lock time 0.032 us longer than in that of d3cb5f4, 17.718 us, for the
firmware's IRQ_STATUS clear and read; at tt and fast the front end's 5 ps deck moved the pulse's crossings by
tenths of a ps and the firmware's 1,024-bit sweep found one code less on one side), with the second-order tracking mode and the firmware's rounding of an even
clean run towards 0 (docs/failures/fw-centre-even-run.md). In that of bf05f69 (2026-12-21) the times were the
same and slow gave 6 / 5 codes (0.3125 UI) at -1000 ppm (clean -6..5, centred on 0). In the clean-clone CI run
of 5db4ced (the earlier tracking mode, the centres then -1 / +1 at every corner) the lock took 17.72 to 19.64
us and the firmware's margin was 6 / 6 codes at every corner; that run had the firmware's repairs (offset 0 counted clean again before the low side, a point counted
again where LOCKED went during a clean count, the old state waited out after SEQ_START: docs/failures/
fw-rerun-after-error.md), which add about 1 to 2 us to the lock times. Before them: the model benches of the clean-clone CI run of 93655ee (2026-12-20; folders of that
clone; the clean-clone CI run of b5be0f1 with the data-rate modes gave the same QR figures, and the lower
modes' below; the sampler's offsets there are about three times those before, sd 17 mV, and the firmware's margin
a code smaller at tt and slow than the 6 / 6 and 7 / 6 of the clean-clone CI run of 8d38598), with the tracking mode, the load ramps and the centring rule: GQ_OK at both ppm at every corner,
LOOP_CFG.HOLDOFF read 1 after the return. The firmware's margin is the smaller side at the worse ppm, each
ppm's in brackets. The clean-clone CI run of 5638a82, before those changes, gave 13.07 us and 0.25 UI at
each corner. The time is mostly the sweep: 14 to 17 offsets of about 104 words each (40 to settle, 64
counted; 12 to 15 of them clean) and one recovery of lock at offset 0 between the two sides; the lock
itself takes 120 words (0.96 us).

Of the former design (hand runs, not this page's design: the earlier tracking mode, the blocks before the
matched sampler). With the tree of 2026-12-20 (the tracking mode set after lock, the centring rule, the logic with the load
ramps and the order of change; the tail of the model bench, bring-up then estimate, run by hand on a loaded
machine, seed 1): at tt on tests/cases/model_params_tt.json as it was made on 2026-12-19 (schematic blocks; build/h6/tail2_tt_case/bringup)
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
transistor lane (every other block as its schematic, the rotators and samplers as their extractions), model =
the statistical model (estimates), RTL = the logic in Icarus, routed = the flow's layout and extraction.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| prbs_errors_tt, prbs_errors | 0 errors | 0 errors in 264 bits | 0 errors in 264 bits | 0 errors in 264 bits | lane, extracted rotators and samplers, the logic's codes 1 / 59 / 5 |
| prbs_bits | at least 254 bits | 264 | 264 | 264 | lane |
| eye_width | at least 0.5 UI | 0.951 UI | 0.954 UI | 0.949 UI | lane, at the sampler inputs (at +-20 mV: 0.941 / 0.944 / 0.937) |
| energy_per_bit | at most 50 pJ/bit at tt | 7.61 | (7.07) | (8.39) | lane, bench sources excluded (the logic's 3.91 pJ/bit at tt besides: section 3) |
| model_agreement | at most 20 % | 2.97 % | 1.56 % | 0.33 % | model against lane, same fixed codes, 0 ppm, no noise, jitter or loop dither (margins, model / transistors: 0.4205 / 0.4334, 0.4229 / 0.4164, 0.4345 / 0.4331 UI) |
| rotator_inl | at most 15 degrees at slow | | 2.158 degrees, the worse of CK's 2.158 and CKB's 1.736 (DNL 1.783, no code-step glitch), in signoff/giquart.toml; 2.217 in signoff/rotator.toml, whose loads' samplers are the deck's schematics; boundary_excursion_ps 2.92 | | extracted rotator |
| supply_sensitivity | at most 0.8 ps/mV at slow | | 0.534 ps/mV (the row's sampler clocks with giquart_afe's balancing gates; two slices at VDD -+ 20 mV) | | extracted rotator and samplers, schematic clock buffer |
| sampler_resolve | at most 400 ps at slow, each of 16 mismatch samples | | 384.9 ps, the worst of 16 (375.3 to 384.9), in both configurations; trip points -15.9 to +11.7 mV (sigma 7.86 mV), hyst_mv -1.36 to +0.49, runt_mv 84 to 551 (at most 171 aimed at: one sample's trial at 0.1 mV beyond its trip point, section 10) | | extracted sampler |
| boundary_excursion (the project's row) | at most 31.25 ps, every corner | 5.47 ps | 5.36 ps | 4.52 ps | extracted rotator loaded as ROT2, bench boundary: the eight octant boundaries up and down at four or more landings in the period |
| ck_ckb_skew (the project's row) | at most 31.25 ps at slow | | 9.38 ps | | extracted rotator loaded as ROT2, bench rotator: the largest \|CKB - CK - half a period\| over the 64 codes up and down |
| tracking_ber | log10 at most -12 | -30 | -30 | -30 | model, estimates, the specification's loop (HOLDOFF = 0), the worse of +-1000 ppm; printed floored at -30 (noise 1.29 / 1.17 / 1.19 mV rms) |
| reset_to_centred | at most 100 us | 17.75 us | 17.75 us | 17.75 us | model: firmware on the RTL and the time-domain model, the worse of +-1000 ppm (section 5) |
| margin_1e12 (stretch) | at least 0.3 UI at slow | (0.3168) | 0.3058 UI | (0.2719) | model, estimate; the tracking mode's (HOLDOFF = 1, the second-order loop) at the firmware's centred offsets (the specification's loop: 0.1608 / 0.1326 / 0.1027) |
| tracking_ber_hr | log10 at most -12 | -30 | -30 | -30 | model, estimates, HR (1 Gb/s), the specification's loop at offset 0, the worse of +-1000 ppm, printed floored (margin_ui_hr, no row: 0.3078 / 0.3128 / 0.3087 UI of 1 ns) |
| tracking_ber_fr | log10 at most -12 | -30 | -30 | -30 | model, estimates, FR (500 Mb/s), as HR (margin_ui_fr, no row: 0.4064 / 0.4111 / 0.3998 UI of 2 ns) |
| reset_to_centred_hr | at most 100 us at tt | 31.22 us | | | model: firmware on the RTL and the time-domain model in HR, the worse of +-1000 ppm |
| reset_to_centred_fr | at most 100 us at tt | 2.36 us | | | model: as HR, in FR (lock and a centre check; no sweep) |
| logic_bench | 0 failed checks | 0 of 308, no listed misses (43 of 43 cocotb tests; the data output's bits against PRBS7 in every mode, both loops, +-1000 ppm and an offset sweep) | | | RTL on the model (tt parameters, tests/cases/model_params_tt.json made from the tt model bench of the clean-clone CI run of d3cb5f4) |
| stuck_lane_flag | flag set | set, 513 words after the start | | | RTL |
| reset_unknowns | 0 unknown outputs | 0 of 117 bits (87 checkpoints) | | | RTL (Icarus) |
| data_port_errors, data_port_mismatches, data_port_bits (the project's rows) | 0, 0, at least 224 bits | 0, 0, 240 | 0, 0, 240 | 0, 0, 240 | lane's D0..D7 replayed into the RTL at its code (bench/logic/lane_replay.py): the data output against PRBS7 and against the samples |
| flow_route_violations | 0 | 0 | | | routed |
| flow_setup_slack | at least 0 ns | | +0.0629 ns | +2.8820 ns | routed, the kit's maximum RC extraction at slow, its minimum at fast, one corner a session, 5 % derate |
| flow_hold_slack | at least 0 ns | | +0.0906 ns | +0.0556 ns | routed, as above |

The figures of the table are the clean-clone CI run's of e241179 (2026-12-22; build/signoff/giquart/spec/
BENCH/CORNER of that clone, and for the rotator and sampler configurations build/signoff/rotator/spec/rotator/slow
and build/signoff/sampler/spec/sampler/slow_sample_N): green in 2,521 s (42.0 minutes; 17,322 CPU s busy): SIGNOFF PASS on signoff/giquart.toml (spec 26 of 26 items; faults 3 of 3: the converter fault caught by ck_ckb_skew at slow, 149.556 ps; the loop's fault by 9 failed checks of logic_bench; the clock buffer's by 1.591 ps/mV), on signoff/rotator.toml (its DRC, LVS, extraction, row and layout fault) and on signoff/sampler.toml (the same for the drawn sampler). The lanes' transistor figures, the rotator's, the supply's, the sampler's and the boundary bench's equal those of d3cb5f4; the model's moved with the front end's 5 ps deck, the bring-up's with the firmware's exit state, the flow's with the data output. Against the run of bf05f69 (before the
data output, when the logic's, the flow's and the RTL's figures were those of d3cb5f4) the analog figures follow
this revision's design (below the next paragraph), and the model's margins with them (margin_1e12 0.306 UI at
slow in the run of d3cb5f4, 0.3058 in this one, against 0.3242: the matched sampler
cost it, 0.2941 with the former rx_inbuf in a hand run, and the faster front end gave some of it back).
This revision's design, against bf05f69's (5.44 pJ/bit):
- the sampler matched and drawn (rx/sa_sampler.sp, layout/sa_sampler.tcl): 8/0.3 input pair and 8/0.15
  cross-coupled NMOS as common-centroid fingers, 14/0.15 tail, larger inverters and latch on its extracted
  wires; offset sigma 7.86 mV at slow over 16 samples (16.6 before), resolve 375.3 to 384.9 ps (366.3 to
  375.8 before), 601.3 fJ a cycle at tt on the extraction (240.5 before; tb_sa_sampler, a hand run);
- rx_inbuf at three times its current (2.00 mA, tail m=42, pair m=8, 222 ohm loads; I R and the common mode
  kept) for the larger samplers' load, which had left the retime bench's D0 deciding a +-20 mV bit wrong
  after a saturated one (docs/failures/samp-matched-front-settling.md): the front end's current 4.54 / 4.50 /
  4.62 mA at tt / slow / fast (idd_frontend_ma, model bench) against 2.20;
- the rotator's selectors with make-before-break drivers and IB shielded in its layout (81.08 x 111.60 um);
- rx_term's VTT held at 2/3 VDD by three 60.6 kohm res_xhigh_po;
- wire estimates on giquart_afe's bias routes and 64 control nets, and inside tspc_dff.
The design of bf05f69, against the datasheet's earlier figures (7.22 pJ/bit):
- the sampler's output stage is a NAND SR latch behind two inverters a side whose first switching point
  (0.756 V at slow) sits below the losing node's dip, so Q and QB are never both low; its input pair is
  3/0.15 (trip points over the 16 samples -35.3 to +21.1 mV, sd 16.6 mV, against 5.9 before); the sampler
  bench prints runt_mv, the worst excursion of Q or QB from its rail at 0.1, 1 and 20 mV beyond the trip
  point (held and switching trials, the test edge to the next edge): 75.6 to 77.1 mV over 16 samples at slow
  against the bench's 10 % of VDD (171 mV), 843 mV on the sampler before (a hand run of one sample);
  resolve 366.3 to 375.8 ps (268.5 before: the latch behind the inverters);
- every rotator output drives one clk_buf; the retiming trees hang on a second clk_buf from ROT2's sampler
  clocks and the other sampler clocks carry balancing gates: the lane's instant_skew_ps (no row) is 7.3 /
  3.6 / 1.9 ps at tt / slow / fast (spacings 247.6 to 257.3 ps at tt; 28.2 / 32.0 / 21.6 ps before), and the
  model moves the rotator table to those loads and takes each side's (CK's, CKB's) clock path from its own
  short block run (bench/model/clk_paths.sp);
- the rotators' selectors at 100 uA, the bias block's rotator outputs at 69.4 uA, rx_inbuf at half its
  current, the decap damped by a kit resistor (section 3).
The rotator row at slow on eight mismatch samples (`make rotator-mismatch`, docs/rotator-layout.md; run folder
build/rotator/mismatch of a work tree at 1d2c120, 2026-12-22, extracted rotator, hand runs): INL 2.32 to 3.25
degrees (2.16 without mismatch), DNL 1.89 to 3.05, boundary excursion 3.1 to 7.0 ps (2.9 without mismatch;
44.1 to 49.9 ps on the rotator before the selectors' drivers and IB's shield), no glitch.
The retime bench (no row) on the matched, drawn sampler and rx_inbuf at three times its former current: the
data offset holds from -25 to +13 codes at slow, -24 to +18 at fast (hand-resumed searches, 2026-12-21) and
-25 to +15 at tt (boundaries -789.55 / +498.54 ps; build/retime_tt of a work tree, 2026-12-22); the OFFSET
clamp -24..+13 keeps 28.8 ps at +13 at slow and 18.1 ps at -24 at fast against the 43.6 ps that the logic's rule
allows for INL and mismatch (section 10; rtl/giquart_logic.sv).
Earlier hand runs (the rows on the decks before) are in the commits' history and docs/lane-cost.md.

Figures in brackets are printed but not judged at that corner. The model's figures at tt, slow and fast
come from its parameters at the same corner (block simulations of the extracted rotator and the schematic
front end and samplers). 264 bits prove no low error rate: the lane's rows say that none of the simulated
bits was wrong; the error rates are the model's estimates under the assumptions of section 8.

### Input common mode (make lane-cm)

rx_term's centre tap VTT is decoupled and held at 2/3 VDD by a divider of three 60.6 kohm res_xhigh_po, about
40 kohm of common-mode termination at DC, so with the transmitter on the pads sit at its common mode (moved
by at most 0.21 mV) and with it off at 1.20 / 1.14 / 1.26 V (tt / slow / fast), settled to 1 mV within 3.07 /
3.82 / 2.66 us (bench tb_rx_vtt, schematic, build/co/vtt_CORNER, 2026-12-21; docs/interfaces.md). The lane's
deck alone (`make -j 4 lane-cm`: bench lane with GIQUART_TX_CM and GIQUART_CODES on the codes that the logic
locked to in the clean-clone CI run of 8ef0b1b, tests/cases/lane_codes_cm.txt; this design: rx_term's
divider, the matched sampler and rx_inbuf at three times its former current; schematic blocks and extracted
rotators and samplers; run folders build/lane/cm_CORNER_CM of a work tree at 1d2c120, 2026-12-22, four runs side
by side with the rotator's mismatch runs; hand runs, not sign-off figures) at the two ends of the range stated
here, 1.0 and 1.4 V (the bench's own 1.2 V):

| corner | common mode | bit errors | eye_width_ui | at +-20 mV | energy_pj_per_bit |
|---|---|---|---|---|---|
| tt | 1.0 V | 0 in 264 | 0.9510 | 0.9405 | 7.57 |
| tt | 1.2 V (the CI run of 8ef0b1b) | 0 in 264 | 0.9510 | 0.9409 | 7.61 |
| tt | 1.4 V | 0 in 264 | 0.9510 | 0.9411 | 7.64 |
| slow | 1.0 V | 0 in 264 | 0.9541 | 0.9439 | 7.01 |
| slow | 1.2 V (the CI run of 8ef0b1b) | 0 in 264 | 0.9542 | 0.9443 | 7.07 |
| slow | 1.4 V | 0 in 264 | 0.9540 | 0.9444 | 7.09 |

Over that range the eye at the sampler inputs moves by under 0.001 UI (rx_inbuf's differential pair rejects
the common mode; its tail's headroom at 1.0 V was not read out). The fast corner and common modes beyond 1.0
to 1.4 V were not run. (On the design before the divider, 2026-12-20: 0.9530 / 0.9559 UI at tt / slow at both
ends, 0 errors.)

### The lower data rates (make lane-hr, make lane-fr)

The transistor lane at tt in HR and FR (the bench's transmitter at the mode's UI, the logic's codes for that
mode from its lock on the model, the mode's samples read from D0..D7; schematic blocks and extracted rotators;
hand runs of 2026-12-20 on the former design, before the rotator's make-before-break selectors, the matched,
drawn sampler and rx_inbuf at three times its current; knob GIQUART_MODE, not sign-off figures: docs/lane-modes.md):

| mode | codes (the logic's lock) | bits sent / compared | errors | eye at the sampler inputs | at +-20 mV | energy | run |
|---|---|---|---|---|---|---|---|
| QR, 2 Gb/s | code 1 | 300 / 264 | 0 | 0.951 UI (475.5 ps) | 0.941 UI | 7.61 pJ/bit, 15.2 mW | the lane row at tt in the clean-clone CI run of e241179, this design (the same in that of d3cb5f4; in that of bf05f69, before the matched sampler: code 2, 0.953 UI, 0.945, 5.44 pJ/bit, 10.88 mW) |
| HR, 1 Gb/s | code 10, offset 0 | 284 / 264 | 0 | 0.975 UI (975.3 ps) | 0.970 UI | 10.86 pJ/bit, 10.86 mW | build/co/lane_hr_logic |
| FR, 500 Mb/s | code 58, offset 0 | 274 / 266 | 0 | 0.988 UI (1975.4 ps) | 0.986 UI | 21.71 pJ/bit, 10.85 mW | build/co/lane_fr_logic2 |

Read with the edge role's samples in place of the data, the same runs give 31 errors in 264 (HR) and 42 in
266 (FR). The model-against-transistor margin (row model_agreement) is measured in QR alone: its measurement
has no mode yet. The lower modes were not run on transistors at slow or fast; on the model they were (section
6, and the bring-up at tt above). The model's lower modes take their pads' pulse from the bench channel as a
scikit-rf Network (model/channel.py: the ladder's own S-parameters, the receiver's input impedance from a
short .ac block run, the transmitter's 50 ohm and 30 ps edges), which the model bench checks at 2 Gb/s
against the front-end transient's pulse at every corner: peak within 0.26 %, main cursor within 0.17 %, the
first post-cursor within 0.22 mV, the eye's width at 1e-12 within 1.0 ps (0.25 %); a user's Touchstone file
gives an eye and a margin estimate through bench/model/channel_eye.py without a transient (model/README.md).

### Jitter tolerance (make jtol)

Sinusoidal jitter on the transmitter's timing at +1000 and -1000 ppm, the slow corner, both of the logic's
loops: the tracking mode that the firmware sets after lock and that ships (LOOP_CFG.HOLDOFF = 1) and the
specification's loop (HOLDOFF = 0). Each point is a bracket, the largest passing and the smallest failing
two-figure amplitude tried (UI peak to peak of the mode's UI) at which the model's statistical estimate stays
at or below 1e-12 (noise 1.37 mV rms, that of the parameters named below, and 2 ps rms random jitter assumed, by section 8's method); seeds 1 and 2 at
jitter start phases 0 and pi, the same runs at every amplitude; 600 settling words, then ten jitter periods a
run from 1 MHz up (three below, at least 400 words); from 20 MHz up the eye's neighbouring bits move with the
jitter too. Model, `make jtol` in two parts on the slow corner's parameters of the clean-clone CI run of
e1d6441 (the same file as that of 5db4ced), the code of eb086f6 (2026-12-21, build/co/jtol_all and
build/co/jtol_qr714: 2,855 s wall, 5,643 CPU s on two processes; docs/jtol.md, plot docs/plots/jtol_slow.png).
Passing ends (the failing end is the next two-figure value up unless marked):

| f (MHz) | 0.05 | 0.1 | 0.2 | 0.5 | 1 | 2 | 5 | 10 | 20 | 50 |
|---|---|---|---|---|---|---|---|---|---|---|
| QR, tracking mode (UI pp of 500 ps) | 38 | 19 | 9.8 | 4.1 | 2.0 | 1.1 | 0.45 | 0.56 (0.53 fails; 0.43 below every fail) | 0.52 | 0.58 |
| QR, specification's loop | 36 | 18 | 9.3 (8.8 fails) | 3.8 | 1.8 | 0.98 | 0.45 | 0.20 | 0.43 | 0.36 |
| HR, tracking mode (of 1 ns) | 19 | 10 | 5.4 | 2.4 | 1.4 | 0.84 | 0.58 | 0.54 | 0.53 | 0.61 |
| HR, specification's loop | 19 | 10 | 5.4 | 2.4 | 1.4 | 0.87 | 0.52 | 0.46 | 0.54 | 0.46 |
| FR, tracking mode (of 2 ns) | 10 | 5.6 | 3.0 | 1.5 | 0.96 | 0.72 | 0.66 | 0.54 | 0.55 | 0.64 |
| FR, specification's loop | 9.7 | 5.2 | 2.9 | 1.5 | 0.96 | 0.70 | 0.56 | 0.56 | 0.58 | 0.53 |

The loop that ships (the second-order tracking mode) tolerates, at every frequency and in every mode, at
least the larger of the two loops before it (the earlier hold-off mode and the specification's loop as they
were; docs/jtol.md, "The loop that ships against the aim"), and in QR at least 0.3 UI pp from 1 MHz up; QR at
5 MHz only at the aim (0.45, 0.46 fails). At low frequencies it is released and slews as the specification's
loop, on its slew line, (slew - 1,000 ppm) / (pi f UI) with a slew of 3,814 / 3,906 / 3,691 ppm in QR / HR /
FR on PRBS7 (HR and FR a step on each word's majority). QR at 10 MHz has an inverted bracket: a release there
(twelve decisions the same way) hands a run to the specification's loop, which takes 0.20 UI pp at 10 MHz
(docs/failures/jtol-tracking-mode.md). The model bench prints at slow jtol_uipp_10mhz, the tracking mode's passing end at QR and 10 MHz
(0.56 on these params by bench/model/jtol.py --short, build/co/jtol_short.log; 0.53, with 0.54 failing, in the
clean-clone CI runs of d3cb5f4 and e241179 on their own slow parameters, build/signoff/giquart/spec/model/slow of that clone).

## 7. Area

Drawn blocks from their layouts (the clean-clone CI runs of d3cb5f4 and e241179: rotator.area_um2 9,048.5 in
signoff/rotator.toml, sa_sampler.area_um2 866.5 in signoff/sampler.toml), the logic from the flow in the same
run, and the undrawn blocks **estimated**, not drawn (below: their devices' footprint times a stated factor).

| block | size | area | source |
|---|---|---|---|
| rotator (drawn, `layout/rotator.tcl`) | 81.08 x 111.60 um | 9,049 um2 each; four in a row at 83.08 um pitch, 332.3 x 111.6 um = 37,090 um2 (the selectors' make-before-break drivers under each selector, and IB's shield; 81.08 x 100.00 um before); extracted wiring 777.9 fF | layout (DRC and LVS clean, `signoff run signoff/rotator.toml`) |
| sampler (drawn, `layout/sa_sampler.tcl`) | 26.06 x 33.25 um | 866 um2 each, 6,930 um2 for the eight (common-centroid input and cross-coupled pairs; extracted wiring 126.5 fF) | layout (DRC and LVS clean, `signoff run signoff/sampler.toml`) |
| logic (routed, `flow/`) | | core 152,620 um2, die 156,021 um2 (41.8 % of the core in logic cells after the flow, 35 % at the floorplan); 7,078 cells, the data output among them | routed layout (ORFS sky130hd), the clean-clone CI run of e241179, build/signoff/giquart/spec/flow/tt of that clone (148,016 / 151,107 um2 and 6,855 cells in those of d3cb5f4 and bf05f69, before the data output; 147,490 / 150,020 um2 and 6,676 cells in those of 45efc81 and b5be0f1, 2026-12-20) |
| decap, five units (estimated) | not drawn | about 45,800 um2 (each unit 7,632 um2 of MOS-capacitor footprint, its MIM plates stacked over it, times 1.2) | schematic rx/decap.sp, estimate |
| bias and rx_term (estimated) | not drawn | about 4,600 um2 (bias 1,812 um2 of devices, rx_term 2,008 um2 with its two 30 x 30 um MIM plates, times 1.2) | schematic, estimate |
| rx_inbuf, 15 clk_buf, 37 tspc_dff, 46 cmos_inv (estimated) | not drawn | 8,600 to 23,600 um2 (1,377 um2 of devices: rx_inbuf 432, clock buffers 431, flops 434, inverters 79; times 6.24 to 17.2) | schematic, estimate |
| **whole IP** | | **about 0.26 to 0.27 mm2**: logic die 156,021, drawn 44,020, estimated 59,000 to 74,000 um2, before the wiring between the blocks | the rows above |

How the undrawn blocks are estimated: each device's footprint from its schematic (rx/*.sp, flattened through
giquart_afe): a transistor m x W x (L + 1.0 um) (its gate and the contacted source and drain), a resistor
W x (L + 2 um) (its heads), a MIM capacitor W x L; then times a factor. For blocks of small devices the factor
is the drawn blocks' own ratio of cell area to device footprint by the same rule: 866.5 / 138.8 = 6.24 for the
sampler and 9,048.5 / 527.0 = 17.2 for the rotator (whose cell holds its 64-net control channel and IB's
shields), so the estimate is given as that range. For the arrays of large devices (the decap's MOS capacitors,
the bias block's 2 um-long PMOS fingers, rx_term's resistors and MIM plates) the factor is 1.2, a stated
allowance for spacing and taps, not measured on a layout here. The routing between the blocks in giquart_afe
(the phase bus, the bias routes, the 64 control nets, the clock and data wires to the logic) and the IP's
floorplan are not estimated. Hand arithmetic on the schematics of this tree (2026-12-22), no layout.

## 8. The model's assumptions

Error rates and margins from the model are estimates. They assume random data (PRBS7), Gaussian noise at
the sampler inputs (the termination's, channel's, transmitter resistors' and rx_inbuf's noise by `.noise`
at the balanced point, with the sampler's own input-referred noise from its noise deck: 1.17 to 1.29 mV rms
in all, by corner (1.29 / 1.17 / 1.19 at tt / slow / fast), in the clean-clone CI runs of d3cb5f4 and e241179 (1.07 to 1.37 in that of 93655ee); 0.75 to 0.98 before the sampler's smaller input pair), an assumed Gaussian random jitter of 2 ps rms on each sampling instant, each sampler's
own untrimmed trip point and its own aperture (one mismatch sample each, seeds 1 to 8), the rotator's
per-code phase (quantised code and INL, from the extracted rotator's table at the corner), the loop's
dither (the logic's loop with its latency, 22.125 ns or 2.77 words from a word's mean sampling instant to the
new code, tracking +-1000 ppm at the firmware's centred data offsets), and the supply-to-phase gain times the
die supply's droop under the neighbouring lanes' step. The margins of the row model_agreement (section 6) are
not such estimates: they are taken at fixed codes, 0 ppm, with no noise, jitter or dither, on the model and the
transistor lane alike (model/margin.py).

- Both of the logic's loops are estimated. The binding row tracking_ber takes the specification's loop
  (LOOP_CFG.HOLDOFF = 0); the stretch row margin_1e12 takes the tracking mode (HOLDOFF = 1, which the
  firmware sets after lock) at the firmware's centred offsets; the bench prints the specification's loop's
  margin beside it (margin_ui_spec).
- The random jitter's Gaussian is convolved uncut over the eye's grid. (Cut at +-8 sigma, as before, it left
  the rate at the eye's centre to the voltage noise alone, log10 -12,770 to -13,840 in the CI run; uncut, the
  jitter's tail gives a few hundred: -388.1 / -278.5 / -185.5 at tt / slow / fast in the clean-clone CI run of
  e241179, model/CORNER/estimate.json of that clone.) Neither number means anything that far out, so the bench prints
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
| `docs/plots/eye_tt.png`, `eye_slow.png`, `eye_fast.png` | the eye at the sampler inputs | transistor lane, extracted rotators and samplers |
| `docs/plots/model_bathtub_tt.png`, `model_bathtub_slow.png` | bathtub of each data sampler | model |
| `docs/plots/model_stateye_slow.png` | the statistical eye | model |
| `docs/plots/training_trace.png` | the code from reset to tracking at +1000 ppm | RTL on the model |
| `docs/plots/bringup_trace.png` | the firmware's bring-up: code, offset and the sweep's error counts against time | firmware on the RTL and the model |
| `docs/plots/rotator_layout.png` | the drawn rotator | layout |
| `docs/plots/sampler_layout.png` | the drawn sampler | layout |
| `docs/plots/logic_layout.png` | the routed logic | routed layout |
| `docs/plots/jtol_slow.png` | jitter tolerance of both loops (the tracking mode that ships, the specification's loop) in QR, HR and FR at slow, each point's bracket, with the specification's loop's slew line | model (`make jtol` in two parts, build/co/jtol_qr and build/co/jtol_hrfr, on the slow params of the clean-clone CI run of e1d6441; bench/model/plot_jtol.py) |

The channel loss, eyes, bathtubs, statistical eye, training trace and bring-up trace are redrawn from the
clean-clone CI run of e241179 by `make plots-ci` (each title names the run); the layouts are of `make layout`
and `make plots` (the rotator and the sampler) and of a `make flow` run of 2026-12-19 (the routed logic, before
the data-rate modes and the data output); the return loss (`docs/plots/return_loss.png`, schematic, the three
corners) of `make return-loss` (docs/interfaces.md); the
jitter tolerance of `make jtol` (docs/jtol.md).

## 10. Not met

- **The logic's energy aim**: 3.91 pJ/bit (7.83 mW at tt on a locked, tracking lane's activity in QR in the
  mission mode with the data flowing out, routed, OpenSTA, the clean-clone CI run of e241179; section 3; 7.22 mW
  before the data output, 6.23 mW with the earlier tracking mode: the second-order loop and its timing repair
  cost 0.99 mW, docs/flow.md) against the 3 pJ/bit (6 mW) aimed at first and the 2.25 pJ/bit
  (4.5 mW, half the 8.92 mW of the clean-clone CI run of e1d6441) aimed at since; the whole receiver takes
  11.52 pJ/bit at tt (11.22 before the data output, 9.05 before the matched sampler and its front end). The mission mode's gates, rot_ctrl's pending words as a decode, buf_4 port buffers and
  a clock tree without insertion delay took it from 8.92 mW; the 250 MHz registers gated to their edges gave
  5.30 mW but missed setup and hold (docs/failures/logic-power-half.md). The 250 MHz side (about 2.6 mW) and
  clk125's tree (1.1 mW) are most of what is left (docs/flow.md). The activity is of one operating point
  (+1000 ppm, QR, the counts and the checker off); the logic's power in HR and FR, and with the counts on, was
  not estimated.
- The flow's own two-corner final session reads setup -1.3655 ns at slow in the clean-clone CI run of e241179
  (-1.3917 in that of d3cb5f4; its corners' clock latencies mixed through the divider: docs/flow.md); the row is
  judged one corner a session, where it is met (+0.0629 ns in the run of e241179, +0.0631 ns in the
  clean-clone CI run of bf05f69, the second-order loop's paths repaired and the flow's setup repair margin
  0.10 ns; +0.0151 with the earlier tracking mode). The slow corner's margin is
  small, and a flow run on the same RTL with another clock-tree setting missed it by 0.37 ns (docs/flow.md,
  "Half the power").
- The data offset clamp (-24..+13): on the matched sampler and the new rx_inbuf the retime bench gives -25..+13
  codes at slow and -24..+18 at fast (hand-resumed searches, 2026-12-21) and -25..+15 at tt (build/retime_tt of a
  work tree, 2026-12-22; extracted sampler, the other blocks as schematics), so the logic's rule (43.6 ps off each
  boundary) now gives -23..+12: +13 keeps 28.8 ps at slow and -24 only 18.1 ps at fast. The clamp was moved in
  the RTL and the firmware's tests, and the routed logic then missed setup at slow in every flow run
  (docs/failures/flow-clamp-loop-compare.md): it stays -24..+13 (signoff/pending, offset_clamp). The firmware
  never centres there (the eye's edges lie near -8 and +8); a misretimed word at +13 at slow would show as a
  closed eye at the sweep's far end.
- Only the rotator and the sampler are drawn. The front end, clock buffers, retiming and the hierarchy are
  hand-written schematics with estimated wire loads; the lane's rows are met with those schematics and the
  two drawn blocks' extractions.
- The sampler's own aims beyond the specification's row (signoff/pending): resolve 384.9 ps at worst at slow
  against the 360 ps aimed at (the row's 400 is met), hysteresis -1.36 to +0.49 mV against +-1 mV, and a runt
  of 551.0 mV on one sample's trial at 0.1 mV beyond its trip point against 171 mV (bench sampler at slow, 16
  samples, extracted: sample 15, the clean-clone CI runs of d3cb5f4 and e241179, build/signoff/giquart/spec/sampler/slow_sample_15
  and the same in build/signoff/sampler/spec/sampler/slow_sample_15 of that clone; 532.7 mV in the hand run
  build/co/sp3_slow16 of 2026-12-21); docs/failures/samp-matched-hysteresis.md.
- The lane's error-free figures are of 264 simulated bits a corner; error rates are the model's estimates.
- The routed logic's picture (docs/plots/logic_layout.png) is of a flow run before the data-rate modes
  (section 9).
- The lower data rates: row model_agreement is measured in QR alone; the transistor lanes in HR and FR ran
  at tt alone, by hand; the bring-up in HR and FR runs at tt alone; FR's firmware reports no margin (OFFSET
  moves no sampling point there); no rotator is powered down in HR or FR (no bias switch), so their energy a
  bit is two and four times QR's.
- CI's cost with the drawn sampler, met on this host alone: the clean-clone CI runs of 3cb710b (the benches of
  e241179, every row's figure the same) took 1,107 s (18.5 minutes) on 8 cores and, under `taskset -c 0,1`,
  3,886 s (64.8 minutes) and 7,377 CPU s (123 CPU minutes), within the 30 minutes, the 90 on 2 cores and the 150
  CPU minutes aimed at; but the host is about twice as fast as e241179's (the lanes' decks 1.05 to 1.19 CPU s a
  bit against 2.15 to 2.48; docs/lane-cost.md, "CI on a faster host"). On e241179's host the clean-clone CI run
  of e241179 took 2,521 s (42.0 minutes) on 8 cores and
  17,322 CPU s (289 CPU minutes), that of d3cb5f4 3,184 s and 22,025 CPU s (the converter fault then on three
  model benches, now on the rotator row's ck_ckb_skew): past the 30 minutes and the 150 CPU minutes aimed at.
  The spec check is CPU-bound (the extracted samplers in every sampler deck and lane, each corner's block runs made
  twice, the boundary bench); on 2 cores it was not measured, and by estimate (0.83 times the 8-core CPU, as
  e1d6441 took, over two cores) it would take about 120 minutes, past the 90 aimed at and at the 120 that a
  2-core machine allows (docs/lane-cost.md, "CI with the drawn
  sampler, bench by bench"; docs/failures/ci-wall-drawn-sampler.md). Before the drawn sampler: the clean-clone CI
  run of bf05f69 took 1,743 s (29.05 minutes) on 8 cores, within the 30 minutes
  aimed at, and 11,085 CPU s (185 CPU minutes, /proc/stat); that of 5db4ced 1,703 s and 10,988 CPU s (183 CPU
  minutes) against the 150 aimed at (296 in the review run of
  65eabeb; 182 at best, e1d6441: missed after three attempts); that of 3b971e0, the same benches, 1,967 s (32.8
  minutes) and 213 CPU minutes, each bench about a fifth dearer on a slower host; on 2 cores (`taskset -c 0,1`) e1d6441 was green in
  87.9 minutes, within the 90 aimed at, and f2a9349 in 105.4 minutes with six processes of other work on the other
  cores (not measured on an idle machine since; docs/lane-cost.md, "CI at less CPU", with what was tried).
- The jitter tolerance is of the model at slow alone, on two seeds a point. Two of its 64 brackets are
  inverted (a fail below the passing end: QR's specification's loop at 0.2 MHz, QR's tracking mode at
  10 MHz, where a release hands a run to the specification's loop; docs/failures/jtol-tracking-mode.md).
- The tracking mode is released while its frequency path learns the offset after lock (some 300 to 400 words at
  +-1000 ppm), dithering as the specification's loop meanwhile; in QR no release came after that in the model's
  runs at +-1000 ppm (docs/loop.md). On the test case made from the tt model bench of d3cb5f4 the RTL's long
  runs (40,001 words from lock, the start included) release 121 to 368 words in each mode at +-1000 ppm with no
  error, and the model in steady state none (docs/loop.md); on the former case file (2026-12-19, a rotator two
  revisions old) HR and FR released 2,300 to 4,800 of 40,000 words. On the eight rotator-mismatch samples' tables
  at slow the mode releases in HR on three (120 to 242 words of 20,000), in QR and FR on none (`make
  rotator-mismatch-track`, docs/loop.md).
- The tracking mode's jitter tolerance against the specification's loop: a review's run of the project's method
  with other settings put it below that loop at 1 MHz (2.06 against 2.18 UI pp) and 5 MHz (0.419 against
  0.436); F integrating while released is not repaired and `make jtol` was not run again (docs/jtol.md).

## 11. Integration

What an SoC integrator must provide around giquart, each item with what it is based on: the RTL and the
flow's constraints (read, not simulated, unless a run is named), the bias block's schematic and its bench.

### What the clock inputs and the input need (by simulation)

From the runs of docs/interfaces.md, "What giquart needs from its surroundings" (2026-12-22; the model at slow on
the parameters of the clean-clone CI run of d3cb5f4, with only the rotator table or the front end run again,
extracted rotator and sampler; the loop that ships, +-1000 ppm; each requirement keeps margin_1e12 at least
0.3 UI, each alone, the others as the benches have them; `make clk-jitter clk-skew clk-duty ph-load
sens-frontend lane-sens return-loss`, not in CI):

| item | requirement | from |
|---|---|---|
| random jitter at the sampling instants | at most 2.5 ps rms in all (0.303 UI; 2.75 ps gives 0.2996); what PH0..PH7 may add, with the blocks' own taken as the model's assumed 2 ps, about 1.5 ps rms (an estimate: ngspice runs no transient noise) | model |
| static skew of one phase (PH2 alone) | at most 40 ps (0.3000 UI, rotator INL 3.14 degrees; 60 ps gives 0.261) | rotator table deck (extracted) and model |
| duty-cycle error of one pair (PH0/PH4) | at most 17.5 ps (0.3028 UI; 20 ps gives 0.2982) | rotator table deck (extracted) and model |
| PH edges and load | the benches' 150 ps linear edges (0 to 100 %), 0.4 V swing, through 50 ohm; each PH net carries about 95.5 fF (four extracted rotator pins of 12.1 to 13.3 fF by .ac, and 45 fF of wire estimate) | .ac of the extracted rotator at slow |
| far-end swing (sensitivity) | 35 mVppd into a matched load (log10 BER -15.15 with the front end run again at that swing; 30 mVppd gives -8.83) | model; set by the samplers' offsets of -15.9 to +11.7 mV |
| transistor lane at 35 mVppd, slow | 0 errors in 264 bits, eye 0.947 UI (0.556 at +-20 mV), code 60 (build/co/lane_sens; the lane's samplers carry no mismatch, so it does not test the model's limit: at 20 mVppd it also had 0 errors) | extracted rotators and samplers |
| return loss, differential (SDD11) | 27.6 / 17.9 / 19.7 dB at 1 GHz at tt / slow / fast; at least 15.1 dB up to 3 GHz (slow) | .ac, schematic (rx_term, pads and ESD, rx_inbuf); docs/plots/return_loss.png |
| return loss, common mode (SCC11) | 3.4 / 4.5 / 2.5 dB at 1 GHz; near 0 dB at low frequency, where the common-mode termination is the 40 kohm divider by design | .ac, schematic |

No figure claims compliance with any standard.

### The register bus: timing and read latency

- The bus (reg_addr[7:0], reg_wdata[31:0], reg_we, reg_re in; reg_rdata[31:0], irq out) is synchronous to
  **clk125, an output of giquart**. giquart_logic wires the ports straight to reg_block, with no stage
  between (rtl/giquart_logic.sv). Addresses are byte addresses of 32-bit registers (bits 1:0 ignored); an
  unlisted address reads 0.
- **Write**: reg_we, reg_addr and reg_wdata are sampled on a rising edge of clk125, and the register takes
  the value on that edge.
- **Read latency: one clk125 cycle (8 ns).** reg_re and reg_addr are sampled on a rising edge N of clk125;
  reg_rdata is a register loaded on that same edge N (rtl/reg_block.sv: `if (re) rdata <= read_value`) and
  held until the next read, so a master that sets up the read before edge N captures reg_rdata on edge
  N + 1. Reads can follow on every cycle. The value read is the register's state before edge N (a write on
  edge N - 1 or earlier is seen).
- Budgets at the ports (flow/giquart_logic.sdc, met on the routed logic in the clean-clone CI run of e241179):
  the bus inputs may arrive up to 2.0 ns after clk125's rising edge at the port (hold 0 ns: the flow repairs
  hold against a master with no clock-to-Q); reg_rdata and irq are valid within 4.0 ns of that edge, for a
  master that captures them on the next rising edge. A master more than 2.0 ns away must register closer
  to giquart.
- Based on: reading rtl/reg_block.sv and rtl/giquart_logic.sv, and the read-latency bench in Icarus
  (bench/logic/reg_latency.py on bench/logic/tb_reg_latency.sv, RTL, zero delay; its test in `make test`,
  tests/test_reg_latency.py, with a planted two-cycle read that it must catch; run of 2026-12-22 on this
  tree, build/logic/reg_latency): read_latency_cycles = 1 for each of six reads (ID; START_CODE's reset
  value; START_CODE read on the edge after a write to it, which gives the value written; three reads back to
  back, one of an unlisted address, which gives 0). The logic bench reads registers the same way
  (bench/logic/harness.py, a read set up at a falling edge of clk125).

### clk125: origin, phase and the clock-domain crossing

- **clk125 is clk250 divided by two** in one flop (rtl/clk_div2.sv; in the flow, that flop drives one kit
  clock buffer, whose output is clk125). clk250 is the receiver's CLK250, made from ROT2's clock (through
  clk_buf and the receiver's TSPC divide-by-2). So clk125 rises on every other rising edge of clk250 (the "A"
  edges) and falls on the others, each edge the divider flop's clock-to-Q and a clock buffer's delay after
  its clk250 edge (on the routed logic at slow the clk125 flops clock some 4 ns after the clk250 ones:
  rtl/giquart_logic.sv, rtl/vote_pipe.sv). It is held low while the logic is
  in reset (clk_div2's flop is reset by the clk250 domain's reset).
- clk125 is **the recovered clock**: ROT2 tracks the incoming data, so clk125's frequency is the far-end
  transmitter's on average, not the local phases' (PH0..PH7, from which the rotators make it by stepping
  their phase: the specification's +-1000 ppm between the two, and the loop slews up to 3,906 ppm), and its
  phase moves by one code (31.25 ps of the 500 MHz period) on every loop step. It has
  no fixed relation to any SoC clock, and it stops when the receiver's clocks stop (no PH0..PH7, no IBIAS).
- **An SoC bus on its own clock needs a clock-domain crossing** that the integrator provides; giquart has
  none. Either the bus master runs on giquart's clk125 (what the SDC's budgets assume: the master's registers
  beside giquart on the forwarded clock), or an **asynchronous bridge** stands between the SoC's bus and a
  small master on clk125: for instance a request / acknowledge handshake with two-flop synchronisers in each
  direction (the address, data and direction held stable while the request crosses), or an asynchronous FIFO
  each way. irq is a clk125 register: synchronise it (two flops) into the SoC's clock. The bridge must not
  hang when clk125 stops (in reset, or with the receiver's clocks off): a time-out on the SoC side.
- The rotator controls (rot_se, rot_so, rot_w) and d8/e8 stay inside the IP (logic to receiver); they need
  nothing from the integrator.

### Power-up, reset and the logic's levels

From the RTL (rtl/reset_sync.sv, rtl/clk_div2.sv, rtl/rot_ctrl.sv, rtl/sequencer.sv) and the same
read-latency bench, which also prints the reset's release edges:
1. **Supply** VDD up and within 1.8 V +-5 % (one supply for the receiver and the logic).
2. **IBIAS** (50 uA, below) and **PH0..PH7** (the eight 500 MHz phases) running: the rotators' CML stages
   take their tail currents from IBIAS and switch on the phases, so neither CLK250 nor clk125 runs without
   both.
3. **rst_n low** (active low, asynchronous assertion: no clock is needed to enter reset). In reset the
   rotator controls take the settled controls of codes 0, 8, 16, 24 (rtl/rot_ctrl.sv), a valid selection on
   every rotator, so ROT2 and CLK250 run through reset; before the first assertion the controls are unknown,
   so rst_n must be asserted at power-up, with the supply, IBIAS and the phases already there.
4. **Hold**: keep rst_n low until CLK250 runs. The RTL needs no minimum (its reset is asynchronous), but the
   release is synchronised on clk250, so clk250 must toggle for it; the logic bench holds reset for 8 clk250
   cycles with clk250 running (bench/logic/harness.py), and that is the hold this datasheet states: at least
   8 cycles of CLK250 (32 ns) after CLK250 starts. How long CLK250 takes to start after the supply, IBIAS
   and the phases was not simulated.
5. **Release**: each domain releases through its own two-flop reset_sync, counted in rising edges of clk250
   after rst_n rises: the clk250 domain leaves reset on the 2nd, clk125's first rising edge comes on the 3rd,
   the clk125 domain leaves reset on clk125's 2nd rising edge (the 5th of clk250), and the registers act from
   clk125's 3rd rising edge (the 7th of clk250, 26 ns after rst_n in the bench, where rst_n rises 2 ns
   before a clk250 edge): rst250_edge = 2, clk125_first_edge = 3, rst125_edge = 2 (rst125_clk250_edge = 5). The bus can be used from
   then on. The sequencer starts (START, one word) and acquires by itself after reset; the firmware's
   bring-up (section 5) then takes about 18 us to centred tracking (row reset_to_centred).
- The receiver's own divide-by-2 (a TSPC flop with an inverter's feedback in giquart_afe) has no reset: it
  starts in either phase, and either gives D0..D7 and E0..E7 in time order (the older word in D0..D3:
  rx/giquart_afe.sp's comment); the logic pairs its transfers from its own reset (rtl/giquart_logic.sv, the A
  and B edges).
- **Logic levels**: every logic pin is 1.8 V CMOS, rail to rail on VDD, driven and received by the kit's
  sky130_fd_sc_hd standard cells (routed with the stock OpenROAD flow; timed at ss 1.60 V and ff 1.95 V, which
  bracket the 1.71 to 1.89 V supply). giquart has no pads, no level shifters and no I/O cells: an SoC on
  another logic voltage must shift the bus's levels. Input thresholds and drive strengths are the cells'
  own (the kit's liberty files); none was characterised here.

### IBIAS: range and the figures' sensitivity to it

- **Nominal**: 50 uA into IBIAS through a source with 200 kohm and 1 pF across it (the interface's reference,
  bench/parts/ibias.sp; every bench and every row uses it). IBIAS sits at about 0.83 V (the bias block's
  nfet_01v8 w=4 l=0.5 diode), so it receives 45.8 uA; the bias block's mirror ratios are sized to make that
  loss up: 49.5 uA to rx_inbuf and 69.3 uA to each rotator at tt (tb_bias, schematic, hand run build/co/tb_bias_tt
  of 2026-12-22: iref_ua 45.84, v_ibias 0.832 V, ibin_ua 49.52, ibr0_ua 69.33, idd_bias_ua 371.6; the comments
  of rx/bias.sp give the same, with 49.8 / 49.5 uA and 69.7 / 69.3 uA at slow / fast). A stiff 50 uA source
  (no 200 kohm) gives every output about 9 % high (the same run: stiff_ibin_ua 53.9, stiff_ibr0_ua 75.5).
- **Range**: no range of IBIAS was simulated; the two points above (45.8 uA received, and 50 uA stiff) are
  all. The bias block's outputs follow IBIAS in proportion (the mirror's own error, ratio_ibin 0.972, does not
  depend on it), and so do every CML tail (rx_inbuf's and the rotators'), since there is no replica loop
  (rx/bias.sp): the CML swings are tail current times a res_high_po load. The CMOS parts (samplers, clock
  buffers, cml2cmos, retiming, logic) take no bias current.
- **Sensitivity of the figures: not simulated.** No row, lane or model figure was run at another IBIAS. What
  the benches say, by proportion only: cml_sel4's swing is 0.80 / 0.92 / 0.69 Vppd at tt / slow / fast
  (tb_cml_sel4, rx/bias.sp's comment) against the 0.6 to 1.0 Vppd the CML inputs are designed for
  (docs/interfaces.md), so IBIAS about 13 % low (0.69 x 0.87 = 0.60 Vppd at fast) or 8 % high (0.92 x 1.087 =
  1.00 Vppd at slow) would bring a swing to an end of that range; within that, the rows' sensitivity to
  IBIAS is not known. rx_inbuf's current (2.0 mA at tt, section 6) and so part of the front end's 4.54 mA,
  and the rotators' CML tails (three 23 uA shares each), scale with IBIAS; the energy per bit would move by
  less than the current's share, not computed. The integrator should supply 50 uA through about 200 kohm of
  output resistance (or a stiffer source about 9 % lower, 45.8 uA), as the benches do.

### Area

The IP's area (section 7): about 0.26 to 0.27 mm2, the routed logic's die 156,021 um2 (the clean-clone CI
run of e241179), the drawn rotators' row 37,090 um2 and samplers 6,930 um2 from their layouts, and the undrawn
analog blocks estimated at 59,000 to 74,000 um2 (devices' footprint times a stated factor), before the wiring
between the blocks and the floorplan, which are not estimated.
