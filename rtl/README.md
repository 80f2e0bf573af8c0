# giquart_logic: the receiver's logic (SystemVerilog)

Synthesisable SystemVerilog, one module a file; top `giquart_logic` (giquart specification, the logic; von
Bueren et al., "5.75 to 44 Gb/s Quarter Rate CDR with Data Rate Selection in 90 nm Bulk CMOS", section III.B).

## Ports

| port | dir | what |
|---|---|---|
| clk250 | in | CLK250 from the receiver (250 MHz); d8/e8 are captured on its rising edge |
| rst_n | in | reset, active low, asynchronous assertion; each clock domain releases it through a reset_sync |
| d8[7:0], e8[7:0] | in | D0..D7 / E0..E7, bit 0 the oldest |
| clk125 | out | the logic's 125 MHz clock, divided from clk250 in one flop; the register bus is synchronous to it |
| reg_addr[7:0], reg_wdata[31:0], reg_we, reg_re | in | register bus (byte address of a 32-bit register; bits 1:0 ignored) |
| reg_rdata[31:0] | out | loaded on the rising clk125 edge where reg_re = 1, held until the next read |
| rot_se[15:0], rot_so[15:0], rot_w[31:0] | out | SE i / SO i of rotator r at bit 4r+i, W i at bit 8r+i; from flops, changing on clk125's rising edge, and at an octant boundary on its falling edge too (the order of change, below) |
| irq | out | OR of IRQ_STATUS & IRQ_ENABLE, registered |
| data_word[15:0] | out | the recovered data, 16 bits, bit 0 the oldest, a word where data_valid is 1; flops on clk125's rising edge (Data output, below) |
| data_valid | out | 1 on every word in QR, every second in HR, every fourth in FR (the words that complete 16 bits) |
| data_flag | out | with data_valid: this word's bits may not follow the last valid word's bit for bit (the first after reset, after a change of the mode in effect, in and just after a data offset ramp) |
| data_locked | out | the sequencer in TRACK (STATUS.LOCKED's state), registered, a word after the state |

`clk125` is a port that the block list does not name: the bus master (the firmware's register accessors, the
bench) must run on the clock that the bus is synchronous to.

Port budgets (flow/giquart_logic.sdc; docs/flow.md, "Port budgets"), each counted from the clock that launches
or captures the data outside the block, where that clock meets the block, never from the registers' own clock
arrival: d8/e8 change 0.10 to 0.20 ns after CLK250 rises at the clk250 port (`-min 0.10 / -max 0.20`: the AFE's
clock-to-Q from CLK250 at this port to D0..D7/E0..E7 at the logic's inputs, 100.5 to 113.7 ps at the fast
corner and 168.0 to 199.3 ps at the slow one, rounded outwards; schematic of the AFE's last stage,
bench/flow/afe_clk_q.sp, runs build/h3/afe_fast and build/h3/afe_slow), with the AFE's own edges as input
transitions on clk250 and d8/e8 and no driving cell there. The register bus and the rotator controls are timed
from the forwarded clock at port clk125 (clk125_out): the bus master drives reg_addr, reg_wdata, reg_we and
reg_re within 2.0 ns of clk125's rising edge there (from its own registers beside the block) and holds them to
the edge after; reg_rdata and irq leave it 4.0 ns of the period, and so does the data output (data_word,
data_valid, data_flag, data_locked: flops on clk125's rising edge, taken by the user's logic on the forwarded
clock's next rising edge); the rotator controls rot_se/rot_so/rot_w come
from flops and leave the rotators 4.0 ns after the edge that moves them to settle: after clk125's rising edge
for what the A edge launches, after its falling edge for what the B edge launches at an octant boundary (the
order of change, below; `-clock_fall -add_delay`, a false path each way keeping each launch edge to its own
budget).

## Modules

| file | function |
|---|---|
| giquart_logic.sv | top: wiring, clocks and resets; the votes and steps registered for the lock detector and counts |
| reset_sync.sv | asynchronous assertion, two-flop synchronous release, one per clock domain |
| clk_div2.sv | clk125 = a flop toggling on clk250 (held low in reset), and phase, the same flop's value for the clk250 domain; in the OpenROAD flow (GIQUART_KIT_CELLS) a kit clock buffer after the flop drives clk125 and a kit buffer drives phase |
| demux_1to2.sv | the final 1:2 stage: two 250 MHz transfers to a 16-bit sample word; on clk125 the data word, the mode's data samples packed from bit 0, and its count (16, 8, 4) |
| alexander_votes.sv | the early/late flag of each pair (combinational) |
| mode_votes.sv | HR's and FR's votes of a word, from its data samples alone, and their counts (combinational) |
| vote_pipe.sv | a word's early/late counts in the mode in effect, in stages: QR's older transfer's pair sums and the newer's (from the AFE's transfer, ahead of the B edge) on the B edge; QR's counts (their sums), HR's and FR's (mode_votes on the word) in the half period after the B edge, the mode's chosen on the A edge |
| loop_step.sv | the step: +1 if early - late > 3, -1 if late - early > 3 (combinational) |
| loop_track.sv | the tracking mode (LOOP_CFG.HOLDOFF, below): the second-order loop's registers (F, PHI, the phase path's count, hold-off, run and release); its verdict (late) and enables (registers) go to the step |
| code_counter.sv | the edge code, mod 64, with loop enable; a load (start code or a forced code) sets a goal that the code ramps to, one code a word, the loop waiting |
| rot_ctrl.sv | the controls of the four rotators (c, c+8+offset, c+16, c+24+offset in QR; the offset on ROT3 alone in HR, on none in FR), the applied offset ramping one code a word to its target; the mode in effect and its change (Data-rate modes); the held, +1 and -1 words decoded in advance, every value the step moves made for no step, a step up and a step down, and loop_step's verdict choosing last; a step across an octant boundary in two edges (the order of change) |
| rot_decode.sv | one rotator's SE/SO/W for a code, by the code map (combinational, its own module) |
| data_gather.sv | the data output: the 1:2 stage's word, packed by the mode in effect, gathered into 16-bit words (a shift register: QR one word, HR two, FR four), valid, the flag and the lock indication, every output a flop on the free-running clk125 |
| prbs7_checker.sv | self-synchronising PRBS7 checker of 16, 8 or 4 bits a word, with error, bit and sync-loss counts |
| lock_detect.sv | the lock verdict (below) |
| sequencer.sv | start, acquire, track, error; stuck-lane and lock time-outs (counting down); interrupt events |
| loop_stats.sv | vote, step and word counts for the firmware |
| sat_counter.sv | saturating counter, split at 8 bits with a registered carry (exact on every edge); each part's clock gated to the edges where it may change |
| clk_gate.sv | a clock gate (a latch open while the clock is low, and an AND; the kit's sky130_fd_sc_hd__dlclkp_1 in the flow) for registers that hold most of the time (below, Clock gating) |
| reg_block.sv | the bus, the register map, the interrupt register |
| hold_delay.sv | a hold delay of its own on each of reg_block's clock gate enables (the kit's dlygate4sd3_1 in the flow, a wire in RTL simulation), so that the flow's hold repair puts no delay on the address decode that the bus read shares |

## Clock gating (power)

Registers that hold most of the time take their clock through clk_gate (rtl/clk_gate.sv), enabled on every
edge where they may change (a superset is correct; only the power differs), the enable from registers or
ports, never from the loop's late step: reg_block's writable registers but LOOP_EN, HOLDOFF, OFFSET, CODE's
and START_CODE's codes (a gate a register, on a write to its address, the register taking the write data
alone: a write decode in front of the gated registers' D inputs took the hold delay of their later clock onto
the decode that the read shares, docs/failures/flow-reg-read-shared-decode.md; each gate's enable then through
a hold delay of its own, hold_delay.sv, so that the gates' own hold check puts no delay there either: failure
note flow-data-output), each sat_counter's high part (on a clear or a carry) and its low part
(on a clear, an edge that adds, a carry) where it does not add on nearly every word (GATE_LO: the votes',
the words' and the checked bits' counters keep theirs free-running), the sequencer's timer, lock_time and lock_left (in START, ACQUIRE and on
the word that loses lock) and quiet_left (where a word without a transition, or a reload, changes it), the
checker's mismatch word and count (while either holds a mismatch), and the 1:2 stage's s0 (on A edges: what it took on B edges was read
nowhere). The registers left on the free-running clocks are the loop's (vote_pipe, code_counter, rot_ctrl,
lock_detect), the word, the rotator controls and everything that the rotator controls' port budget or the
slow corner's tightest paths start from. lock_left counts down in ACQUIRE only (it counted in every state
before; it is read only in ACQUIRE and loaded on every entry to it, so nothing outside sees the change).
The mission mode (CTRL.STATS_OFF and CHK_OFF, the register map) adds gates that stop
whole blocks: every loop_stats counter part (their enables fall with STATS_OFF), the checker's own registers
(open while CHK_OFF is 0 and until it has left sync) and the 1:2 stage's data word d and d_count (read by the
checker alone: the data output, data_gather.sv, packs the 1:2 stage's word itself, so CHK_OFF stops the
checker, never the data); with both bits 0 (their reset value) the counts and the checker behave as before. Since the
clock tree has no insertion delay (flow/config.mk) a gated register is later than a free-running one by its
gate's subtree, so none of these stands before a register that the rotator controls' budget or a half
period needs early (rot_ctrl's falling-edge flops, tried behind a gate, stay free-running:
docs/failures/flow-rot-b-gate-inverter.md). In QR, vote_pipe's word for HR's and FR's votes has bits 14..0 at
0 (giquart_logic.sv), so the unused modes' vote logic holds still. The power figures are the flow's
(docs/flow.md, power_mw).

