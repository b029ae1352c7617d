// ==============================================================================
// biotex_sequencer.sv - bring-up states, time-outs and status
// ==============================================================================

module biotex_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        trim_enable,
    input  logic        restart,
    input  logic [15:0] timeout_reset,
    input  logic [15:0] timeout_bias,
    input  logic [15:0] timeout_trim,
    input  logic [15:0] bias_wait,

    input  logic        check_done,
    input  logic        check_alive,
    input  logic        trim_done,
    input  logic        fail_range,
    input  logic        fail_unsettled,

    output logic [2:0]  state,
    output logic        check_go,
    output logic        trim_go,
    output logic        loop_abort,
    output logic        loop_reset_codes,
    output logic        bias_enable,
    output logic        cmp_enable,
    output logic        run,
    output logic        cal_done,
    output logic        cal_fail,
    output logic [4:0]  fail_cause
);

    localparam logic [2:0] STATE_RESET = 3'd0;
    localparam logic [2:0] STATE_BIAS  = 3'd1;
    localparam logic [2:0] STATE_TRIM  = 3'd2;
    localparam logic [2:0] STATE_RUN   = 3'd3;
    localparam logic [2:0] STATE_FAIL  = 3'd4;

    localparam int CAUSE_RESET_TIMEOUT = 0;
    localparam int CAUSE_BIAS_TIMEOUT  = 1;
    localparam int CAUSE_TRIM_TIMEOUT  = 2;
    localparam int CAUSE_RANGE         = 3;
    localparam int CAUSE_UNSETTLED     = 4;

    // --------------------------------------------------------------------------
    // State timer
    // --------------------------------------------------------------------------
    // Time-outs and the bias wait count in units of 16 word clock cycles. A
    // time-out of 0 is never reached.

    logic [20:0] timer;
    logic [15:0] timeout;
    logic        timed_out;
    logic        bias_settled;
    logic        check_pending;

    always_comb begin
        case (state)
            STATE_RESET: timeout = timeout_reset;
            STATE_BIAS:  timeout = timeout_bias;
            STATE_TRIM:  timeout = timeout_trim;
            default:     timeout = 16'd0;
        endcase
    end

    assign timed_out    = (timeout != 16'd0) && (timer >= {1'b0, timeout, 4'd0});
    assign bias_settled = timer >= {1'b0, bias_wait, 4'd0};

    // --------------------------------------------------------------------------
    // States
    // --------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= STATE_RESET;
            timer            <= '0;
            check_pending    <= 1'b0;
            check_go         <= 1'b0;
            trim_go          <= 1'b0;
            loop_abort       <= 1'b0;
            loop_reset_codes <= 1'b0;
            bias_enable      <= 1'b0;
            cmp_enable       <= 1'b0;
            run              <= 1'b0;
            cal_done         <= 1'b0;
            cal_fail         <= 1'b0;
            fail_cause       <= '0;
        end else begin
            check_go         <= 1'b0;
            trim_go          <= 1'b0;
            loop_abort       <= 1'b0;
            loop_reset_codes <= 1'b0;
            if (timer != '1) timer <= timer + 21'd1;

            if (restart) begin
                state            <= STATE_RESET;
                timer            <= '0;
                check_pending    <= 1'b0;
                loop_abort       <= 1'b1;
                loop_reset_codes <= 1'b1;
                bias_enable      <= 1'b0;
                cmp_enable       <= 1'b0;
                run              <= 1'b0;
                cal_done         <= 1'b0;
                cal_fail         <= 1'b0;
                fail_cause       <= '0;
            end else begin
                case (state)

                    STATE_RESET: begin
                        if (start) begin
                            state       <= STATE_BIAS;
                            timer       <= '0;
                            bias_enable <= 1'b1;
                            cmp_enable  <= 1'b1;
                        end else if (timed_out) begin
                            state                           <= STATE_FAIL;
                            cal_fail                        <= 1'b1;
                            fail_cause[CAUSE_RESET_TIMEOUT] <= 1'b1;
                        end
                    end

                    // wait for the bias, then until the comparator answers
                    STATE_BIAS: begin
                        if (timed_out) begin
                            state                          <= STATE_FAIL;
                            cmp_enable                     <= 1'b0;
                            cal_fail                       <= 1'b1;
                            fail_cause[CAUSE_BIAS_TIMEOUT] <= 1'b1;
                            loop_abort                     <= 1'b1;
                        end else if (check_pending) begin
                            if (check_done) begin
                                check_pending <= 1'b0;
                                if (check_alive) begin
                                    timer <= '0;
                                    if (trim_enable) begin
                                        state   <= STATE_TRIM;
                                        trim_go <= 1'b1;
                                    end else begin
                                        state      <= STATE_RUN;
                                        cmp_enable <= 1'b0;
                                        run        <= 1'b1;
                                        cal_done   <= 1'b1;
                                    end
                                end
                            end
                        end else if (bias_settled) begin
                            check_pending <= 1'b1;
                            check_go      <= 1'b1;
                        end
                    end

                    STATE_TRIM: begin
                        if (timed_out) begin
                            state                          <= STATE_FAIL;
                            cmp_enable                     <= 1'b0;
                            cal_fail                       <= 1'b1;
                            fail_cause[CAUSE_TRIM_TIMEOUT] <= 1'b1;
                            loop_abort                     <= 1'b1;
                        end else if (trim_done) begin
                            cmp_enable <= 1'b0;
                            if (fail_range || fail_unsettled) begin
                                state                       <= STATE_FAIL;
                                cal_fail                    <= 1'b1;
                                fail_cause[CAUSE_RANGE]     <= fail_range;
                                fail_cause[CAUSE_UNSETTLED] <= fail_unsettled;
                            end else begin
                                state    <= STATE_RUN;
                                run      <= 1'b1;
                                cal_done <= 1'b1;
                            end
                        end
                    end

                    // run and fail hold until a restart
                    default: ;
                endcase
            end
        end
    end

endmodule
