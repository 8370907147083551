// baudrel_model: real-number model of Baudrel's per-cycle charge transfer.
// A model for simulation (Icarus, iverilog -g2012), not synthesised.
//
// One integrator cycle a CLK period. rtl/phasegen.sv, instantiated inside,
// makes the phases and RSTI from CLK, RST_N and the delay-chain tap CLKD,
// which this model makes as a delayed copy of CLK (low while CLK is high,
// rising T_P2 after CLK falls). Each phase rises T_GAP after phasegen's
// (the break-before-make gap of clkgen) and falls with it, so that RSTI,
// which falls with CLK, falls before P1 as in the transistors.
//
// Per cycle n (the charge-sharing input: Cs samples the input in P1,
// shares with Cshr in P2, and in P3 only the charge left on Cs, k Cs times
// the input, goes to Cint; a = k Cs / Cint):
//
//   P1 falls:  vs        = vid                           (the sampled input)
//   P3 rises:  vod(n+1)  = vod(n) + a (vs + VOS) - a vod(n) / (k A(vod(n)))
//   P1 rises:  vocm(n+1) = VCMO + CM_KEEP (vocm(n) - VCMO)
//   always:    iod       = integral of Gm(v) dv from 0 to vod,
//              Gm(v)     = GM0 + GM1 v + GM2 v^2,  |iod| <= 2 I_TAIL
//              ioutp     = I_TAIL + iod/2,  ioutn = I_TAIL - iod/2
//   RSTI high: vod = 0, vocm = VCMO
//
// The finite-gain leak: with the OTA's gain A the summing nodes stand
// -vod/A apart, and Cs carries that difference away each P3, a step of
// (Cs/Cint) vod/A = a vod/(k A). A(vod) is linear between its values at
// -250, -125, 0, +125 and +250 mV and held beyond. Gm's quadratic goes
// through GM_LOW at -250 mV, GM0 at 0 and GM_HIGH at +250 mV.
//
// Units: volts, amperes, ns (timescale 1ns/1ps). Sign: vid > 0 makes vod
// rise and more current flow into IOUTP (the top cell's header). The model
// holds over the input pins' common-mode range, 0.45-0.75 V, in which the
// figures that feed it were taken; a sampled vicm outside it is an error.
`timescale 1ns/1ps

module baudrel_model #(
    parameter real A_STEP  = 0.0125,   // a = k Cs / Cint, output step per volt of input a cycle
    parameter real K_SHARE = 0.25,     // k = Cs / (Cs + Cshr)
    parameter real GAIN_M250 = 3.0e4,  // the OTA's DC gain A at vod = -250 mV
    parameter real GAIN_M125 = 3.0e4,  //                         -125 mV
    parameter real GAIN_0    = 3.0e4,  //                            0 mV
    parameter real GAIN_P125 = 3.0e4,  //                         +125 mV
    parameter real GAIN_P250 = 3.0e4,  //                         +250 mV
    parameter real VOS     = 0.0,      // input-referred offset (V)
    parameter real VCMO    = 0.64,     // output common-mode target (V)
    parameter real CM_KEEP = 0.6667,   // share of a common-mode error left after a cycle
    parameter real GM0     = 40e-6,    // Gm at vod = 0 (A/V)
    parameter real GM_LOW  = 38e-6,    // Gm at vod = -250 mV
    parameter real GM_HIGH = 38e-6,    // Gm at vod = +250 mV
    parameter real I_TAIL  = 10e-6,    // current into each IOUT pin at vod = 0 (A)
    parameter real T_P2    = 12.0,     // CLK falling to the delay tap's rise (ns)
    parameter real T_GAP   = 1.5       // break-before-make gap before each phase (ns)
) (
    input  logic clk,      // CLK, 10 MHz
    input  logic rst_n,    // RST_N, asynchronous, active low
    input  real  vid,      // V(INP) - V(INN)
    input  real  vicm,     // (V(INP) + V(INN)) / 2
    output real  vod,      // V(OUTP) - V(OUTN)
    output real  vocm,     // (V(OUTP) + V(OUTN)) / 2
    output real  ioutp,    // current into IOUTP
    output real  ioutn,    // current into IOUTN
    output logic p1,       // sample
    output logic p2,       // share
    output logic p3,       // transfer
    output logic rsti      // integrator reset
);
    localparam real VFS = 0.25;   // the output range's end, +-250 mV

    // ---- phases and reset: the sequencer's RTL ----
    logic clkd, q1, q2, q3;
    assign #(T_P2, 0) clkd = ~clk;
    phasegen u_phasegen (.clk(clk), .clkd(clkd), .rst_n(rst_n),
                         .p1(q1), .p2(q2), .p3(q3), .rsti(rsti));
    assign #(T_GAP, 0) p1 = q1;
    assign #(T_GAP, 0) p2 = q2;
    assign #(T_GAP, 0) p3 = q3;

    // ---- the OTA's gain over the output range ----
    function automatic real gain(input real v);
        real g [0:4];
        real x;
        int  i;
        g[0] = GAIN_M250; g[1] = GAIN_M125; g[2] = GAIN_0; g[3] = GAIN_P125; g[4] = GAIN_P250;
        if (v <= -VFS) return g[0];
        if (v >=  VFS) return g[4];
        x = (v + VFS) / (VFS / 2.0);          // 0..4 over -250..+250 mV
        i = $rtoi(x);
        if (i > 3) i = 3;
        return g[i] + (x - i) * (g[i + 1] - g[i]);
    endfunction

    // ---- the transconductor: Gm(v) = GM0 + GM1 v + GM2 v^2 ----
    localparam real GM1 = (GM_HIGH - GM_LOW) / (2.0 * VFS);
    localparam real GM2 = (GM_HIGH + GM_LOW - 2.0 * GM0) / (2.0 * VFS * VFS);

    function automatic real iod_of(input real v);
        real i;
        i = GM0 * v + GM1 * v * v / 2.0 + GM2 * v * v * v / 3.0;
        if (i >  2.0 * I_TAIL) i =  2.0 * I_TAIL;
        if (i < -2.0 * I_TAIL) i = -2.0 * I_TAIL;
        return i;
    endfunction

    assign ioutp = I_TAIL + iod_of(vod) / 2.0;
    assign ioutn = I_TAIL - iod_of(vod) / 2.0;

    // ---- the integrator ----
    real vs;            // the input sampled on Cs
    initial begin
        vod  = 0.0;
        vocm = VCMO;
        vs   = 0.0;
    end

    // RSTI: the summing nodes on VCMI and the outputs shorted
    always @(posedge rsti) begin
        vod  = 0.0;
        vocm = VCMO;
    end

    // P1 ends: Cs holds the input
    always @(negedge p1) begin
        if (vicm < 0.45 || vicm > 0.75)
            $error("baudrel_model: input common mode %0.3f V outside 0.45-0.75 V", vicm);
        vs = vid;
    end

    // P3 begins: the charge left on Cs goes to Cint
    always @(posedge p3) begin
        if (rsti) vod = 0.0;
        else      vod = vod + A_STEP * (vs + VOS) - A_STEP * vod / (K_SHARE * gain(vod));
    end

    // P1 begins: the cmfb's refresh capacitors join the outputs
    always @(posedge p1) begin
        if (rsti) vocm = VCMO;
        else      vocm = VCMO + CM_KEEP * (vocm - VCMO);
    end
endmodule
