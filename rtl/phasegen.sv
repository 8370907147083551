// phasegen: the RTL of clkgen's sequencer (cells/clkgen.spice does the same
// in transistors). Synthesisable SystemVerilog; the stock OpenROAD flow in
// flow/ builds it at the 10 MHz clock.
//
// One integrator cycle is one CLK period. P1 takes CLK's high half; the
// delay chain's tap CLKD (clkgen's node d: CLK's low half, its rising edge
// delayed by an RC stage of rppd into MIM) splits the low half into P2 (before
// the tap rises) and P3 (after). The break-before-make gaps between the
// phases come from the transistor gates' delays and are not modelled here.
//
// Two more outputs carry the order of the joined top plates (design review,
// findings E1 and G2) at RTL level, with no delays: P3E, the early transfer
// phase (in clkgen it rises with P3 and falls first; here it is P3), and
// PJ, the top-plate join, high from P1's end through P2 and P3, that is
// while CLK is low (in clkgen it rises after P1 has fallen and falls after
// P3E and before P1 rises). So PJ is low whenever P1 is high and high
// whenever P2 or P3 is, and P3E is high only while P3 is. PJ is written as
// CLK low or CLKD high: the tap holds the join until it falls as CLK
// rises, as clkgen's P3 request holds its join (PJ = f2 AND (c1 OR den3)
// there), and since CLKD is low whenever CLK is high, PJ is CLK low. So
// written, PJ is one two-input gate on CLK: an inverter on CLK whose
// output drives a port alone stopped the stock flow's clock tree builder
// with a segfault (design notes 48).
//
// Reset: RST_N clears every flop at once. Its release passes a two-flop
// synchroniser (REL rises at the second CLK rising edge after RST_N rises);
// a 3-bit count then counts the rising edges after REL, and RSTI falls at
// the rising edge (the start of a P1) after the count has reached 7: the
// tenth rising edge after the release, the eighth after REL. In clkgen the
// count's clock stops once RSTI has fallen; here the count holds instead.
module phasegen (
    input  logic clk,    // CLK pin, 10 MHz
    input  logic clkd,   // delay chain tap: low while CLK is high, rises mid low half
    input  logic rst_n,  // RST_N pin, asynchronous
    output logic p1,     // sample
    output logic p2,     // share
    output logic p3,     // transfer
    output logic p3e,    // early transfer: P3 here (no delays)
    output logic pj,     // top-plate join: CLK low, from P1's end through P3
    output logic rsti    // integrator reset, high from RST_N low until the count ends
);
    logic       sync1, rel;   // two-flop synchroniser on RST_N's release
    logic [2:0] count;        // cycles since REL
    logic       done;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync1 <= 1'b0;
            rel   <= 1'b0;
            count <= 3'd0;
            done  <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            rel   <= sync1;
            if (rel && !done) begin
                if (count == 3'd7) done  <= 1'b1;
                else               count <= count + 3'd1;
            end
        end
    end

    assign rsti = ~done;
    assign p1   = clk;
    assign p2   = ~clk & ~clkd;
    assign p3   = ~clk &  clkd;
    assign p3e  = p3;
    assign pj   = ~clk | clkd;   // CLK low (CLKD is low while CLK is high), see above
endmodule
