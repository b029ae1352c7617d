// ==============================================================================
// biotex_logic.sv - slice logic top
// ==============================================================================

module biotex_logic (
    input  logic         ck312m,
    input  logic         rst_n,
    input  logic [127:0] word,
    input  logic [2:0]   tap,
    input  logic [3:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_write,
    output logic [15:0]  reg_rdata,
    output logic         cal_done,
    output logic         cal_fail,
    output logic         wclk,

    output logic [31:0]  line_msb,
    output logic [31:0]  line_lsb,
    output logic [2:0]   tap_code,
    output logic [4:0]   trim1,
    output logic [4:0]   trim2,
    output logic [4:0]   trim3,
    output logic [4:0]   scale,
    output logic [1:0]   ref_sel,
    output logic         chop,
    output logic         cmp_enable,
    output logic         bias_enable,
    input  logic         decision
);

    // --------------------------------------------------------------------------
    // Codes at reset
    // --------------------------------------------------------------------------
    // The scale's nominal code is the one that meets the pad unit at tt, so
    // that a typical part walks only a few codes. Trim codes start at 8.

    localparam logic [4:0] TRIM_RESET    = 5'd8;
    localparam logic [4:0] SCALE_NOMINAL = 5'd18;

    // --------------------------------------------------------------------------
    // Clocks and resets
    // --------------------------------------------------------------------------

    logic rst_fast_n;
    logic rst_word_n;

    biotex_reset_sync u_reset_fast (
        .clk        (ck312m),
        .rst_n      (rst_n),
        .rst_sync_n (rst_fast_n)
    );

    always_ff @(posedge ck312m or negedge rst_fast_n) begin
        if (!rst_fast_n) wclk <= 1'b0;
        else             wclk <= ~wclk;
    end

    biotex_reset_sync u_reset_word (
        .clk        (wclk),
        .rst_n      (rst_fast_n),
        .rst_sync_n (rst_word_n)
    );

    // --------------------------------------------------------------------------
    // Asynchronous inputs
    // --------------------------------------------------------------------------

    logic       decision_sync;
    logic [2:0] tap_sync;

    biotex_sync #(.WIDTH(1)) u_sync_decision (
        .clk   (wclk),
        .rst_n (rst_word_n),
        .d     (decision),
        .q     (decision_sync)
    );

    biotex_sync #(.WIDTH(3)) u_sync_tap (
        .clk   (wclk),
        .rst_n (rst_word_n),
        .d     (tap),
        .q     (tap_sync)
    );

    // --------------------------------------------------------------------------
    // Registers
    // --------------------------------------------------------------------------

    logic        start;
    logic        trim_enable;
    logic        prbs_select;
    logic        restart;
    logic [3:0]  override_enable;
    logic [4:0]  override_trim1;
    logic [4:0]  override_trim2;
    logic [4:0]  override_trim3;
    logic [4:0]  override_scale;
    logic [15:0] timeout_reset;
    logic [15:0] timeout_bias;
    logic [15:0] timeout_trim;
    logic [15:0] bias_wait;
    logic [7:0]  settle;
    logic [2:0]  state;
    logic [4:0]  fail_cause;

    biotex_registers #(
        .SCALE_NOMINAL (SCALE_NOMINAL)
    ) u_registers (
        .clk             (wclk),
        .rst_n           (rst_word_n),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_write       (reg_write),
        .reg_rdata       (reg_rdata),
        .start           (start),
        .trim_enable     (trim_enable),
        .prbs_select     (prbs_select),
        .restart         (restart),
        .override_enable (override_enable),
        .override_trim1  (override_trim1),
        .override_trim2  (override_trim2),
        .override_trim3  (override_trim3),
        .override_scale  (override_scale),
        .timeout_reset   (timeout_reset),
        .timeout_bias    (timeout_bias),
        .timeout_trim    (timeout_trim),
        .bias_wait       (bias_wait),
        .settle          (settle),
        .state           (state),
        .cal_done        (cal_done),
        .cal_fail        (cal_fail),
        .fail_cause      (fail_cause),
        .trim1           (trim1),
        .trim2           (trim2),
        .trim3           (trim3),
        .scale           (scale),
        .tap_code        (tap_code)
    );

    // --------------------------------------------------------------------------
    // Sequencer and trim loop
    // --------------------------------------------------------------------------

    logic       check_go;
    logic       trim_go;
    logic       loop_abort;
    logic       loop_reset_codes;
    logic       run;
    logic       check_done;
    logic       check_alive;
    logic       trim_done;
    logic       fail_range;
    logic       fail_unsettled;
    logic [1:0] held_level;
    logic [4:0] loop_trim1;
    logic [4:0] loop_trim2;
    logic [4:0] loop_trim3;
    logic [4:0] loop_scale;

    biotex_sequencer u_sequencer (
        .clk              (wclk),
        .rst_n            (rst_word_n),
        .start            (start),
        .trim_enable      (trim_enable),
        .restart          (restart),
        .timeout_reset    (timeout_reset),
        .timeout_bias     (timeout_bias),
        .timeout_trim     (timeout_trim),
        .bias_wait        (bias_wait),
        .check_done       (check_done),
        .check_alive      (check_alive),
        .trim_done        (trim_done),
        .fail_range       (fail_range),
        .fail_unsettled   (fail_unsettled),
        .state            (state),
        .check_go         (check_go),
        .trim_go          (trim_go),
        .loop_abort       (loop_abort),
        .loop_reset_codes (loop_reset_codes),
        .bias_enable      (bias_enable),
        .cmp_enable       (cmp_enable),
        .run              (run),
        .cal_done         (cal_done),
        .cal_fail         (cal_fail),
        .fail_cause       (fail_cause)
    );

    biotex_trim_loop #(
        .SCALE_NOMINAL (SCALE_NOMINAL)
    ) u_trim_loop (
        .clk             (wclk),
        .rst_n           (rst_word_n),
        .settle          (settle),
        .decision_sync   (decision_sync),
        .check_go        (check_go),
        .trim_go         (trim_go),
        .abort           (loop_abort),
        .reset_codes     (loop_reset_codes),
        .override_enable (override_enable),
        .level           (held_level),
        .ref_sel         (ref_sel),
        .chop            (chop),
        .trim1           (loop_trim1),
        .trim2           (loop_trim2),
        .trim3           (loop_trim3),
        .scale           (loop_scale),
        .check_done      (check_done),
        .check_alive     (check_alive),
        .trim_done       (trim_done),
        .fail_range      (fail_range),
        .fail_unsettled  (fail_unsettled)
    );

    // --------------------------------------------------------------------------
    // DAC codes
    // --------------------------------------------------------------------------
    // The tap DAC stays at 0 until trim has ended, whatever TAP is strapped
    // to, because a live tap lowers the held levels that trim compares.

    always_ff @(posedge wclk or negedge rst_word_n) begin
        if (!rst_word_n) begin
            trim1    <= TRIM_RESET;
            trim2    <= TRIM_RESET;
            trim3    <= TRIM_RESET;
            scale    <= SCALE_NOMINAL;
            tap_code <= 3'd0;
        end else begin
            trim1    <= override_enable[0] ? override_trim1 : loop_trim1;
            trim2    <= override_enable[1] ? override_trim2 : loop_trim2;
            trim3    <= override_enable[2] ? override_trim3 : loop_trim3;
            scale    <= override_enable[3] ? override_scale : loop_scale;
            tap_code <= run ? tap_sync : 3'd0;
        end
    end

    // --------------------------------------------------------------------------
    // Data path
    // --------------------------------------------------------------------------

    logic [127:0] prbs_word;
    logic [127:0] frame;

    biotex_prbs7 u_prbs7 (
        .clk    (wclk),
        .rst_n  (rst_word_n),
        .enable (run && prbs_select),
        .word   (prbs_word)
    );

    biotex_frame u_frame (
        .clk         (wclk),
        .rst_n       (rst_word_n),
        .run         (run),
        .prbs_select (prbs_select),
        .word        (word),
        .prbs_word   (prbs_word),
        .held_level  (held_level),
        .frame       (frame)
    );

    biotex_line_stage u_line_stage (
        .ck312m   (ck312m),
        .rst_n    (rst_fast_n),
        .wclk     (wclk),
        .frame    (frame),
        .line_msb (line_msb),
        .line_lsb (line_lsb)
    );

endmodule
