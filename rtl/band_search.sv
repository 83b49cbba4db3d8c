// band_search: counter-based nearest-band search of MEELO (architecture.md §4, DR-3, second review
// case 6). Band code: a HIGHER code switches in MORE tank capacitance, a LOWER frequency
// (blocks/vco.sp).
//
// With vtune forced to vmid (force) and the divider on the fixed modulus M = N_int (fixmod: the top
// gives the MMD P = N_int - 16), the search counts fdiv edges over a window of W = 2^W_LOG2
// reference cycles: cnt = W f_LO / (M f_ref). In units of 2^-20 of the ratio to the reference,
// m = cnt * M * 2^(20 - W_LOG2) is the band's LO frequency at vmid, compared with the target
// N_int * 2^20 + F: d = m - target (d > 0: the band is too fast, step to a higher code).
//
// Nearest band: start at the given band and step one code at a time toward the target until d
// changes sign, then keep whichever of the last two bands has the smaller |d|: the target is
// compared with the midpoint of the two measured bands, i.e. the target +- half a MEASURED step,
// whatever the corner's step is. At code 0 or 15 the search stops (at_edge) and never steps past.
// Resolution: one count is f_ref * M / W = 0.46 MHz at the LO (M = 25, W = 4096), under 1/20 of
// the narrowest step at any corner (>= 9.5 MHz at the LO, tuning bench); the +-1 count of an
// unsynchronised window and a vtune 6 mV from vmid (below) add up to <= 1/8 step (DR-3).
//
// Forced filter: vmid's source is ~60 kohm and the filter holds C_tot ~0.59 nF: tau ~35 us. The
// search waits SETTLE cycles after force rises before its first count: tau * ln(0.575 V / 6 mV)
// = 4.56 tau = 161 us from a filter at 0 V (cold start) -> 12288 cycles (164 us); 6 mV is 1/32
// of the narrowest step in vtune (0.2 V, ff). Between bands it waits BAND_SETTLE cycles.
//
// After lock, step_up / step_dn (from the sequencer on vt_lo / vt_hi) move the band one code,
// clamped to 0..15 (at_edge when it cannot move). A band override (ovr_en) replaces the count.
//
// The count crosses to the ref domain in Gray code. The fdiv-domain counter cnt_f counts the fdiv
// edges on which the gate, through two fdiv flops (gate_meta, gate_s), is high; it is never
// cleared but by reset, so it only ever steps by one, and its Gray code cnt_g (a register) changes
// one bit at a time. Two ref flops (cnt_meta, cnt_s) synchronise cnt_g bit by bit, and cnt_bin
// holds it back in binary: any sample is a count the counter held (the last or the next), never
// a mix of bits. The window's count is the difference (modulo 2^CNTW) between cnt_bin at the
// gate's rise, taken when the counter has stood still since the last window (BAND_SETTLE or
// SETTLE cycles at least), and cnt_bin READ_WAIT cycles after the gate's fall, when it has
// stopped again: the fdiv edges on which gate_s was high. fdiv may stop at any time
// (standby, abort): a late step after it restarts lands before the next window's base is taken.

