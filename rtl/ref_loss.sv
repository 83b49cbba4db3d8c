// ref_loss: loss-of-reference detector of MEELO (architecture.md §4).
//
// The reference is watched from the fdiv domain, since fdiv (the free-running VCO through the
// MMD) keeps its clock when ref stops. ref divides itself by four (ref_div[1] changes on every
// second rising edge); fdiv carries that level through a two-flop synchroniser and counts its own
// cycles since it last changed. No change for LOSS_FDIV fdiv cycles sets lost_f, which the top
// ORs straight into hold and rst and ANDs into lo_en (lo_en low, CP held, PFD in reset) with no
// ref edge needed. Codes freeze by themselves: band, trim and the sequencer live in the ref
// domain, which has no clock while the reference is away.
//
// Why a level that changes every SECOND edge: in lock the loop aligns fdiv's edges with ref's,
// and the modulator moves them +-1.1 ns about it (DR-1). A level changing on every ref edge, sampled
// there, shows no change for as long as the fdiv edges fall alternately just before and just
// after ref's, which the modulator's phase makes common. A level held for two
// reference periods changes at least once in any four fdiv cycles, and at most once in one, as
// long as the edges wander less than a reference period: at most 3 fdiv cycles in a row show no
// change in lock; over the band search's fdiv of 61-98 MHz at most 3 as well. Four is the first
// count free of false alarms; a lost reference is flagged within 2 reference periods (the level's
// last change) + 4 fdiv cycles + the synchroniser.
//
// lost_f is cleared by a four-phase handshake, so that the ref domain sees every loss however short
// and has taken the loop over before the gating lets go: lost_f -> (two ref flops: lost_meta,
// lost_r) lost_r; the acknowledge ack_r = lost_r & held, registered in the ref domain, where held
// says the ref domain itself now holds the loop (the sequencer in REFLOST with hold and rst high
// and lo_en low: meelo_logic.sv) -> (two fdiv flops: ack_meta, ack_s) ack_s; lost_f clears only
// once ack_s is high and the reference runs again. Acknowledging on lost_r alone let lost_f fall
// while the sequencer's own hold and rst were still low: hold, rst and lo_en dropped together for
// a cycle on the return.
// The sequencer runs the wake order of architecture.md §3 when lost_r falls.
//
// det_en (ref domain: VCO on and MMD released), registered (det_q), clears the fdiv side's
// synchroniser of the reference's level and its count ASYNCHRONOUSLY while low: fdiv has no edge
// in standby or under sync, so a synchronous clear would not happen, and a stale count with a
// stale synchroniser would read as a loss on the first fdiv edges of a wake. The clear goes
// through a reset synchroniser in the fdiv domain (det_rsync): it asserts at once with det_q low,
// and lets go on the second fdiv edge after det_q rises, so that the cleared flops are released
// by an fdiv edge. After that release the count waits three more fdiv edges (en_s), until both
// synchroniser stages compared (rdiv_s, rdiv_q) hold real samples of the reference's level: the
// detector is armed on the fifth fdiv edge after det_q rises.
// lost_f itself is cleared only by the fdiv domain's reset (rst_f_n, meelo_logic.sv) and the
// handshake: det_en never falls while it is set (the sequencer keeps the MMD running in REFLOST
// until the handshake is done).

`timescale 1ns / 1ps

module ref_loss #(
    parameter int LOSS_FDIV = 4          // fdiv cycles without a reference edge
) (
    input  logic ref_clk,   // reference, 75 MHz
    input  logic fdiv,      // divider output, ~75 MHz
    input  logic rst_n,     // ref domain reset: asynchronous, active low
    input  logic rst_f_n,   // fdiv domain reset: asserted at once, released on fdiv
    input  logic det_en,    // ref domain: detector armed (VCO on, MMD released)
    input  logic held,      // ref domain: the sequencer holds the loop (REFLOST, hold, rst)
    output logic lost_f,    // fdiv domain: reference lost (to the top's output gating)
    output logic lost_r     // ref domain: lost_f through two ref flops (to the sequencer)
);

    // ---- ref domain: ref / 4 (ref_div[1] changes every second edge); lost_f synchronised in ----
    logic [1:0] ref_div;
    logic       lost_meta;        // lost_f synchroniser, first stage (lost_r the second)
    logic       det_q;            // det_en registered: a glitch-free asynchronous clear
    logic       ack_r;            // the acknowledge, one flop before it crosses
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_div   <= 2'b00;
            lost_meta <= 1'b0;
            lost_r    <= 1'b0;
            det_q     <= 1'b0;
            ack_r     <= 1'b0;
        end else begin
            ref_div   <= ref_div + 2'd1;
            lost_meta <= lost_f;
            lost_r    <= lost_meta;
            det_q     <= det_en;
            ack_r     <= lost_r & held;
        end
    end

    // ---- fdiv domain ----
    logic [1:0] det_rsync;        // the detector's clear, released on fdiv
    logic       det_clr_n;
    logic       rdiv_meta, rdiv_s; // ref_div[1] synchroniser
    logic       rdiv_q;           // rdiv_s's last value
    logic [2:0] en_s;             // after the clear: rdiv_s, rdiv_q hold real samples at en_s[2]
    logic       ack_meta, ack_s;  // ack_r synchroniser
    logic [2:0] quiet;            // fdiv cycles since the last reference edge (saturates)
    logic       seen;

    assign seen = rdiv_s ^ rdiv_q;

    logic clr_n;
    assign clr_n = rst_f_n & det_q;

    always_ff @(posedge fdiv or negedge clr_n) begin
        if (!clr_n) det_rsync <= 2'b00;
        else        det_rsync <= {det_rsync[0], 1'b1};
    end
    assign det_clr_n = det_rsync[1];

    always_ff @(posedge fdiv or negedge det_clr_n) begin
        if (!det_clr_n) begin
            rdiv_meta <= 1'b0;
            rdiv_s    <= 1'b0;
            rdiv_q    <= 1'b0;
            en_s      <= 3'b000;
            quiet     <= 3'd0;
        end else begin
            rdiv_meta <= ref_div[1];
            rdiv_s    <= rdiv_meta;
            rdiv_q    <= rdiv_s;
            en_s      <= {en_s[1:0], 1'b1};
            if (seen || !en_s[2])
                quiet <= 3'd0;
            else if (quiet != 3'(LOSS_FDIV))
                quiet <= quiet + 3'd1;
        end
    end

    always_ff @(posedge fdiv or negedge rst_f_n) begin
        if (!rst_f_n) begin
            ack_meta <= 1'b0;
            ack_s    <= 1'b0;
            lost_f   <= 1'b0;
        end else begin
            ack_meta <= ack_r;
            ack_s    <= ack_meta;
            if (!lost_f)
                lost_f <= en_s[2] && !seen && (quiet == 3'(LOSS_FDIV - 1));
            else if (ack_s && seen)
                lost_f <= 1'b0;
        end
    end

endmodule
