// ==============================================================================
// biotex_frame.sv - word clock frame: data word or held level
// ==============================================================================

module biotex_frame (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         run,
    input  logic         prbs_select,
    input  logic [127:0] word,
    input  logic [127:0] prbs_word,
    input  logic [1:0]   held_level,
    output logic [127:0] frame
);

    logic [1:0] held_gray;

    // level to Gray, MSB first
    always_comb begin
        case (held_level)
            2'd0:    held_gray = 2'b00;
            2'd1:    held_gray = 2'b01;
            2'd2:    held_gray = 2'b11;
            default: held_gray = 2'b10;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frame <= '0;
        end else if (run) begin
            frame <= prbs_select ? prbs_word : word;
        end else begin
            frame <= {64{held_gray}};
        end
    end

endmodule
