// ref_loss: loss-of-reference detector of MEELO (architecture.md §4).
//
// The reference is watched from the fdiv domain, since fdiv (the free-running VCO through the
// MMD) keeps its clock when ref stops. ref toggles ref_tgl on every rising edge; fdiv carries the
// toggle through a two-flop synchroniser and counts its own cycles since the toggle last changed.
// No reference edge for LOSS_FDIV fdiv cycles sets lost_f, which the top ORs straight into hold
// and rst and ANDs into lo_en (lo_en low, CP held, PFD in reset) with no ref edge needed.
// Codes freeze by themselves: band, trim and the sequencer live in the ref domain, which has no
// clock while the reference is away.
//
// lost_f is cleared by a four-phase handshake, so that the ref domain sees every loss however short:
// lost_f -> (two ref flops) lost_r -> (two fdiv flops) ack_f; lost_f clears only once ack_f is high
// and the reference toggles again. The sequencer runs the wake order of architecture.md §3 when
// lost_r falls.
//
// Margins: at 75 MHz each, the synchronised toggle changes on every fdiv cycle but one in
// f_fdiv/(f_fdiv - f_ref); over the MMD's range (fdiv 61-98 MHz in the band search) at most two
// cycles in a row show no change, so four cycles is the first count free of false alarms.
// det_en (ref domain: VCO on and MMD released) holds the count at zero while fdiv is stopped or
// starting (standby, sync, cold start), where its stale synchroniser would read as a loss.

`timescale 1ns / 1ps

module ref_loss #(
    parameter int LOSS_FDIV = 4          // fdiv cycles without a reference edge
) (
    input  logic ref_clk,   // reference, 75 MHz
    input  logic fdiv,      // divider output, ~75 MHz
    input  logic rst_n,     // asynchronous, active low
    input  logic det_en,    // ref domain: detector armed (VCO on, MMD released)
    output logic lost_f,    // fdiv domain: reference lost (to the top's output gating)
    output logic lost_r     // ref domain: lost_f through two ref flops (to the sequencer)
);

    // ---- ref domain: toggle on every reference edge; lost_f synchronised in ----
    logic ref_tgl;
    logic lost_m;
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_tgl <= 1'b0;
            lost_m  <= 1'b0;
            lost_r  <= 1'b0;
        end else begin
            ref_tgl <= ~ref_tgl;
            lost_m  <= lost_f;
            lost_r  <= lost_m;
        end
    end

    // ---- fdiv domain ----
    logic [2:0] tg;               // toggle synchroniser (tg[1]) and its last value (tg[2])
    logic [1:0] en_s, ack_s;      // det_en and lost_r synchronisers
    logic [2:0] quiet;            // fdiv cycles since the last reference edge (saturates)
    logic       seen;

    assign seen = tg[1] ^ tg[2];

    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            tg     <= 3'b000;
            en_s   <= 2'b00;
            ack_s  <= 2'b00;
            quiet  <= 3'd0;
            lost_f <= 1'b0;
        end else begin
            tg    <= {tg[1:0], ref_tgl};
            en_s  <= {en_s[0], det_en};
            ack_s <= {ack_s[0], lost_r};
            if (!en_s[1] || seen)
                quiet <= 3'd0;
            else if (quiet != 3'(LOSS_FDIV))
                quiet <= quiet + 3'd1;
            if (!lost_f)
                lost_f <= en_s[1] && !seen && (quiet == 3'(LOSS_FDIV - 1));
            else if (ack_s[1] && seen)
                lost_f <= 1'b0;
        end
    end

endmodule
