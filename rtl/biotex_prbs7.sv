// ==============================================================================
// biotex_prbs7.sv - PRBS7 source, 64 symbols per word clock
// ==============================================================================

module biotex_prbs7 (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         enable,
    output logic [127:0] word
);

    logic [6:0]   state;
    logic [6:0]   state_next;
    logic [127:0] stream;

    // 128 steps per word
    always_comb begin
        logic [6:0] lfsr;
        logic       bit_out;
        lfsr = state;
        for (int n = 0; n < 128; n++) begin
            bit_out   = lfsr[6] ^ lfsr[5];
            lfsr      = {lfsr[5:0], bit_out};
            stream[n] = bit_out;
        end
        state_next = lfsr;
    end

    // symbol n takes stream bits 2n (MSB) and 2n+1 (LSB)
    always_comb begin
        for (int n = 0; n < 64; n++) begin
            word[2*n+1] = stream[2*n];
            word[2*n]   = stream[2*n+1];
        end
    end

    // The sequence restarts from 0x7F whenever the source is deselected, so
    // every run with PRBS7 sends the lane bench's sequence from its start.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= 7'h7F;
        end else if (!enable) begin
            state <= 7'h7F;
        end else begin
            state <= state_next;
        end
    end

endmodule
