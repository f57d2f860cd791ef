// Source that does not parse, for the synthesis check
module broken_case (
    input  logic d,
    output logic q
);

    assign q = d +;

endmodule
