// lock_detect: lock and loss-of-lock detection of MEELO (architecture.md §4, DR-1, second review
// case 4).
//
// win is the PFD's per-cycle flag: 1 when the cycle's phase error is inside +-2 ns, valid from
// 2 ns after a pulse starts until the next pulse (blocks/pfd.sp). It is sampled on the FALLING
// edge of ref and carried to the rising edge by a second flop: a two-flop synchroniser whose first
// stage has half a reference period (6.7 ns) to resolve, since win is asynchronous out of lock.
//
// Lock: win held for the model's worst settling time to 2 ppm, counted in reference cycles from
// the first cycle of an unbroken run of win; any miss restarts the count. Two counts, by how the
// loop closed, from tb/settle_from_model.py (model/trajectory.py's sampled loop with the MASH
// twin, on the filter, Icp and local K_VCO measured at tt, ss and ff by the budget bench, CI on
// commit 11a22e1; loops at the row's 120 and 180 kHz and the budget's lowest and highest
// bandwidth; settled = the LO's mean over each division cycle within 2 ppm, from the release):
//   LOCK_COLD  cold start and channel change: the loop closes on the band search's residual,
//              up to 1/2 + 1/8 of the widest band step (4990 ppm at ss), with up to +-1.9 ns of
//              start phase: worst 60.06 us (ss, 163.5 kHz); a band step after lock (vt_lo /
//              vt_hi): the LO jumps a whole step, 7837 ppm at ss, with cycle slips: worst
//              66.59 us (ss, 120 kHz) -> 4995 cycles;
//   LOCK_WAKE  wake from standby or a lost reference: +-18 ppm of droop (architecture.md §3),
//              +-T_LO/2 of release phase about the stored MASH phase, two MASH states, the
//              gear of standby.sv (Icp x3.8 with R1/2 for 700 cycles, R1/2 alone 37 more):
//              worst 16.03 us (ss, 120 kHz) -> 1203 cycles (tb/settle_figures.py).
// The count covers the settling from the release whatever win does before its last miss.
// Both are far from the 32 cycles (0.43 us) first planned (second review case 4).
//
// Loss: once locked, 4 misses among the last 8 cycles drop lock (one-cycle pulse on lost).
// The modulator moves the divider edge by T_LO * sum(y - F/2^20), within +-1.07 ns, inside win's
// +-2 ns: a locked loop gives no misses from the modulator alone (DR-1).
//
// en low (loop open: PFD in reset, CP held) clears the count and the lock.

`timescale 1ns / 1ps

module lock_detect #(
    parameter int LOCK_COLD = 4995,     // 66.60 us of win, see above
    parameter int LOCK_WAKE = 1203,     // 16.04 us of win, see above
    parameter int CW        = 13        // count width: LOCK_COLD < 2^CW
) (
    input  logic clk,       // ref
    input  logic rst_n,     // asynchronous, active low
    input  logic win,       // from the PFD, asynchronous
    input  logic en,        // loop closed
    input  logic wake,      // 1: the wake count, 0: the cold count
    output logic locked,
    output logic lost,      // one-cycle pulse when lock drops
    output logic win_s      // synchronised win (status and bench)
);

    logic win_meta;         // first stage, on ref's falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) win_meta <= 1'b0;
        else        win_meta <= win;
    end

    logic [CW-1:0] cnt;     // cycles of unbroken win
    logic [7:0]    miss;    // misses among the last 8 cycles, newest in bit 0
    logic [CW-1:0] target;
    logic [3:0]    nmiss;

    assign target = wake ? CW'(LOCK_WAKE - 1) : CW'(LOCK_COLD - 1);
    assign nmiss  = 4'(miss[6]) + 4'(miss[5]) + 4'(miss[4]) + 4'(miss[3])
                  + 4'(miss[2]) + 4'(miss[1]) + 4'(miss[0]) + 4'(!win_s);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            win_s  <= 1'b0;
            cnt    <= '0;
            miss   <= 8'd0;
            locked <= 1'b0;
            lost   <= 1'b0;
        end else begin
            win_s <= win_meta;
            lost  <= 1'b0;
            if (!en) begin
                cnt    <= '0;
                miss   <= 8'd0;
                locked <= 1'b0;
            end else if (!locked) begin
                miss <= 8'd0;
                if (!win_s)
                    cnt <= '0;
                else if (cnt >= target)
                    locked <= 1'b1;
                else
                    cnt <= cnt + 1'b1;
            end else begin
                miss <= {miss[6:0], !win_s};
                if (nmiss >= 4'd4) begin
                    locked <= 1'b0;
                    lost   <= 1'b1;
                    cnt    <= '0;
                    miss   <= 8'd0;
                end
            end
        end
    end

endmodule
