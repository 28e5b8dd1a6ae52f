`timescale 1ns / 1ps
// Known answers of the model's equations, printed for tests/test_model.py.
module equations;
    logic clk = 0, csb = 1, web = 1, tm = 0;
    logic [5:0] addr = 0;
    logic [3:0] din = 0;
    logic [19:0] trim = 0;
    wire [3:0] dout;

    parvis #(.T_CLOCK_NS(0.4), .T_DECODE_NS(1.2), .T_WINDOW_NS(0.35), .T_LAG_NS(0.0), .I_CELL_UA(30.0),
             .C_LINE_FF(45.0), .T_SENSE_NS(0.5), .SPLIT_REF_MV(100.0), .TAU_SENSE_NS(0.1),
             .T_LATCH_RISE_NS(0.3), .T_LATCH_FALL_NS(0.4), .STEP_MV(2.0), .TRIM_POLARITY(1)) dut (.*);

    task automatic cycle(input logic select, input logic write, input logic test, input logic [5:0] where,
                         input logic [3:0] data);
        csb = !select; web = !write; tm = test; addr = where; din = data;
        #10 clk = 1;
        #10 clk = 0;
    endtask

    initial begin
        // write 1010 to word 7, then read it: split 30 uA x 0.35 ns / 45 fF
        cycle(1, 1, 0, 7, 4'b1010);
        cycle(1, 0, 0, 7, 0);
        $display("split_mv = %0.4f", dut.split_mv);
        $display("read_dout = %b", dout);
        $display("read_access_ns = %0.4f", dut.access_ns);
        $display("group0_ns = %0.4f", dut.group_ns[0]);
        $display("group1_ns = %0.4f", dut.group_ns[1]);

        // group 0 at +10 mV raw: code +8 lowers the residual by 8 steps, code -8 raises it
        dut.offset_raw_mv[0] = 10.0;
        trim[4:0] = 5'b01000;
        #1 $display("residual_plus8_mv = %0.4f", dut.residual_mv(0));
        trim[4:0] = 5'b11000;
        #1 $display("residual_minus8_mv = %0.4f", dut.residual_mv(0));

        // test mode at code +5 (10 mV - 10 mV): the half unit on inn leaves +1 mV, so inn wins and dout0 = 0
        trim[4:0] = 5'b00101;
        cycle(1, 0, 1, 0, 0);
        $display("test_residual_plus5_mv = %0.4f", dut.residual_test_mv(0));
        $display("test_dout0 = %b", dout[0]);
        // at code +6 the residual is -2 mV and the half unit takes it to -1 mV, so inp wins
        trim[4:0] = 5'b00110;
        cycle(1, 0, 1, 0, 0);
        $display("test_residual_plus6_mv = %0.4f", dut.residual_test_mv(0));
        $display("test_dout0 = %b", dout[0]);

        // a raw offset beyond the split reads the wrong bit: word 7 bit 1 holds 1, group 1 offset above 233 mV
        dut.offset_raw_mv[1] = 240.0;
        cycle(1, 0, 0, 7, 0);
        $display("wrong_dout = %b", dout);
        $finish;
    end
endmodule
