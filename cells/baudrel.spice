* baudrel: top level of the Baudrel DC-restore integrator (hand-written)
*
* Only connects the six leaf cells; the benches .include it. The leaf cells
* are bias, clkgen, share, ota, cmfb and gm (one file each in cells/).
*
*   INP/INN -> share -> XP/XN -> ota -> OUTP/OUTN -> gm -> IOUTP/IOUTN
*   CLK, RST_N -> clkgen -> phases (P1, P2, P3 with their early phases
*   and the top-plate join PJ);  IREF -> bias -> VB*, VCMI, VCMO
*   (the IREF pin is the bias reference diode's node, the gate line VBG
*   that the gm tails take: design notes 37)
*
* Ports:
*   VDD VSS     supply, 1.08-1.32 V
*   CLK         10 MHz, one integrator cycle per period
*   RST_N       asynchronous reset, active low
*   IREF        10 uA reference current into the pin
*   INP INN     input from the limiting amplifier, 0.45-0.75 V common mode
*   IOUTP IOUTN correction current to the receiver input (0.4-0.9 V)
* Sign: INP above INN makes OUTP-OUTN rise and more current flow into IOUTP.
.subckt baudrel VDD VSS CLK RST_N IREF INP INN IOUTP IOUTN
XBIAS VDD VSS IREF VBP VBPC VBNC VBN VCMI VCMO bias
XCLK VDD VSS CLK RST_N P1 P1B P1E P2 P2E P3 P3B P3E P3EB PJ PJB RSTI RSTIB clkgen
XSHR VDD VSS INP INN XP XN OUTP OUTN VCMI VCMO P1 P1B P1E P2E P3E P3EB PJ PJB RSTI RSTIB share
XOTA VDD VSS XP XN OUTP OUTN VCMFB VBP VBPC VBNC VBN ota
* cmfb: its refresh phase PR on P3 and its join phase PJ on P1, so that the
* refresh capacitors join the outputs while X is isolated (see the cmfb cell)
XCMF VDD VSS OUTP OUTN VCMO VBN VCMFB P3 P3B P1 P1B cmfb
XGM VDD VSS OUTP OUTN IREF IOUTP IOUTN gm
.ends baudrel