`timescale 1ns / 1ps

module band_search #(
    parameter int W_LOG2      = 12,      // count window 4096 reference cycles (54.6 us)
    parameter int SETTLE      = 12288,   // forced-filter settle, 164 us (see above)
    parameter int BAND_SETTLE = 32,      // after a band switch: VCO and counter pipeline, 0.43 us
    parameter int READ_WAIT   = 8        // gate fall to read: the gate's two fdiv flops and the
                                         // count's last step (<= 2 fdiv cycles, 33 ns at fdiv >=
                                         // 61 MHz), then cnt_meta (sure on the second ref edge
                                         // after it), cnt_s and cnt_bin: <= 6 of the 8 cycles
) (
    input  logic        clk,        // ref
    input  logic        fdiv,
    input  logic        rst_n,      // ref domain reset: asynchronous, active low
    input  logic        rst_f_n,    // fdiv domain reset: asserted at once, released on fdiv
    input  logic        start,      // pulse: search from start_band
    input  logic        abort,      // stop a search (standby or a lost reference); band kept
    input  logic [3:0]  start_band,
    input  logic        ovr_en,     // band override: take ovr_band, no count
    input  logic [3:0]  ovr_band,
    input  logic        step_up,    // pulse: band + 1 (vt_lo after lock)
    input  logic        step_dn,    // pulse: band - 1 (vt_hi after lock)
    input  logic [4:0]  nint,       // N_int of the channel (24 or 25)
    input  logic [19:0] frac,       // F of the channel
    output logic [3:0]  band,
    output logic        busy,       // force and fixed modulus requested
    output logic        done,       // one-cycle pulse: band chosen
    output logic        at_edge,    // the search or a step stopped at code 0 or 15
    output logic        gate        // count window (bench and status)
);

    localparam int CNTW = W_LOG2 + 2;               // cnt <= W * 29 / 21 < 2^(W_LOG2 + 1)
    localparam int TW   = 14;                       // timer: SETTLE < 2^14

    typedef enum logic [2:0] {IDLE, SETTLING, COUNT, READ, DECIDE} state_t;
    state_t state;

    logic [TW-1:0]   timer;
    logic [CNTW-1:0] cnt_f, cnt_g;                   // fdiv domain: the count, its Gray code
    logic [CNTW-1:0] cnt_meta, cnt_s;                // cnt_g synchroniser (ref domain)
    logic [CNTW-1:0] cnt_bin;                        // cnt_s in binary
    logic [CNTW-1:0] cnt_base;                       // cnt_bin at the gate's rise
    logic            first;                          // first measurement of this search
    logic            dir_up;                         // stepping toward higher codes
    logic signed [27:0] d, d_prev;

    function automatic logic [CNTW-1:0] gray_to_bin(input logic [CNTW-1:0] g);
        for (int i = 0; i < CNTW; i++) gray_to_bin[i] = ^(g >> i);
    endfunction

    // ---- measured frequency against the target, in 2^-20 of the reference ----
    logic [27:0] m, tgt;
    logic [27:0] cnt_x, nint_x;
    logic [CNTW-1:0] cnt_win;
    assign cnt_win = cnt_bin - cnt_base;                 // modulo 2^CNTW
    assign cnt_x  = 28'(cnt_win);
    assign nint_x = 28'(nint);
    assign m      = (cnt_x * nint_x) << (20 - W_LOG2);
    assign tgt = {3'b000, nint, 20'd0} | {8'd0, frac};

    logic [27:0] abs_d, abs_prev;
    assign abs_d    = d[27]      ? 28'(-d)      : 28'(d);
    assign abs_prev = d_prev[27] ? 28'(-d_prev) : 28'(d_prev);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            band    <= 4'd8;
            timer   <= '0;
            gate    <= 1'b0;
            busy    <= 1'b0;
            done    <= 1'b0;
            at_edge <= 1'b0;
            first   <= 1'b0;
            dir_up  <= 1'b0;
            d       <= '0;
            d_prev  <= '0;
            cnt_meta <= '0;
            cnt_s    <= '0;
            cnt_bin  <= '0;
            cnt_base <= '0;
        end else begin
            done     <= 1'b0;
            cnt_meta <= cnt_g;
            cnt_s    <= cnt_meta;
            cnt_bin  <= gray_to_bin(cnt_s);
            if (abort) begin
                state <= IDLE;
                gate  <= 1'b0;
                busy  <= 1'b0;
            end else if (start) begin                    // also restarts a running search
                band    <= ovr_en ? ovr_band : start_band;
                gate    <= 1'b0;
                busy    <= 1'b1;
                at_edge <= 1'b0;
                first   <= 1'b1;
                timer   <= TW'(SETTLE - 1);
                state   <= SETTLING;
            end else case (state)
                IDLE: begin
                    if (step_up || step_dn) begin
                        at_edge <= (step_up && band == 4'd15) || (step_dn && band == 4'd0);
                        if (step_up && band != 4'd15) band <= band + 4'd1;
                        if (step_dn && band != 4'd0)  band <= band - 4'd1;
                    end
                end
                SETTLING: begin
                    if (timer != '0) begin
                        timer <= timer - 1'b1;
                    end else if (ovr_en) begin
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        state <= IDLE;
                    end else begin
                        gate     <= 1'b1;
                        cnt_base <= cnt_bin;
                        timer    <= TW'((1 << W_LOG2) - 1);
                        state <= COUNT;
                    end
                end
                COUNT: begin
                    if (timer != '0) begin
                        timer <= timer - 1'b1;
                    end else begin
                        gate  <= 1'b0;
                        timer <= TW'(READ_WAIT - 1);
                        state <= READ;
                    end
                end
                READ: begin
                    if (timer != '0) begin
                        timer <= timer - 1'b1;
                    end else begin
                        d     <= $signed(m - tgt);
                        state <= DECIDE;
                    end
                end
                DECIDE: begin
                    // d > 0: the band runs fast, the target lies toward higher codes
                    if (first) begin
                        first  <= 1'b0;
                        dir_up <= !d[27];
                    end
                    if (d == 0) begin
                        state <= IDLE; busy <= 1'b0; done <= 1'b1;
                    end else if (!first && (d[27] != d_prev[27])) begin
                        // bracketed: keep the nearer of this band and the one before it
                        if (abs_d > abs_prev)
                            band <= dir_up ? band - 4'd1 : band + 4'd1;
                        state <= IDLE; busy <= 1'b0; done <= 1'b1;
                    end else if ((!d[27] && band == 4'd15) || (d[27] && band == 4'd0)) begin
                        at_edge <= 1'b1;                     // never past code 0 or 15
                        state <= IDLE; busy <= 1'b0; done <= 1'b1;
                    end else begin
                        d_prev <= d;
                        band   <= d[27] ? band - 4'd1 : band + 4'd1;
                        timer  <= TW'(BAND_SETTLE - 1);
                        state  <= SETTLING;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

    // ---- fdiv domain: count fdiv edges while the synchronised gate is high ----
    logic            gate_meta, gate_s;              // gate synchroniser
    logic [CNTW-1:0] cnt_next;
    assign cnt_next = cnt_f + 1'b1;
    always_ff @(posedge fdiv or negedge rst_f_n) begin
        if (!rst_f_n) begin
            gate_meta <= 1'b0;
            gate_s    <= 1'b0;
            cnt_f     <= '0;
            cnt_g     <= '0;
        end else begin
            gate_meta <= gate;
            gate_s    <= gate_meta;
            if (gate_s) begin
                cnt_f <= cnt_next;
                cnt_g <= cnt_next ^ (cnt_next >> 1);
            end
        end
    end

endmodule
