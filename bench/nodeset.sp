* nodeset: clkgen's flops in the released state (RSTI low), for the held
* operating points of ota_ac and noise (design review R7: with the clock
* stopped a flop has two states, so the operating point is steered into the
* one that the settled transient holds; the op check then compares).
* Synchroniser flops and the done flop hold 1 (master m = 1, mn = 0, slave
* s = 0); the counter flops hold 0 (m = 0, mn = 1, s = 1).
.nodeset v(xclk.xsa.m)={vdd} v(xclk.xsa.mn)=0 v(xclk.xsa.s)=0 v(xclk.qa)={vdd}
.nodeset v(xclk.xsb.m)={vdd} v(xclk.xsb.mn)=0 v(xclk.xsb.s)=0 v(xclk.rel)={vdd}
.nodeset v(xclk.xdf.m)={vdd} v(xclk.xdf.mn)=0 v(xclk.xdf.s)=0 v(xclk.done)={vdd} v(xclk.doneb)=0
.nodeset v(xclk.xb0.m)=0 v(xclk.xb0.mn)={vdd} v(xclk.xb0.s)={vdd} v(xclk.b0)=0
.nodeset v(xclk.xb1.m)=0 v(xclk.xb1.mn)={vdd} v(xclk.xb1.s)={vdd} v(xclk.b1)=0
.nodeset v(xclk.xb2.m)=0 v(xclk.xb2.mn)={vdd} v(xclk.xb2.s)={vdd} v(xclk.b2)=0
