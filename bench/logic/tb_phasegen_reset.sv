// tb_phasegen_reset: the reset test of phasegen (rtl/phasegen.sv), Icarus
// Verilog (iverilog -g2012). It fails on any unknown output after reset:
// RST_N is low from time 0, CLK is unknown (X) and CLKD undriven (Z) until
// the clock starts at 20 ns (CLK low, CLKD high: the end of a low half); the
// first rising CLK edge is at 50 ns. From that edge on, every output (P1,
// P2, P3, P3E, PJ, RSTI) is sampled 10 ps after each edge of CLK and of CLKD, with
// RST_N held low for five cycles, after its release, pulled low again
// mid-run for two cycles and released again: each sample with an output
// X or Z is a failed check. A watch on the outputs also counts a failed
// check whenever one of them takes an unknown value from 1 ps after that
// edge on, between samples included. bench/logic/run.py compiles and runs it and
// reads its last line, "DONE checks=C failures=F".
`timescale 1ns / 1ps

module tb_phasegen_reset;
    localparam real TCLK    = 100.0;  // 10 MHz
    localparam real TAP     = 25.0;   // CLKD rises this long after CLK falls
    localparam int  MAXFAIL = 40;     // FAIL lines printed; all are counted

    logic clk, clkd, rst_n;
    logic p1, p2, p3, p3e, pj, rsti;

    phasegen dut (.clk(clk), .clkd(clkd), .rst_n(rst_n),
                  .p1(p1), .p2(p2), .p3(p3), .p3e(p3e), .pj(pj), .rsti(rsti));

    int checks = 0, failures = 0;
    bit armed = 0;                    // 1 ps after the first rising CLK edge

    // an output vector is known when its XOR reduction is 0 or 1 (it is X
    // when any bit is X or Z)
    function automatic bit known(input logic [5:0] v);
        return (^v) !== 1'bx;
    endfunction

    task automatic check_known(input string at);
        checks++;
        if (!known({p1, p2, p3, p3e, pj, rsti})) begin
            failures++;
            if (failures <= MAXFAIL)
                $display("FAIL t=%0.2f ns (%s): unknown output, p1 p2 p3 p3e pj rsti = %b %b %b %b %b %b, rst_n %b",
                         $realtime, at, p1, p2, p3, p3e, pj, rsti, rst_n);
        end
    endtask

    // ---- inputs ------------------------------------------------------------
    initial begin
        rst_n = 1'b0;
        clk   = 1'bx;
        clkd  = 1'bz;
        #20.0;
        clk  = 1'b0;
        clkd = 1'b1;
        #30.0;
        forever begin
            clk = 1'b1; clkd = 1'b0;
            #(TCLK / 2);
            clk = 1'b0;
            #(TAP);
            clkd = 1'b1;
            #(TCLK / 2 - TAP);
        end
    end

    // ---- samples -----------------------------------------------------------
    // armed 1 ps after the first rising CLK edge (after the time step in
    // which the flops take their reset), before that edge's sample
    initial begin
        @(posedge clk);
        #0.001;
        armed = 1;
    end

    always @(clk)  begin #0.01; if (armed) check_known("CLK edge");  end
    always @(clkd) begin #0.01; if (armed) check_known("CLKD edge"); end

    // the watch: any change of an output to an unknown value
    always @(p1 or p2 or p3 or p3e or pj or rsti) begin
        if (armed && !known({p1, p2, p3, p3e, pj, rsti})) begin
            checks++;
            failures++;
            if (failures <= MAXFAIL)
                $display("FAIL t=%0.2f ns (watch): unknown output, p1 p2 p3 p3e pj rsti = %b %b %b %b %b %b",
                         $realtime, p1, p2, p3, p3e, pj, rsti);
        end
    end

    // ---- reset sequence ----------------------------------------------------
    initial begin
        wait (armed);
        repeat (5) @(posedge clk);   // reset held
        #(37.0);
        rst_n = 1'b1;                // released mid P1
        repeat (15) @(posedge clk);  // the count and five cycles after it
        #(63.0);
        rst_n = 1'b0;                // pulled low mid-run, in P2
        repeat (2) @(posedge clk);
        #(0.3);
        rst_n = 1'b1;                // released just after a rising edge
        repeat (15) @(posedge clk);
        #(TCLK / 4);
        $display("DONE checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    // a limit by simulated time, far past the sequence's end (about 4 us):
    // no DONE line, so the runner fails
    initial begin
        #(20000.0);
        $display("STOPPED at %0.1f ns: the reset sequence did not end", $realtime);
        $finish;
    end
endmodule
