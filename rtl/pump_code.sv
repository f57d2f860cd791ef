// Pump current code
`timescale 1ns / 1ps

module pump_code (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] band,
    output logic [3:0] code
);

    // The pump mirror takes 4 + code fins, so code 4 is the former current.
    // A higher band is picked by a faster corner or a longer period, and both
    // raise the loop gain, so the code falls as the band rises. At 800 MHz
    // the line picks band 0 at ss_hot, band 2 at tt and band 5 at ff_cold.
    // Band 0 is reached only at ss_hot and goes no higher than band 1's code,
    // because the model's settling there moves away from the transistors' as
    // the code rises (37 % apart at code 10 on the line before its scaling).
    function automatic logic [3:0] code_of(input logic [4:0] value);
        case (value)
            5'd0:    code_of = 4'd6;
            5'd1:    code_of = 4'd6;
            5'd2:    code_of = 4'd6;
            5'd3:    code_of = 4'd4;
            5'd4:    code_of = 4'd4;
            5'd5:    code_of = 4'd2;
            5'd6:    code_of = 4'd1;
            5'd7:    code_of = 4'd1;
            5'd8:    code_of = 4'd1;
            5'd9:    code_of = 4'd1;
            5'd10:   code_of = 4'd1;
            default: code_of = 4'd0;
        endcase
    endfunction

    // follow the band one clock later, from search, retry and override alike
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= code_of(5'd16);
        else
            code <= code_of(band);
    end

endmodule
