// tb_reset: giquart_logic's reset test in Icarus (bench logic_reset, bench/logic/reset.tcl).
// Every input but the clock is unknown (X) before reset, and d8, e8 and the whole register bus stay X
// while reset is held (20 clk250 cycles, clk250 running). Reset is then released with the inputs driven
// (bus idle, d8/e8 a PRBS7 stream), and every output is printed at checkpoints:
//   in_reset        the last clk250 cycle of reset;
//   run_N           each clk250 cycle of the 64 after release;
//   read_AA         after a register read of each address AA of the map (and two unmapped ones), so that a
//                   register seen only through reg_rdata is looked at too.
// bench/logic/unknowns.py counts the output bits that are X or Z at any checkpoint.
`timescale 1ns / 1ps
module tb_reset;
    logic        clk250 = 1'b0;
    logic        rst_n;
    logic [7:0]  d8, e8, reg_addr;
    logic [31:0] reg_wdata;
    logic        reg_we, reg_re;
    logic        driven = 1'b0;
    logic [6:0]  prbs = 7'h7F;
    wire         clk125, irq, data_valid, data_flag, data_locked;
    wire [15:0]  data_word;
    wire [31:0]  reg_rdata, rot_w;
    wire [15:0]  rot_se, rot_so;

    giquart_logic dut (
        .clk250(clk250), .rst_n(rst_n), .d8(d8), .e8(e8), .clk125(clk125), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_re(reg_re), .reg_rdata(reg_rdata), .rot_se(rot_se),
        .rot_so(rot_so), .rot_w(rot_w), .irq(irq), .data_word(data_word), .data_valid(data_valid),
        .data_flag(data_flag), .data_locked(data_locked));

    always #2 clk250 = ~clk250;

    task automatic show(input string tag);
        $display("OUT %s clk125=%b irq=%b rot_se=%b rot_so=%b rot_w=%b reg_rdata=%b data_word=%b data_valid=%b data_flag=%b data_locked=%b",
                 tag, clk125, irq, rot_se, rot_so, rot_w, reg_rdata, data_word, data_valid, data_flag, data_locked);
    endtask

    // after release: 8 PRBS7 bits a cycle on d8, their complement on e8 (any known values would do)
    always @(negedge clk250) begin
        if (driven) begin
            logic [7:0] bits;
            for (int i = 0; i < 8; i++) begin
                bits[i] = prbs[6] ^ prbs[5];
                prbs = {prbs[5:0], bits[i]};
            end
            d8 <= bits;
            e8 <= ~bits;
        end
    end

    initial begin
        rst_n = 1'bx;
        d8 = 'x;
        e8 = 'x;
        reg_addr = 'x;
        reg_wdata = 'x;
        reg_we = 1'bx;
        reg_re = 1'bx;
        #10 rst_n = 1'b0;
        repeat (20) @(posedge clk250);
        @(negedge clk250);
        show("in_reset");
        rst_n = 1'b1;
        reg_addr = 8'h00;
        reg_wdata = 32'h0;
        reg_we = 1'b0;
        reg_re = 1'b0;
        d8 = 8'h00;
        e8 = 8'h00;
        driven = 1'b1;
        for (int n = 0; n < 64; n++) begin
            @(negedge clk250);
            show($sformatf("run_%0d", n));
        end
        for (int a = 0; a <= 8'h50; a += 4) begin
            @(negedge clk125);
            reg_addr = a[7:0];
            reg_re = 1'b1;
            @(negedge clk125);
            reg_re = 1'b0;
            show($sformatf("read_%02h", a[7:0]));
        end
        @(negedge clk125);
        reg_addr = 8'hFC;
        reg_re = 1'b1;
        @(negedge clk125);
        reg_re = 1'b0;
        show("read_fc");
        $display("END");
        $finish;
    end
endmodule
