// Trim controller around the macro's real-number model, self-checking
`timescale 1ns / 1ps

module trim_ctrl_tb;

    localparam real PERIOD_NS = 20.0;
    localparam int BOUNDARY_SIDES = 60;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [19:0] fuse = 20'h0;
    logic        tm;
    logic [19:0] trim;
    logic        done;
    logic [3:0]  fail;
    logic [3:0]  sa_pol;

    // tester side of the macro: selected, reading word 0
    logic        csb = 1'b0;
    logic        web = 1'b1;
    logic [5:0]  addr = 6'd0;
    logic [3:0]  din = 4'd0;

    integer failures = 0;
    integer checks = 0;

    // offsets of the next search in mV, one a group
    real offsets [0:3];
    real boundary_lsb [0:BOUNDARY_SIDES - 1];
    real steps [0:3];
    real step;

    always #(PERIOD_NS / 2) clk = ~clk;

    trim_ctrl dut (
        .clk(clk), .rst_n(rst_n), .start(start), .sa_pol(sa_pol), .fuse(fuse),
        .tm(tm), .trim(trim), .done(done), .fail(fail)
    );

    parvis macro (
        .clk(clk), .csb(csb), .web(web), .tm(tm), .addr(addr), .din(din), .trim(trim), .dout(sa_pol)
    );

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // Code the search must find: the nearest code to offset / step, clipped at magnitude 15, and fail beyond 14.5 LSB
    // because the last trial compares against 15 less the half unit.
    task automatic expected(input real offset_mv, input real step, output logic sign, output logic [3:0] magnitude,
                            output logic out_of_range);
        real lsb;
        real size;
        integer nearest;
        lsb = offset_mv / step;
        size = lsb < 0 ? -lsb : lsb;
        nearest = $rtoi($floor(size + 0.5));
        if (nearest > 15) nearest = 15;
        sign = lsb < -0.5;
        magnitude = nearest[3:0];
        out_of_range = nearest == 15;
    endtask

    // One search from a start pulse, checking its timing, then every group's code and fail bit.
    task automatic search(input real step, input string label);
        logic [19:0] previous;
        logic sign;
        logic [3:0] magnitude;
        logic out_of_range;
        integer cycles;

        macro.step_mv = step;
        for (int g = 0; g < 4; g++) macro.offset_raw_mv[g] = offsets[g];

        @(negedge clk) start = 1'b1;
        @(posedge clk);
        @(negedge clk) start = 1'b0;
        check(tm === 1'b1 && done === 1'b0 && fail === 4'b0, {label, ": tm high, done and fail low after start"});

        // The code may change only at the even edges after the start edge, so each judged read has a settled code.
        cycles = 0;
        while (done !== 1'b1 && cycles < 40) begin
            previous = trim;
            @(posedge clk);
            #1;
            cycles++;
            if (cycles % 2 == 1) check(trim === previous, $sformatf("%s: code held through the read at cycle %0d", label, cycles));
        end
        check(cycles == 10, $sformatf("%s: search took %0d cycles, expected 10", label, cycles));
        check(tm === 1'b0, {label, ": tm low at done"});

        for (int g = 0; g < 4; g++) begin
            expected(offsets[g], step, sign, magnitude, out_of_range);
            check(trim[5 * g +: 5] === {sign, magnitude},
                  $sformatf("%s: group %0d offset %0.3f mV step %0.3f mV, code %b_%b, expected %b_%b", label, g,
                            offsets[g], step, trim[5 * g + 4], trim[5 * g +: 4], sign, magnitude));
            check(fail[g] === out_of_range,
                  $sformatf("%s: group %0d offset %0.3f mV, fail %b, expected %b", label, g, offsets[g], fail[g], out_of_range));
        end
    endtask

    logic [19:0] held;
    real lsb;
    real fraction;
    integer seed = 20261223;

    initial begin
        steps[0] = 1.3;
        steps[1] = 2.49;
        steps[2] = 4.06;
        steps[3] = 0.7;

        // both sides of every boundary between codes, on both signs, 0.1 LSB away
        for (int m = 1; m <= 15; m++) begin
            boundary_lsb[4 * (m - 1)] = m - 0.5 - 0.1;
            boundary_lsb[4 * (m - 1) + 1] = m - 0.5 + 0.1;
            boundary_lsb[4 * (m - 1) + 2] = -(m - 0.5 - 0.1);
            boundary_lsb[4 * (m - 1) + 3] = -(m - 0.5 + 0.1);
        end

        // normal mode under reset and after it
        fuse = 20'ha5c3e;
        #(PERIOD_NS * 1.25);
        check(tm === 1'b0 && done === 1'b0 && fail === 4'b0 && trim === fuse, "outputs under reset");
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 check(trim === fuse && tm === 1'b0, "trim follows fuse after reset");
        fuse = 20'h5a3c1;
        #1 check(trim === fuse, "trim follows a new fuse value");

        // every group at each side of every boundary, the four groups on different offsets
        for (int i = 0; i < BOUNDARY_SIDES; i++) begin
            step = steps[i % 4];
            for (int g = 0; g < 4; g++) offsets[g] = boundary_lsb[(i + 15 * g) % BOUNDARY_SIDES] * step;
            search(step, $sformatf("boundary %0d", i));
        end

        // zero and small offsets
        offsets = '{0.0, 0.3 * 1.3, -0.3 * 1.3, -0.45 * 1.3};
        search(1.3, "near zero");

        // beyond the range on one group at a time, the others in range
        for (int g = 0; g < 4; g++) begin
            for (int g2 = 0; g2 < 4; g2++) offsets[g2] = (g2 - 1.4) * 3.1;
            offsets[g] = (g % 2 == 0) ? 40.0 : -33.0;
            search(1.3, $sformatf("group %0d beyond the range", g));
        end
        offsets = '{14.6 * 1.3, -14.6 * 1.3, 14.4 * 1.3, -14.4 * 1.3};
        search(1.3, "edges of the range");
        offsets = '{100.0, -100.0, 60.0, -60.0};
        search(1.3, "all beyond the range");

        // held code does not follow fuse
        held = trim;
        fuse = ~fuse;
        #1 check(trim === held, "done code held while fuse changes");

        // Random offsets over the range and a little beyond, at random steps. An offset within 0.02 LSB of a
        // boundary is moved 0.25 LSB, since the search may go either way there.
        seed = $urandom(seed);
        for (int i = 0; i < 20; i++) begin
            step = 0.5 + 4.5 * ($urandom % 1000) / 1000.0;
            for (int g = 0; g < 4; g++) begin
                lsb = $itor($urandom % 3600) / 100.0 - 18.0;
                fraction = lsb + 0.5 - $floor(lsb + 0.5);
                if (fraction < 0.02 || fraction > 0.98) lsb = lsb + 0.25;
                offsets[g] = lsb * step;
            end
            search(step, $sformatf("random %0d", i));
        end

        // a new start during a search begins again with the offsets of that moment
        for (int k = 1; k <= 9; k += 4) begin
            macro.step_mv = 2.0;
            offsets = '{9.4, -7.4, 3.4, -1.4};
            for (int g = 0; g < 4; g++) macro.offset_raw_mv[g] = offsets[g];
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            repeat (k) @(negedge clk);
            offsets = '{-21.4, 11.4, -5.4, 29.4};
            search(2.0, $sformatf("start again after %0d cycles", k));
        end

        // reset in the middle of a search, between clock edges
        offsets = '{9.4, -7.4, 3.4, -1.4};
        for (int g = 0; g < 4; g++) macro.offset_raw_mv[g] = offsets[g];
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (4) @(posedge clk);
        #5 rst_n = 1'b0;
        #1 check(tm === 1'b0 && done === 1'b0 && fail === 4'b0 && trim === fuse, "outputs at once after a reset mid-search");
        repeat (2) @(posedge clk);
        #1 check(tm === 1'b0 && done === 1'b0 && trim === fuse, "outputs held in reset");
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 check(tm === 1'b0 && done === 1'b0 && trim === fuse, "idle after the reset is released");
        search(2.0, "search after a reset");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // guard against a hung bench
    initial begin
        #5ms;
        $display("bench timed out");
        $fatal(1);
    end

endmodule
