// loop_stats: counts for the firmware, since reset or the last clear, held while frozen, saturating:
// early and late votes, up and down steps taken, and words.
// off (CTRL.STATS_OFF, reset 0: the firmware and the benches that read the counts get them) holds every
// count and stops its clocks: each counter's parts are gated (rtl/sat_counter.sv, GATE_LO everywhere), the
// gates' enables fall with the counting enable, so with off = 1 no flop of the block sees a clock edge but on
// a clear. With the counts on, the votes' and the words' low parts add on nearly every word and their gates
// toggle as often as their flops (they were free-running, GATE_LO = 0, before the bit existed: a gate there
// cost about 95 uW at tt on the routed logic of build/co/cg2); with the counts off (the mission mode of the
// power figure, docs/flow.md) they stop.
module loop_stats (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        freeze,
    input  logic        off,
    input  logic [4:0]  early,
    input  logic [4:0]  late,
    input  logic        step_up,
    input  logic        step_dn,
    output logic [15:0] early_count,
    output logic [15:0] late_count,
    output logic [15:0] up_count,
    output logic [15:0] dn_count,
    output logic [31:0] word_count
);
    logic en;
    assign en = !freeze && !off;

    sat_counter #(.W(16), .IW(5)) u_early (
        .clk(clk), .rst_n(rst_n), .clear(clear), .enable(en), .inc(early), .count(early_count));
    sat_counter #(.W(16), .IW(5)) u_late (
        .clk(clk), .rst_n(rst_n), .clear(clear), .enable(en), .inc(late), .count(late_count));
    sat_counter #(.W(16), .IW(1)) u_up (
        .clk(clk), .rst_n(rst_n), .clear(clear), .enable(en && step_up), .inc(1'b1), .count(up_count));
    sat_counter #(.W(16), .IW(1)) u_dn (
        .clk(clk), .rst_n(rst_n), .clear(clear), .enable(en && step_dn), .inc(1'b1), .count(dn_count));
    sat_counter #(.W(32), .IW(1)) u_words (
        .clk(clk), .rst_n(rst_n), .clear(clear), .enable(en), .inc(1'b1), .count(word_count));
endmodule
