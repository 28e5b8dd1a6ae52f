// PARVIS real-number model of the 64 x 4 macro, with the read timing and sense decision of the transistors.
// Each read opens its row a decode time after the clock, the cell current splits the data lines until sae,
// and each group's StrongARM resolves that split, less its offset after trim, before its latch drives dout.
// A split under the residual offset reads the wrong bit. Every parameter comes from a block run at the
// corner (the model bench, measure/model.py). The timing defaults are the tt run's, and the offset and step
// defaults the trim budget's.
`timescale 1ns / 1ps

module parvis #(
    // ctrl run: clk at 50% to the registered address at 50%
    parameter real T_CLOCK_NS = 0.32,
    // ctrl and rowdec run: registered address at 50% to the selected RD rising through 50%
    parameter real T_DECODE_NS = 1.41,
    // ctrl and rowdec run: RD at 50% to sae at 50%, set by the sense delay line
    parameter real T_WINDOW_NS = 0.25,
    // colcore read run, a cell opened by a row driver: lag of the data-line split behind RD at 50%, found by
    // extrapolating the split back along its slope to zero (the RD edge, the cell's onset and the mux)
    parameter real T_LAG_NS = 0.08,
    // bitcell8t run: read current of a cell holding 0 on its side, RD and the bitline at vdd
    parameter real I_CELL_UA = 139.0,
    // bitcell8t and colcore read runs: the capacitance that I_CELL_UA sees, the cell current over the slope of
    // the data-line split when a cell reads on its column (sae low)
    parameter real C_LINE_FF = 137.0,
    // colcore runs at two held splits: sae at 50% to the falling output at 50%, at SPLIT_REF_MV of input,
    // and the regeneration time constant that the two give
    parameter real T_SENSE_NS = 0.87,
    parameter real SPLIT_REF_MV = 100.0,
    parameter real TAU_SENSE_NS = 0.062,
    // colcore runs: StrongARM output falling through 50% to dout at 50%, rising (outn fell) and falling
    parameter real T_LATCH_RISE_NS = 0.44,
    parameter real T_LATCH_FALL_NS = 0.44,
    // colcore trim runs at codes +8 and -8: offset change per LSB, and +1 when a positive code lowers the offset
    parameter real STEP_MV = 1.3,
    parameter integer TRIM_POLARITY = 1,
    // colcore trim run at code 0: offset of each group, the split inp - inn at which inp starts to win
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

    // figures of the last read
    real split_mv;
    real access_ns;
    real group_ns [0:3];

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

    // signed code of a group: sign bit set gives a negative code
    function automatic integer code(input integer group);
        logic [4:0] field;
        field = trim[5 * group +: 5];
        code = field[4] ? -integer'(field[3:0]) : integer'(field[3:0]);
    endfunction

    // offset left after the code: a positive code enables the inp fingers, which correct a positive offset
    function automatic real residual_mv(input integer group);
        residual_mv = offset_raw_mv[group] - TRIM_POLARITY * code(group) * step_mv;
    endfunction

    // In test mode the half-unit finger sits on the side opposite the sign, so it takes half an LSB off the
    // correction and the search rounds.
    function automatic real residual_test_mv(input integer group);
        real half;
        half = trim[5 * group + 4] ? -0.5 : 0.5;
        residual_test_mv = residual_mv(group) + TRIM_POLARITY * half * step_mv;
    endfunction

    // split on the data lines at sae, from the cell current into one line over the window less the lag
    function automatic real line_split_mv();
        real open_ns;
        open_ns = T_WINDOW_NS - T_LAG_NS;
        if (open_ns < 0.0) open_ns = 0.0;
        line_split_mv = i_cell_ua * open_ns / c_line_ff * 1e3;
    endfunction

    // StrongARM decision time from its input, regenerating from the reference split
    function automatic real sense_ns(input real input_mv);
        real overdrive;
        overdrive = input_mv < 0 ? -input_mv : input_mv;
        if (overdrive < 1e-3) overdrive = 1e-3;
        sense_ns = T_SENSE_NS + TAU_SENSE_NS * $ln(SPLIT_REF_MV / overdrive);
    endfunction

    // sae, then each group's decision and latch; inp winning gives dout = 1
    task automatic sense(input logic [3:0] word, input logic test);
        real sae_ns;
        real input_mv;
        logic decided;
        sae_ns = T_CLOCK_NS + T_DECODE_NS + T_WINDOW_NS;
        split_mv = test ? 0.0 : line_split_mv();
        access_ns = 0.0;
        for (int g = 0; g < 4; g++) begin
            if (test)
                input_mv = -residual_test_mv(g);
            else
                input_mv = (word[g] ? split_mv : -split_mv) - residual_mv(g);
            decided = (!test && $isunknown(word[g])) ? 1'bx : input_mv > 0;
            group_ns[g] = sae_ns + sense_ns(input_mv) + (decided === 1'b1 ? T_LATCH_RISE_NS : T_LATCH_FALL_NS);
            if (group_ns[g] > access_ns) access_ns = group_ns[g];
            dout[g] <= #(group_ns[g]) decided;
        end
    endtask

    always @(posedge clk) begin
        if (csb === 1'b0) begin
            if (tm === 1'b1)
                sense(4'b0, 1'b1);
            else if (web === 1'b0)
                memory[addr] <= din;
            else if (web === 1'b1)
                sense(memory[addr], 1'b0);
            else
                dout <= 4'bx;
        end else if (csb !== 1'b1) begin
            dout <= 4'bx;
        end
    end

endmodule
