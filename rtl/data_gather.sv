// data_gather: the logic's data output (rtl/README.md, "Data output"). The recovered data of the mode in
// effect gathered into 16-bit words, bit 0 the oldest: in QR every word is one (valid every word), in HR two
// words make one (valid every second word), in FR four (every fourth). Every output is a flop of its own on
// the free-running clk125, so that the ports see a clock-to-q and the port buffer alone, and nothing here
// reads a signal of the loop's long paths.
//
// The input is the 1:2 stage's word (demux_1to2's word_d: clk250 flops that change on B edges only, taken
// here on the A edge after, half a clk250 period later, as demux_1to2's own data word d is) with the mode
// in effect (rot_ctrl's register): the mode's data samples, QR all 16, HR the 8 odd ones (word_d[2j+1]), FR
// word_d[4j+3] (model.modes.data_bits), packed here as demux_1to2 packs d. Not d itself: d stays behind
// CTRL.CHK_OFF's clock gate, read by the checker alone, so the clock tree keeps d's 21 gated sinks (their
// place on the free-running tree in the first version of this output, with the hold repair that moved
// with it, left the register bus read 0.46 ns short at slow: failure note flow-data-output).
//
// data is a shift register: each word's n new bits enter at the top and the older bits move down by n, so that
// on the edge that completes 16 bits data holds them in time order and valid is 1. In HR and FR data changes
// on every word (a half or a quarter of it new): a reader takes it where valid is 1. Bits are neither lost nor
// repeated between valid words as long as the data samples themselves follow the line's bits, which they do
// while the lane tracks (locked, the sequencer's TRACK, registered) at a held data offset inside the eye: each
// 125 MHz word then holds the next 16, 8 or 4 bits (the logic's clocks come from ROT2, which the loop moves
// with the data). flag marks a valid word whose bits may not follow the last valid word's bit for bit:
//   - the first valid word after reset;
//   - a change of the data word's width (the mode in effect: rot_ctrl changes it at a word's edge, with the
//     applied offset at 0): the bits of the old mode's partial word are dropped, and the new mode's gathering
//     starts with the word of the new width (the line's rate changes with the mode, so no bit of the old rate
//     follows on from the new one's anyway);
//   - a data offset ramp (ramp: the applied offset differs from its target, or the target has just changed;
//     rot_ctrl, from registers), from the word where it starts to RAMP_WORDS words after its last word (the
//     word taken here shows the applied offset two words after its step: the AFE's retiming and the 1:2
//     stage, rtl/giquart_logic.sv, "Loop latency"; twice that flagged). A ramp that takes the data samplers
//     across half a UI from the centre of their bits (QR 8 codes, HR 16; FR applies no offset) moves each
//     data sample to the
//     neighbouring bit: one bit is lost (a later offset) or repeated (an earlier one) in one of these words,
//     and words sampled on a crossing hold wrong bits. Every ramp is flagged, not only those that cross: the
//     logic does not know where the eye's centre lies.
// Not flagged: what the loop cannot follow (a frequency offset beyond its slew limit, bench logic's beyond_*
// cases; the sequencer may still show TRACK there) and a held offset on a crossing (the eye's edge, as the
// firmware's sweep finds it): the samples themselves are then wrong.
module data_gather #(
    parameter int RAMP_WORDS = 4    // words flagged after a ramp's last word (twice the data's delay)
) (
    input  logic        clk,        // clk125 (free-running)
    input  logic        rst_n,
    input  logic [15:0] word_d,     // the 1:2 stage's word: 16 samples, bit 0 the oldest (changes on B edges)
    input  logic [1:0]  mode,       // the mode in effect: 0 QR, 1 HR, 2 FR
    input  logic        ramp,       // the data offset ramps on this edge (rot_ctrl, registers)
    input  logic        tracking,   // the sequencer is in TRACK
    output logic [15:0] data,       // 16 bits, bit 0 the oldest; a word where valid is 1
    output logic        valid,
    output logic        flag,       // with valid: this word's bits may not follow the last valid word's
    output logic        locked      // the sequencer's TRACK, a word ago
);
    if (RAMP_WORDS < 1 || RAMP_WORDS > 8) begin : g_ramp_words_bad
        $error("data_gather: RAMP_WORDS must lie in 1..8");
    end

    logic                  w16, w8;     // the word's width: 16 / 8 bits (else 4)
    logic [7:0]            hr_d;        // HR's data samples of the word
    logic [3:0]            fr_d;        // FR's
    logic [1:0]            width_q;     // {w16, w8} of the last word
    logic [1:0]            cnt;         // words of the 16-bit word being gathered already in data
    logic [1:0]            idx;         // this word's place in it
    logic [RAMP_WORDS-1:0] ramp_q;      // ramp on the last RAMP_WORDS edges
    logic                  brk;         // a break seen since the last valid word
    logic                  change, done, brk_now;

    for (genvar j = 0; j < 8; j++) begin : g_hr
        assign hr_d[j] = word_d[2*j + 1];
    end
    for (genvar j = 0; j < 4; j++) begin : g_fr
        assign fr_d[j] = word_d[4*j + 3];
    end
    assign w16     = (mode == 2'd0);
    assign w8      = (mode == 2'd1);
    assign change  = ({w16, w8} != width_q);
    assign idx     = change ? 2'd0 : cnt;
    assign done    = w16 || (w8 && idx[0]) || (!w8 && (idx == 2'd3));
    assign brk_now = brk || change || ramp || (ramp_q != '0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data    <= '0;
            valid   <= 1'b0;
            flag    <= 1'b0;
            locked  <= 1'b0;
            width_q <= 2'b10;
            cnt     <= 2'd0;
            ramp_q  <= '0;
            brk     <= 1'b1;
        end else begin
            if (w16)     data <= word_d;
            else if (w8) data <= {hr_d, data[15:8]};
            else         data <= {fr_d, data[15:4]};
            width_q <= {w16, w8};
            cnt     <= done ? 2'd0 : idx + 2'd1;
            valid   <= done;
            flag    <= done && brk_now;
            brk     <= !done && brk_now;
            ramp_q  <= RAMP_WORDS'({ramp_q, ramp});   // the oldest drops off the top
            locked  <= tracking;
        end
    end
endmodule
