// Co-simulation top: the trim controller with group 0 on colcore and groups 1 to 3 tied low
`timescale 1ns/1ps
module cosim_top(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       sa_pol0,
    output logic       tm,
    output logic [4:0] code,
    output logic       done,
    output logic       fail0
);
    logic [19:0] trim;
    logic [3:0]  fail;

    trim_ctrl controller(
        .clk(clk), .rst_n(rst_n), .start(start), .sa_pol({3'b000, sa_pol0}), .fuse(20'd0),
        .tm(tm), .trim(trim), .done(done), .fail(fail));

    assign code = trim[4:0];
    assign fail0 = fail[0];
endmodule
