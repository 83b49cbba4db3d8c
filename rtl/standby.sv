// standby: power and loop-release order of MEELO (architecture.md §3, DR-5, DR-7, R-5, second
// review case 3). The sequencer says which state the analog side is to be in (cmd); this block
// drives the enables and the loop's switches in the order and with the delays below, and
// synchronises the standby request sby.
//
//   CMD_OFF    everything off: en_bias = en_rf = 0, park, hold, sync and the PFD's rst high.
//   CMD_UP     bias first, the VCO, div2, MMD and LO buffer (en_rf, park released) T_BIAS
//              cycles later; up_done once bias and VCO have had T_UP cycles (0.5 us, §3).
//              hold, sync and rst stay high.
//   CMD_OPEN   blocks on, MMD running (sync low), CP held, PFD in reset, force as requested: the
//              band search, and the hold of a lost reference.
//   CMD_CLOSE  release: hold low at once (the pump's bias restarts, R-5), MMD held by sync; T_LEAD
//              cycles later sync is released on a rising edge of ref (the MMD's first fdiv edge
//              comes about one reference period later, near the next rising edge), and the PFD's
//              rst on the FALLING edge of ref that follows, between that pair of edges (case 3).
//              hold -> rst = T_LEAD + 1/2 = 24.5 cycles = 0.327 us >= 0.3 us (R-5). With wake
//              set, the gear shift from the release: fast (the pump's Icp x4) for T_FAST cycles,
//              and fast_r (the filter's R1/2) for T_FAST + T_FAST_R: bandwidth x2 (R-11 asks for
//              x4, Icp x16 and R1/4; the pump's x16 is not built: signoff/pending cp-fast-high-code),
//              so the gear ends in two steps: the pump's current first, while R1/2 lets C2's
//              share of the gear's large pulses spread into C1 (~R1/2 x C2, 0.2 us), then R1.
//              Ending both at once leaves C2 off C1 by the last cycles' ripple in the gear, a step
//              of several ppm that the narrow loop then takes ~10 us to settle (tb/settle_from_model.py).
//              force (the band search's vmid) is kept until sync's release, half a cycle before
//              rst's. closed is high from the rising edge after the release.
//   CMD_SLEEP  standby: hold, rst, sync and park high and every block off in one step. The
//              sequencer drops lo_en one reference cycle before it sends CMD_SLEEP (DR-7).
//
// rst rises with its request on a rising edge and falls only on a falling edge: rst = rst_req |
// rst_neg, two flops. Every command that sets hold sets rst_req on the same edge, and hold falls
// 24.5 cycles before rst, so rst is high whenever hold is (blocks/cp.sp: hold turns the sources
// off but opens no steering switch; the PFD in reset keeps them open). A lost reference raises
// both at the top (meelo_logic.sv). tb/test_logic.py pfd_reset_whenever_hold checks it. Band code, F and the MASH state are kept in
// standby by construction: the band and channel registers only change in a search, and the MASH
// has no fdiv edge while sync holds the MMD.
// The sync release is on a reference edge; the choice of the LO edge (nearest the reference edge
// plus the stored MASH phase, §3) can only be made in the LO domain, in the MMD (pending mmd-sync).

