// ==============================================================================
// biotex_registers.sv - register block on the word clock
// ==============================================================================

module biotex_registers #(
    parameter logic [4:0] SCALE_NOMINAL
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,

    output logic        start,
    output logic        trim_enable,
    output logic        prbs_select,
    output logic        restart,
    output logic [3:0]  override_enable,
    output logic [4:0]  override_trim1,
    output logic [4:0]  override_trim2,
    output logic [4:0]  override_trim3,
    output logic [4:0]  override_scale,
    output logic [15:0] timeout_reset,
    output logic [15:0] timeout_bias,
    output logic [15:0] timeout_trim,
    output logic [15:0] bias_wait,
    output logic [7:0]  settle,

    input  logic [2:0]  state,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic [4:0]  fail_cause,
    input  logic [4:0]  trim1,
    input  logic [4:0]  trim2,
    input  logic [4:0]  trim3,
    input  logic [4:0]  scale,
    input  logic [2:0]  tap_code
);

    // --------------------------------------------------------------------------
    // Address map
    // --------------------------------------------------------------------------

    localparam logic [3:0] ADDR_CONTROL        = 4'h0;
    localparam logic [3:0] ADDR_OVERRIDE       = 4'h1;
    localparam logic [3:0] ADDR_OVERRIDE_TRIM1 = 4'h2;
    localparam logic [3:0] ADDR_OVERRIDE_TRIM2 = 4'h3;
    localparam logic [3:0] ADDR_OVERRIDE_TRIM3 = 4'h4;
    localparam logic [3:0] ADDR_OVERRIDE_SCALE = 4'h5;
    localparam logic [3:0] ADDR_TIMEOUT_RESET  = 4'h6;
    localparam logic [3:0] ADDR_TIMEOUT_BIAS   = 4'h7;
    localparam logic [3:0] ADDR_TIMEOUT_TRIM   = 4'h8;
    localparam logic [3:0] ADDR_BIAS_WAIT      = 4'h9;
    localparam logic [3:0] ADDR_SETTLE         = 4'hA;
    localparam logic [3:0] ADDR_STATUS         = 4'hB;
    localparam logic [3:0] ADDR_CODES_TRIM     = 4'hC;
    localparam logic [3:0] ADDR_CODES_OTHER    = 4'hD;

    localparam logic [4:0] TRIM_RESET = 5'd8;
    localparam logic [4:0] TRIM_MAX   = 5'd16;
    localparam logic [4:0] SCALE_MAX  = 5'd31;

    // A written override is clamped to its DAC's range on the whole data
    // word, so that a value such as 40 reads back as the top code and not
    // as its low five bits.
    function automatic logic [4:0] clamp_code(input logic [15:0] value, input logic [4:0] top);
        return (value > {11'd0, top}) ? top : value[4:0];
    endfunction

    // --------------------------------------------------------------------------
    // Writable registers
    // --------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start           <= 1'b1;
            trim_enable     <= 1'b1;
            prbs_select     <= 1'b0;
            restart         <= 1'b0;
            override_enable <= 4'h0;
            override_trim1  <= TRIM_RESET;
            override_trim2  <= TRIM_RESET;
            override_trim3  <= TRIM_RESET;
            override_scale  <= SCALE_NOMINAL;
            timeout_reset   <= 16'h0010;
            timeout_bias    <= 16'h0080;
            timeout_trim    <= 16'h0400;
            bias_wait       <= 16'h0020;
            settle          <= 8'd8;
        end else begin
            restart <= 1'b0;
            if (reg_write) begin
                case (reg_addr)
                    ADDR_CONTROL: begin
                        start       <= reg_wdata[0];
                        trim_enable <= reg_wdata[1];
                        prbs_select <= reg_wdata[2];
                        restart     <= reg_wdata[3];
                    end
                    ADDR_OVERRIDE:       override_enable <= reg_wdata[3:0];
                    ADDR_OVERRIDE_TRIM1: override_trim1  <= clamp_code(reg_wdata, TRIM_MAX);
                    ADDR_OVERRIDE_TRIM2: override_trim2  <= clamp_code(reg_wdata, TRIM_MAX);
                    ADDR_OVERRIDE_TRIM3: override_trim3  <= clamp_code(reg_wdata, TRIM_MAX);
                    ADDR_OVERRIDE_SCALE: override_scale  <= clamp_code(reg_wdata, SCALE_MAX);
                    ADDR_TIMEOUT_RESET:  timeout_reset   <= reg_wdata;
                    ADDR_TIMEOUT_BIAS:   timeout_bias    <= reg_wdata;
                    ADDR_TIMEOUT_TRIM:   timeout_trim    <= reg_wdata;
                    ADDR_BIAS_WAIT:      bias_wait       <= reg_wdata;
                    ADDR_SETTLE:         settle          <= reg_wdata[7:0];
                    default: ;
                endcase
            end
        end
    end

    // --------------------------------------------------------------------------
    // Read-back
    // --------------------------------------------------------------------------

    always_comb begin
        case (reg_addr)
            ADDR_CONTROL:        reg_rdata = {13'd0, prbs_select, trim_enable, start};
            ADDR_OVERRIDE:       reg_rdata = {12'd0, override_enable};
            ADDR_OVERRIDE_TRIM1: reg_rdata = {11'd0, override_trim1};
            ADDR_OVERRIDE_TRIM2: reg_rdata = {11'd0, override_trim2};
            ADDR_OVERRIDE_TRIM3: reg_rdata = {11'd0, override_trim3};
            ADDR_OVERRIDE_SCALE: reg_rdata = {11'd0, override_scale};
            ADDR_TIMEOUT_RESET:  reg_rdata = timeout_reset;
            ADDR_TIMEOUT_BIAS:   reg_rdata = timeout_bias;
            ADDR_TIMEOUT_TRIM:   reg_rdata = timeout_trim;
            ADDR_BIAS_WAIT:      reg_rdata = bias_wait;
            ADDR_SETTLE:         reg_rdata = {8'd0, settle};
            ADDR_STATUS:         reg_rdata = {6'd0, fail_cause, cal_fail, cal_done, state};
            ADDR_CODES_TRIM:     reg_rdata = {1'b0, trim3, trim2, trim1};
            ADDR_CODES_OTHER:    reg_rdata = {5'd0, tap_code, 3'd0, scale};
            default:             reg_rdata = 16'd0;
        endcase
    end

endmodule
