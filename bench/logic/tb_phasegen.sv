// tb_phasegen: self-checking bench of phasegen (rtl/phasegen.sv), Icarus
// Verilog (iverilog -g2012). bench/logic/run.py compiles and runs it and
// reads its last line, "DONE checks=C failures=F".
//
// Stimulus: CLK at 10 MHz, 50% duty, rising at 50 ns + k x 100 ns; CLKD,
// the delay chain's tap, low while CLK is high and rising TAP = 25 ns after
// CLK falls (in clkgen the RC stage makes P2 about 10 ns wide at typical;
// the RTL takes the tap as an input, so its delay only sets where P2 ends,
// and 25 ns keeps P2 and P3 apart on the 1 ns sample grid). RST_N is low
// from time 0 and is then released and pulled low again at the fixed
// positions within the clock period listed in rel_off and low_off below:
// close to either CLK edge (0.2 ns before and after), close to CLKD's edge,
// and mid-phase; once during the count, so that the count starts over.
//
// Checks (each counted; a failed one prints a line FAIL and adds to F):
//  - every 1 ns, 0.5 ns past the whole nanosecond (CLK and CLKD change on
//    whole nanoseconds, so a sample never falls on their edges): at most
//    one of P1, P2, P3 high; P1 equal to CLK; P2 = CLK low and CLKD low;
//    P3 = CLK low and CLKD high; RSTI equal to the reference below;
//    the joined top plates' order (design review, finding G2): PJ low
//    whenever P1 is high, PJ high whenever P2 or P3 is, P3E never high
//    while P3 is low; and, as the RTL defines them, PJ = CLK low and
//    P3E = P3;
//  - 10 ps after every change of P1, P2, P3, P3E or PJ, the same order
//    (so that an overlap shorter than the 1 ns grid is caught too);
//  - at every fall of P3, P3E has fallen no later: its last fall lies
//    after P3's last rise and at or before this fall;
//  - 10 ps after every CLK edge, P1 equal to CLK, and at every change of P1,
//    CLK equal to P1 (P1 is exactly the CLK-high half);
//  - at every rising CLK edge, the cycle just ended went P1, P2, P3, each
//    once, with 50, 25 and 25 of the 1 ns samples;
//  - 10 ps after every rising CLK edge, RSTI equal to the reference;
//  - 10 ps after RST_N falls (no CLK edge between), RSTI high;
//  - at every fall of RSTI, exactly REL_EDGES rising CLK edges since RST_N
//    last rose, and at every rise of RSTI, RST_N low.
// The RSTI checks start at the first rising CLK edge: RST_N is low from time
// 0 with no edge, so phasegen's flops (reset on RST_N's falling edge) hold
// no value until that clock edge (the reset test, tb_phasegen_reset.sv,
// checks every output from then on for unknown values).
// The reference RSTI is high while RST_N is low and until the REL_EDGES-th
// rising CLK edge after RST_N rises (a rising edge counts when RST_N is
// high at it): phasegen's header gives the tenth edge after the release,
// the eighth after the synchroniser's output (clkgen's description: eight
// CLK cycles after the synchronised release).
`timescale 1ns / 10ps

module tb_phasegen;
    localparam real TCLK      = 100.0;  // 10 MHz
    localparam real T0        = 50.0;   // first rising CLK edge
    localparam real TAP       = 25.0;   // CLKD rises this long after CLK falls
    localparam int  REL_EDGES = 10;     // RSTI falls at this rising edge after RST_N rises
    localparam int  NREL      = 12;     // releases in the run
    localparam int  MAXFAIL   = 40;     // FAIL lines printed; all are counted

    logic clk = 1'b0, clkd = 1'b1, rst_n = 1'b0;
    logic p1, p2, p3, p3e, pj, rsti;

    phasegen dut (.clk(clk), .clkd(clkd), .rst_n(rst_n),
                  .p1(p1), .p2(p2), .p3(p3), .p3e(p3e), .pj(pj), .rsti(rsti));

    int checks = 0, failures = 0;
    int edges = 0;            // reference count, below

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= MAXFAIL)
                $display("FAIL t=%0.2f ns: %s (p1 p2 p3 p3e pj rsti = %b %b %b %b %b %b, rst_n %b, edges %0d)",
                         $realtime, what, p1, p2, p3, p3e, pj, rsti, rst_n, edges);
        end
    endtask

    // ---- clock and tap ----------------------------------------------------
    initial begin
        #(T0);
        forever begin
            clk = 1'b1; clkd = 1'b0;
            #(TCLK / 2);
            clk = 1'b0;
            #(TAP);
            clkd = 1'b1;
            #(TCLK / 2 - TAP);
        end
    end

    // ---- reference RSTI ---------------------------------------------------
    // edges: rising CLK edges since RST_N last rose, counted in the active
    // region (before phasegen's flops update), saturating
    always @(negedge rst_n) edges = 0;
    always @(posedge clk) if (rst_n === 1'b1 && edges < 1000) edges = edges + 1;

    function automatic logic ref_rsti();
        return !(rst_n === 1'b1 && edges >= REL_EDGES);
    endfunction

    // ---- sampled checks, every 1 ns between grid points --------------------
    int seq[0:7];             // phases entered in this cycle, in order
    int nseq = 0, last = 0;
    int width[1:3] = '{0, 0, 0};
    bit started = 0;          // a whole cycle has begun
    bit clocked = 0;          // the first rising CLK edge has come
    always @(posedge clk) clocked = 1;

    initial begin
        #0.5;
        forever begin
            int id;
            check(p1 + p2 + p3 <= 1 && (^{p1, p2, p3}) !== 1'bx, "at most one phase high");
            check(p1 === clk, "P1 equal to CLK");
            check(p2 === (!clk && !clkd), "P2 = CLK low and CLKD low");
            check(p3 === (!clk && clkd), "P3 = CLK low and CLKD high");
            check_join_order("sampled");
            check(pj === !clk, "PJ = CLK low");
            check(p3e === p3, "P3E = P3");
            if (clocked) check(rsti === ref_rsti(), "RSTI equal to the reference");
            id = p1 === 1'b1 ? 1 : p2 === 1'b1 ? 2 : p3 === 1'b1 ? 3 : 0;
            if (id != 0) begin
                width[id]++;
                if (id != last && nseq < 8) begin
                    seq[nseq] = id;
                    nseq++;
                end
            end
            last = id;
            #1.0;
        end
    end

    // the cycle that ends at this rising edge: P1, P2, P3, each once
    always @(posedge clk) begin
        if (started) begin
            check(nseq == 3 && seq[0] == 1 && seq[1] == 2 && seq[2] == 3,
                  $sformatf("phase order P1 P2 P3 in the cycle (%0d phases entered)", nseq));
            check(width[1] == 50 && width[2] == 25 && width[3] == 25,
                  $sformatf("phase widths 50/25/25 ns (%0d/%0d/%0d)", width[1], width[2], width[3]));
        end
        started = 1;
        nseq = 0;
        width = '{0, 0, 0};
    end

    // ---- the joined top plates' order (design review, finding G2) ---------
    task automatic check_join_order(input string at);
        check(!(pj === 1'b1 && p1 === 1'b1) && pj !== 1'bx && p1 !== 1'bx,
              {"PJ low whenever P1 is high (", at, ")"});
        check(!((p2 === 1'b1 || p3 === 1'b1) && pj !== 1'b1),
              {"PJ high whenever P2 or P3 is high (", at, ")"});
        check(!(p3e === 1'b1 && p3 !== 1'b1) && p3e !== 1'bx,
              {"P3E never high while P3 is low (", at, ")"});
    endtask

    always @(p1 or p2 or p3 or p3e or pj) begin
        #0.01;
        if ($realtime > 0.01) check_join_order("10 ps after a phase edge");
    end

    // P3E falls no later than P3: at each fall of P3, P3E's last fall lies
    // after P3's last rise and at or before this fall
    realtime p3_rose = -1.0, p3e_fell = -1.0;
    always @(posedge p3) p3_rose = $realtime;
    always @(negedge p3e) p3e_fell = $realtime;
    always @(negedge p3) begin
        #0.01;
        check(p3e === 1'b0 && p3e_fell >= p3_rose && p3e_fell <= $realtime - 0.01,
              "P3E falls no later than P3");
    end

    // ---- event checks ------------------------------------------------------
    always @(clk) begin
        #0.01;
        check(p1 === clk, "P1 follows CLK's edge");
    end
    always @(p1) if ($realtime > 0) check(p1 === clk, "P1 changes only with CLK");

    always @(posedge clk) begin
        #0.01;
        check(rsti === ref_rsti(), "RSTI after a rising CLK edge");
    end

    always @(negedge rst_n) begin
        #0.01;
        check(rsti === 1'b1, "RSTI high at once when RST_N falls");
    end

    int falls = 0;
    always @(negedge rsti) begin
        falls++;
        check(rst_n === 1'b1 && edges == REL_EDGES,
              $sformatf("RSTI falls at rising edge %0d after the release", REL_EDGES));
    end
    always @(posedge rsti) if ($realtime > 0) check(rst_n === 1'b0, "RSTI rises only with RST_N low");

    // ---- reset sequence ----------------------------------------------------
    // release i: RST_N rises rel_off(i) ns after a rising CLK edge, having
    // been pulled low low_off(i) ns after a rising edge, hold(i) edges before
    function automatic real rel_off(input int i);
        case (i)
            0: return 30.0;    // mid P1
            1: return 0.2;     // just after CLK rises
            2: return 99.8;    // just before CLK rises
            3: return 49.8;    // just before CLK falls
            4: return 50.2;    // just after CLK falls
            5: return 74.8;    // just before CLKD rises
            6: return 75.2;    // just after CLKD rises
            7: return 62.0;    // mid P2
            8: return 88.0;    // mid P3
            9: return 1.0;
            10: return 99.0;
            default: return 13.0;
        endcase
    endfunction

    function automatic real low_off(input int i);
        case (i % 4)
            0: return 20.0;    // in P1
            1: return 60.0;    // in P2
            2: return 90.0;    // in P3
            default: return 0.3;
        endcase
    endfunction

    function automatic int hold(input int i);
        return 1 + i % 3;      // edges with RST_N low before the release cycle
    endfunction

    task automatic release_at(input real off);
        @(posedge clk);
        #(off);
        rst_n = 1'b1;
    endtask

    task automatic pull_low_at(input real off);
        @(posedge clk);
        #(off);
        rst_n = 1'b0;
    endtask

    initial begin
        // RST_N low from time 0 for three cycles, then the releases
        repeat (3) @(posedge clk);
        for (int i = 0; i < NREL; i++) begin
            if (i > 0) begin
                pull_low_at(low_off(i));
                repeat (hold(i) - 1) @(posedge clk);
            end
            release_at(rel_off(i));
            // run until three cycles after RSTI should have fallen
            repeat (REL_EDGES + 3) @(posedge clk);
            #(TCLK / 4);
        end
        // RST_N pulled low during the count: the count starts over
        release_at(40.0);
        repeat (5) @(posedge clk);
        #(55.0);
        rst_n = 1'b0;            // in P2, after 5 edges of the count
        #(20.0);
        rst_n = 1'b1;            // in P3 of the same cycle, no edge between
        repeat (REL_EDGES + 3) @(posedge clk);
        // a short pulse within one P1, long after RSTI fell
        repeat (5) @(posedge clk);
        #(10.0);
        rst_n = 1'b0;
        #(15.0);
        rst_n = 1'b1;
        repeat (REL_EDGES + 3) @(posedge clk);
        #(TCLK / 4);
        check(falls == NREL + 2, $sformatf("RSTI fell once a release (%0d falls, %0d releases)",
                                            falls, NREL + 2));
        $display("DONE checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    // a limit by simulated time, far past the sequence's end (about 22 us):
    // no DONE line, so the runner fails
    initial begin
        #(100000.0);
        $display("STOPPED at %0.1f ns: the reset sequence did not end", $realtime);
        $finish;
    end
endmodule
