// lock_detect: is the loop tracking (its edge samplers on the data crossings)?
//
// A word is "near" when its edge samples straddle a crossing: it holds both an early and a late vote, or
// its step reverses the last step taken (up after down or down after up; words with no step leave the last
// step as it was). While the loop acquires (slews towards the crossings from a code away from them) its
// votes are one-sided and it steps one way, so no word is near; while it tracks, at any frequency offset
// within its slew (up to about 3,900 ppm), the code dithers about the crossing, and words are near again
// and again (reversals where the votes are clean, mixed votes where noise and jitter spread the crossing).
// Windows of `window` words (0 means 256) are judged in turn: a window is good when it holds at least
// `near_min` near words. locked rises after `windows` good windows in a row (0 acts as 1) and falls after as
// many bad windows in a row. Two windows at least: a start at the metastable point half a UI away (where
// votes are mixed too) cannot make a whole window good and then leave it while still slewing.
// restart clears everything (the sequencer's start).
module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       mixed,      // the word holds an early and a late vote
    input  logic       step_up,    // the step taken on this word
    input  logic       step_dn,
    input  logic [7:0] window,
    input  logic [7:0] near_min,
    input  logic [3:0] windows,
    output logic       locked,
    output logic       near        // this word is near (for the statistics)
);
    logic       last_up, last_dn;  // direction of the last step taken (neither after restart)
    logic [7:0] wcount;            // words so far in this window
    logic [7:0] ncount;            // near words so far in this window (saturating)
    logic [3:0] good_run, bad_run; // windows in a row of each verdict (saturating)
    logic [3:0] need;
    logic       window_end, good, reversal;
    logic [7:0] ncount_next;

    assign reversal   = (step_up && last_dn) || (step_dn && last_up);
    assign near       = mixed || reversal;
    // wcount == window - 1 (mod 256), written as wcount + 1 == window: window is a register behind a clock gate
    // (reg_block, LOCK_CFG), clocked later than wcount by the gate's subtree, and its decrement's borrow chain
    // (an or2 and two or3, 2.6 ns at slow) with the compare after it missed setup at slow by 0.40 ns on the
    // routed logic (build/co/f2, u_regs.lock_window[1] to u_lock.locked); wcount + 1, from the free-running
    // count, is the sum that the count takes anyway
    assign window_end = (8'(wcount + 8'd1) == window);
    assign ncount_next = (near && ncount != 8'hFF) ? ncount + 8'd1 : ncount;
    assign good       = (ncount_next >= near_min);
    assign need       = (windows == 4'd0) ? 4'd1 : windows;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_up  <= 1'b0;
            last_dn  <= 1'b0;
            wcount   <= '0;
            ncount   <= '0;
            good_run <= '0;
            bad_run  <= '0;
            locked   <= 1'b0;
        end else if (restart) begin
            last_up  <= 1'b0;
            last_dn  <= 1'b0;
            wcount   <= '0;
            ncount   <= '0;
            good_run <= '0;
            bad_run  <= '0;
            locked   <= 1'b0;
        end else begin
            if (step_up || step_dn) begin
                last_up <= step_up;
                last_dn <= step_dn;
            end
            if (window_end) begin
                wcount <= '0;
                ncount <= '0;
                if (good) begin
                    bad_run  <= '0;
                    good_run <= (good_run == 4'hF) ? good_run : good_run + 4'd1;
                    if ({1'b0, good_run} + 5'd1 >= {1'b0, need}) locked <= 1'b1;
                end else begin
                    good_run <= '0;
                    bad_run  <= (bad_run == 4'hF) ? bad_run : bad_run + 4'd1;
                    if ({1'b0, bad_run} + 5'd1 >= {1'b0, need}) locked <= 1'b0;
                end
            end else begin
                wcount <= wcount + 8'd1;
                ncount <= ncount_next;
            end
        end
    end
endmodule
