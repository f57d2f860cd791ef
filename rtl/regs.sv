// Control and status registers
`timescale 1ns / 1ps

module regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    input  logic [4:0] band,
    input  logic       locked,
    input  logic       lol,
    input  logic       cal_fail,
    input  logic       ref_fault,
    input  logic [2:0] state,
    input  logic [6:0] trim,
    input  logic [3:0] pump,
    output logic       enable,
    output logic       auto_relock,
    output logic       override,
    output logic [4:0] override_band,
    output logic       trim_enable,
    output logic       trim_load,
    output logic [6:0] trim_code
);

    localparam logic [3:0] CTRL   = 4'd0;
    localparam logic [3:0] BAND   = 4'd1;
    localparam logic [3:0] STATUS = 4'd2;
    localparam logic [3:0] TRIM   = 4'd3;
    localparam logic [3:0] PUMP   = 4'd4;

    // write
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            auto_relock   <= 1'b1;
            override      <= 1'b0;
            override_band <= 5'd16;
            trim_enable   <= 1'b1;
        end else if (reg_we) begin
            if (reg_addr == CTRL) begin
                enable      <= reg_wdata[0];
                auto_relock <= reg_wdata[1];
                override    <= reg_wdata[2];
                trim_enable <= reg_wdata[3];
            end
            if (reg_addr == BAND)
                override_band <= reg_wdata[4:0];
        end
    end

    // trim code, loaded by the trim controller
    assign trim_load = reg_we && (reg_addr == TRIM);
    assign trim_code = reg_wdata[6:0];

    // read
    always_comb begin
        case (reg_addr)
            CTRL:    reg_rdata = {4'd0, trim_enable, override, auto_relock, enable};
            BAND:    reg_rdata = {3'd0, band};
            STATUS:  reg_rdata = {1'b0, state, ref_fault, cal_fail, lol, locked};
            TRIM:    reg_rdata = {1'b0, trim};
            PUMP:    reg_rdata = {4'd0, pump};
            default: reg_rdata = 8'd0;
        endcase
    end

endmodule
