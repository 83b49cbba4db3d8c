// meelo_logic: the top of MEELO's logic (architecture.md §4): sequencer, band search, lock and
// loss-of-lock detection, loss-of-reference detection, standby order, registers and the MASH.
//
// Clock domains: ref (75 MHz, timed at 13.33 ns) for everything but the MASH, the P multiplexer
// and the channel's copy that feeds them, the band search's edge counter and the loss-of-reference
// counter, which run on fdiv (~75 MHz, timed at 9.5 ns). Every flop-to-flop crossing goes through
// a synchroniser, and nothing else crosses (tests/test_crossings.py checks it on the netlist):
//   - two-flop synchronisers, first stage named *_meta: win (lock_detect.sv, first stage on ref's
//     falling edge), vt_lo and vt_hi (sequencer.sv), sby (standby.sv), the band search's gate and
//     its Gray-coded count (band_search.sv), bs_busy -> fix_meta, fix_s (fixed P, below), the
//     channel's toggle chan_tgl -> tgl_meta, tgl_s and its acknowledge chan_ack -> ack_meta, ack_s
//     (regs.sv), ref_div[1], lost_f and ack_r (ref_loss.sv);
//   - bus registers loaded under a synchronised enable, named *_cdc: the channel's copy nint_cdc,
//     frac_cdc (below);
//   - reset synchronisers, both stages named *_rsync: ref_rsync and fdiv_rsync (below), and
//     ref_loss.sv's det_rsync, the detector's clear.
// The channel in use (regs.sv's nint_act, frac_act) reaches the fdiv domain as a copy: regs holds
// the words in nint_tx, frac_tx and toggles chan_tgl; two fdiv flops carry the toggle, and the
// fdiv side loads nint_cdc, frac_cdc on the edge after the synchronised toggle changes (the words
// have then stood for at least two fdiv cycles) and returns the toggle as chan_ack; regs holds
// the words until the acknowledge is back, and sends a load that came meanwhile after it. A load
// reaches the MASH and the fixed P two ref cycles and three (four if tgl_meta resolves late) fdiv
// cycles after the sequencer's load_chan: < 0.1 us, in the band search's settle. The MASH stays in reset until the first copy (mash_run): it starts from its reset
// state on the channel, as model/mash.py does, on fdiv's sixth edge (two edges release the reset
// synchroniser, three carry the toggle and load the copy). Until the first copy P holds the
// copy's reset value, 9 (modulus 25): the band search's settle (SETTLE) covers it many times.
//
// Outputs to the analog side (blocks/pll.sp's control nets): band[3:0], trim[3:0], fast, fast_r, hold,
// force, rst (PFD), sync (MMD), park (VCO), en_bias (bias block), en_rf (VCO, div2, MMD, LO
// buffer), lo_en, and P[3:0] to the MMD. A lost reference takes lo_en low and hold and rst high
// straight from the fdiv-domain flag, with no reference edge needed.
//
// Reset: rst_n is asynchronous; each domain takes it through its own reset synchroniser (asserted
// at once, released on the second edge of its own clock): ref_rsync for the ref domain,
// fdiv_rsync for the fdiv domain. fdiv does not run at reset (the VCO is off until the
// sequencer's UP state, the MMD held until SEARCH): the fdiv domain leaves reset on fdiv's
// second edge.

