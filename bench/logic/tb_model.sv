// tb_model: self-checking bench of the real-number model (model/baudrel.sv)
// with the sequencer's RTL inside it, in Icarus (iverilog -g2012).
//
// The model runs on its own default parameters (the model's header gives
// them); this bench checks what the sequencer does to the integrator, not
// the parameters' values, which the model bench takes from the block
// simulations at each corner. CLK at 10 MHz, RST_N released at 100 ns,
// +20 mV for 30 cycles after RSTI falls, then -20 mV for 30, then RST_N
// pulled low for 30 ns and released, and 15 cycles more at +20 mV. Checks:
//   - while RSTI is high: the output at zero differential and at VCMO,
//     both correction currents at the tail current;
//   - RSTI falls at the tenth CLK rising edge after RST_N rises, before
//     the P1 that follows it, and RST_N low raises it at once;
//   - at most one phase high at any sample, no X or Z on the phases or
//     RSTI from the first CLK edge on;
//   - the output moves only as P3 rises, once a cycle, by a (vid + Vos)
//     less the finite-gain leak: within 0.5% of a vid at +-20 mV, rising
//     for vid > 0 and falling for vid < 0;
//   - the sign convention: vod > 0 gives more current into IOUTP.
// Ends with "DONE checks=C failures=F" (bench/logic/run.py reads it).
`timescale 1ns/1ps

module tb_model;
    localparam real T_CLK = 100.0, T_FIRST = 5.5, VID = 0.02;
    localparam real A_STEP = 0.0125, VCMO = 0.64, I_TAIL = 10e-6;

    logic clk = 1'b0, rst_n = 1'b0;
    real  vid = VID, vicm = 0.6;
    real  vod, vocm, ioutp, ioutn;
    logic p1, p2, p3, rsti;
    int   checks = 0, failures = 0;

    baudrel_model dut (.clk(clk), .rst_n(rst_n), .vid(vid), .vicm(vicm),
                       .vod(vod), .vocm(vocm), .ioutp(ioutp), .ioutn(ioutn),
                       .p1(p1), .p2(p2), .p3(p3), .rsti(rsti));

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20) $display("FAIL %.1f ns: %s", $realtime, what);
        end
    endtask

    initial begin
        #(T_FIRST);
        forever begin
            clk = 1'b1; #(T_CLK / 2.0);
            clk = 1'b0; #(T_CLK / 2.0);
        end
    end

    // rising CLK edges since RST_N's last release
    int   edges_since_release = -1;
    int   rsti_fall_edge = -1;
    logic started = 1'b0;
    always @(posedge clk) begin
        started <= 1'b1;
        if (rst_n && edges_since_release >= 0) edges_since_release++;
    end
    always @(posedge rst_n) edges_since_release = 0;
    always @(negedge rst_n) begin
        #0.01;
        check(rsti === 1'b1, "RSTI high at once when RST_N falls");
        check(vod == 0.0, "output at zero at once when RST_N falls");
    end
    always @(negedge rsti) begin
        rsti_fall_edge = edges_since_release;
        check(edges_since_release == 10,
              $sformatf("RSTI falls at the 10th CLK rising edge after RST_N rises (edge %0d)",
                        edges_since_release));
        check(p1 === 1'b0, "RSTI falls before the P1 that follows");
    end

    // samples every 1 ns, off the edges
    initial begin
        #0.5;
        forever begin
            #1.0;
            if (started) begin
                check(^{p1, p2, p3, rsti} !== 1'bx, "phases and RSTI known");
                check(int'(p1) + int'(p2) + int'(p3) <= 1, "at most one phase high");
                if (rsti === 1'b1) begin
                    check(vod == 0.0, $sformatf("vod = %g during RSTI", vod));
                    check(vocm == VCMO, $sformatf("vocm = %g during RSTI", vocm));
                    check(ioutp == I_TAIL && ioutn == I_TAIL, "currents at the tail current during RSTI");
                end
                if (vod > 1e-3) check(ioutp > ioutn, "vod > 0 gives more current into IOUTP");
                if (vod < -1e-3) check(ioutn > ioutp, "vod < 0 gives more current into IOUTN");
            end
        end
    end

    // the output moves only as P3 rises
    real vod_prev = 0.0;
    logic p3_edge = 1'b0;
    always @(posedge p3) p3_edge = 1'b1;
    always @(vod) begin
        #0;
        if (!rsti && started) check(p3_edge, $sformatf("vod moved at %.1f ns without P3 rising", $realtime));
    end

    // one step a cycle: read as P1 rises, against the input that P1 before
    // it sampled (the model takes vid as P1 falls)
    int   cycle = 0;
    logic prev_ok = 1'b0;       // the P1 before this one had RSTI low
    real  at_p1, sampled = 0.0, step, want;
    always @(negedge p1) sampled = vid;
    always @(posedge p1) begin
        if (!rsti && prev_ok) begin
            step = vod - at_p1;
            want = A_STEP * sampled;    // the leak at |vod| < 20 mV is below 1e-5 of a step
            check((step > 0) == (sampled > 0),
                  $sformatf("step %g V has the sign of the sampled input %g V", step, sampled));
            check(step / want > 0.995 && step / want < 1.005,
                  $sformatf("step %g V within 0.5%% of a vid = %g V", step, want));
        end
        if (!rsti) cycle++;
        prev_ok = !rsti;
        at_p1 = vod;
        p3_edge = 1'b0;
    end

    initial begin
        #100.0 rst_n = 1'b1;
        wait (rsti === 1'b0);
        repeat (30) @(posedge clk);
        #72.0 vid = -VID;            // within P3's part of the cycle, after the step
        repeat (30) @(posedge clk);
        #20.0 rst_n = 1'b0;
        #30.0 rst_n = 1'b1;
        wait (rsti === 1'b0);
        #72.0 vid = VID;
        repeat (15) @(posedge clk);
        check(vod > 0.0, "after the second release, +20 mV drives the output up");
        check(cycle > 60, $sformatf("%0d integrating cycles seen", cycle));
        $display("DONE checks=%0d failures=%0d", checks, failures);
        $finish;
    end
endmodule
