// model_cm_kick: a test input of tests/test_model_sv.py (not product code).
// baudrel_model with fixed parameters, reset released at 100.5 ns; at 1550 ns
// (mid-cycle, after reset) the output common mode is set to 0.5 V by a
// hierarchical assignment, a common-mode error of -0.2 V that no stimulus
// of the IP's pins can make; then one line "vocm = V" a CLK rising edge
// (before the cycle's P1), to be checked against VCMO + 0.5^n (0.5 - VCMO).
`timescale 1ns/1ps
module model_cm_kick;
    logic clk = 1'b0, rst_n;
    real vid = 0.0, vicm = 0.6, vod, vocm, ioutp, ioutn;
    logic p1, p2, p3, rsti;
    baudrel_model #(.VCMO(0.7), .CM_KEEP(0.5)) dut (
        .clk(clk), .rst_n(rst_n), .vid(vid), .vicm(vicm), .vod(vod), .vocm(vocm),
        .ioutp(ioutp), .ioutn(ioutn), .p1(p1), .p2(p2), .p3(p3), .rsti(rsti));
    initial begin #5.5; forever begin clk = 1'b1; #50; clk = 1'b0; #50; end end
    initial begin
        rst_n = 1'b0;
        #100.5 rst_n = 1'b1;
        #1449.5 dut.vocm = 0.5;
        repeat (6) begin
            @(posedge clk);
            $display("vocm = %.12f rsti = %0d", vocm, rsti);
        end
        $finish;
    end
endmodule
