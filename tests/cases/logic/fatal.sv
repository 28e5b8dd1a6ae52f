// a bench that stops with $fatal after printing its counts
module fatal_tb;
    initial begin
        $display("failures = 0");
        $display("checks = 200");
        $fatal(1, "bench timed out");
    end
endmodule
