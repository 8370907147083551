// tb_baudrel: drives baudrel_model (model/baudrel.sv) with the stimulus of
// a file and writes its record (Icarus, iverilog -g2012).
//
// The parameters come from baudrel_params.svh, which model/run.py writes
// from the block simulations (`define BR_...; include path given by -I).
// Plusargs:
//   +stim=FILE    the stimulus: lines "t_ns vid_V rst_n", each held from its
//                 time on; the first at t = 0
//   +stop=NS      the record's end (ns)
//   +vicm=V       (optional) the input common mode, default 0.6 V
//   +tran=FILE    (optional) the waveforms every +row=NS (default 1 ns) from
//                 0.25 ns on, as an ngspice wrdata table with vector names:
//                 time p1 rsti outp outn inp inn ioutp ioutn (s, V, A)
//   +cycles=FILE  (optional) one line a CLK rising edge, read at the edge,
//                 before the sequencer's flops move and T_GAP before P1
//                 rises: n t_s rsti vs vod vocm ioutp ioutn (rsti: the
//                 reset of the cycle that ends there; vs: its sampled input)
// The clock and the reset pin as bench/fixture.sp gives them: CLK rises at
// 5 ns + n 100 ns (the middle of its 1 ns edge at 5.5 ns), high for 50 ns;
// the input pins at vicm +- vid/2. Ends with the line "tb_baudrel: done
// ROWS rows, CYCLES cycles", which the measure requires.
`timescale 1ns/1ps
`include "baudrel_params.svh"

module tb_baudrel;
    localparam real VICM = 0.6;
    localparam real T_CLK = 100.0, T_FIRST = 5.5;

    logic clk = 1'b0;
    logic rst_n;                 // x until the stimulus's first line
    real  vid = 0.0, vicm = VICM;
    real  vod, vocm, ioutp, ioutn;
    logic p1, p2, p3, rsti;

    baudrel_model #(
        .A_STEP(`BR_A_STEP), .K_SHARE(`BR_K_SHARE),
        .GAIN_M250(`BR_GAIN_M250), .GAIN_M125(`BR_GAIN_M125), .GAIN_0(`BR_GAIN_0),
        .GAIN_P125(`BR_GAIN_P125), .GAIN_P250(`BR_GAIN_P250),
        .VOS(`BR_VOS), .VCMO(`BR_VCMO), .CM_KEEP(`BR_CM_KEEP),
        .GM0(`BR_GM0), .GM_LOW(`BR_GM_LOW), .GM_HIGH(`BR_GM_HIGH), .I_TAIL(`BR_I_TAIL)
    ) dut (
        .clk(clk), .rst_n(rst_n), .vid(vid), .vicm(vicm),
        .vod(vod), .vocm(vocm), .ioutp(ioutp), .ioutn(ioutn),
        .p1(p1), .p2(p2), .p3(p3), .rsti(rsti)
    );

    // the clock
    initial begin
        #(T_FIRST);
        forever begin
            clk = 1'b1;
            #(T_CLK / 2.0);
            clk = 1'b0;
            #(T_CLK / 2.0);
        end
    end

    // the stimulus
    string stim_file, tran_file, cyc_file;
    real   t_stop, t_row, v_cm;
    real   st_t[$], st_v[$];
    int    st_r[$];
    int    fd_tran = 0, fd_cyc = 0, rows = 0, cycles = 0;

    function automatic void fail(input string msg);
        $display("tb_baudrel: ERROR %s", msg);
        $fatal(1, "tb_baudrel: %s", msg);
    endfunction

    task automatic read_stim(input string name);
        int fd, n;
        real t, v;
        int r;
        fd = $fopen(name, "r");
        if (fd == 0) fail({"cannot open the stimulus ", name});
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%f %f %d\n", t, v, r);
            if (n == 3) begin
                if (st_t.size() > 0 && t <= st_t[st_t.size() - 1])
                    fail("stimulus times must increase");
                st_t.push_back(t); st_v.push_back(v); st_r.push_back(r);
            end else if (n != -1) begin
                fail({"garbled stimulus line in ", name});
            end
        end
        $fclose(fd);
        if (st_t.size() == 0 || st_t[0] != 0.0) fail("the stimulus must start at t = 0");
    endtask

    initial begin
        if (!$value$plusargs("stim=%s", stim_file)) fail("no +stim=FILE");
        if (!$value$plusargs("stop=%f", t_stop)) fail("no +stop=NS");
        if (!$value$plusargs("row=%f", t_row)) t_row = 1.0;
        if ($value$plusargs("vicm=%f", v_cm)) vicm = v_cm;
        if (t_row <= 0.0) fail("+row must be > 0");
        read_stim(stim_file);
        if ($value$plusargs("tran=%s", tran_file)) begin
            fd_tran = $fopen(tran_file, "w");
            if (fd_tran == 0) fail({"cannot write ", tran_file});
            $fdisplay(fd_tran, "time p1 rsti outp outn inp inn ioutp ioutn");
        end
        if ($value$plusargs("cycles=%s", cyc_file)) begin
            fd_cyc = $fopen(cyc_file, "w");
            if (fd_cyc == 0) fail({"cannot write ", cyc_file});
            $fdisplay(fd_cyc, "n t_s rsti vs vod vocm ioutp ioutn");
        end
        foreach (st_t[i]) begin
            #(st_t[i] - $realtime);
            vid = st_v[i];
            rst_n = st_r[i] ? 1'b1 : 1'b0;
        end
    end

    // every parameter must come from the file (iverilog only warns of an
    // undefined macro and passes nothing, so the default would stand)
