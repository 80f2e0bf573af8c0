// demux_1to2: the final 1:2 stage. Two consecutive 250 MHz transfers of D0..D7 / E0..E7 (each in time
// order, bit 0 the oldest) become one 125 MHz word d[15:0] in time order: bits 7:0 are the older transfer,
// bits 15:8 the newer. The edge bits need no word: vote_pipe counts their votes from s0 and from the AFE's
// transfer itself, ahead of the B edge.
//
// Clocking (one 125 MHz domain after this stage): clk125 comes from clk_div2, a flop on clk250. Its value
// `phase` tells this stage which clk250 edge is which: on an "A" edge (phase 0 before the edge) clk125 rises,
// on a "B" edge (phase 1) it falls.
//   - every clk250 edge: s0 <= D8 (so on a B edge s0 holds the transfer captured on the A edge before);
//   - B edges: word_d <= {D8, s0_d}: the older transfer is the one captured on an A edge, the newer the one
//     captured on the B edge after it. The word register changes only while clk125 falls, so the 125 MHz
//     domain takes it (or a few gates of it) on the next A edge, half a period (4 ns) later: race-free in an
//     RTL simulator (where clk125's edge follows clk250's in the same time step) and in gates (a 4 ns setup
//     path; no hold race, as it does not change on A edges).
// s0 and the word feed vote_pipe and the data output (rtl/data_gather.sv, which packs the word itself on
// clk125, so that CTRL.CHK_OFF's gate below stops the checker's input alone). d is the data word registered
// on clk125 for the checker: the data samples
// of the mode in effect (rtl/README.md, "Data-rate modes"; model.modes.data_bits), oldest first, packed from
// bit 0, with their count d_count: QR all 16 (d[i] = word_d[i]), HR the 8 odd ones (d[j] = word_d[2j+1]),
// FR 4 (d[j] = word_d[4j+3]); the bits above the count 0. mode is rot_ctrl's mode in effect (a clk125
// register): the word registered on an A edge is packed by the mode in effect before that edge, the mode
// whose votes vote_pipe counted for it.
module demux_1to2 (
    input  logic        clk250,
    input  logic        rst250_n,
    input  logic        phase,       // clk125 as a value in the clk250 domain (1 before a B edge)
    input  logic [7:0]  d8,
    input  logic [7:0]  e8,
    input  logic        clk125,
    input  logic        rst125_n,
    input  logic [1:0]  mode,        // the mode in effect: 0 QR, 1 HR, 2 FR
    input  logic        d_off,       // CTRL.CHK_OFF: d and d_count hold (the checker, their only reader, is off)
    output logic [7:0]  last_d,      // the transfer captured on the last clk250 edge (s0)
    output logic [7:0]  last_e,
    output logic [15:0] word_d,      // the word just completed (clk250 flops, changed on B edges only)
    output logic [15:0] d,           // the data word, registered on clk125 (16, 8 or 4 valid bits)
    output logic [4:0]  d_count      // its valid bits: 16, 8 or 4
);
    logic [7:0]  s0_d, s0_e;
    logic [15:0] packed_d;
    logic [4:0]  count;

    logic [7:0]  hr_d;
    logic [3:0]  fr_d;
    for (genvar j = 0; j < 8; j++) begin : g_hr
        assign hr_d[j] = word_d[2*j + 1];
    end
    for (genvar j = 0; j < 4; j++) begin : g_fr
        assign fr_d[j] = word_d[4*j + 3];
    end
    assign packed_d = (mode == 2'd1) ? {8'd0, hr_d} : ((mode == 2'd2) ? {12'd0, fr_d} : word_d);
    assign count    = (mode == 2'd1) ? 5'd8 : ((mode == 2'd2) ? 5'd4 : 5'd16);

    assign last_d = s0_d;
    assign last_e = s0_e;

    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            s0_d       <= '0;
            s0_e       <= '0;
            word_d     <= '0;
        end else begin
            s0_d <= d8;
            s0_e <= e8;
            if (phase) begin
                word_d     <= {d8, s0_d};
            end
        end
    end

    // d and d_count are read by the PRBS7 checker alone (the data output packs word_d itself): with the
    // checker off (CTRL.CHK_OFF) their clock is
    // gated (rtl/clk_gate.sv, the enable from that register), 19 free-running sinks of the clk125 tree fewer in
    // mission mode; turned on again, the checker's first word is a stale one, which its hunt rejects (its
    // r_last is as stale, and the next word breaks the pattern against it).
    logic clk_d;
    clk_gate u_cg_d (.clk(clk125), .en(!d_off), .gclk(clk_d));

    always_ff @(posedge clk_d or negedge rst125_n) begin
        if (!rst125_n) begin
            d       <= '0;
            d_count <= 5'd16;
        end else begin
            d       <= packed_d;
            d_count <= count;
        end
    end
endmodule
