// meelo_logic: the top of MEELO's logic (architecture.md §4): sequencer, band search, lock and
// loss-of-lock detection, loss-of-reference detection, standby order, registers and the MASH.
//
// Clock domains: ref (75 MHz) for everything but the MASH, the P multiplexer, the band search's
// edge counter and the loss-of-reference counter, which run on fdiv (~75 MHz). Crossings: win,
// vt_lo, vt_hi, sby and the fdiv-domain flags through two-flop synchronisers; the lost-reference
// flag through a four-phase handshake (ref_loss.sv); the band search's count read when stopped;
// the channel words (nint_act, frac_act) and the fixed P only change while the MMD does not use
// the MASH's P (regs.sv, band_search.sv).
//
// Outputs to the analog side (blocks/pll.sp's control nets): band[3:0], trim[3:0], fast, hold,
// force, rst (PFD), sync (MMD), park (VCO), en_bias (bias block), en_rf (VCO, div2, MMD, LO
// buffer), lo_en, and P[3:0] to the MMD. A lost reference takes lo_en low and hold and rst high
// straight from the fdiv-domain flag, with no reference edge needed.
//
// Reset: rst_n is asynchronous; the ref domain gets it through a reset synchroniser (asserted at
// once, released on a ref edge). The fdiv domain takes the same synchronised reset: fdiv does not
// run at its release (the VCO is off until the sequencer's UP state).

