// reg_block: the register bus and the registers of giquart_logic.
//
// Bus: synchronous to clk125 (the logic's 125 MHz clock, an output of giquart_logic). addr is a byte
// address of a 32-bit register (bits 1:0 are ignored). On a rising edge with we = 1, wdata is written; on a
// rising edge with re = 1, rdata is loaded with the register and holds it until the next read. Reading an
// unlisted address gives 0; writing it, or writing a read-only register, does nothing.
//
// Register map (R read, W write, W1C write 1 to clear, P write 1 for a one-word pulse that reads 0):
//  addr  name           bits   access  reset   meaning
//  0x00  ID             31:0   R       0x47510100  "GQ" (31:16), major 1 (15:8), minor 0 (7:0)
//  0x04  CTRL           0      R/W     1       LOOP_EN: the loop steps the code
//                       1      R/W     0       CNT_FREEZE: the checker and loop counters hold
//                       2      R/W     0       STATS_OFF: the loop counts (VOTES, STEPS, WORD_COUNT) hold,
//                                              their clocks stopped (mission mode: power)
//                       3      R/W     0       CHK_OFF: the PRBS7 checker leaves sync and stops, its counts
//                                              hold, its clocks stopped (mission mode: power)
//                       8      P       0       SEQ_START: restart the sequencer (start code, lock search)
//                       9      P       0       CNT_CLEAR: clear the checker and loop counters
//  0x08  STATUS         1:0    R       0       sequencer state: 0 start, 1 acquire, 2 track, 3 error
//                       2      R       0       LOCKED (state is track)
//                       3      R       0       STUCK_ERR: no data transition for STUCK_TIMEOUT words
//                       4      R       0       LOCK_ERR: no lock within LOCK_TIMEOUT words
//                       5      R       0       CHK_SYNC: the PRBS7 checker is in sync
//                       6      R       0       LOCK_DET: the lock detector's present verdict
//                       7      R       0       IRQ: the irq output
//  0x0C  IRQ_STATUS     0      W1C     0       lock reached
//                       1      W1C     0       stuck lane
//                       2      W1C     0       lock time-out
//                       3      W1C     0       lock lost
//  0x10  IRQ_ENABLE     3:0    R/W     0xF     irq = OR of IRQ_STATUS & IRQ_ENABLE
//  0x14  CODE           5:0    R, W    0       R: the edge code (ROT0) now; W: force the code: it ramps
//                                              there one code a word, the shorter way (32: up), the loop
//                                              waiting (code_counter)
//  0x18  START_CODE     5:0    R/W     0       the code that a (re)start loads (ramping as a forced code)
//  0x1C  OFFSET         31:0   R/W     0       data offset in codes, two's complement: a write takes
//                                              bits 7:0 as -128..127 and clamps to OFFSET_MIN..OFFSET_MAX
//                                              (-24..+13: bench retime's range at slow and fast, less INL and mismatch);
//                                              reads back the clamped value, sign-extended; the offset
//                                              that the controls apply ramps to it one code a word (rot_ctrl)
//  0x20  ROT_CODES      5:0    R       0       ROT0 code (edge, c)          -- the codes that the controls
//                                                                              apply now, with the offset
//                                                                              as it ramps to OFFSET's
//                       13:8   R       8       ROT1 code (data, c+8+offset)
//                       21:16  R       16      ROT2 code (edge, c+16)
//                       29:24  R       24      ROT3 code (data, c+24+offset)
//  0x24  STUCK_TIMEOUT  15:0   R/W     512     words with no data transition before STUCK_ERR (0: off)
//  0x28  LOCK_TIMEOUT   15:0   R/W     4096    words from start without lock before LOCK_ERR (0: off)
//  0x2C  LOCK_CFG       7:0    R/W     64      lock window in words (0: 256)
//                       15:8   R/W     4       near words a window needs to be good
//                       19:16  R/W     2       good windows in a row for lock (bad ones for its loss)
//  0x30  LOCK_TIME      15:0   R       0       words from the last start to lock
//  0x34  CHK_STATUS     0      R       0       checker in sync
//                       1      R       0       checker lost sync since the last clear
//                       31:16  R       0       times the checker lost sync since the last clear
//  0x38  ERR_COUNT      31:0   R       0       checker bit errors (in sync)
//  0x3C  BIT_COUNT      31:0   R       0       bits compared by the checker (in sync)
//  0x40  VOTES          15:0   R       0       early votes;  31:16 late votes
//  0x44  STEPS          15:0   R       0       up steps;     31:16 down steps
//  0x48  WORD_COUNT     31:0   R       0       125 MHz words
//  0x4C  LOOP_CFG       0      R/W     0       HOLDOFF: the tracking mode (loop_track.sv), in state track a
//                                              second-order loop (a frequency path F, a phase path on two
//                                              decisions with a hold-off, a release on a sustained error);
//                                              0 is the specification's loop
//                       8      R       0       ENGAGED: the mode acts now and is not released (HOLDOFF,
//                                              state track, no release)
//                       9      R       0       RELEASED: the mode acts now and is released (each decision a
//                                              step, as the specification's loop)
//                       31:16  R       0       FREQ: the frequency path's rate F, 1/1024 code a word, two's
//                                              complement, sign-extended (-300..300); 0 where the mode does
//                                              not act (its state clears there)
//  0x50  MODE           1:0    R/W     0       the data-rate mode: 0 QR (2 Gb/s), 1 HR (1 Gb/s), 2 FR
//                                              (500 Mb/s); a write of 3 leaves the field as it was
//                       9:8    R       0       the mode in effect (rot_ctrl): it takes MODE's value once the
//                                              applied data offset has ramped to 0 (one code a word), and
//                                              the offset then ramps to OFFSET's as the new mode applies it
//                                              (QR: ROT1 and ROT3; HR: ROT3; FR: none, OFFSET held)
// Counts (0x38..0x48) are since reset or CNT_CLEAR, hold while CNT_FREEZE, and saturate.
//
// OFFSET_MIN..OFFSET_MAX: the data offset range, the offsets at which the data samplers' retiming across
// ROT2's clocks holds setup and hold at both the slow and the fast corner (bench retime); giquart_logic sets
// them and states their source. The defaults here are the same. The range must hold 0 (the reset value) and
// lie in -32..31 (the 6-bit offset); elaboration stops otherwise.
module reg_block #(
    parameter int OFFSET_MIN = -24,  // as giquart_logic's (bench retime, slow and fast)
    parameter int OFFSET_MAX = 13
) (
    input  logic        clk,
    input  logic        rst_n,
    // bus
    input  logic [7:0]  addr,
    input  logic [31:0] wdata,
    input  logic        we,
    input  logic        re,
    output logic [31:0] rdata,
    // controls
    output logic        loop_en,
    output logic        cnt_freeze,
    output logic        stats_off,   // CTRL.STATS_OFF: loop_stats stops (mission mode, power)
    output logic        chk_off,     // CTRL.CHK_OFF: the PRBS7 checker stops, out of sync
    output logic        seq_start,
    output logic        cnt_clear,
    output logic        code_force,
    output logic [5:0]  force_code,
    output logic [5:0]  start_code,
    output logic [5:0]  offset,
    output logic [15:0] stuck_timeout,
    output logic [15:0] lock_timeout,
    output logic [7:0]  lock_window,
    output logic [7:0]  lock_near_min,
    output logic [3:0]  lock_windows,
    output logic        irq,
    // status
    input  logic [1:0]  seq_state,
    input  logic        stuck_err,
    input  logic        lock_err,
    input  logic        lock_det,
    input  logic [15:0] lock_time,
    input  logic        ev_lock,
    input  logic        ev_stuck,
    input  logic        ev_lock_err,
    input  logic        ev_lost,
    input  logic [5:0]  code,
    input  logic [23:0] rot_codes,
    input  logic        chk_sync,
    input  logic        chk_lost,
    input  logic [15:0] chk_loss_count,
    input  logic [31:0] err_count,
    input  logic [31:0] bit_count,
    input  logic [15:0] early_count,
    input  logic [15:0] late_count,
    input  logic [15:0] up_count,
    input  logic [15:0] dn_count,
    input  logic [31:0] word_count,
    // the tracking mode
    output logic        holdoff,
    input  logic        holdoff_engaged,
    input  logic        holdoff_released,
    input  logic [9:0]  holdoff_freq,
    // the data-rate modes
    output logic [1:0]  mode,
    input  logic [1:0]  mode_now
);
    localparam logic [31:0] ID = 32'h4751_0100;

    localparam logic [5:0] A_ID = 6'h00, A_CTRL = 6'h01, A_STATUS = 6'h02, A_IRQ_STATUS = 6'h03,
        A_IRQ_ENABLE = 6'h04, A_CODE = 6'h05, A_START_CODE = 6'h06, A_OFFSET = 6'h07, A_ROT_CODES = 6'h08,
        A_STUCK_TIMEOUT = 6'h09, A_LOCK_TIMEOUT = 6'h0A, A_LOCK_CFG = 6'h0B, A_LOCK_TIME = 6'h0C,
        A_CHK_STATUS = 6'h0D, A_ERR_COUNT = 6'h0E, A_BIT_COUNT = 6'h0F, A_VOTES = 6'h10, A_STEPS = 6'h11,
        A_WORD_COUNT = 6'h12, A_LOOP_CFG = 6'h13, A_MODE = 6'h14;

    if (OFFSET_MIN > 0 || OFFSET_MAX < 0 || OFFSET_MIN < -32 || OFFSET_MAX > 31) begin : g_offset_range_bad
        $error("reg_block: OFFSET_MIN..OFFSET_MAX must hold 0 and lie in -32..31");
    end

    localparam logic signed [7:0] OMIN = 8'(OFFSET_MIN);
    localparam logic signed [7:0] OMAX = 8'(OFFSET_MAX);

    logic [5:0]        index;
    logic [3:0]        irq_status, irq_enable, irq_events;
    logic signed [7:0] offset_w, offset_c;
    logic [31:0]       status, read_value, offset_word, rot_codes_word, loop_cfg_word;

    assign index      = addr[7:2];
    assign offset_w   = wdata[7:0];
    assign offset_c   = (offset_w < OMIN) ? OMIN : ((offset_w > OMAX) ? OMAX : offset_w);
    assign irq_events = {ev_lost, ev_lock_err, ev_stuck, ev_lock};
    assign offset_word    = {{26{offset[5]}}, offset};
    assign loop_cfg_word  = {{6{holdoff_freq[9]}}, holdoff_freq, 6'd0, holdoff_released, holdoff_engaged, 7'd0,
                             holdoff};
    assign rot_codes_word = {2'd0, rot_codes[23:18], 2'd0, rot_codes[17:12], 2'd0, rot_codes[11:6],
                             2'd0, rot_codes[5:0]};
    assign status     = {24'd0, irq, lock_det, chk_sync, lock_err, stuck_err, (seq_state == 2'd2), seq_state};

    // Clock gates (rtl/clk_gate.sv), one a register: each of the registers that hold while the bus is idle
    // (CTRL's CNT_FREEZE, STATS_OFF and CHK_OFF, IRQ_ENABLE, STUCK_TIMEOUT, LOCK_TIMEOUT, LOCK_CFG, MODE) is clocked only on a
    // write to its own address (its gate's enable: we and the address decode; MODE's also a value other than
    // 3) and takes wdata alone. The write's address decode so ends at the gates' enables, whose clock comes
    // before the gated subtrees, and not at the gated registers' D inputs: with one gate on we and each
    // register's decode in a mux before its D input, the hold repair (against the gated registers' later
    // clock) put a 1.26 ns delay cell on a decode net that the read's select shares, and the read missed
    // setup at slow by 0.57 ns (failure note flow-reg-read-shared-decode). On clk: the pulses, IRQ_STATUS and
    // irq; rdata (the read path from the bus inputs is the bus's longest, and a later clock there costs it
    // the hold delay that the bus inputs then need); and the registers on the loop's and the code's paths
    // (LOOP_EN and HOLDOFF, early inputs of the step; OFFSET, at the start of the slow corner's tightest
    // path, into rot_ctrl's offset ramp; CODE's and START_CODE's codes, into code_counter's ramp), whose
    // launch a gate's own delay would move.
    logic we_ctrl, we_irq_enable, we_stuck, we_lock_timeout, we_lock_cfg, we_mode;
    logic clk_ctrl, clk_irq_enable, clk_stuck, clk_lock_timeout, clk_lock_cfg, clk_mode;
    assign we_ctrl         = we && index == A_CTRL;
    assign we_irq_enable   = we && index == A_IRQ_ENABLE;
    assign we_stuck        = we && index == A_STUCK_TIMEOUT;
    assign we_lock_timeout = we && index == A_LOCK_TIMEOUT;
    assign we_lock_cfg     = we && index == A_LOCK_CFG;
    assign we_mode         = we && index == A_MODE && wdata[1:0] != 2'd3;
    // each enable through a hold delay of its own (rtl/hold_delay.sv: the gates' hold margin on their branch,
    // so that the flow's hold repair adds no delay on the decode that the read shares)
    logic en_ctrl, en_irq_enable, en_stuck, en_lock_timeout, en_lock_cfg, en_mode;
    hold_delay u_hd_ctrl         (.a(we_ctrl),         .x(en_ctrl));
    hold_delay u_hd_irq_enable   (.a(we_irq_enable),   .x(en_irq_enable));
    hold_delay u_hd_stuck        (.a(we_stuck),        .x(en_stuck));
    hold_delay u_hd_lock_timeout (.a(we_lock_timeout), .x(en_lock_timeout));
    hold_delay u_hd_lock_cfg     (.a(we_lock_cfg),     .x(en_lock_cfg));
    hold_delay u_hd_mode         (.a(we_mode),         .x(en_mode));
    clk_gate u_cg_ctrl         (.clk(clk), .en(en_ctrl),         .gclk(clk_ctrl));
    clk_gate u_cg_irq_enable   (.clk(clk), .en(en_irq_enable),   .gclk(clk_irq_enable));
    clk_gate u_cg_stuck        (.clk(clk), .en(en_stuck),        .gclk(clk_stuck));
    clk_gate u_cg_lock_timeout (.clk(clk), .en(en_lock_timeout), .gclk(clk_lock_timeout));
    clk_gate u_cg_lock_cfg     (.clk(clk), .en(en_lock_cfg),     .gclk(clk_lock_cfg));
    clk_gate u_cg_mode         (.clk(clk), .en(en_mode),         .gclk(clk_mode));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seq_start  <= 1'b0;
            cnt_clear  <= 1'b0;
            code_force <= 1'b0;
            irq_status <= 4'd0;
            irq        <= 1'b0;
            loop_en    <= 1'b1;
            offset     <= 6'd0;
            holdoff    <= 1'b0;
            force_code <= 6'd0;
            start_code <= 6'd0;
            rdata      <= 32'd0;
        end else begin
            // the pulses: one word on a write of 1
            seq_start  <= we_ctrl && wdata[8];
            cnt_clear  <= we_ctrl && wdata[9];
            code_force <= we && index == A_CODE;
            // events set, W1C writes clear; an event wins over a clear in the same word
            irq_status <= (irq_status & ~((we && index == A_IRQ_STATUS) ? wdata[3:0] : 4'd0)) | irq_events;
            irq        <= |(irq_status & irq_enable);
            if (we_ctrl)                     loop_en    <= wdata[0];
            if (we && index == A_OFFSET)     offset     <= offset_c[5:0];
            if (we && index == A_LOOP_CFG)   holdoff    <= wdata[0];
            if (we && index == A_CODE)       force_code <= wdata[5:0];
            if (we && index == A_START_CODE) start_code <= wdata[5:0];
            if (re)                          rdata      <= read_value;
        end
    end

    // the gated registers: each clocked only on a write to its address (above), so each takes wdata
    always_ff @(posedge clk_ctrl or negedge rst_n) begin
        if (!rst_n) begin
            cnt_freeze <= 1'b0;
            stats_off  <= 1'b0;
            chk_off    <= 1'b0;
        end else begin
            cnt_freeze <= wdata[1];
            stats_off  <= wdata[2];
            chk_off    <= wdata[3];
        end
    end
    always_ff @(posedge clk_irq_enable or negedge rst_n) begin
        if (!rst_n) irq_enable <= 4'hF;
        else        irq_enable <= wdata[3:0];
    end
    always_ff @(posedge clk_stuck or negedge rst_n) begin
        if (!rst_n) stuck_timeout <= 16'd512;
        else        stuck_timeout <= wdata[15:0];
    end
    always_ff @(posedge clk_lock_timeout or negedge rst_n) begin
        if (!rst_n) lock_timeout <= 16'd4096;
        else        lock_timeout <= wdata[15:0];
    end
    always_ff @(posedge clk_lock_cfg or negedge rst_n) begin
        if (!rst_n) begin
            lock_window   <= 8'd64;
            lock_near_min <= 8'd4;
            lock_windows  <= 4'd2;
        end else begin
            lock_window   <= wdata[7:0];
            lock_near_min <= wdata[15:8];
            lock_windows  <= wdata[19:16];
        end
    end
    always_ff @(posedge clk_mode or negedge rst_n) begin
        if (!rst_n) mode <= 2'd0;
        else        mode <= wdata[1:0];
    end

    always_comb begin
        case (index)
            A_ID:            read_value = ID;
            A_CTRL:          read_value = {28'd0, chk_off, stats_off, cnt_freeze, loop_en};
            A_STATUS:        read_value = status;
            A_IRQ_STATUS:    read_value = {28'd0, irq_status};
            A_IRQ_ENABLE:    read_value = {28'd0, irq_enable};
            A_CODE:          read_value = {26'd0, code};
            A_START_CODE:    read_value = {26'd0, start_code};
            A_OFFSET:        read_value = offset_word;
            A_ROT_CODES:     read_value = rot_codes_word;
            A_STUCK_TIMEOUT: read_value = {16'd0, stuck_timeout};
            A_LOCK_TIMEOUT:  read_value = {16'd0, lock_timeout};
            A_LOCK_CFG:      read_value = {12'd0, lock_windows, lock_near_min, lock_window};
            A_LOCK_TIME:     read_value = {16'd0, lock_time};
            A_CHK_STATUS:    read_value = {chk_loss_count, 14'd0, chk_lost, chk_sync};
            A_ERR_COUNT:     read_value = err_count;
            A_BIT_COUNT:     read_value = bit_count;
            A_VOTES:         read_value = {late_count, early_count};
            A_STEPS:         read_value = {dn_count, up_count};
            A_WORD_COUNT:    read_value = word_count;
            A_LOOP_CFG:      read_value = loop_cfg_word;
            A_MODE:          read_value = {22'd0, mode_now, 6'd0, mode};
            default:         read_value = 32'd0;
        endcase
    end
endmodule
