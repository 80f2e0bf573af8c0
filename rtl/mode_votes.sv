// mode_votes: a word's early/late votes in HR and FR, the data-rate modes that read their pairs from the data
// samples alone (von Bueren et al., "5.75 to 44 Gb/s Quarter Rate CDR with Data Rate Selection in 90 nm Bulk
// CMOS", section III.B and Fig. 3; model/modes.py; rtl/README.md, "Data-rate modes").
// A word holds d[0..15] (D0 D1 D2 D3 of four 500 MHz cycles, bit 0 the oldest); d_prev is the previous word's
// d[15], the bit before the first pair in every mode. The pairs (data, its edge, the data bit before it):
//   HR: 8 pairs, data d[2j+1], edge d[2j], before it d[2j-1];
//   FR: 4 pairs, data d[4j+3], edge d[4j+1], before it d[4j-1].
// Each pair votes by the Alexander rule (alexander_votes). Out: each mode's flags and their counts.
// Combinational; vote_pipe takes it from the 1:2 stage's word (registered on the B edge) in the half period
// before the A edge, beside QR's counts, and chooses by the mode in effect (QR's own votes, which read the
// edge samples, are counted a transfer at a time ahead of the B edge, as before the modes).
module mode_votes (
    input  logic [15:0] d,
    input  logic        d_prev,
    output logic [7:0]  hr_early,   // HR's flags, pair j at bit j
    output logic [7:0]  hr_late,
    output logic [3:0]  fr_early,   // FR's flags
    output logic [3:0]  fr_late,
    output logic [3:0]  hr_ec,      // their counts: HR 0..8
    output logic [3:0]  hr_lc,
    output logic [2:0]  fr_ec,      // FR 0..4
    output logic [2:0]  fr_lc
);
    logic [7:0] hr_d, hr_e;
    logic [3:0] fr_d, fr_e;

    for (genvar j = 0; j < 8; j++) begin : g_hr
        assign hr_d[j] = d[2*j + 1];
        assign hr_e[j] = d[2*j];
    end
    for (genvar j = 0; j < 4; j++) begin : g_fr
        assign fr_d[j] = d[4*j + 3];
        assign fr_e[j] = d[4*j + 1];
    end

    alexander_votes #(.N(8)) u_hr (.d(hr_d), .e(hr_e), .d_prev(d_prev), .early(hr_early), .late(hr_late));
    alexander_votes #(.N(4)) u_fr (.d(fr_d), .e(fr_e), .d_prev(d_prev), .early(fr_early), .late(fr_late));

    function automatic logic [3:0] count8(input logic [7:0] f);
        return 4'({1'b0, f[0]} + {1'b0, f[1]}) + 4'({1'b0, f[2]} + {1'b0, f[3]})
             + 4'({1'b0, f[4]} + {1'b0, f[5]}) + 4'({1'b0, f[6]} + {1'b0, f[7]});
    endfunction

    assign hr_ec = count8(hr_early);
    assign hr_lc = count8(hr_late);
    assign fr_ec = 3'(count8({4'd0, fr_early}));
    assign fr_lc = 3'(count8({4'd0, fr_late}));
endmodule
