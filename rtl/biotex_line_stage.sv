// ==============================================================================
// biotex_line_stage.sv - last serialiser stage, 64:32 on CK312M
// ==============================================================================

module biotex_line_stage (
    input  logic         ck312m,
    input  logic         rst_n,
    input  logic         wclk,
    input  logic [127:0] frame,
    output logic [31:0]  line_msb,
    output logic [31:0]  line_lsb
);

    logic [31:0] upper_msb;
    logic [31:0] upper_lsb;
    logic [31:0] lower_msb_next;
    logic [31:0] lower_lsb_next;
    logic [31:0] upper_msb_next;
    logic [31:0] upper_lsb_next;

    always_comb begin
        for (int k = 0; k < 32; k++) begin
            lower_msb_next[k] = frame[2*k+1];
            lower_lsb_next[k] = frame[2*k];
            upper_msb_next[k] = frame[2*(k+32)+1];
            upper_lsb_next[k] = frame[2*(k+32)];
        end
    end

    // The edge that raises WCLK launches symbols 0 to 31 and keeps 32 to 63
    // for the next edge. The frame changes just after that edge, so its upper
    // half must be held here rather than read one cycle later.
    always_ff @(posedge ck312m or negedge rst_n) begin
        if (!rst_n) begin
            line_msb  <= '0;
            line_lsb  <= '0;
            upper_msb <= '0;
            upper_lsb <= '0;
        end else if (!wclk) begin
            line_msb  <= lower_msb_next;
            line_lsb  <= lower_lsb_next;
            upper_msb <= upper_msb_next;
            upper_lsb <= upper_lsb_next;
        end else begin
            line_msb  <= upper_msb;
            line_lsb  <= upper_lsb;
        end
    end

endmodule
