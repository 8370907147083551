// Test input of tests/test_logic_run.py: a testbench that ends without its
// DONE line (as one stopped by its time limit would); the logic runner must
// fail on it.
module tb_no_done;
    initial begin
        $display("FAIL t=0 ns: a check");
        $display("STOPPED at 0.0 ns: the sequence did not end");
        $finish;
    end
endmodule
