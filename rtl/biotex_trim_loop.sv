// ==============================================================================
// biotex_trim_loop.sv - held-level trim of the ladder scale and cells 1, 3
// ==============================================================================

module biotex_trim_loop #(
    parameter int         PASSES = 4,
    parameter logic [4:0] SCALE_NOMINAL
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] settle,
    input  logic       decision_sync,
    input  logic       check_go,
    input  logic       trim_go,
    input  logic       abort,
    input  logic       reset_codes,
    input  logic [3:0] override_enable,

    output logic [1:0] level,
    output logic [1:0] ref_sel,
    output logic       chop,
    output logic [4:0] trim1,
    output logic [4:0] trim2,
    output logic [4:0] trim3,
    output logic [4:0] scale,
    output logic       check_done,
    output logic       check_alive,
    output logic       trim_done,
    output logic       fail_range,
    output logic       fail_unsettled
);

    // --------------------------------------------------------------------------
    // Items, references and codes
    // --------------------------------------------------------------------------

    localparam logic [1:0] ITEM_SCALE = 2'd0;
    localparam logic [1:0] ITEM_CELL1 = 2'd1;
    localparam logic [1:0] ITEM_CELL3 = 2'd2;
    localparam logic [1:0] ITEM_END   = 2'd3;

    localparam logic [1:0] REF_MINUS1 = 2'b01;
    localparam logic [1:0] REF_PLUS1  = 2'b10;
    localparam logic [1:0] REF_PLUS3  = 2'b11;

    localparam logic [4:0] CODE_MIN   = 5'd0;
    localparam logic [4:0] TRIM_MAX   = 5'd16;
    localparam logic [4:0] SCALE_MAX  = 5'd31;
    localparam logic [4:0] TRIM_RESET = 5'd8;

    // Lines, frame and synchroniser lie between a change and the comparator
    // reading that sees it, so every wait adds this many word clock cycles.
    localparam logic [8:0] PIPELINE_CYCLES = 9'd4;

    localparam logic [2:0] LAST_PASS = 3'(PASSES - 1);

    // --------------------------------------------------------------------------
    // Comparison in both polarities
    // --------------------------------------------------------------------------

    localparam logic [1:0] COMPARE_IDLE    = 2'd0;
    localparam logic [1:0] COMPARE_NORMAL  = 2'd1;
    localparam logic [1:0] COMPARE_CHOPPED = 2'd2;

    logic [1:0] compare_phase;
    logic [8:0] wait_count;
    logic       compare_go;
    logic       compare_done;
    logic       sign_normal;
    logic       agree;
    logic       above;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            compare_phase <= COMPARE_IDLE;
            wait_count    <= '0;
            chop          <= 1'b0;
            sign_normal   <= 1'b0;
            compare_done  <= 1'b0;
            agree         <= 1'b0;
            above         <= 1'b0;
        end else begin
            compare_done <= 1'b0;
            if (abort) begin
                compare_phase <= COMPARE_IDLE;
                chop          <= 1'b0;
            end else begin
                case (compare_phase)
                    COMPARE_IDLE: begin
                        if (compare_go) begin
                            chop          <= 1'b0;
                            wait_count    <= {1'b0, settle} + PIPELINE_CYCLES;
                            compare_phase <= COMPARE_NORMAL;
                        end
                    end
                    COMPARE_NORMAL: begin
                        if (wait_count == '0) begin
                            sign_normal   <= decision_sync ^ chop;
                            chop          <= 1'b1;
                            wait_count    <= {1'b0, settle} + PIPELINE_CYCLES;
                            compare_phase <= COMPARE_CHOPPED;
                        end else begin
                            wait_count <= wait_count - 9'd1;
                        end
                    end
                    COMPARE_CHOPPED: begin
                        if (wait_count == '0) begin
                            agree         <= sign_normal == (decision_sync ^ chop);
                            above         <= sign_normal;
                            compare_done  <= 1'b1;
                            chop          <= 1'b0;
                            compare_phase <= COMPARE_IDLE;
                        end else begin
                            wait_count <= wait_count - 9'd1;
                        end
                    end
                    default: compare_phase <= COMPARE_IDLE;
                endcase
            end
        end
    end

    // --------------------------------------------------------------------------
    // Search state
    // --------------------------------------------------------------------------

    localparam logic [2:0] STATE_IDLE    = 3'd0;
    localparam logic [2:0] STATE_CHECK   = 3'd1;
    localparam logic [2:0] STATE_ITEM    = 3'd2;
    localparam logic [2:0] STATE_COMPARE = 3'd3;
    localparam logic [2:0] STATE_JUDGE   = 3'd4;
    localparam logic [2:0] STATE_CENTRE  = 3'd5;

    localparam logic [1:0] PHASE_SEEK        = 2'd0;
    localparam logic [1:0] PHASE_EXPAND_UP   = 2'd1;
    localparam logic [1:0] PHASE_EXPAND_DOWN = 2'd2;

    localparam logic [1:0] STEP_NONE = 2'd0;
    localparam logic [1:0] STEP_UP   = 2'd1;
    localparam logic [1:0] STEP_DOWN = 2'd2;

    logic [2:0] state;
    logic [1:0] item;
    logic [2:0] pass;
    logic [1:0] phase;
    logic [1:0] last_step;
    logic [4:0] band_low;
    logic [4:0] band_high;
    logic [4:0] snap_scale;
    logic [4:0] snap_trim1;
    logic [4:0] snap_trim3;

    logic [4:0] code;
    logic [4:0] code_max;
    logic       item_skipped;
    logic       want_up;
    logic [4:0] code_up;
    logic [4:0] code_down;
    logic [4:0] band_middle;
    logic [4:0] expand_middle_up;
    logic [4:0] expand_middle_down;

    always_comb begin
        case (item)
            ITEM_SCALE: begin
                code         = scale;
                code_max     = SCALE_MAX;
                item_skipped = override_enable[3];
            end
            ITEM_CELL1: begin
                code         = trim1;
                code_max     = TRIM_MAX;
                item_skipped = override_enable[0];
            end
            ITEM_CELL3: begin
                code         = trim3;
                code_max     = TRIM_MAX;
                item_skipped = override_enable[2];
            end
            default: begin
                code         = TRIM_RESET;
                code_max     = TRIM_MAX;
                item_skipped = 1'b1;
            end
        endcase
    end

    // Cell 1 sits below its reference when its current is too high, so its
    // sense is inverted against the scale and cell 3.
    assign want_up   = above ^ (item == ITEM_CELL1);
    assign code_up   = code + 5'd1;
    assign code_down = code - 5'd1;

    function automatic logic [4:0] middle(input logic [4:0] low, input logic [4:0] high);
        return 5'(({1'b0, low} + {1'b0, high}) >> 1);
    endfunction

    assign band_middle        = middle(band_low, band_high);
    assign expand_middle_up   = middle(band_low, code);
    assign expand_middle_down = middle(code, band_high);

    // --------------------------------------------------------------------------
    // Mid-scale shift of the three cells
    // --------------------------------------------------------------------------
    // The shift is the rounded distance of the mean code from 8, clamped so
    // that no code leaves 0 to 16.

    logic [5:0] code_sum;
    logic [4:0] code_high;
    logic [4:0] code_low;
    logic [5:0] shift_biased;
    logic [5:0] shift_ceiling;
    logic [5:0] shift_floor;
    logic [5:0] shift_clamped;

    always_comb begin
        code_sum      = {1'b0, trim1} + {1'b0, trim2} + {1'b0, trim3};
        code_high     = (trim1 > trim2) ? trim1 : trim2;
        code_high     = (trim3 > code_high) ? trim3 : code_high;
        code_low      = (trim1 < trim2) ? trim1 : trim2;
        code_low      = (trim3 < code_low) ? trim3 : code_low;
        shift_biased  = (6'd49 - code_sum) / 6'd3;
        shift_ceiling = 6'd24 - {1'b0, code_high};
        shift_floor   = (code_low > 5'd8) ? 6'd0 : 6'd8 - {1'b0, code_low};
        shift_clamped = shift_biased;
        if (shift_clamped > shift_ceiling) shift_clamped = shift_ceiling;
        if (shift_clamped < shift_floor)   shift_clamped = shift_floor;
    end

    function automatic logic [4:0] shifted(input logic [4:0] value, input logic [5:0] biased);
        return 5'({1'b0, value} + biased - 6'd8);
    endfunction

    // --------------------------------------------------------------------------
    // Judgement of the last pass
    // --------------------------------------------------------------------------
    // One scale code moves the ladder unit by about one cell code, so cell 1's
    // target by about one code and cell 3's by about two. Cell 1 also
    // follows cell 3's move of the pass before, even when the scale holds.
    // The last pass dithers when the scale moved by at most two codes and
    // each cell by at most twice the scale's move (once when it held) plus
    // one code. A dithering loop ends at the middle of its last two passes'
    // codes, and any larger move fails the trim.

    localparam logic [4:0] DITHER_SCALE = 5'd2;

    function automatic logic [4:0] distance(input logic [4:0] current, input logic [4:0] previous);
        return (current > previous) ? current - previous : previous - current;
    endfunction

    logic [4:0] move_scale;
    logic [4:0] move_trim1;
    logic [4:0] move_trim3;
    logic [3:0] reach;
    logic       settled;
    logic       dithering;

    always_comb begin
        move_scale = distance(scale, snap_scale);
        move_trim1 = distance(trim1, snap_trim1);
        move_trim3 = distance(trim3, snap_trim3);
        reach      = (move_scale == '0) ? 4'd1 : move_scale[3:0];
        settled    = move_scale == '0 && move_trim1 == '0 && move_trim3 == '0;
        dithering  = move_scale <= DITHER_SCALE &&
                     move_trim1 <= {reach, 1'b0} + 5'd1 &&
                     move_trim3 <= {reach, 1'b0} + 5'd1;
    end

    // --------------------------------------------------------------------------
    // Passes
    // --------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= STATE_IDLE;
            item           <= ITEM_SCALE;
            pass           <= '0;
            phase          <= PHASE_SEEK;
            last_step      <= STEP_NONE;
            band_low       <= TRIM_RESET;
            band_high      <= TRIM_RESET;
            snap_scale     <= SCALE_NOMINAL;
            snap_trim1     <= TRIM_RESET;
            snap_trim3     <= TRIM_RESET;
            level          <= 2'd0;
            ref_sel        <= REF_PLUS3;
            trim1          <= TRIM_RESET;
            trim2          <= TRIM_RESET;
            trim3          <= TRIM_RESET;
            scale          <= SCALE_NOMINAL;
            compare_go     <= 1'b0;
            check_done     <= 1'b0;
            check_alive    <= 1'b0;
            trim_done      <= 1'b0;
            fail_range     <= 1'b0;
            fail_unsettled <= 1'b0;
        end else begin
            compare_go <= 1'b0;
            check_done <= 1'b0;
            trim_done  <= 1'b0;

            if (abort) begin
                state   <= STATE_IDLE;
                level   <= 2'd0;
                ref_sel <= REF_PLUS3;
                if (reset_codes) begin
                    trim1          <= TRIM_RESET;
                    trim2          <= TRIM_RESET;
                    trim3          <= TRIM_RESET;
                    scale          <= SCALE_NOMINAL;
                    fail_range     <= 1'b0;
                    fail_unsettled <= 1'b0;
                end
            end else begin
                case (state)

                    // start
                    STATE_IDLE: begin
                        level   <= 2'd0;
                        ref_sel <= REF_PLUS3;
                        if (check_go) begin
                            compare_go <= 1'b1;
                            state      <= STATE_CHECK;
                        end else if (trim_go) begin
                            item           <= ITEM_SCALE;
                            pass           <= '0;
                            fail_range     <= 1'b0;
                            fail_unsettled <= 1'b0;
                            state          <= STATE_ITEM;
                        end
                    end

                    // comparator answers at level 0 against +3 units
                    STATE_CHECK: begin
                        if (compare_done) begin
                            check_done  <= 1'b1;
                            check_alive <= agree && !above;
                            state       <= STATE_IDLE;
                        end
                    end

                    // next item of the pass
                    STATE_ITEM: begin
                        if (item == ITEM_SCALE && pass == LAST_PASS) begin
                            snap_scale <= scale;
                            snap_trim1 <= trim1;
                            snap_trim3 <= trim3;
                        end
                        if (item == ITEM_END) begin
                            if (pass == LAST_PASS) begin
                                state <= STATE_JUDGE;
                            end else begin
                                pass <= pass + 3'd1;
                                item <= ITEM_SCALE;
                            end
                        end else if (item_skipped) begin
                            item <= item + 2'd1;
                        end else begin
                            case (item)
                                ITEM_SCALE: begin
                                    level   <= 2'd3;
                                    ref_sel <= REF_PLUS3;
                                end
                                ITEM_CELL1: begin
                                    level   <= 2'd1;
                                    ref_sel <= REF_MINUS1;
                                end
                                default: begin
                                    level   <= 2'd2;
                                    ref_sel <= REF_PLUS1;
                                end
                            endcase
                            phase      <= PHASE_SEEK;
                            last_step  <= STEP_NONE;
                            compare_go <= 1'b1;
                            state      <= STATE_COMPARE;
                        end
                    end

                    // step by the agreed sign, then centre in the band
                    STATE_COMPARE: begin
                        if (compare_done) begin
                            case (phase)
                                PHASE_SEEK: begin
                                    if (!agree) begin
                                        band_low  <= code;
                                        band_high <= code;
                                        if (code < code_max) begin
                                            set_code(code_up);
                                            phase      <= PHASE_EXPAND_UP;
                                            compare_go <= 1'b1;
                                        end else begin
                                            set_code(code_down);
                                            phase      <= PHASE_EXPAND_DOWN;
                                            compare_go <= 1'b1;
                                        end
                                    end else if (want_up) begin
                                        if (last_step == STEP_DOWN) begin
                                            finish_item(code);
                                        end else if (code == code_max) begin
                                            fail_range <= 1'b1;
                                            trim_done  <= 1'b1;
                                            state      <= STATE_IDLE;
                                        end else begin
                                            set_code(code_up);
                                            last_step  <= STEP_UP;
                                            compare_go <= 1'b1;
                                        end
                                    end else begin
                                        if (last_step == STEP_UP) begin
                                            finish_item(code_down);
                                        end else if (code == CODE_MIN) begin
                                            fail_range <= 1'b1;
                                            trim_done  <= 1'b1;
                                            state      <= STATE_IDLE;
                                        end else begin
                                            set_code(code_down);
                                            last_step  <= STEP_DOWN;
                                            compare_go <= 1'b1;
                                        end
                                    end
                                end

                                PHASE_EXPAND_UP: begin
                                    if (!agree && code < code_max) begin
                                        band_high  <= code;
                                        set_code(code_up);
                                        compare_go <= 1'b1;
                                    end else if (!agree && band_low == CODE_MIN) begin
                                        finish_item(expand_middle_up);
                                    end else if (!agree) begin
                                        band_high  <= code;
                                        set_code(band_low - 5'd1);
                                        phase      <= PHASE_EXPAND_DOWN;
                                        compare_go <= 1'b1;
                                    end else if (band_low == CODE_MIN) begin
                                        finish_item(band_middle);
                                    end else begin
                                        set_code(band_low - 5'd1);
                                        phase      <= PHASE_EXPAND_DOWN;
                                        compare_go <= 1'b1;
                                    end
                                end

                                default: begin
                                    if (!agree && code > CODE_MIN) begin
                                        band_low   <= code;
                                        set_code(code_down);
                                        compare_go <= 1'b1;
                                    end else if (!agree) begin
                                        finish_item(expand_middle_down);
                                    end else begin
                                        finish_item(band_middle);
                                    end
                                end
                            endcase
                        end
                    end

                    // settled, dithering or failed
                    STATE_JUDGE: begin
                        if (settled) begin
                            state <= STATE_CENTRE;
                        end else if (dithering) begin
                            scale <= middle(scale, snap_scale);
                            trim1 <= middle(trim1, snap_trim1);
                            trim3 <= middle(trim3, snap_trim3);
                            state <= STATE_CENTRE;
                        end else begin
                            fail_unsettled <= 1'b1;
                            trim_done      <= 1'b1;
                            state          <= STATE_IDLE;
                        end
                    end

                    // Overridden cells keep their codes, so the shift is
                    // left out when any cell is overridden.
                    STATE_CENTRE: begin
                        if (override_enable[2:0] == 3'b000) begin
                            trim1 <= shifted(trim1, shift_clamped);
                            trim2 <= shifted(trim2, shift_clamped);
                            trim3 <= shifted(trim3, shift_clamped);
                        end
                        trim_done <= 1'b1;
                        state     <= STATE_IDLE;
                    end

                    default: state <= STATE_IDLE;
                endcase
            end
        end
    end

    // --------------------------------------------------------------------------
    // Code updates of the current item
    // --------------------------------------------------------------------------

    task automatic set_code(input logic [4:0] value);
        case (item)
            ITEM_SCALE: scale <= value;
            ITEM_CELL1: trim1 <= value;
            default:    trim3 <= value;
        endcase
    endtask

    task automatic finish_item(input logic [4:0] value);
        set_code(value);
        item  <= item + 2'd1;
        state <= STATE_ITEM;
    endtask

endmodule