## Clocks, pairing and latency

One clock domain after the 1:2 stage. `clk_div2` makes clk125 from a flop on clk250; the flow declares it a
generated clock (divide by 2) of clk250 at that flop (or at a gate after it). Call a clk250 edge where clk125
rises "A", the other "B". A word is the transfer captured on an A edge (d[7:0], older) and the one captured on
the next B edge (d[15:8], newer). Registers that the 125 MHz domain reads from the clk250 domain change on B
edges only, half a 125 MHz period before the A edge that reads them (race-free in RTL simulation; 4 ns paths in
gates). No clk250 register reads a 125 MHz one: clk125 reaches its flops some 4 ns after CLK250's edge at the
slow corner, so a B edge could not take what an A edge launched (docs/failures/flow-mode-before-b-edge.md).

Latency: a word's votes reach the code and all 64 control bits on the A edge 3 clk250 cycles after its second
transfer was captured (a step across an octant boundary completes on the B edge after it: the order of change,
below). In model.loop.Loop's terms (the controls given after word n hold the steps of words up
to n - latency_words) the logic's latency is **latency_words = 1** (stated once in giquart_logic.sv, where the
model bench reads it); the bench's trajectory case checks it word by word against model.loop.Loop(1) and shows
that latencies 0 and 2 do not match. A latency of 0 halves the loop's dither (on the model's development
parameters: 1.5 against 2.9 codes after lock at 0 ppm, 5.1 against 7.1 codes at -3500 ppm), but leaves the
count and the choice half a period, which a rough slow-corner timing run put several ns beyond it
(docs/failures/logic-loop-latency.md).

## The loop

Votes (section III.B of the paper, and model.loop): a word holds d[0..15], e[0..15] in time order; e[i] is the
edge sample just before d[i]; d[-1] is the previous word's d[15]. For each i with d[i-1] != d[i]: early if
e[i] == d[i-1] (code + 1), late if e[i] == d[i] (code - 1). Step all four rotators one code when early - late
> 3 (+1) or late - early > 3 (-1), at most one step a word; a larger code is a later clock. One code a word is
31.25 ps in 8 ns, 3,906 ppm of slew. vote_pipe counts the votes a transfer at a time (the newer transfer's
d[-1] is the older one's last bit); the sums are the word's votes. That is the QR mode; HR and FR read other
pairs and take the word's majority as its decision (Data-rate modes, below).

### The tracking mode (loop_track.sv, LOOP_CFG.HOLDOFF; off at reset)

With HOLDOFF = 0 (the reset value) the loop is the specification's, as above: each word's decision is its step.
With HOLDOFF = 1 (the firmware sets it after lock and leaves it on: the loop that ships) and the sequencer in
TRACK, the loop is second order (rtl/loop_track.sv's comment; model.loop.Loop(holdoff=True) the same word for
word; docs/loop.md the figures and the attempts behind them):
- a phase path that accumulates the words' decisions and steps when two more one way than the other have
  come, dropping for two words after a step the decisions the same way (the step reaches the rotators about
  three words after the first sample of the word that decided it);
- a release: twelve decisions the same way in a row let the mode go for 120 words, each decision then a step
  as in the specification's loop (the slew that large low-frequency jitter needs);
- a frequency path: F (1/1024 code a word) moves 6 a phase step within +-300 (1,144 ppm); PHI adds F each word
  and gives a code step at +-1024; one code a word at most in all (a frequency step meeting a phase step the
  same way waits a word, the other way cancels). At +-1000 ppm F settles near -+262 and the phase path only
  corrects about the crossings.
Out of TRACK, or with HOLDOFF 0, every register of the mode clears. Its state changes on the word's decision
alone, not on whether the step could be taken (a load, its ramp and the offset's ramp hold a step; none
happens while a lane tracks at a fixed offset). LOOP_CFG reads ENGAGED (acting, not released), RELEASED and
FREQ (F).

Timing: loop_step's decision (late) enters only the verdict's last gates and loop_track's flops' D inputs.
The verdict to rot_ctrl keeps its form (up_v and dn_v late, up_en and dn_en from registers, the step taken
up_v && up_en): with no frequency step due up_v is the decision and up_en the phase path's readiness (the
release, or the count one short and no hold); with a frequency step up due (PHI + F from registers) up_v is
"no phase step down" and up_en 1; mirrored down. What it gives, on the model at slow and +-1000 ppm: the
dither falls from about 7 codes (the specification's loop) to about 3.2 peak to peak, margin_ui 0.3242 at
offset 0, and the jitter that the specification's loop tolerates is tolerated too (docs/loop.md,
docs/jtol.md).

