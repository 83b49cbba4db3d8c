// tb_logic: cocotb top of MEELO's logic (tb/test_logic.py). Holds meelo_logic and the two clock
// sources that would cost too much in Python:
//   ref:  75 MHz (t_ref_ps), on while ref_on is high; ref_on low stops it after the cycle's low
//         half begins (a lost reference);
//   fdiv: the MMD of the analog model: each cycle counts 16 + P LO periods of t_lo_fs (set by the
//         Python model from its VCO band table and vtune), P read 1 ps after the rising edge that
//         loads it (the transistor MMD reads it ~2.6 ns after); no edge while en_rf is low or
//         sync high, and after a release the first edge comes one whole count later.
// It also counts fdiv edges (n_fdiv), the edges on which the MASH steps (n_mash: out of its reset,
// which lets go once the fdiv domain has its copy of the channel, meelo_logic.sv), and sums the
// MASH's y over them (y_sum), from which the model takes the modulator's phase
// T_LO * sum(y - F/2^20) for win.
`timescale 1ps / 1ps

module tb_logic #(
    parameter int SETTLE    = 12288,
    parameter int LOCK_COLD = 4995,
    parameter int LOCK_WAKE = 1203
);
    logic        ref_clk = 1'b0, fdiv = 1'b0, rst_n = 1'b1, sby = 1'b0, win = 1'b0;
    logic        vt_lo = 1'b0, vt_hi = 1'b0, bus_we = 1'b0;
    logic [3:0]  bus_addr = 4'd0;
    logic [15:0] bus_wdata = 16'd0;
    wire  [15:0] bus_rdata;
    wire  [3:0]  band, p, trim;
    wire         fast, fast_r, hold, force_vmid, rst, sync, park, en_bias, en_rf, lo_en, locked;

    meelo_logic #(.SETTLE(SETTLE), .LOCK_COLD(LOCK_COLD), .LOCK_WAKE(LOCK_WAKE)) dut (
        .ref_clk(ref_clk), .fdiv(fdiv), .rst_n(rst_n), .sby(sby), .win(win),
        .vt_lo(vt_lo), .vt_hi(vt_hi), .bus_we(bus_we), .bus_addr(bus_addr),
        .bus_wdata(bus_wdata), .bus_rdata(bus_rdata), .band(band), .p(p), .trim(trim),
        .fast(fast), .fast_r(fast_r), .hold(hold), .force_vmid(force_vmid), .rst(rst), .sync(sync), .park(park),
        .en_bias(en_bias), .en_rf(en_rf), .lo_en(lo_en), .locked(locked)
    );

    // ---- reference ----
    logic   ref_on = 1'b0;
    integer t_ref_ps = 13334;
    always begin
        if (ref_on) begin
            ref_clk = 1'b1;
            #(t_ref_ps / 2);
            ref_clk = 1'b0;
            #(t_ref_ps - t_ref_ps / 2);
        end else begin
            ref_clk = 1'b0;
            wait (ref_on);
        end
    end

    // ---- fdiv: the MMD of the model ----
    integer t_lo_fs = 533000;            // LO period, fs
    integer n_fdiv = 0;                  // fdiv rising edges since time 0
    integer n_mash = 0;                  // those on which the MASH stepped
    logic   mash_on;                     // the MASH out of reset before this edge
    integer y_sum = 0;                   // sum of the MASH's y over them
    real    t_next;                      // next rising edge, ps
`define RUN ((en_rf === 1'b1) && (sync === 1'b0))

    always @(negedge rst_n) begin                    // each case starts its counts afresh
        n_fdiv = 0;
        n_mash = 0;
        y_sum  = 0;
    end

    always begin
        if (!`RUN) begin
            fdiv = 1'b0;
            @(en_rf or sync);
        end else begin
            t_next = $realtime + (16 + p) * t_lo_fs / 1000.0;
            while (`RUN) begin
                #(t_next - $realtime);
                if (!`RUN) break;
                mash_on = (dut.mash_run === 1'b1);
                fdiv = 1'b1;
                #1;                                      // P and y loaded on this edge
                n_fdiv = n_fdiv + 1;
                if (mash_on) n_mash = n_mash + 1;
                y_sum  = y_sum + $signed(dut.u_mash.y);
                t_next = t_next + (16 + p) * t_lo_fs / 1000.0;
                #(t_ref_ps / 2 - 1);
                fdiv = 1'b0;
            end
        end
    end
endmodule
`undef RUN
