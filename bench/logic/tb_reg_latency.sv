// tb_reg_latency: giquart_logic's reset release and register-bus read latency, in Icarus (zero delay).
// Reset is asserted (rst_n from X to 0) with clk250 running, released 2 ns before a clk250 rising edge, and
// the testbench prints, counted in rising edges after the release (clk250's n250, clk125's n125):
//   EV rst250 N250            the clk250 domain's reset released (u_rst250.rst_n rises)
//   EV clk125 N250            clk125's first rising edge
//   EV rst125 N125 N250       the clk125 domain's reset released (u_rst125.rst_n rises)
//   REQ ADDR N125             a read of ADDR set up on a falling edge of clk125, so sampled on edge N125
//   WR ADDR VALUE N125        a write, sampled on edge N125
//   RD VALUE N125             reg_rdata took VALUE on clk125's rising edge N125
//   END
// A read is set up at a falling edge of clk125 (as the logic bench's harness does) and held for one cycle.
// bench/logic/reg_latency.py runs it and reads the log.
`timescale 1ns/1ps
module tb_reg_latency;
    logic        clk250 = 1'b0;
    logic        rst_n;
    logic [7:0]  d8 = 8'h55, e8 = 8'h00, reg_addr = 8'h00;
    logic [31:0] reg_wdata = 32'd0;
    logic        reg_we = 1'b0, reg_re = 1'b0;
    wire         clk125, irq;
    wire [31:0]  reg_rdata, rot_w;
    wire [15:0]  rot_se, rot_so;
    giquart_logic dut (.clk250(clk250), .rst_n(rst_n), .d8(d8), .e8(e8), .clk125(clk125), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_re(reg_re), .reg_rdata(reg_rdata), .rot_se(rot_se),
        .rot_so(rot_so), .rot_w(rot_w), .irq(irq));
    always #2 clk250 = ~clk250;   // 250 MHz: rising edges at 2 + 4k ns

    integer n250 = 0, n125 = 0;
    logic   released = 1'b0, seen125 = 1'b0;
    always @(posedge clk250) if (released) n250 = n250 + 1;
    always @(posedge clk125) begin
        n125 = n125 + 1;
        if (!seen125) begin seen125 = 1'b1; $display("EV clk125 %0d", n250); end
    end
    always @(posedge dut.u_rst250.rst_n) $display("EV rst250 %0d", n250);
    always @(posedge dut.u_rst125.rst_n) $display("EV rst125 %0d %0d", n125, n250);
    always @(reg_rdata) if (released) $display("RD %h %0d", reg_rdata, n125);

    task automatic rd(input [7:0] a);
        @(negedge clk125); reg_addr = a; reg_re = 1'b1; $display("REQ %h %0d", a, n125 + 1);
        @(negedge clk125); reg_re = 1'b0;
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #79 rst_n = 1'b1; released = 1'b1;
        repeat (4) @(posedge clk125);
        rd(8'h00);                         // ID
        rd(8'h18);                         // START_CODE, 0 after reset
        // a write, then a read of the same register on the next edge: the value written is read
        @(negedge clk125); reg_addr = 8'h18; reg_wdata = 32'h0000_002A; reg_we = 1'b1;
        $display("WR %h %h %0d", 8'h18, 32'h0000_002A, n125 + 1);
        @(negedge clk125); reg_we = 1'b0; reg_re = 1'b1; $display("REQ %h %0d", 8'h18, n125 + 1);
        @(negedge clk125); reg_re = 1'b0;
        @(negedge clk125); reg_addr = 8'h00; reg_re = 1'b1; $display("REQ %h %0d", 8'h00, n125 + 1);
        @(negedge clk125); reg_addr = 8'hFC;                $display("REQ %h %0d", 8'hFC, n125 + 1);
        @(negedge clk125); reg_addr = 8'h18;                $display("REQ %h %0d", 8'h18, n125 + 1);
        @(negedge clk125); reg_re = 1'b0;
        repeat (4) @(posedge clk125);
        $display("END");
        $finish;
    end
endmodule