## Data-rate modes (MODE; mode_votes.sv, vote_pipe.sv, rot_ctrl.sv, demux_1to2.sv, prbs7_checker.sv)

The same eight samplers and four rotators serve three data rates by the roles that the logic gives their
samples (von Bueren et al., "5.75 to 44 Gb/s Quarter Rate CDR with Data Rate Selection in 90 nm Bulk CMOS",
section III.B and Fig. 3; model/modes.py states the same roles, and model.loop.Loop(mode=...) the same loop).
A 500 MHz cycle samples, 250 ps apart, E0 D0 E1 D1 E2 D2 E3 D3: ROT0 CK, ROT1 CK, ROT2 CK, ROT3 CK, then the
four CKB. A word holds d[0..15] (D0 D1 D2 D3 of four cycles, time order) and e[0..15] (E0..E3 likewise),
bit 0 the oldest; a pair is a data sample and the edge sample just before it.

| mode (MODE) | rate | UI | pairs a word | data samples | edge samples | data role / edge role | offset | count |
|---|---|---|---|---|---|---|---|---|
| QR (0, reset) | 2 Gb/s | 16 codes | 16 | D0..D3: d[i] | E0..E3: e[i] | ROT1, ROT3 (CK, CKB) / ROT0, ROT2 (CK, CKB) | moves the data rotators: ROT1 c+8+offset, ROT3 c+24+offset | each word's own |
| HR (1) | 1 Gb/s | 32 codes | 8 | D1, D3: d[2j+1] | D0, D2: d[2j] | ROT3 (CK D1, CKB D3) / ROT1 (CK D0, CKB D2) | ROT3 alone, c+24+offset; ROT1 at c+8 (offset 0: the data half a UI after the edge) | each word's own |
| FR (2) | 500 Mb/s | 64 codes | 4 | D3: d[4j+3] | D1: d[4j+1] | ROT3 CKB / ROT3 CK | none: the two roles are ROT3's two outputs, half a UI apart by construction; OFFSET held, taken again in QR or HR | each word's own |

