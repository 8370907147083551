// Test input of tests/test_logic_run.py: a testbench that ends with a good
// DONE line, 7 checks of which 2 failed.
module tb_two_fails;
    initial begin
        $display("FAIL t=0 ns: first");
        $display("FAIL t=0 ns: second");
        $display("DONE checks=7 failures=2");
        $finish;
    end
endmodule
