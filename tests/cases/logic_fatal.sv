// Test input of tests/test_logic_run.py: a testbench that prints a good
// DONE line and then stops with $fatal, so that vvp exits non-zero; the
// logic runner must fail on it.
module tb_fatal;
    initial begin
        $display("DONE checks=3 failures=0");
        $fatal(1, "stopped after the DONE line");
    end
endmodule
