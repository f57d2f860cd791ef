// Reference monitor
`timescale 1ns / 1ps

module ref_mon #(
    parameter int TIMEOUT = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic refdiv,
    output logic absent
);

    logic       previous;
    logic [4:0] idle;

    // count cycles since the last toggle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous <= 1'b0;
            idle     <= '0;
        end else begin
            previous <= refdiv;
            if (refdiv != previous)
                idle <= '0;
            else if (idle != 5'(TIMEOUT))
                idle <= idle + 5'd1;
        end
    end

    assign absent = (idle == 5'(TIMEOUT));

endmodule