In every mode the bit before a word's first pair is the previous word's d[15] (a data sample in all three),
each pair votes by the Alexander rule (early if the edge sample equals the bit before, late if it equals the
data bit, none without a transition), and each word is reduced to one decision (loop_step, model.loop.step):
in QR a lead (early - late) beyond three, the specification's rule; in HR and FR the majority (any lead), as
the paper's edge detector "outputs a single early or late signal after majority voting" (HR's eight pairs and
FR's four rarely lead by more than three: a threshold of three slewed 2,584 ppm in HR and needed FR's count
carried over words). Both loops accumulate decisions in every mode (the specification's loop steps on each). The stuck-lane time-out and the lock detector read the mode's pairs: a
word has a transition when one of its pairs does, and is mixed when its pairs give both an early and a late
vote. The code c is ROT0's in every mode (CODE, START_CODE, ROT_CODES); the edge role's first sampler is on
ROT0 at c in QR, on ROT1 at c+8 in HR and on ROT3 at c+24 in FR (model.modes.edge_rotator), so that a lane
locks to another c in each mode. Rotator power-down is not built: the bias block has no per-rotator switch,
so ROT0's and ROT2's edge samples go unused in HR and FR (and ROT1's in FR) with their rotators running, and
ROT2 keeps making CLK250 in every mode.

MODE (0x50): bits 1:0 R/W, reset 0 (0 QR, 1 HR, 2 FR; a write of 3 leaves the field as it was); bits 9:8 R,
the mode in effect (rot_ctrl's register). The order of a change, so that no rotator moves by more than a code
a word (Rotator controls, below): while MODE differs from the mode in effect, the applied data offset's target
is 0 (from the word after the write: rot_ctrl registers that choice) and the offset ramps there, one code a
word as any offset move; on the word where it is 0 and takes no step, the mode in effect takes MODE's value
(every rotator is then at its nominal code c + 8r, the same in every mode); then the offset ramps to its
target in the new mode (OFFSET's value on ROT1 and ROT3 in QR, on ROT3 in HR; 0 in FR). From an applied
offset of o the change takes about |o| + 3 words (up to 2 |o| + 3, the ramp's steps waiting on words where
the loop steps the same way, one word at most), and from 0 one or two. The loop
runs on through it, on the old mode's pairs until the mode in effect changes. The edge role moves to another
rotator (8 or 24 codes of c), so the firmware restarts the sequencer (SEQ_START) after a change; the logic
does not.

A change of the mode in effect restarts the lock detector (giquart_logic.sv: its windows judged the old
mode's votes), so LOCKED falls, the sequencer leaves TRACK (ev_lost) and acquires again in the new mode; the
firmware restarts the sequencer after a change in any case.

Where the modes sit in the pipeline (timing; docs/failures/flow-mode-before-b-edge.md): nothing of them
stands before the B edge, whose stages the slow corner fills (the AFE's transfer and the older one to the B
edge's pair sums, 0.28 and 0.34 ns to spare on the routed logic before the modes). QR's counts are made as
before; HR's and FR's votes read the data samples alone, so mode_votes takes them from the 1:2 stage's word
(registered on the B edge) in the half period after it, which has about 7 ns at slow (clk125's flops clock
some 4 ns after clk250's) and had 1.2 ns to spare; the mode in effect, a clk125 register, chooses among the
three counts on the A edge. A first cut that chose the pairs before the B edge (a clk125 register read by
clk250 flops there) and summed the older transfer's lead there missed setup by 7.9 ns at slow.

The data word (demux_1to2, registered on clk125 for the checker, from the word registered on the B edge): the mode's data samples, oldest first,
packed from bit 0, 16, 8 or 4 valid bits a word (QR d[i]; HR d[2j+1]; FR d[4j+3]), the bits above 0, with
its count (16, 8, 4). The PRBS7 checker checks those bits and counts them in BIT_COUNT (16, 8 or 4 a word in
sync); it enters sync after 32 clean bits (2, 4 or 8 words) and ends it on a word with 4 errors of QR's 16,
3 of HR's 8 or 2 of FR's 4 (PRBS7 checker, below).

Latency: unchanged in every mode. A word's votes reach the code and the controls on the same A edge as in
QR (latency_words = 1); the mode only selects which samples the votes and the data word read, before the
registers that the latency counts. Bench logic checks the code word by word against model.loop.Loop(1,
mode=...) in HR and FR (bench/logic/test_modes.py).

## Data output (data_gather.sv)

The recovered data leave the block on data_word[15:0] (bit 0 the oldest) with data_valid, data_flag and
data_locked, flops on clk125 (the bus's clock; the user's logic takes them on the forwarded clock, as the bus
master does). The source is the 1:2 stage's word (demux_1to2's word_d, clk250 flops loaded on B edges),
taken on the A edge after and packed by the mode in effect as demux_1to2 packs the checker's data word d (the
mode's data samples, 16, 8 or 4 a word, from bit 0). d stays behind CTRL.CHK_OFF's clock gate with the
checker, its only reader; the port does not read it, so CHK_OFF stops the checker alone and the data output
runs on in mission mode (a first version read d with d's gate removed: failure note flow-data-output).
data_gather shifts each word's n new bits in at the top of data_word, so that after 16 bits the port holds them in time order: in QR
data_valid is 1 on every word, in HR on every second, in FR on every fourth; data_word changes on every word
(in HR and FR a half or a quarter of it), and a reader takes it where data_valid is 1.

What the port gives:
- While the lane tracks (data_locked; the sequencer's TRACK) at a held data offset inside the eye, no bit is
  lost or repeated: the logic's clocks come from ROT2, which the loop moves with the data, so each 125 MHz
  word holds the next 16, 8 or 4 of the line's bits (the logic bench's checks, bench/logic/README.md, "The
  data output": every mode, +-1000 ppm, both loops).
- Across a data offset ramp (an OFFSET write, and the ramps of a mode change): the data samples move with the
  applied offset, one code a word; a ramp that takes them across half a UI from their bits' centre (8 codes in
  QR, 16 in HR; FR applies no offset) moves every sample to the neighbouring bit, so one bit is lost (a later
  offset) or repeated (an earlier one) once, and words sampled on a crossing hold wrong bits. data_flag is set
  on every valid word gathered from the ramp's first word to four words after its last (the word the port
  takes shows the applied offset two words after its step; twice that), whether or not the ramp crosses half a
  UI: the logic does not know where the eye's centre lies. (In QR the votes read the data samples too, so an
  offset of more than a few codes also moves the loop: the logic bench's offset case sees the checker's
  errors from 6 codes on at tt; offsets of +-3 codes keep every bit, ramps included: its offset_sweep.)
- Across a change of the mode in effect: the data word's width changes on the edge where rot_ctrl changes the
  mode (with the applied offset at 0); the bits of the old mode's partial word are dropped, the gathering
  starts again with the first word of the new width, and that first valid word is flagged. The line's rate
  changes with the mode, so no bit of the old rate follows on from the new one's anyway; the sequencer leaves
  TRACK a few words after a change (Lock), and data_locked falls with it.
- Not flagged: what the loop cannot follow (a frequency offset beyond its slew limit, where the samples slip
  and the sequencer may still show TRACK: bench logic's beyond_* cases), and a data offset held on a crossing
  (the eye's edge, which the firmware's sweep seeks): the samples themselves are wrong there.
- After reset data_word is 0 and data_valid 0 until the first word; the first valid word is flagged.

## Rotator controls: one code a word, and the order of change (code_counter.sv, rot_ctrl.sv)

ROT2 makes CLK250 through the divider, so a change of its code moves CLK250's edges: one code 31.25 ps, a jump
of 32 codes up to 1 ns of one CLK250 cycle. So every rotator's code moves by at most one code a word:
- The loop steps one code a word (above).
- Loads ramp. A start (the sequencer's START word, after reset and on SEQ_START, with START_CODE) and a CODE
  force set code_counter's goal; from the load's own edge the code moves one code a word towards it, the
  shorter way round (a goal 32 codes away: up), in up to 32 words (256 ns). While a load or its ramp holds the
  code (busy), the loop takes no step (none is counted or seen by the lock detector); its first step is taken
  on the A edge after the one on which the code arrived. A load of the code held, or of a code one away, takes
  one edge, as a load always did.
- The data offset ramps. OFFSET holds the clamped value at once; the offset that the controls apply moves one
  code a word towards it through the range (not the short way round, which would leave the range that the
  clamp guards), in up to OFFSET_MAX - OFFSET_MIN = 37 words. A data rotator moves by the code's step plus
  the offset's: the offset's step waits on a word where the code steps the same way and is taken on the
  others (the data rotators hold where the two go opposite ways), so no data rotator moves more than a code a
  word. It waits one word at most: on the word after one it waited, the loop's step its way is held (not
  taken, counted or seen by the lock detector), so that a loop slewing that way on every word (as it may with
  the data samplers on a crossing, where the votes wander) cannot stall the ramp; during a ramp the loop then
  slews at least half a code a word (1,953 ppm) the offset's way, and freely the other way. ROT_CODES reads
  the codes that the controls apply.

Order of change. A rotator's selectors (SE, SO) pick the two phases that its interpolator blends, and a
selector may change its choice only while its pair has no cell (giquart block list); changed on the same edge
as W, the phase it leaves or takes stays in the blend for the selector's switching time, and at a boundary
the CK edge then lands 20 to 25 ps outside the old-to-new range (53 ps with the selector 150 ps late: the
design review's figures, not simulated here). So no edge changes both a rotator's selectors and its cells:
- inside an octant (codes 8k .. 8k+7) a step is one W bit, on the A edge (clk125 rising), as it always was;
- at an octant boundary b (b mod 8 = 0, between codes b - 1 and b; b = 0 is the wrap 63 | 0), where the
  selector that changes has no cell at code b (b = 16p + 8: the even selector, SE p <-> SE p+1, all eight
  cells on the odd pair; b = 16p + 16 mod 64: the odd selector, SO p <-> SO (p+1) mod 4, no cell on it), a
  step takes the A edge and the falling edge after it (B, 4 ns later):
  - up (b - 1 -> b): A edge W, taking the last cell off the old choice (W7 set, or W0 cleared), so the phase
    moves on the A edge as for any step; B edge the selector, its pair empty;
  - down (b -> b - 1): A edge the selector first, its pair empty at b; B edge W, a cell onto the new choice
    (W7 cleared, or W0 set), so this phase move alone comes 4 ns after the A edge.

Between the two edges the rotator holds the selectors of b - 1 with the cells of b, which by the code map gives
code b's phase (the selector in which the two codes differ has no cell; the drawn rotator's table puts it 9 to
12 ps early, as the unselected pair still feeds through: docs/failures/rot-idle-selector.md): model/codemap.py's
between word of b, which it reads as b (phase_code, unpack_phase), while decode, encode and unpack are a code's own (settled)
words; after every B edge every rotator holds a settled word. The data rotators cross at their own codes by
the same rule. Reset: the settled controls of codes 0, 8, 16, 24 (CLK250 runs through reset). In the RTL the
bits that a boundary moves on the B edge (SE, SO, W0, W7) are each the XOR of a rising-edge flop and a
falling-edge flop, which change 4 ns apart and never together, so the output changes once per change; W1..W6
are rising-edge flops. What it does to the loop: every step is one code a word, taken on the A edge after its
decision (latency_words = 1); no step is lost or held at a boundary; only a step down across a boundary
reaches the phase 4 ns late (the first word after it sees the new phase in its last 500 MHz cycle of four,
not its last three). model.loop.Loop.controls() gives the lane model the same sequence
(model.codemap.pack_sequenced); bench logic checks the code word by word against the model and the order at
every edge of every case. A design that put every W move on the B edge (no XOR) was tried first and dropped:
it delays every step's phase by 4 ns, and on bench logic's lock_start_codes case it raised the mean |E0|
after lock from 1.5-1.7 to 1.9-2.0 codes and the steady largest from 4.01 to 5.0 codes, failing a check
(docs/failures/rotator-control-order.md). Timing: the late step chooses last among each rotator's held, +1
and -1 words (W) and its own and the code below's selectors (SE/SO), decoded from registers and XORed with the
falling-edge flops before the choice; the falling-edge flops take the codes registered on the A edge, a half
period from registers only.

## Lock (lock_detect.sv)

A word is *near* when its edge samples straddle a crossing: it holds both an early and a late vote, or its
step reverses the last step taken (words without a step leave the last step as it was). Windows of
LOCK_CFG.window words (64) are judged in turn; a window is good with at least LOCK_CFG.near_min (4) near words.
LOCKED comes after LOCK_CFG.windows (2) good windows in a row and goes after as many bad ones.

Why it holds: while the loop slews towards the crossings its votes are one-sided and it steps one way, so no
word is near. While it tracks, at any offset within the slew, the code dithers about the crossing, with
reversals where the votes are clean and mixed votes where noise, jitter and ISI spread the crossing. Two
windows at least, because a start at the metastable point half a UI away gives mixed votes too and could make
one window good before the loop leaves it. What it does not do: beyond the slew limit (the bench runs
+-5000 ppm) the loop slips cycles and the slips make near words, so LOCKED can stay set there; the checker's
errors and sync losses show the slips.

## Sequencer (sequencer.sv)

START (one word: load START_CODE into the code, which ramps to it one code a word with the loop waiting,
above; clear the lock detector; the error flags are cleared on the edge that leaves START, so STATUS still
shows STUCK_ERR or LOCK_ERR through the START word) -> ACQUIRE ->
TRACK on lock -> back to ACQUIRE on lock lost. In ACQUIRE or TRACK, STUCK_TIMEOUT words in a row without a data
transition set STUCK_ERR (state ERROR); in ACQUIRE, LOCK_TIMEOUT words without lock set LOCK_ERR (state
ERROR). ERROR waits for SEQ_START; the loop keeps running throughout while LOOP_EN. A time-out of 0 is off. The
events (lock, stuck lane, lock time-out, lock lost) set IRQ_STATUS bits. START is entered after reset and on
SEQ_START: SEQ_START is a one-word pulse (reg_block) that the sequencer takes on the next edge, so for the
word after the write STATUS reads the old state (ERROR with its flag after an error, TRACK after a lock), then
START with the old flags for a word, then ACQUIRE with them cleared. The time-outs and LOCK_TIME count from
the edge that leaves START. The firmware waits these two words out before its first STATUS read
(fw/README.md, step 2).

## PRBS7 checker (prbs7_checker.sv)

x^7 + x^6 + 1 (b[n] = b[n-7] xor b[n-6], the pattern of bench/measure/prbs.py), on the data word's valid bits:
16, 8 or 4 a word by the mode (Data-rate modes). Hunting, each word's bits are checked against themselves and
the 7 bits before them; a word whose bits and the 7 before are all zero never counts as clean (in QR: an
all-zero word). 32 clean bits in a row (two words in QR, four in HR, eight in FR) load the checker's own
generator from the last 7 bits received: in sync. In sync the generator runs by itself and each received bit
that differs from it is one error, so a flipped bit counts once. The mismatches are counted two words after
the word (a pipeline); a word with 4 errors or more (3 of HR's 8 bits, 2 of FR's 4: a slip makes about half
the bits wrong, and one isolated error never ends sync) ends sync on the edge that counts it (lost flag,
sync-loss count), the word received meanwhile is not counted, and hunting starts again. ERR_COUNT and
BIT_COUNT count only words compared in sync, BIT_COUNT the word's valid bits.

## Register map (reg_block.sv holds the same table)

R read, W write, W1C write 1 to clear, P write 1 for a one-word pulse (reads 0). Unlisted addresses read 0;
writes to them or to read-only registers do nothing.

| addr | name | bits | access | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | ID | 31:0 | R | 0x47510100 | "GQ" (31:16), major 1 (15:8), minor 0 (7:0) |
| 0x04 | CTRL | 0 | R/W | 1 | LOOP_EN: the loop steps the code |
| | | 1 | R/W | 0 | CNT_FREEZE: the checker and loop counts hold |
| | | 2 | R/W | 0 | STATS_OFF: the loop counts (VOTES, STEPS, WORD_COUNT) hold and their clocks stop (mission mode: power; a CTRL write without it turns them on again) |
| | | 3 | R/W | 0 | CHK_OFF: the PRBS7 checker leaves sync and stops, its counts (ERR_COUNT, BIT_COUNT, CHK_STATUS) hold, its clocks stop; cleared, it hunts afresh (mission mode: power) |
| | | 8 | P | 0 | SEQ_START: restart the sequencer (start code, lock search) |
| | | 9 | P | 0 | CNT_CLEAR: clear the checker and loop counts |
| 0x08 | STATUS | 1:0 | R | 0 | sequencer state: 0 start, 1 acquire, 2 track, 3 error |
| | | 2 | R | 0 | LOCKED (state is track) |
| | | 3 | R | 0 | STUCK_ERR: no data transition for STUCK_TIMEOUT words |
| | | 4 | R | 0 | LOCK_ERR: no lock within LOCK_TIMEOUT words |
| | | 5 | R | 0 | CHK_SYNC: the PRBS7 checker is in sync |
| | | 6 | R | 0 | LOCK_DET: the lock detector's present verdict |
| | | 7 | R | 0 | IRQ: the irq output |
| 0x0C | IRQ_STATUS | 0 / 1 / 2 / 3 | W1C | 0 | lock reached / stuck lane / lock time-out / lock lost |
| 0x10 | IRQ_ENABLE | 3:0 | R/W | 0xF | irq = OR of IRQ_STATUS & IRQ_ENABLE |
| 0x14 | CODE | 5:0 | R, W | 0 | R: the edge code (ROT0) now; W: force the code: it ramps there one code a word, the shorter way (32: up), the loop waiting |
| 0x18 | START_CODE | 5:0 | R/W | 0 | the code that a (re)start loads (ramping as a forced code) |
| 0x1C | OFFSET | 31:0 | R/W | 0 | data offset in codes: a write takes bits 7:0 as -128..127 and clamps to OFFSET_MIN..OFFSET_MAX (-24..+13, below); reads the clamped value, sign-extended; the controls ramp to it one code a word |
| 0x20 | ROT_CODES | 5:0 / 13:8 / 21:16 / 29:24 | R | 0 / 8 / 16 / 24 | the codes that the controls apply now, ROT0 (c), ROT1 (c+8+offset), ROT2 (c+16), ROT3 (c+24+offset), with the offset as it ramps to OFFSET's (the cells take them on the falling edge after) |
| 0x24 | STUCK_TIMEOUT | 15:0 | R/W | 512 | words without a data transition before STUCK_ERR (0: off) |
| 0x28 | LOCK_TIMEOUT | 15:0 | R/W | 4096 | words from a start without lock before LOCK_ERR (0: off) |
| 0x2C | LOCK_CFG | 7:0 | R/W | 64 | lock window in words (0: 256) |
| | | 15:8 | R/W | 4 | near words that make a window good |
| | | 19:16 | R/W | 2 | good windows in a row for lock, bad ones for its loss (0 acts as 1) |
| 0x30 | LOCK_TIME | 15:0 | R | 0 | words from the last start to lock |
| 0x34 | CHK_STATUS | 0 / 1 / 31:16 | R | 0 | in sync / lost sync since the last clear / sync losses since the last clear |
| 0x38 | ERR_COUNT | 31:0 | R | 0 | checker bit errors (in sync) |
| 0x3C | BIT_COUNT | 31:0 | R | 0 | bits compared (in sync) |
| 0x40 | VOTES | 15:0 / 31:16 | R | 0 | early votes / late votes |
| 0x44 | STEPS | 15:0 / 31:16 | R | 0 | up steps / down steps |
| 0x48 | WORD_COUNT | 31:0 | R | 0 | 125 MHz words |
| 0x4C | LOOP_CFG | 0 | R/W | 0 | HOLDOFF: the loop's tracking mode, the second-order loop (The loop, the tracking mode); 0 is the specification's loop |
| | | 8 | R | 0 | ENGAGED: the mode acts now and is not released (HOLDOFF, state track, no release) |
| | | 9 | R | 0 | RELEASED: the mode acts now and is released (each decision a step, as the specification's loop) |
| | | 31:16 | R | 0 | FREQ: the frequency path's rate F, 1/1024 code a word, two's complement -300..300, sign-extended; 0 where the mode does not act |
| 0x50 | MODE | 1:0 | R/W | 0 | the data-rate mode: 0 QR (2 Gb/s), 1 HR (1 Gb/s), 2 FR (500 Mb/s); a write of 3 leaves the field as it was |
| | | 9:8 | R | 0 | the mode in effect: it takes MODE's value once the applied data offset has ramped to 0, and the offset then ramps to OFFSET's as the new mode applies it (Data-rate modes) |

Counts (0x38 to 0x48) run from reset or CNT_CLEAR, hold while CNT_FREEZE, and saturate. Time: one word is
8 ns, so the reset time-outs are 4.1 us (stuck lane) and 32.8 us (lock).

STATS_OFF and CHK_OFF reset to 0, so the counts and the checker run from reset as before, for the firmware's
bring-up (its eye sweep reads the checker) and for every bench that reads them; the firmware's writes of CTRL
(LOOP_EN, with CNT_FREEZE or the pulses) leave them 0. A host that needs neither while the lane carries its
traffic (mission mode) writes CTRL = LOOP_EN | STATS_OFF | CHK_OFF: loop_stats and the checker then see no
clock edge (rtl/loop_stats.sv, rtl/prbs7_checker.sv; the lock detector, the sequencer and the loop do not
read them). CHK_OFF never stops the data output (Data output): the 1:2 stage's data word runs on. The logic's
power figure is taken in that mode, with the data output flowing (docs/flow.md, "Power").

The data offset range OFFSET_MIN..OFFSET_MAX (parameters of giquart_logic, with the same defaults in reg_block;
it must hold 0 and lie in -32..31, or elaboration stops) is -24..+13 codes, inside the offsets at which the
data samplers' retiming across ROT2's clocks holds setup and hold at both the slow and the fast corner. Bench retime
(schematic; run folders build/samp/retime_slow and build/samp/retime_fast, 2026-12-19) gave
offset_min_codes..offset_max_codes = -28..+14 at slow and -26..+19 at fast, -26..+14 common to both (its lower
end from fast, 8.8 ps of shift beyond -26 codes still holding; its upper end from slow, 21.5 ps beyond +14).
The bench stands in for the rotators, so their INL (3.21 degrees at slow, 17.8 ps a rotator, up to 35.7 ps
between a data rotator and ROT2) and the samplers' mismatch (about 8 ps more resolve time over bench
sampler's 16 samples) are not in those figures; they take one code off the upper end and two off the lower. It reaches past the crossings (-8, +8): the clamp guards the retiming, not the eye, which the firmware's
offset sweep finds. Bench logic reads the range from the RTL and checks the clamp at both ends.

## Size and timing (estimates before the flow)

`make rtl-check` (run 2026-12-19 with the offset range -24..+13, after vote_pipe's counts moved before the A
edge): Yosys `synth` gives 4,077 generic cells with 584 flops; mapped to sky130_fd_sc_hd (typical Liberty, no
sizing or buffering) 3,308 cells and 31,013 um^2 (before that move 4,137, 596, 3,305 and 31,244; with the
placeholder range -8..+7 it was 4,116, 594, 3,246 and 31,067: the offset's top bits were copies of
its sign there and merged). A placement-level timing run outside the flow, made before the range was set
(OpenROAD global placement, repair_design and repair_timing; ideal clocks; ss_100C_1v60; 5 % late derate;
0.1 ns uncertainty) left a worst setup slack of -0.05 to -0.26 ns across small variants of this RTL, on the
loop's path from vote_pipe's registered counts through the comparison to the rotator controls, and at least
+0.15 ns on the 4 ns paths between the domains. None of this is the flow's figure: the flow (clock tree,
parasitics, its own repair) has to close the slow corner; docs/flow.md has the flow's figures.

With the order of change and the load ramps (rot_ctrl, code_counter; `tclsh bench/logic/rtl_check.tcl`,
2026-12-20, on the tree with the loop's hold-off mode): 4,533 generic cells with 713 flops (40 on the falling
edge), 3,711 mapped cells and 36,249 um^2, against 4,449, 640, 3,551 and 33,567 um^2 for the same tree with
the one-edge decode and jumping loads (build/h4/cur_base, a copy): the falling-edge flops and XORs of the
boundary bits, the goal and applied-offset registers, three decoded words a rotator. The flow's run on rtl/ as it stood at 00:55 UTC on 2026-12-20 (routed, build/h3/live/build/flow;
docs/flow.md) missed setup at slow by 2.22 ns on rot_ctrl's falling-edge flops, whose D inputs then held the
code, the offset's adder and a decode in the 4 ns half period (docs/failures/flow-rot-ctrl-half-period.md);
rot_ctrl now chooses the falling-edge values on the A edge into rising-edge registers (se_pend, so_pend,
w_pend), so that a falling-edge flop's D input is the XOR of two registers. The counts above are from before
that change, and the flow has not been run on it.

With the clock gates (rtl/clk_gate.sv) and rot_ctrl's rising-edge flops reset to 0 (`make rtl-check`,
2026-12-20): 5,091 generic cells with 818 flops, 4,350 mapped cells and 41,831 um^2, against 5,106, 818,
4,264 and 41,341 um^2 on the tree just before (the gates' latches and enables; the flops are the same). The
flow's figures on it: docs/flow.md ("Power", "Last run").

With the data-rate modes (`make rtl-check`, 2026-12-20): 5,576 generic cells with 842 flops, 4,659 mapped
cells and 44,540 um^2 (against 5,091, 818, 4,350 and 41,831 um^2 before): HR's and FR's votes and counts and
the mode's choice in vote_pipe, the words' own votes for VOTES (early_v, late_v), the data word's packing,
the checker's three widths, MODE and the mode in effect. The flow on it missed setup at slow on the register
bus read (build/co/flowmodes3, docs/flow.md, "Last run": the run before).

With reg_block's clock gates one a register, vote_pipe's old_prev and rot_ctrl's late step chosen last
(`make rtl-check`, 2026-12-20; docs/failures/flow-reg-read-shared-decode.md): 6,187 generic cells with 843
flops, 5,099 mapped cells and 46,353 um^2; with the first two alone 5,610, 843, 4,726 and 44,531 um^2 (the
three step cases of rot_ctrl are the 373 cells between). The flow's figures on it: docs/flow.md, "Last run"
(setup and hold met at both corners).

With the data output (data_gather.sv, hold_delay.sv; `make rtl-check`, 2026-12-22): 6,504 generic cells with
824 flops, 5,317 mapped cells and 47,780 um^2, against 6,321, 797, 5,069 and 46,094 um^2 on the tree just
before (data_gather's 28 flops and its shift muxes; the hold delays are wires outside the flow). The flow's
figures on it: docs/flow.md, "The data output" (setup and hold met at both corners, build/co/flow3).

## Checks

- `make rtl-check` (bench/logic/rtl_check.tcl): Yosys `read_slang`, `synth -top giquart_logic`,
  `check -assert`, and Icarus `-g2012 -Wall`, with no warning; a map to sky130_fd_sc_hd for a cell count.
- bench `logic` (bench/logic/run_logic.py, cocotb on Icarus around model.lane with
  tests/cases/model_params_tt.json; row logic_bench, and the stuck-lane flag of row stuck_lane_flag): the
  cases and checks of bench/logic/checks.py, described in bench/logic/test_logic.py. Last run
  (`signoff sim signoff/giquart.toml logic logic_reset --out build/logic/final -j 1`, 2026-12-19, RTL on the
  model with tests/cases/model_params_tt.json, offset range -24..+13): 0 failed checks of 72 (and the 5 listed
  misses of bench/logic/README.md missed again); lock
  from codes 0, 16, 32, 48 and half a UI away in 129 words (1.03 us; within a code of the crossing after 7 to
  9 words); the code's rate at +-1000 ppm -0.2557 / +0.2563 codes a word (the data's: -0.2557 / +0.2563), at
  +-3500 ppm -0.8929 / +0.8993 (-0.8929 / +0.8991), no checker error in 32,768 bits each; at +-5000 ppm the
  code moves -0.156 / +0.187 codes a word against the data's -1.274 / +1.286 and the checker counts 1,116 /
  1,190 errors with 143 / 140 sync losses (the loop slips; LOCKED stays set there, see Lock); 24 planted
  errors counted 24; the stuck lane flagged 513 words after the start; in the offset case (+1000 ppm)
  offsets 0 and the return to 0 gave no error in 4,096 bits, -8 gave 85 errors and 12 sync losses.
  `docs/plots/training_trace.png` (bench/logic/plot_training.py) is the code from reset to tracking at
  +1000 ppm from that run.
  Run with the order of change and the load ramps, and the loop's hold-off mode's cases
  (`signoff sim signoff/giquart.toml logic logic_reset --out build/h4/logic3 -j 1`, 2026-12-20, RTL on the
  model, tests/cases/model_params_tt.json as it stood then): 0 failed checks of 156 (161 recorded, the 5
  listed misses missed again at 4.01 codes), logic_reset 0 unknown outputs. Check controls_in_order held at
  every edge of all 24 cases (bench/logic/order.py; 7,786 octant boundary crossings up, 9,178 down, 2,167
  of them over the wrap, none out of order); case loads: forces of +31 x 3, -31 x 3 and +32, a START_CODE
  restart of 21 codes, a SEQ_START restart of 8, OFFSET 0 -> 13 -> -24 -> 0 and a force with an offset
  write, each one code a word, every rotator across every boundary both ways; case offset_against_slew at
  +3500 ppm: OFFSET to -24 in 43 words (the loop slewing its way), back in 25. Unchanged from before: lock in
  129 words from every start (within a code of the crossing 11 to 15 words after the load, the start's ramp
  included), mean |E0| after lock 1.47 to 1.67 codes, the rates at +-1000 ppm -0.2557 / +0.2563 and at
  +-3500 ppm -0.8931 / +0.8993 codes a word, no checker error, largest |E0| 4.99 / 4.71 and 5.99 / 5.29
  codes; the trajectory equal to model.loop.Loop(1) over 804 words; offset -8 gave 96 errors and 12 sync
  losses. bench/logic/lock_codes.py on the same parameters (build/h4/lock1): code 57, offset 0, lock in 129
  words.
  The tracking mode's cases of the earlier hold-off mode with its rate gate (rtl/loop_holdoff.sv, since replaced
  by rtl/loop_track.sv; bench/logic/README.md has the runs of the loop as it is now) in the run `signoff sim signoff/giquart.toml logic
  --out build/h6/logic_run1 -j 1` (2026-12-20, the same tree with the order of change; failures 0, 156 checks
  passed, the 5 listed misses): the RTL's code equal to model.loop.Loop(1) word by word over 1,854 words, 453
  of them in the specification's loop and 1,401 with HOLDOFF (781 steps blocked), the gate's verdict equal at
  every word, off before lock and engaged from the word of the HOLDOFF write on (324 words after lock, the
  gate's 256 words of tracking behind it), LOOP_CFG reading NET -67 as the model; in the mode at +-1000 ppm the code's rate -0.2558 / +0.2563 codes a word, dither 3.18 / 3.25
  codes peak to peak (the specification's loop about 7), engaged in every word; at +-2000 and +-3000 ppm the
  gate off in every word, rates -0.5110 / +0.5130 and -0.7657 / +0.7703 (the data's -0.5110 / +0.5130 and
  -0.7657 / +0.7703), largest |E0| 6.58 codes; the ramp from +1000 to +2500 ppm over 2,048 words: released at
  1,248 ppm, no checker error in 69,632 bits, largest |E0| 5.96 codes, the rate at +2500 ppm -0.6382 codes a
  word (the data's -0.6384).
  With the clock gates (rtl/clk_gate.sv) and rot_ctrl's rising-edge flops reset to 0 (`signoff sim
  signoff/giquart.toml logic --out build/co/logic_cg2 -j 1`, 2026-12-20, RTL on the model): failures 0, the 5
  listed misses missed again, stuck_lane_error 1; lock in 129 words from every start, the rates at +-1000 ppm
  -0.2557 / +0.2563 and at +-3500 ppm -0.8931 / +0.8993 codes a word, the tracking mode's dither 3.18 / 3.25
  codes peak to peak at +-1000 ppm, its release at 1,248 ppm: the same figures as before the gates;
  logic_reset (build/co/reset_cg2) 0 unknown outputs. The model bench at tt on that RTL (`signoff sim
  signoff/giquart.toml model --corner tt --out build/co/model_cg2 -j 1`): lock_time_us 18.822 (reset to
  centred), log10_ber -30, margin_ui 0.2989, as before. With the votes', words' and bits' counters' low
  parts free-running again (build/co/logic_cg4, build/co/reset_cg4): the same figures, failures 0,
  0 unknown outputs; the model bench at tt (build/co/model_cg4): lock_time_us 18.822, log10_ber -30,
  margin_ui 0.2989.
  With the data-rate modes as they were then (HR a lead beyond three, FR its count carried over words; both since
  replaced by the majority) (`signoff sim signoff/giquart.toml logic --corner tt --out build/co/logic_m6 -j 1`,
  2026-12-20, the RTL of the last flow run (docs/flow.md), RTL on the model with tests/cases/model_params_tt.json, through model.params.for_mode for HR
  and FR): failures 0, the 5 listed misses missed again (4.01 codes), stuck_lane_error 1; every QR figure as
  before (lock in 129 words from every start, the rates at +-1000 ppm -0.2557 / +0.2563 and at +-3500 ppm
  -0.8931 / +0.8993 codes a word). HR: lock in 129 words from codes 0, 24 and half a UI away (mean |D0 error|
  1.35 to 1.51 codes over the 64 words after lock); at +-1000 ppm rates -0.2526 / +0.2567 codes a word (the
  data's -0.2557 / +0.2563), largest |D0 error| 4.76 / 4.86 codes, no checker error in 2,048 bits each;
  the RTL's code equal to model.loop.Loop(1, mode='hr') over 381 words (197 steps), QR's pairs and latencies
  0 and 2 not; 12 planted errors counted 12 (with 12 flips of e8, unread); the stuck lane flagged 65 words
  after the start (STUCK_TIMEOUT 64). FR: lock in 129 to 193 words (mean |D1 error| 0.97 to 1.04 codes); at
  +-1000 ppm rates -0.2555 / +0.2540 codes a word, largest |D1 error| 3.72 / 4.76 codes, no error in 1,024
  bits each; equal to model.loop.Loop(1, mode='fr') over 451 words (159 steps), while each word's own count
  (the lead not carried) misses 444 of them; 12 planted errors counted 12; the stuck lane at 65 words. The
  change of mode with OFFSET 5 (QR -> HR -> FR -> QR, the loop on): the data rotators' offsets 5/5 -> 0/0 ->
  0/5 -> 0/0 -> 5/5 one code a word, the mode in effect after at most 12 words, a write of 3 ignored, every
  edge in order. 222 checks passed. Wall time: 143.8 s against 122.3 s for the tree before the modes, the two
  run side by side on this machine (bench/logic/run_logic.py, /tmp run folders), 12 to 15 s of it the mode
  cases and the rest the larger RTL in the QR cases (alone: 140.6 s, build/co/logic_m6; 113.5 s before the
  modes, build/co/logic_before, at another load). The fault of tests/faults/logic_step_threshold.patch on
  this RTL: failures 9 (the trajectories of QR, the tracking mode, HR and FR; a patched copy, /tmp run).
- bench/logic/lock_codes.py PARAMS_JSON --out DIR [--mode hr|fr]: the code the logic locks to on the lane model of one corner
  at 0 ppm, and the controls its decode drives at that code (read from rot_se/rot_so/rot_w), for the
  transistor lane (bench/logic/README.md gives the rule and the files). On tests/cases/model_params_tt.json
  (2026-12-19, run folder build/logic/lock_final): code 57 (the model's crossing code 9.06 plus three UIs),
  offset 0, lock in 129 words. With the modes (2026-12-20, run folders build/co/lock_qr, lock_hr, lock_fr):
  QR code 57 as before; `--mode hr` code 49 (the model's D0 crossing code 17.18 plus a UI of 32 codes), lock
  in 129 words; `--mode fr` code 1 (the D1 crossing code 1.29), lock in 129 words.
- bench `logic_reset` (bench/logic/reset.tcl; row reset_unknowns): every input X before and during reset,
  then driven; counts the output bits (117 with the data output; 98 before it) that are X or Z at any checkpoint after reset (87 checkpoints,
  register reads included): 0 (run build/logic/final, 2026-12-19). tests/test_logic_reset.py runs it on a copy with a deliberate unreset
  register (tests/cases/logic_unreset.patch): 6.
