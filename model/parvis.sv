// PARVIS real-number model: the 64 x 4 array, the read timing and the sense decision after trim.
// A read's access time is built from the block delays, the bitline split that the cell current gives by
// sae, and the StrongARM's regeneration from that split less the offset left after the trim code.
`timescale 1ns / 1ps

module parvis #(
    // ctrl run: clock at 50% to the flop outputs
    parameter real T_CLOCK_NS = 0.45,
    // ctrl and rowdec run: flop outputs to RD at 50% on the selected row
    parameter real T_DECODE_NS = 1.35,
    // ctrl run: RD at 50% to sae at 50%, set by the sense delay line
    parameter real T_WINDOW_NS = 0.35,
    // bitcell8t run: read current of one cell with RD high and the bitline at vdd
    parameter real I_CELL_UA = 30.0,
    // colcore netlist: data line and bitline capacitance seen by the cell through the mux
    parameter real C_LINE_FF = 45.0,
    // colcore run: sae at 50% to the StrongARM output at 50%, at the reference split
    parameter real T_SENSE_NS = 0.25,
    parameter real SPLIT_REF_MV = 100.0,
    // colcore runs at two splits: regeneration time constant of the latch
    parameter real TAU_SENSE_NS = 0.05,
    // outlatch run: StrongARM output to dout at 50%
    parameter real T_LATCH_NS = 0.35,
    // colcore runs at codes +8 and -8: offset change per LSB, and the direction in which sign 0 moves it
    parameter real STEP_MV = 1.3,
    parameter integer TRIM_POLARITY = 1,
    // colcore run at code 0: raw offset of each group on the data lines
    parameter real OFFSET0_MV = 0.0,
    parameter real OFFSET1_MV = 0.0,
    parameter real OFFSET2_MV = 0.0,
    parameter real OFFSET3_MV = 0.0
) (
    input  logic        clk,
    input  logic        csb,
    input  logic        web,
    input  logic        tm,
    input  logic [5:0]  addr,
    input  logic [3:0]  din,
    input  logic [19:0] trim,
    output logic [3:0]  dout
);

    logic [3:0] memory [0:63];

    // A bench may set these after time 0, for example to walk an offset across a code boundary.
    real offset_raw_mv [0:3];
    real i_cell_ua;
    real c_line_ff;
    real step_mv;

    // figures of the last read, for benches
    real split_mv;
    real access_ns;

    initial begin
        offset_raw_mv[0] = OFFSET0_MV;
        offset_raw_mv[1] = OFFSET1_MV;
        offset_raw_mv[2] = OFFSET2_MV;
        offset_raw_mv[3] = OFFSET3_MV;
        i_cell_ua = I_CELL_UA;
        c_line_ff = C_LINE_FF;
        step_mv = STEP_MV;
        split_mv = 0.0;
        access_ns = 0.0;
        dout = 4'bx;
    end

    // code of group g as a signed number of LSB: sign bit set gives a negative code
    function automatic integer code(input integer group);
        logic [4:0] field;
        field = trim[5 * group +: 5];
        code = field[4] ? -integer'(field[3:0]) : integer'(field[3:0]);
    endfunction

    // offset left on the data lines after the code, in mV
    function automatic real residual_mv(input integer group);
        residual_mv = offset_raw_mv[group] - TRIM_POLARITY * code(group) * step_mv;
    endfunction

    // In test mode the half-unit finger sits on the side opposite the sign and takes half an LSB off the correction.
    function automatic real residual_test_mv(input integer group);
        real half;
        half = trim[5 * group + 4] ? 0.5 : -0.5;
        residual_test_mv = residual_mv(group) - TRIM_POLARITY * half * step_mv;
    endfunction

    // StrongARM decision time from its input, less the offset, referred to the reference split
    function automatic real sense_ns(input real input_mv);
        real overdrive;
        overdrive = input_mv < 0 ? -input_mv : input_mv;
        if (overdrive < 1e-3) overdrive = 1e-3;
        sense_ns = T_SENSE_NS + TAU_SENSE_NS * $ln(SPLIT_REF_MV / overdrive);
    endfunction

    logic [3:0] word;
    logic [3:0] decided;
    real input_mv [0:3];
    real slowest_ns;
    real enable_ns;

    always @(posedge clk) begin
        if (csb === 1'b0) begin
            enable_ns = T_CLOCK_NS + T_DECODE_NS;
            if (tm === 1'b1) begin
                // no row opens: the lines stay equal and each latch shows the sign of its residual
                slowest_ns = 0.0;
                for (int g = 0; g < 4; g++) begin
                    input_mv[g] = -residual_test_mv(g);
                    decided[g] = input_mv[g] > 0;
                    if (sense_ns(input_mv[g]) > slowest_ns) slowest_ns = sense_ns(input_mv[g]);
                end
                access_ns = enable_ns + T_WINDOW_NS + slowest_ns + T_LATCH_NS;
                dout <= #(access_ns) decided;
            end else if (web === 1'b0) begin
                memory[addr] <= din;
            end else if (web === 1'b1) begin
                // the split grows from RD at 50% until sae, from the cell current into the line
                word = memory[addr];
                split_mv = i_cell_ua * T_WINDOW_NS / c_line_ff * 1e3;
                slowest_ns = 0.0;
                for (int g = 0; g < 4; g++) begin
                    // a stored 1 puts the higher line on inp
                    input_mv[g] = (word[g] ? split_mv : -split_mv) - residual_mv(g);
                    decided[g] = input_mv[g] > 0;
                    if (sense_ns(input_mv[g]) > slowest_ns) slowest_ns = sense_ns(input_mv[g]);
                end
                access_ns = enable_ns + T_WINDOW_NS + slowest_ns + T_LATCH_NS;
                dout <= #(access_ns) decided;
            end else begin
                dout <= 4'bx;
            end
        end else if (csb !== 1'b1) begin
            dout <= 4'bx;
        end
    end

endmodule
