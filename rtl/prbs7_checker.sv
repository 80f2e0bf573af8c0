// prbs7_checker: a self-synchronising PRBS7 checker (x^7 + x^6 + 1: b[n] = b[n-7] xor b[n-6], the pattern of
// the bench transmitter) on one data word a clock: 16, 8 or 4 valid bits (n, the data-rate mode's: the 1:2
// stage's data word, rtl/demux_1to2.sv), bit 0 the oldest, the bits above n ignored.
//
// Hunting (sync = 0): each word's n bits are checked against themselves and the last 7 bits received before
// (r[k] == r[k-7] xor r[k-6] for all n bits). A word whose n bits and the 7 before are all zero (the
// generator's lock-up state, never n + 7 bits of PRBS7, whose longest run of zeros is 6) is not clean. After
// 32 clean bits in a row (SYNC_WORDS words of 16 bits: 2 words in QR, 4 in HR, 8 in FR), the checker's own
// generator is loaded with the last 7 received bits and sync = 1.
// In sync: the generator runs on by itself (n bits a word); every received bit that differs from it is one
// error (so each flipped bit counts once, unlike a purely self-synchronising comparison, which counts three).
// The mismatches are registered, counted on the next edge and added on the one after (short paths). A word
// with LOSS_ERRORS or more errors of its 16 bits (a slip or a closed eye; 3 of HR's 8, 2 of FR's 4: a slip
// makes about half the bits wrong, and an isolated error never ends sync in any mode) ends sync on the edge
// that adds it, and the words received meanwhile are not counted; lost = 1 (sticky until clear),
// loss_count + 1, and hunting starts again. err_count and bit_count (bits compared in sync, n a word) count
// while not frozen; all counts saturate.
module prbs7_checker #(
    parameter int SYNC_WORDS  = 2,   // clean 16-bit words (32 bits) to enter sync (at most 2: FR's 8 words)
    parameter int LOSS_ERRORS = 4    // errors in one 16-bit word that end sync (one less for 8 bits, two for 4)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] r,            // received word: bits n-1..0 valid
    input  logic [4:0]  n,            // its valid bits: 16, 8 or 4
    input  logic        clear,        // clear the counts and the lost flag (sync is kept)
    input  logic        freeze,       // hold the counts
    input  logic        off,          // CTRL.CHK_OFF: leave sync and stop (below, "Off")
    output logic        sync,
    output logic        lost,
    output logic [31:0] err_count,
    output logic [31:0] bit_count,
    output logic [15:0] loss_count
);
    logic [6:0]  hist;     // generator state: hist[k] = bit (k - 7) relative to this word's bit 0
    logic [6:0]  r_last;   // last 7 received bits of the word before: r_last[k] = bit (k - 7)
    logic [22:0] gen_ext;  // hist then the generator's 16 bits
    logic [22:0] rx_ext;   // r_last then the received 16 bits
    logic [15:0] p;        // generator's prediction
    logic [15:0] self_err; // self-synchronising mismatches (hunting)
    logic [15:0] gen_err;  // mismatches against the generator (in sync)
    logic [15:0] mism;     // gen_err of the last word compared in sync, registered
    logic        checked;  // mism holds a word compared in sync
    logic [4:0]  n_mism;   // its count
    logic [4:0]  n_err;    // n_mism registered
    logic        counted;  // n_err is the count of a word compared in sync
    logic [2:0]  clean;    // consecutive clean words while hunting
    logic        loss;
    logic        w16, w8;  // n is 16 / 8 (else 4)
    logic [15:0] valid;    // the word's valid bits
    logic [22:0] window;   // the n bits and the 7 before, in rx_ext
    logic [6:0]  r_next;   // the last 7 bits received after this word
    logic [6:0]  g_next;   // the generator's last 7 bits after this word
    logic [2:0]  need;     // clean words before the one that enters sync (32 bits in all)
    logic [4:0]  n1, n2;   // n of the word in mism, of the word in n_err
    logic [4:0]  loss_at;  // errors in n2's word that end sync

    always_comb begin
        gen_ext[6:0] = hist;
        for (int j = 0; j < 16; j++) begin
            p[j] = gen_ext[j] ^ gen_ext[j + 1];          // b[n-7] xor b[n-6]
            gen_ext[7 + j] = p[j];
        end
    end

    assign w16    = n[4];
    assign w8     = n[3];
    assign valid  = w16 ? 16'hFFFF : (w8 ? 16'h00FF : 16'h000F);
    assign window = {valid, 7'h7F};
    assign need   = w16 ? 3'(SYNC_WORDS - 1) : (w8 ? 3'(2 * SYNC_WORDS - 1) : 3'(4 * SYNC_WORDS - 1));
    assign rx_ext = {r & valid, r_last};
    assign r_next = w16 ? rx_ext[22:16] : (w8 ? rx_ext[14:8] : rx_ext[10:4]);
    assign g_next = w16 ? gen_ext[22:16] : (w8 ? gen_ext[14:8] : gen_ext[10:4]);
    always_comb begin
        for (int j = 0; j < 16; j++) self_err[j] = valid[j] & (r[j] ^ rx_ext[j] ^ rx_ext[j + 1]);
    end

    assign gen_err = (p ^ r) & valid;

    // n_mism, the count of mism's ones, as a balanced tree (pairs, fours, eights, then the two eights): a chain
    // of sixteen adds, as first written, mapped to 12 gates at slow on the routed logic (u_chk.mism to
    // u_chk.n_err, -0.31 ns at slow; failure note flow-data-output). The same count.
    logic [1:0] c2 [8];
    logic [2:0] c4 [4];
    logic [3:0] c8 [2];
    for (genvar j = 0; j < 8; j++) begin : g_c2
        assign c2[j] = {1'b0, mism[2*j]} + {1'b0, mism[2*j + 1]};
    end
    for (genvar j = 0; j < 4; j++) begin : g_c4
        assign c4[j] = {1'b0, c2[2*j]} + {1'b0, c2[2*j + 1]};
    end
    for (genvar j = 0; j < 2; j++) begin : g_c8
        assign c8[j] = {1'b0, c4[2*j]} + {1'b0, c4[2*j + 1]};
    end
    assign n_mism = {1'b0, c8[0]} + {1'b0, c8[1]};

    assign loss_at = n2[4] ? 5'(LOSS_ERRORS) : (n2[3] ? 5'(LOSS_ERRORS - 1) : 5'(LOSS_ERRORS - 2));
    assign loss = sync && counted && (n_err >= loss_at);

    // Off (CTRL.CHK_OFF, reset 0: the firmware and the benches that read the checker get it): the checker
    // leaves sync on the first edge (sync, clean, checked and counted to 0; the lost flag as before) and its
    // clock stops once they are 0, but on a clear; its counts hold (their counting enable, counted, is 0).
    // Turned on again it hunts afresh (r_last, held while off, makes the first word's self-check fail at
    // worst: sync a word later). The gate's enable is from registers only.
    logic clk_run;
    clk_gate u_cg_run (.clk(clk), .en(!off || clear || sync || checked || counted || (clean != '0)),
                       .gclk(clk_run));

    always_ff @(posedge clk_run or negedge rst_n) begin
        if (!rst_n) begin
            hist    <= '0;
            r_last  <= '0;
            clean   <= '0;
            sync    <= 1'b0;
            lost    <= 1'b0;
            checked <= 1'b0;
            counted <= 1'b0;
            n1      <= 5'd16;
            n2      <= 5'd16;
        end else begin
            n1      <= n;
            n2      <= n1;
            r_last  <= r_next;
            checked <= sync && !loss && !off;
            counted <= checked && !loss && !off;
            if (off) begin
                sync  <= 1'b0;
                clean <= '0;
            end else if (sync && loss) begin
                sync  <= 1'b0;
                clean <= '0;
            end else if (sync) begin
                hist <= g_next;
            end else if (self_err == '0 && (rx_ext & window) != '0) begin
                if (clean >= need) begin
                    sync  <= 1'b1;
                    hist  <= r_next;
                    clean <= '0;
                end else begin
                    clean <= clean + 3'd1;
                end
            end else begin
                clean <= '0;
            end
            if (clear)     lost <= 1'b0;
            else if (loss) lost <= 1'b1;
        end
    end

    // mism and n_err hold 0 while no bit differs: their clock runs (rtl/clk_gate.sv) where either holds a
    // mismatch or this word has one in sync
    logic clk_mism;
    clk_gate u_cg_mism (.clk(clk), .en((mism != '0) || (n_err != '0) || (sync && (gen_err != '0))),
                        .gclk(clk_mism));

    always_ff @(posedge clk_mism or negedge rst_n) begin
        if (!rst_n) begin
            mism  <= '0;
            n_err <= '0;
        end else begin
            mism  <= sync ? gen_err : '0;
            n_err <= n_mism;
        end
    end

    sat_counter #(.W(32), .IW(5)) u_err (
        .clk(clk), .rst_n(rst_n), .clear(clear), .enable(counted && !freeze), .inc(n_err), .count(err_count));
    // u_bits adds n (16, 8 or 4) on every word in sync: its low part keeps the free-running clock (GATE_LO = 0)
    // the bits' low part adds on nearly every word while the checker runs: gated all the same (GATE_LO), so that
    // it stops with the checker (Off)
    sat_counter #(.W(32), .IW(5)) u_bits (
        .clk(clk), .rst_n(rst_n), .clear(clear), .enable(counted && !freeze), .inc(n2), .count(bit_count));
    sat_counter #(.W(16), .IW(1)) u_loss (
        .clk(clk), .rst_n(rst_n), .clear(clear), .enable(loss), .inc(1'b1), .count(loss_count));
endmodule
