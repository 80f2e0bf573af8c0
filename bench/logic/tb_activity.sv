// tb_activity: the routed logic's netlist (the flow's 6_final.v, the kit's standard-cell Verilog models) driven
// in Icarus with the inputs that the RTL held in bench/logic/test_activity.py's case, sample for sample, and the
// routed block's switching written as a VCD over the case's window (bench/logic/activity.py runs it).
//
// +stim=FILE   the case's stim.txt: a header line, then one line a clk250 falling edge: the time in ps, the
//              inputs (rst_n d8 e8 reg_addr reg_wdata reg_we reg_re) that the RTL held for the next rising
//              edge and its outputs there (clk125 rot_se rot_so rot_w reg_rdata irq data_word data_valid
//              data_flag data_locked), in hex
// +vcd=FILE    the VCD: every net of the netlist (the top module's own, not the cells' insides) from +t0 to
//              +t1 (ps, falling edges of the window)
// clk250 runs as the cocotb bench ran it: high from time 0, 4 ns period. At each line's time the netlist's
// outputs are compared with the RTL's (4-state: an X or Z where the RTL held a value is a miss), then the
// line's inputs are driven. Prints "samples N", "mismatches N" (the first few mismatches named) and "window
// T0 T1". The kit's flops and latches get a 0.1 ns clock-to-output delay (UNIT_DELAY, set by activity.py),
// every gate none, so each clock tree settles before any flop that it clocks changes.
`timescale 1ns / 1ps
module tb_activity;
    logic        clk250 = 1'b1;
    logic        rst_n = 1'b0;
    logic [7:0]  d8 = '0, e8 = '0, reg_addr = '0;
    logic [31:0] reg_wdata = '0;
    logic        reg_we = 1'b0, reg_re = 1'b0;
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

    string       stim, vcd, line;
    longint      t0, t1, t, samples = 0, mismatches = 0;
    integer      fd, n;
    logic [31:0] i_rst, i_d8, i_e8, i_addr, i_wdata, i_we, i_re, o_ck, o_se, o_so, o_w, o_rd, o_irq;
    logic [31:0] o_dw, o_dv, o_df, o_dl;
    logic        dumping = 1'b0;

    // wait until time tps (ps); the unit here is 1 ns, the precision 1 ps
    task automatic wait_until(input longint tps);
        #(tps / 1000.0 - $realtime);
    endtask

    initial begin
        if (!$value$plusargs("stim=%s", stim) || !$value$plusargs("vcd=%s", vcd)
            || !$value$plusargs("t0=%d", t0) || !$value$plusargs("t1=%d", t1)) begin
            $display("ERROR tb_activity: give +stim= +vcd= +t0= +t1=");
            $finish;
        end
        fd = $fopen(stim, "r");
        if (fd == 0) begin
            $display("ERROR tb_activity: cannot open %s", stim);
            $finish;
        end
        n = $fgets(line, fd);   // header
        $dumpfile(vcd);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%d %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h\n", t, i_rst, i_d8, i_e8,
                        i_addr, i_wdata, i_we, i_re, o_ck, o_se, o_so, o_w, o_rd, o_irq, o_dw, o_dv, o_df, o_dl);
            if (n != 18) begin
                $display("ERROR tb_activity: line %0d of %s has %0d fields", samples + 2, stim, n);
                $finish;
            end
            if (t < $realtime * 1000.0 - 0.5) begin
                $display("ERROR tb_activity: time %0d ps out of order", t);
                $finish;
            end
            if (!dumping && t >= t0) begin
                wait_until(t0);
                $dumpvars(2, dut);
                dumping = 1'b1;
            end
            if (t >= t1) begin
                wait_until(t1);
                $dumpflush;
                $display("samples %0d", samples);
                $display("mismatches %0d", mismatches);
                $display("window %0d %0d", t0, t1);
                $finish;
            end
            wait_until(t);
            if (clk125 !== o_ck[0] || rot_se !== o_se[15:0] || rot_so !== o_so[15:0] || rot_w !== o_w
                || reg_rdata !== o_rd || irq !== o_irq[0] || data_word !== o_dw[15:0] || data_valid !== o_dv[0]
                || data_flag !== o_df[0] || data_locked !== o_dl[0]) begin
                mismatches++;
                if (mismatches <= 5)
                    $display({"MISMATCH at %0d ps: clk125 %b/%b rot_se %h/%h rot_so %h/%h rot_w %h/%h rdata %h/%h",
                              " irq %b/%b data %h/%h valid %b/%b flag %b/%b locked %b/%b"},
                             t, clk125, o_ck[0], rot_se, o_se[15:0], rot_so, o_so[15:0], rot_w, o_w, reg_rdata,
                             o_rd, irq, o_irq[0], data_word, o_dw[15:0], data_valid, o_dv[0], data_flag, o_df[0],
                             data_locked, o_dl[0]);
            end
            samples++;
            rst_n = i_rst[0];
            d8 = i_d8[7:0];
            e8 = i_e8[7:0];
            reg_addr = i_addr[7:0];
            reg_wdata = i_wdata;
            reg_we = i_we[0];
            reg_re = i_re[0];
        end
        $display("ERROR tb_activity: %s ends before the window's end %0d ps", stim, t1);
        $finish;
    end
endmodule
