// Enable latch for the synthesis check
module latch_case (
    input  logic en,
    input  logic d,
    output logic q
);

    always_comb begin
        if (en)
            q = d;
    end

endmodule
