// Test input of tests/test_logic_run.py: a testbench that ends with a good
// DONE line, 11 checks of which 5 failed.
module tb_five_fails;
    initial begin
        $display("DONE checks=11 failures=5");
        $finish;
    end
endmodule
