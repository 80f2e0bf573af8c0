# Logic: a rotator's controls changed all at once, and loads jumped

Seen (the design review, from the RTL; not simulated here): rtl/rot_ctrl.sv's decode changed SE, SO and W of a
rotator on one clk125 edge. At an octant boundary that changes a selector while its pair still has (or
already gets) a cell, against the rule of the giquart block list (a selector changes its choice only while its
pair has no cell): for the selector's switching time the phase that it leaves or takes is in the blend, and the
review puts one CK edge 20 to 25 ps outside the old-to-new range (53 ps with the selector 150 ps late). And a
load moved all four rotators at once by up to 32 codes: a START_CODE restart, a CODE force or the sequencer's
restart (rtl/code_counter.sv), and an OFFSET write the data rotators by up to 37. ROT2 makes CLK250 through
the divider, so such a jump shortens a CLK250 cycle by up to 1 ns.

Cause: the decode was written for settled codes only (the old rtl/rot_decode.sv comment left an order of
change "if the rotators need one" for later), and the loads were written as a register load.

Fix, attempt 1 (dropped): every selector on clk125's rising edge and every W on its falling edge, 4 ns later
(a step down across a boundary taking the selectors of the code below on the rising edge). It keeps the order
at every boundary with one flop a bit, but it moves every step's phase 4 ns later. Bench logic's
lock_start_codes case (tests/cases/model_params_tt.json, build/h4/dev/lsc_base against build/h4/logic1, both
2026-12-20; RTL on the model) then gave a mean |E0| after lock of 1.87 to 1.95 codes against 1.53 to 1.72 with
the one-edge decode, and a steady-state largest of 4.99 to 5.0 codes against 4.01; its centred_half_ui check
failed (the largest of the first 64 words above the steady state's by a hair).

Fix, attempt 2 (kept): ordinary steps as before, the whole step on the rising edge; only a step across a
boundary takes two edges, up W first (rising) and the selector on the falling edge, down the selector first
(rising) and W on the falling edge (rtl/rot_ctrl.sv, rtl/README.md "Rotator controls"). The bits that a
boundary moves on the falling edge (SE, SO, W0, W7) are the XOR of a rising-edge and a falling-edge flop. Every
load ramps one code a word (code_counter's goal; rot_ctrl's applied offset, whose step waits where the code
steps the same way), and the loop takes no step while a load or its ramp holds the code. The same lock case
then gave a mean |E0| of 1.47 to 1.67 codes and a largest of 4.01 (build/h4/dev/lsc2). Bench logic's case
`loads` and its check `controls_in_order` in every case (bench/logic/order.py) check both rules; planted
bugs (everything on the rising edge; a step down moving W first; a load that jumps) each failed them
(build/h4/dev/mutB1..3). Open: flow/giquart_logic.sdc times the controls from the rising edge only and needs
falling-edge output delays (`-clock_fall -add_delay`) before the flow is run with this RTL.
