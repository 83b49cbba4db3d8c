// sequencer: the state machine of MEELO's logic (architecture.md §3, §4; second review case 1).
// Clock: ref. Every output is a register.
//
// Cold start (pll_en set):    OFF -> UP (bias, then VCO: standby.sv) -> SEARCH (filter forced to
//                             vmid, fixed modulus: band_search.sv) -> CLOSE (hold released, then
//                             sync and rst: standby.sv) -> ACQ (lock_detect, cold count) ->
//                             LOCKED (lo_en high).
// Channel change (a commit of N_int/F in regs, second review case 1) or a lasting loss of lock
// (LOSS_LASTING cycles without relock): lo_en low at once, the band search reruns from the present
// band with the new channel loaded, then CLOSE and ACQ as above.
// Loss of lock (lock_detect: 4 misses in 8): lo_en low (LOST); back to LOCKED on relock.
// vt_hi / vt_lo (pump comparators at 0.80 / 0.35 V), steady for VT_FILT cycles while locked: the
// band steps once (vt_hi: one code down, more frequency; vt_lo: one code up), lo_en low, and the
// loop relocks with the cold count (STEP -> ACQ). Flags are not looked at again until relocked,
// and no step is taken past code 0 or 15.
// Standby (sby high): lo_en low (GATE, which already sends CMD_SLEEP: standby.sv's registers
// make hold, park, sync and every block off follow one reference cycle later); band, F and the MASH state kept. sby low: UP (bias and VCO) -> CLOSE with the gear
// shift -> ACQ with the wake count -> LOCKED. A channel committed meanwhile, or a search that
// standby cut short, sends the wake through SEARCH instead.
// Lost reference (ref_loss.sv): the outputs are gated in the fdiv domain at once; once the
// reference is back and the handshake seen, REFLOST -> CLOSE with the gear shift (wake order of
// §3) -> ACQ with the wake count -> LOCKED.

