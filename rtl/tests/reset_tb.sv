// ==============================================================================
// reset_tb.sv - Icarus reset test of biotex_logic
// ==============================================================================
`timescale 1ns / 1ps

module reset_tb;

    logic         ck312m = 1'b0;
    logic         rst_n = 1'b0;
    logic [127:0] word = {4{32'hC3A5_5A3C}};
    logic [2:0]   tap = 3'd7;
    logic [3:0]   reg_addr = 4'hB;
    logic [15:0]  reg_wdata = 16'h0000;
    logic         reg_write = 1'b0;
    logic         decision = 1'b0;

    logic [15:0]  reg_rdata;
    logic         cal_done;
    logic         cal_fail;
    logic         wclk;
    logic [31:0]  line_msb;
    logic [31:0]  line_lsb;
    logic [2:0]   tap_code;
    logic [4:0]   trim1;
    logic [4:0]   trim2;
    logic [4:0]   trim3;
    logic [4:0]   scale;
    logic [1:0]   ref_sel;
    logic         chop;
    logic         cmp_enable;
    logic         bias_enable;

    biotex_logic dut (
        .ck312m      (ck312m),
        .rst_n       (rst_n),
        .word        (word),
        .tap         (tap),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_write   (reg_write),
        .reg_rdata   (reg_rdata),
        .cal_done    (cal_done),
        .cal_fail    (cal_fail),
        .wclk        (wclk),
        .line_msb    (line_msb),
        .line_lsb    (line_lsb),
        .tap_code    (tap_code),
        .trim1       (trim1),
        .trim2       (trim2),
        .trim3       (trim3),
        .scale       (scale),
        .ref_sel     (ref_sel),
        .chop        (chop),
        .cmp_enable  (cmp_enable),
        .bias_enable (bias_enable),
        .decision    (decision)
    );

    // CK312M, 3.2 ns period
    always #1.6 ck312m = ~ck312m;

    // every output bit, in one vector
    logic [165:0] outputs;
    assign outputs = {reg_rdata, cal_done, cal_fail, wclk, line_msb, line_lsb, tap_code,
                      trim1, trim2, trim3, scale, ref_sel, chop, cmp_enable, bias_enable};

    logic [165:0] unknown_bits = '0;

    function automatic logic [165:0] unknown_of(input logic [165:0] value);
        logic [165:0] flags;
        for (int i = 0; i < 166; i++) flags[i] = (value[i] === 1'bx) || (value[i] === 1'bz);
        return flags;
    endfunction

    // Outputs are read twice: at the end of reset, with the clock running,
    // and 40 word clock cycles after its release.
    initial begin
        int unknown;
        #20.3;
        unknown_bits = unknown_of(outputs);
        rst_n = 1'b1;
        #256.0;
        unknown_bits = unknown_bits | unknown_of(outputs);
        unknown = 0;
        for (int i = 0; i < 166; i++) unknown += int'(unknown_bits[i]);
        $display("reset_unknown_outputs = %0d", unknown);
        if (unknown != 0) $display("unknown_bits = %b", unknown_bits);
        $finish;
    end

endmodule
