# Logic: the loop's latency, one word against none, and the slow corner

Seen: bench `logic` on the model's development parameters (build/model/dev, "development stand-ins", not a
corner's figures) with latency_words = 1: at -3500 ppm one checker error in 32,768 bits and a largest |E0| of
7.06 codes; at 0 ppm a dither of 2.9 codes after lock. The model's own loop gave the same (4.1 to 7.1 codes at
+-3500 ppm over 3 seeds) and, at latency_words = 0, 3.9 to 5.1 codes.

Attempt 1 (latency_words = 0): the votes of a word reached the controls on the A edge right after its second
transfer, the four candidate control words decoded in advance. Same bench and parameters: 0 errors at
-3500 ppm, largest |E0| 5.09 codes; 1.5 codes after lock at 0 ppm. But the votes then have half a 125 MHz
period: a rough timing run (Yosys map to sky130_fd_sc_hd, OpenSTA at ss_100C_1v60 with a 5 % late derate, no
sizing or buffering) put the transfer-count paths 2.8 ns and the final sum, comparison and choice 5.8 ns
beyond their 4 ns. Not kept.

Attempt 2 (latency_words = 1, kept): the votes counted in stages (rtl/vote_pipe.sv: the older transfer's
pair sums on the B edge and its counts on the A edge; the newer's pair sums on the A edge), the four
candidate control words decoded in parallel with the count (rtl/rot_ctrl.sv), the lock detector and counts
fed from registered votes, the checker's count pipelined (rtl/prbs7_checker.sv), the sequencer's time-outs
counting down, the counters split at 8 bits (rtl/sat_counter.sv). A placement-level timing run (OpenROAD
global placement, repair_design, repair_timing; ideal clocks; ss_100C_1v60; 5 % late derate; 0.1 ns
uncertainty) gave a worst setup slack of -0.05 to -0.26 ns across small variants (from -2.07 ns before the
staging), on the loop's path from the registered counts to the rotator controls. On the typical parameters
(tests/cases/model_params_tt.json) the bench then met +-3500 ppm with no checker error (largest |E0| 5.99 and
5.29 codes). Unmet: the slow corner's timing is not closed by this estimate; the flow must close it.
