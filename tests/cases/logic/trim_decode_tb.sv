// Trim legs decoded from written codes
`timescale 1ns / 1ps
module trim_decode_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] reg_addr = 4'd3;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic [4:0] band;
    logic [6:0] trim;
    logic [5:0] trim_sink;
    logic [5:0] trim_replica;
    logic [3:0] pump;
    logic       cp_en, preset, guard_en, locked, lol, cal_fail;
    int codes [10] = '{0, 1, 2, 33, 62, 63, 64, 65, 97, 127};
    iriedge_ctrl dut (.late(1'b0), .inwin(1'b0), .tq(4'b0000), .refdiv(1'b0), .*);
    always #2.5 clk = ~clk;
    initial begin
        #7 rst_n = 1'b1;
        // write each code through TRIM and read the legs
        foreach (codes[k]) begin
            @(negedge clk) begin reg_we = 1'b1; reg_wdata = 8'(codes[k]); end
            @(negedge clk) reg_we = 1'b0;
            $display("RESULT code=%0d trim=%0d sink=%0d replica=%0d", codes[k], trim, trim_sink,
                     trim_replica);
        end
        $finish;
    end
endmodule