`timescale 1ns / 1ps

module sequencer #(
    parameter int VT_FILT      = 8,      // cycles a vt flag must hold: comparator chatter
    parameter int LOSS_LASTING = 9990    // 2 x the cold lock count (133 us) without relock
) (
    input  logic       clk,             // ref
    input  logic       rst_n,           // asynchronous, active low
    input  logic       pll_en,          // regs: run the synthesizer
    input  logic       chan_commit,     // regs: pulse, a new N_int/F was committed
    input  logic       sby,             // standby request, synchronised
    input  logic       lost_r,          // reference lost (ref_loss, synchronised)
    input  logic       locked,          // lock_detect
    input  logic       lost,            // lock_detect: pulse, lock dropped
    input  logic       vt_lo,           // pump comparators, asynchronous
    input  logic       vt_hi,
    input  logic [3:0] band,            // band_search's present code
    input  logic       bs_done,
    input  logic       up_done,         // standby: bias and VCO up
    input  logic       closed,          // standby: rst released
    output logic [2:0] cmd,             // to standby
    output logic       wake,            // gear shift and the wake lock count
    output logic       force_req,       // filter forced to vmid
    output logic       lo_en,
    output logic       ld_en,           // lock_detect running
    output logic       load_chan,       // pulse: copy the committed channel to the active one
    output logic       bs_start,
    output logic       bs_abort,
    output logic       bs_step_up,
    output logic       bs_step_dn,
    output logic       band_valid,      // a search has finished since pll_en
    output logic [3:0] state_o          // status
);

    localparam logic [2:0] CMD_OFF = 3'd0, CMD_UP = 3'd1, CMD_OPEN = 3'd2, CMD_CLOSE = 3'd3,
                           CMD_SLEEP = 3'd4;

    typedef enum logic [3:0] {
        S_OFF = 4'd0, S_UP = 4'd1, S_SEARCH = 4'd2, S_CLOSE = 4'd3, S_ACQ = 4'd4,
        S_LOCKED = 4'd5, S_LOST = 4'd6, S_STEP = 4'd7, S_GATE = 4'd8, S_SLEEP = 4'd9,
        S_REFLOST = 4'd10
    } state_t;

    state_t state, nxt;
    logic   chan_pend;                  // a commit not yet loaded
    logic   restart;                    // rerun the search from inside SEARCH
    logic       vlo_meta, vlo_s;        // two-flop synchronisers of vt_lo, vt_hi
    logic       vhi_meta, vhi_s;
    logic [3:0] vt_cnt;                 // cycles the same flag has held
    logic       vt_step_dn, vt_step_up; // a steady flag
    logic [13:0] timer;                 // cycles in the present state
    logic        active;

    assign state_o = state;
    assign active  = (state != S_OFF) && (state != S_GATE) && (state != S_SLEEP);
    assign vt_step_dn = (vt_cnt == 4'(VT_FILT)) && vhi_s && (band != 4'd0);
    assign vt_step_up = (vt_cnt == 4'(VT_FILT)) && vlo_s && !vhi_s && (band != 4'd15);

    // ---- next state ----
    always_comb begin
        nxt     = state;
        restart = 1'b0;
        if (active && lost_r && state != S_REFLOST && state != S_UP) begin
            nxt = S_REFLOST;
        end else if (active && (!pll_en || sby)) begin
            nxt = S_GATE;
        end else begin
            case (state)
                S_OFF:     if (pll_en) nxt = S_UP;
                S_UP:      if (up_done && band_valid && !chan_pend) nxt = S_CLOSE;
                           else if (up_done) nxt = S_SEARCH;
                S_SEARCH:  if (chan_pend) restart = 1'b1;
                           else if (bs_done) nxt = S_CLOSE;
                S_CLOSE:   if (chan_pend) nxt = S_SEARCH;
                           else if (closed) nxt = S_ACQ;
                S_ACQ:     if (chan_pend || timer == 14'(LOSS_LASTING)) nxt = S_SEARCH;
                           else if (locked) nxt = S_LOCKED;
                S_LOCKED:  if (chan_pend) nxt = S_SEARCH;
                           else if (lost || !locked) nxt = S_LOST;
                           else if (vt_step_dn || vt_step_up) nxt = S_STEP;
                S_LOST:    if (chan_pend || timer == 14'(LOSS_LASTING)) nxt = S_SEARCH;
                           else if (locked) nxt = S_LOCKED;
                S_STEP:    nxt = S_ACQ;
                S_GATE:    if (!pll_en) nxt = S_OFF;
                           else nxt = S_SLEEP;
                S_SLEEP:   if (!pll_en) nxt = S_OFF;
                           else if (!sby) nxt = S_UP;
                S_REFLOST: if (!lost_r && band_valid && !chan_pend) nxt = S_CLOSE;
                           else if (!lost_r) nxt = S_SEARCH;
                default:   nxt = S_OFF;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= S_OFF;
            cmd        <= CMD_OFF;
            wake       <= 1'b0;
            force_req  <= 1'b0;
            lo_en      <= 1'b0;
            ld_en      <= 1'b0;
            load_chan  <= 1'b0;
            bs_start   <= 1'b0;
            bs_abort   <= 1'b0;
            bs_step_up <= 1'b0;
            bs_step_dn <= 1'b0;
            band_valid <= 1'b0;
            chan_pend  <= 1'b0;
            vlo_meta   <= 1'b0;
            vlo_s      <= 1'b0;
            vhi_meta   <= 1'b0;
            vhi_s      <= 1'b0;
            vt_cnt     <= '0;
            timer      <= '0;
        end else begin
            state      <= nxt;
            load_chan  <= 1'b0;
            bs_start   <= 1'b0;
            bs_abort   <= 1'b0;
            bs_step_up <= 1'b0;
            bs_step_dn <= 1'b0;
            vlo_meta   <= vt_lo;
            vlo_s      <= vlo_meta;
            vhi_meta   <= vt_hi;
            vhi_s      <= vhi_meta;

            if (nxt != state || restart) timer <= '0;
            else if (timer != 14'h3fff)  timer <= timer + 14'd1;

            // a flag counts only while locked (the comparators are unbiased in hold)
            if (state != S_LOCKED || nxt != S_LOCKED || !(vlo_s || vhi_s))
                vt_cnt <= '0;
            else if (vt_cnt != 4'(VT_FILT))
                vt_cnt <= vt_cnt + 4'd1;

            if (chan_commit) chan_pend <= 1'b1;

            // entry actions
            if ((nxt == S_SEARCH && state != S_SEARCH) || restart) begin
                load_chan  <= 1'b1;
                bs_start   <= 1'b1;
                band_valid <= 1'b0;
                if (!chan_commit) chan_pend <= 1'b0;
            end
            if (state == S_OFF && nxt == S_UP) begin
                load_chan <= 1'b1;                   // the MASH sees the channel from its first edge
                if (!chan_commit) chan_pend <= 1'b0;
                band_valid <= 1'b0;
            end
            if (state == S_SEARCH && nxt != S_SEARCH)
                bs_abort <= !bs_done;                // left before the band was chosen
            if (state == S_SEARCH && bs_done && nxt == S_CLOSE)
                band_valid <= 1'b1;
            if (nxt == S_STEP) begin
                bs_step_dn <= vt_step_dn;
                bs_step_up <= vt_step_up;
            end
            if (nxt == S_CLOSE && state != S_CLOSE)
                wake <= (state == S_UP) || (state == S_REFLOST);
            else if (nxt == S_STEP || nxt == S_LOST)
                wake <= 1'b0;                        // relock after a step or a loss: cold count

            // outputs of the next state
            case (nxt)
                S_OFF:                       cmd <= CMD_OFF;
                S_UP:                        cmd <= CMD_UP;
                S_SEARCH, S_REFLOST:         cmd <= CMD_OPEN;
                S_CLOSE, S_ACQ, S_LOCKED,
                S_LOST, S_STEP:              cmd <= CMD_CLOSE;
                S_SLEEP:                     cmd <= CMD_SLEEP;
                S_GATE:                      cmd <= pll_en ? CMD_SLEEP : CMD_OFF;
                default:                     cmd <= CMD_OFF;
            endcase
            force_req <= (nxt == S_SEARCH) || (nxt == S_CLOSE && state == S_SEARCH)
                      || (nxt == S_CLOSE && force_req);
            lo_en     <= (nxt == S_LOCKED);
            ld_en     <= (nxt == S_ACQ) || (nxt == S_LOCKED) || (nxt == S_LOST);
        end
    end

endmodule
