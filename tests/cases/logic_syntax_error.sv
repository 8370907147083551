// Test input of tests/test_logic_run.py: a testbench that does not compile
// (a missing semicolon); the logic runner must fail on it.
module tb_syntax_error;
    initial begin
        $display("DONE checks=3 failures=0")
        $finish;
    end
endmodule