`timescale 1ns / 1ps

module standby #(
    parameter int T_BIAS = 19,      // bias start-up before the VCO, 0.25 us
    parameter int T_UP   = 38,      // bias and VCO, 0.51 us (budget 0.5 us, §3)
    parameter int T_LEAD = 24,      // hold release to sync release; rst 1/2 cycle later: 0.327 us
    parameter int T_FAST   = 700,   // gear shift, Icp x4 and R1/2: 9.33 us (model/relock.py at ss)
    parameter int T_FAST_R = 37     // R1/2 alone after it: 0.49 us
) (
    input  logic       clk,         // ref
    input  logic       rst_n,       // asynchronous, active low
    input  logic       sby_in,      // standby request, asynchronous
    input  logic [2:0] cmd,
    input  logic       wake,        // gear shift on this close
    input  logic       force_req,   // filter forced to vmid (band search)
    output logic       sby,         // sby_in synchronised (two flops)
    output logic       en_bias,
    output logic       en_rf,
    output logic       park,
    output logic       hold,
    output logic       sync,
    output logic       rst,         // to the PFD
    output logic       force_o,     // to the pump: out tied to vmid
    output logic       fast,        // to the pump: Icp x4
    output logic       fast_r,      // to the filter: R1/2
    output logic       up_done,
    output logic       closed
);

    localparam logic [2:0] CMD_OFF = 3'd0, CMD_UP = 3'd1, CMD_OPEN = 3'd2, CMD_CLOSE = 3'd3,
                           CMD_SLEEP = 3'd4;

    logic       sby_meta;           // sby_in synchroniser, first stage
    logic [2:0] cmd_q;              // the command of the previous cycle (entry detect)
    logic [7:0] timer;
    logic [9:0] fast_t;
    logic       rst_req, rst_neg;

    assign rst = rst_req | rst_neg;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) rst_neg <= 1'b1;
        else        rst_neg <= rst_req;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sby_meta <= 1'b0;
            sby     <= 1'b0;
            cmd_q   <= CMD_OFF;
            timer   <= '0;
            fast_t  <= '0;
            fast_r  <= 1'b0;
            en_bias <= 1'b0;
            en_rf   <= 1'b0;
            park    <= 1'b1;
            hold    <= 1'b1;
            sync    <= 1'b1;
            rst_req <= 1'b1;
            fast    <= 1'b0;
            force_o   <= 1'b0;
            up_done <= 1'b0;
            closed  <= 1'b0;
        end else begin
            sby_meta <= sby_in;
            sby      <= sby_meta;
            cmd_q <= cmd;
            if (cmd != cmd_q)
                timer <= '0;
            else if (timer != 8'hff)
                timer <= timer + 8'd1;

            // gear shift from the release of rst, on a wake only: the pump's for T_FAST cycles,
            // the filter's for T_FAST_R cycles more
            if (fast_t != '0) fast_t <= fast_t - 10'd1;
            fast   <= (fast_t > 10'(T_FAST_R)) && (cmd == CMD_CLOSE);
            fast_r <= (fast_t != '0) && (cmd == CMD_CLOSE);

            case (cmd)
                CMD_UP: begin
                    en_bias <= 1'b1;
                    if (cmd == cmd_q && timer >= 8'(T_BIAS - 1)) begin
                        en_rf <= 1'b1;
                        park  <= 1'b0;
                    end
                    up_done <= (cmd == cmd_q) && (timer >= 8'(T_UP - 1)) && en_rf;
                    force_o   <= 1'b0;
                    hold    <= 1'b1;
                    sync    <= 1'b1;
                    rst_req <= 1'b1;
                    closed  <= 1'b0;
                end
                CMD_OPEN: begin
                    en_bias <= 1'b1;
                    en_rf   <= 1'b1;
                    park    <= 1'b0;
                    hold    <= 1'b1;
                    sync    <= 1'b0;
                    rst_req <= 1'b1;
                    force_o   <= force_req;
                    up_done <= 1'b0;
                    closed  <= 1'b0;
                end
                CMD_CLOSE: begin
                    en_bias <= 1'b1;
                    en_rf   <= 1'b1;
                    park    <= 1'b0;
                    hold    <= 1'b0;
                    up_done <= 1'b0;
                    if (cmd != cmd_q) begin
                        sync    <= 1'b1;                 // MMD held until the release
                        rst_req <= 1'b1;
                        force_o   <= force_req;            // vtune stays at vmid until the release
                        closed  <= 1'b0;
                    end else if (rst_req && timer >= 8'(T_LEAD - 1)) begin
                        sync    <= 1'b0;                 // rising edge k
                        force_o   <= 1'b0;
                        rst_req <= 1'b0;                 // rst falls at the falling edge k + 1/2
                        fast_t  <= wake ? 10'(T_FAST + T_FAST_R) : 10'd0;
                    end else if (!rst_req) begin
                        closed  <= 1'b1;
                    end
                end
                default: begin                           // CMD_OFF and CMD_SLEEP: the same outputs
                    en_bias <= 1'b0;
                    en_rf   <= 1'b0;
                    park    <= 1'b1;
                    hold    <= 1'b1;
                    sync    <= 1'b1;
                    rst_req <= 1'b1;
                    up_done <= 1'b0;
                    closed  <= 1'b0;
                    force_o   <= 1'b0;
                    fast_t  <= '0;
                end
            endcase
        end
    end

endmodule