`ifndef BR_A_STEP
    initial fail("BR_A_STEP not defined in baudrel_params.svh");
`endif
`ifndef BR_K_SHARE
    initial fail("BR_K_SHARE not defined in baudrel_params.svh");
`endif
`ifndef BR_GAIN_M250
    initial fail("BR_GAIN_M250 not defined in baudrel_params.svh");
`endif
`ifndef BR_GAIN_M125
    initial fail("BR_GAIN_M125 not defined in baudrel_params.svh");
`endif
`ifndef BR_GAIN_0
    initial fail("BR_GAIN_0 not defined in baudrel_params.svh");
`endif
`ifndef BR_GAIN_P125
    initial fail("BR_GAIN_P125 not defined in baudrel_params.svh");
`endif
`ifndef BR_GAIN_P250
    initial fail("BR_GAIN_P250 not defined in baudrel_params.svh");
`endif
`ifndef BR_VOS
    initial fail("BR_VOS not defined in baudrel_params.svh");
`endif
`ifndef BR_VCMO
    initial fail("BR_VCMO not defined in baudrel_params.svh");
`endif
`ifndef BR_CM_KEEP
    initial fail("BR_CM_KEEP not defined in baudrel_params.svh");
`endif
`ifndef BR_GM0
    initial fail("BR_GM0 not defined in baudrel_params.svh");
`endif
`ifndef BR_GM_LOW
    initial fail("BR_GM_LOW not defined in baudrel_params.svh");
`endif
`ifndef BR_GM_HIGH
    initial fail("BR_GM_HIGH not defined in baudrel_params.svh");
`endif
`ifndef BR_I_TAIL
    initial fail("BR_I_TAIL not defined in baudrel_params.svh");
`endif

    // the waveforms; rows at 0.25 ns past the whole ns, where neither the
    // clock (x.5 ns) nor a phase (x.0 ns with the default gaps) moves
    initial begin
        #0.25;
        while ($realtime <= t_stop) begin
            if (fd_tran != 0) begin
                if ((^{p1, rsti}) === 1'bx) fail("p1 or rsti unknown");
                $fwrite(fd_tran, "%.6e %0d %0d %.12e %.12e %.12e %.12e %.12e %.12e\n",
                         $realtime * 1e-9, p1, rsti, vocm + vod / 2.0, vocm - vod / 2.0,
                         vicm + vid / 2.0, vicm - vid / 2.0, ioutp, ioutn);
                rows = rows + 1;
            end
            #(t_row);
        end
        #0.01;
        if (fd_tran != 0) $fclose(fd_tran);
        if (fd_cyc != 0) $fclose(fd_cyc);
        $display("tb_baudrel: done %0d rows, %0d cycles", rows, cycles);
        $finish;
    end

    // one line a cycle, at CLK's rising edge (P3 has opened, P1 not risen)
    always @(posedge clk) begin
        if (fd_cyc != 0) begin
            if (rsti === 1'bx || rsti === 1'bz) fail("rsti unknown at a CLK rising edge");
            $fdisplay(fd_cyc, "%0d %.9e %0d %.12e %.12e %.12e %.12e %.12e", cycles,
                      $realtime * 1e-9, rsti, dut.vs, vod, vocm, ioutp, ioutn);
        end
        cycles = cycles + 1;
    end
endmodule
