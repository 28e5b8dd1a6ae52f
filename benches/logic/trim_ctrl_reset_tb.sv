// Trim controller outputs after reset, with the inputs that a tester can leave floating held unknown
`timescale 1ns / 1ps

module trim_ctrl_reset_tb;

    localparam real PERIOD_NS = 20.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        start = 1'bx;
    logic [3:0]  sa_pol = 4'bx;
    logic [19:0] fuse = 20'bx;
    logic        tm;
    logic [19:0] trim;
    logic        done;
    logic [3:0]  fail;

    integer unknown_outputs = 0;
    integer failures = 0;
    integer checks = 0;

    always #(PERIOD_NS / 2) clk = ~clk;

    trim_ctrl dut (
        .clk(clk), .rst_n(rst_n), .start(start), .sa_pol(sa_pol), .fuse(fuse),
        .tm(tm), .trim(trim), .done(done), .fail(fail)
    );

    function automatic integer unknown_bits(input logic [25:0] value, input integer width);
        unknown_bits = 0;
        for (int b = 0; b < width; b++) if ($isunknown(value[b])) unknown_bits++;
    endfunction

    // Count x and z on every output, and check their reset values. trim follows fuse in normal mode, so it is
    // counted only once the fuse bank drives known levels.
    task automatic sample(input string where, input logic with_trim);
        integer found;
        found = unknown_bits({tm, done, fail}, 6);
        if (with_trim) found += unknown_bits(trim, 20);
        unknown_outputs += found;
        if (found != 0) $display("UNKNOWN at %0t ns: %s: %0d output bits x or z", $time, where, found);

        checks++;
        if (!(tm === 1'b0 && done === 1'b0 && fail === 4'b0 && (!with_trim || trim === fuse))) begin
            failures++;
            $display("FAIL at %0t ns: %s: tm %b done %b fail %b trim %h fuse %h", $time, where, tm, done, fail, trim, fuse);
        end
    endtask

    initial begin
        // Reset from power-up, before any clock edge, with every data input unknown. rst_n starts unknown and
        // falls, as a tester drives it, because a level held from time 0 gives the flops no event.
        #0.5 rst_n = 1'b0;
        #1 sample("reset before the first clock edge", 1'b0);
        repeat (2) @(posedge clk);
        #1 sample("reset over two clock edges", 1'b0);

        // fuse bank driving
        fuse = 20'h6b2d9;
        #1 sample("reset with fuse known", 1'b1);

        // released with start low and the macro's dout still unknown
        @(negedge clk) begin
            rst_n = 1'b1;
            start = 1'b0;
        end
        repeat (5) begin
            @(posedge clk);
            #1 sample("after release, dout unknown", 1'b1);
        end

        // a search cut by reset between clock edges, start and dout then left unknown
        @(negedge clk) start = 1'b1;
        @(negedge clk) begin
            start = 1'b0;
            sa_pol = 4'b0110;
        end
        repeat (5) @(posedge clk);
        #3 begin
            start = 1'bx;
            sa_pol = 4'bx;
            rst_n = 1'b0;
        end
        #1 sample("reset mid-search, at once", 1'b1);
        repeat (2) @(posedge clk);
        #1 sample("reset mid-search, over two edges", 1'b1);
        @(negedge clk) begin
            rst_n = 1'b1;
            start = 1'b0;
        end
        repeat (3) begin
            @(posedge clk);
            #1 sample("after the second release", 1'b1);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