`timescale 1ns / 1ps

module meelo_logic #(
    parameter int SETTLE    = 12288,    // band search: forced-filter settle (band_search.sv)
    parameter int LOCK_COLD = 4995,     // lock counts (lock_detect.sv)
    parameter int LOCK_WAKE = 1203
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
    output logic        fast,       // the wake's gear: the pump's Icp x4
    output logic        fast_r,     //                  the filter's R1/2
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

    // ---- reset synchronisers: asserted at once by rst_n, released on their own clock ----
    logic [1:0] ref_rsync, fdiv_rsync;
    logic       rst_ref_n, rst_f_n;
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) ref_rsync <= 2'b00;
        else        ref_rsync <= {ref_rsync[0], 1'b1};
    end
    assign rst_ref_n = ref_rsync[1];

    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) fdiv_rsync <= 2'b00;
        else        fdiv_rsync <= {fdiv_rsync[0], 1'b1};
    end
    assign rst_f_n = fdiv_rsync[1];

    // ---- nets ----
    logic        pll_en, ovr_en, chan_commit, load_chan;
    logic [3:0]  ovr_band;
    logic [4:0]  nint_act, nint_tx;
    logic [19:0] frac_act, frac_tx;
    logic        chan_tgl, chan_ack;
    logic        sby_s, lost_f, lost_r;
    logic        ld_lost, win_s;
    logic [2:0]  cmd;
    logic        wake, force_req, seq_lo_en, ld_en, band_valid;
    // the status's lo_en, as the ref domain sees it: the sequencer's, gated by the synchronised lost
    // flag (lost_f itself is the fdiv domain's and reaches the output lo_en alone)
    logic        lo_en_r;
    assign lo_en_r = seq_lo_en & ~lost_r;
    logic        bs_start, bs_abort, bs_step_up, bs_step_dn, bs_busy, bs_done, bs_at_edge, bs_gate;
    logic [3:0]  state;
    logic        sb_hold, sb_rst, sb_force, up_done, closed;

    regs u_regs (
        .clk(ref_clk), .rst_n(rst_ref_n),
        .we(bus_we), .addr(bus_addr), .wdata(bus_wdata), .rdata(bus_rdata),
        .pll_en(pll_en), .ovr_en(ovr_en), .ovr_band(ovr_band), .chan_commit(chan_commit),
        .load_chan(load_chan), .nint_act(nint_act), .frac_act(frac_act),
        .chan_tgl(chan_tgl), .nint_tx(nint_tx), .frac_tx(frac_tx), .chan_ack(chan_ack),
        .band(band), .trim(trim),
        .locked(locked), .lo_en(lo_en_r), .at_edge(bs_at_edge), .ref_lost(lost_r),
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
        .hold(sb_hold), .sync(sync), .rst(sb_rst), .force_o(sb_force), .fast(fast), .fast_r(fast_r),
        .up_done(up_done), .closed(closed)
    );

    band_search #(.SETTLE(SETTLE)) u_bs (
        .clk(ref_clk), .fdiv(fdiv), .rst_n(rst_ref_n), .rst_f_n(rst_f_n),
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
        .ref_clk(ref_clk), .fdiv(fdiv), .rst_n(rst_ref_n), .rst_f_n(rst_f_n),
        .det_en(en_rf && !sync), .held(rl_held),
        .lost_f(lost_f), .lost_r(lost_r)
    );

    // ---- fdiv domain: the channel's copy (see the header) ----
    logic        tgl_meta, tgl_s;     // chan_tgl synchroniser
    logic [4:0]  nint_cdc;            // the channel the MASH and the fixed P use
    logic [19:0] frac_cdc;
    logic        mash_run;            // a channel has been copied: the MASH runs

    always_ff @(posedge fdiv or negedge rst_f_n) begin
        if (!rst_f_n) begin
            tgl_meta <= 1'b0;
            tgl_s    <= 1'b0;
            chan_ack <= 1'b0;
            nint_cdc <= 5'd25;
            frac_cdc <= 20'd0;
            mash_run <= 1'b0;
        end else begin
            tgl_meta <= chan_tgl;
            tgl_s    <= tgl_meta;
            chan_ack <= tgl_s;
            if (tgl_s != chan_ack) begin
                nint_cdc <= nint_tx;
                frac_cdc <= frac_tx;
                mash_run <= 1'b1;
            end
        end
    end

    // ---- fdiv domain: the MASH and the P multiplexer (fixed modulus N_int in the search) ----
    logic [3:0]        mash_p;
    logic signed [3:0] mash_y;
    logic              fix_meta, fix_s;   // bs_busy synchroniser

    mash111 u_mash (
        .fdiv(fdiv), .rst_n(mash_run), .nint(nint_cdc), .frac(frac_cdc),
        .y(mash_y), .p(mash_p)
    );

    always_ff @(posedge fdiv or negedge rst_f_n) begin
        if (!rst_f_n) begin
            fix_meta <= 1'b1;
            fix_s    <= 1'b1;
        end else begin
            fix_meta <= bs_busy;
            fix_s    <= fix_meta;
        end
    end
    assign p = fix_s ? nint_cdc[3:0] : mash_p;

    // ---- outputs: a lost reference gates at once ----
    assign lo_en      = seq_lo_en & ~lost_f;
    assign hold       = sb_hold | lost_f;
    assign rst        = sb_rst | lost_f;
    assign force_vmid = sb_force;

endmodule