`timescale 1ns / 1ps

module meelo_logic #(
    parameter int SETTLE    = 12288,    // band search: forced-filter settle (band_search.sv)
    parameter int LOCK_COLD = 4995,     // lock counts (lock_detect.sv)
    parameter int LOCK_WAKE = 1691
) (
    input  logic        ref_clk,    // 75 MHz reference
    input  logic        fdiv,       // divider output
    input  logic        rst_n,      // power-on reset, asynchronous, active low
    input  logic        sby,        // standby request, asynchronous
    input  logic        win,        // PFD: phase error inside +-2 ns this cycle
    input  logic        vt_lo,      // pump comparators: vtune < 0.35 V
    input  logic        vt_hi,      //                   vtune > 0.80 V
    input  logic        bus_we,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,
    output logic [3:0]  band,
    output logic [3:0]  p,          // MMD modulus control, P = N - 16
    output logic [3:0]  trim,
    output logic        fast,
    output logic        hold,
    output logic        force_vmid, // the pump's force
    output logic        rst,        // the PFD's reset
    output logic        sync,
    output logic        park,
    output logic        en_bias,
    output logic        en_rf,
    output logic        lo_en,
    output logic        locked
);

    // ---- reset synchroniser (ref domain) ----
    logic [1:0] rs;
    logic       rst_ref_n;
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) rs <= 2'b00;
        else        rs <= {rs[0], 1'b1};
    end
    assign rst_ref_n = rs[1];

    // ---- nets ----
    logic        pll_en, ovr_en, chan_commit, load_chan;
    logic [3:0]  ovr_band;
    logic [4:0]  nint_act;
    logic [19:0] frac_act;
    logic        sby_s, lost_f, lost_r;
    logic        ld_lost, win_s;
    logic [2:0]  cmd;
    logic        wake, force_req, seq_lo_en, ld_en, band_valid;
    logic        bs_start, bs_abort, bs_step_up, bs_step_dn, bs_busy, bs_done, bs_at_edge, bs_gate;
    logic [3:0]  state;
    logic        sb_hold, sb_rst, sb_force, up_done, closed;

    regs u_regs (
        .clk(ref_clk), .rst_n(rst_ref_n),
        .we(bus_we), .addr(bus_addr), .wdata(bus_wdata), .rdata(bus_rdata),
        .pll_en(pll_en), .ovr_en(ovr_en), .ovr_band(ovr_band), .chan_commit(chan_commit),
        .load_chan(load_chan), .nint_act(nint_act), .frac_act(frac_act),
        .band(band), .trim(trim),
        .locked(locked), .lo_en(lo_en), .at_edge(bs_at_edge), .ref_lost(lost_r),
        .state(state), .band_valid(band_valid)
    );

    sequencer u_seq (
        .clk(ref_clk), .rst_n(rst_ref_n),
        .pll_en(pll_en), .chan_commit(chan_commit), .sby(sby_s), .lost_r(lost_r),
        .locked(locked), .lost(ld_lost), .vt_lo(vt_lo), .vt_hi(vt_hi), .band(band),
        .bs_done(bs_done), .up_done(up_done), .closed(closed),
        .cmd(cmd), .wake(wake), .force_req(force_req), .lo_en(seq_lo_en), .ld_en(ld_en),
        .load_chan(load_chan), .bs_start(bs_start), .bs_abort(bs_abort),
        .bs_step_up(bs_step_up), .bs_step_dn(bs_step_dn), .band_valid(band_valid),
        .state_o(state)
    );

    standby u_sby (
        .clk(ref_clk), .rst_n(rst_ref_n), .sby_in(sby), .cmd(cmd), .wake(wake),
        .force_req(force_req), .sby(sby_s), .en_bias(en_bias), .en_rf(en_rf), .park(park),
        .hold(sb_hold), .sync(sync), .rst(sb_rst), .force_o(sb_force), .fast(fast),
        .up_done(up_done), .closed(closed)
    );

    band_search #(.SETTLE(SETTLE)) u_bs (
        .clk(ref_clk), .fdiv(fdiv), .rst_n(rst_ref_n),
        .start(bs_start), .abort(bs_abort), .start_band(band), .ovr_en(ovr_en),
        .ovr_band(ovr_band), .step_up(bs_step_up), .step_dn(bs_step_dn),
        .nint(nint_act), .frac(frac_act),
        .band(band), .busy(bs_busy), .done(bs_done), .at_edge(bs_at_edge), .gate(bs_gate)
    );

    lock_detect #(.LOCK_COLD(LOCK_COLD), .LOCK_WAKE(LOCK_WAKE)) u_ld (
        .clk(ref_clk), .rst_n(rst_ref_n), .win(win), .en(ld_en && closed), .wake(wake),
        .locked(locked), .lost(ld_lost), .win_s(win_s)
    );

    // the ref domain holds the loop itself: the sequencer in REFLOST (state 10, sequencer.sv), its
    // hold and rst high, its lo_en low; only then may the lost-reference gating let go (ref_loss.sv)
    logic rl_held;
    assign rl_held = (state == 4'd10) && sb_hold && sb_rst && !seq_lo_en;

    ref_loss u_rl (
        .ref_clk(ref_clk), .fdiv(fdiv), .rst_n(rst_ref_n), .det_en(en_rf && !sync), .held(rl_held),
        .lost_f(lost_f), .lost_r(lost_r)
    );

    // ---- fdiv domain: the MASH and the P multiplexer (fixed modulus N_int in the search) ----
    logic [3:0]        mash_p;
    logic signed [3:0] mash_y;
    logic [1:0]        fix_s;

    mash111 u_mash (
        .fdiv(fdiv), .rst_n(rst_ref_n), .nint(nint_act), .frac(frac_act),
        .y(mash_y), .p(mash_p)
    );

    always_ff @(posedge fdiv or negedge rst_ref_n) begin
        if (!rst_ref_n) fix_s <= 2'b11;
        else            fix_s <= {fix_s[0], bs_busy};
    end
    assign p = fix_s[1] ? nint_act[3:0] : mash_p;

    // ---- outputs: a lost reference gates at once ----
    assign lo_en      = seq_lo_en & ~lost_f;
    assign hold       = sb_hold | lost_f;
    assign rst        = sb_rst | lost_f;
    assign force_vmid = sb_force;

endmodule
