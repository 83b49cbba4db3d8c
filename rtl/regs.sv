// regs: MEELO's register block (architecture.md §4). Synchronous to ref; one write port, one
// combinational read port. 16-bit words, 4-bit address. Writes are taken from the third rising
// edge of ref after meelo_logic's rst_n (the power-on reset) rises; a write before it is lost.
//
//   0x0 CTRL    [0] pll_en (run the synthesizer; 0 -> off)  [1] band override enable
//               [7:4] band override code                                         reset 0
//   0x1 NINT    [4:0] N_int of the next channel (24 or 25 in use)                reset 25
//   0x2 FLO     F[15:0] of the next channel                                      reset 0
//   0x3 FHI     F[19:16]; a write here COMMITS N_int and F as the new channel    reset 0
//               (chan_commit: the sequencer gates the LO and reruns the band search)
//   0x4..0x7    Icp trim table: 4-bit code of band 4a+i in bits [4i+3:4i] of word 0x4+a;
//               trim = table[band] (DR-4, R-1: one table for every corner)
//               reset 0x6666 0x6666 0x7777 0x7777 (bands 0..15: 6 x8, 7 x8): each
//               band's code puts the loop bandwidth, worst over vtune 0.35 to 0.80 V (five
//               points) at each corner whose band search uses the band for 1.870-1.940 GHz,
//               farthest inside 120-180 kHz (tb/trim_table.py on the measured K, C, Icp and
//               filter of tb/trim_data.json); model/trimtable.py reads TRIM_RESET from here
//   0x8 STATUS  read: [0] locked [1] lo_en [2] band search at code 0/15 [3] reference lost
//               since cleared (sticky) [7:4] band [11:8] sequencer state [12] band valid
//               write 1 to [3] clears the sticky bit
//   0x9 NACT    read: [4:0] N_int in use        0xA FACT_LO / 0xB FACT_HI: F in use
//
// The channel in use (nint_act, frac_act) is copied from the committed one on load (the
// sequencer's load_chan), which comes only when the MASH's P is not in use: before the first fdiv
// edge of a cold start, and at the start of a band search (fixed modulus).
//
// The fdiv domain (the MASH and the fixed P) takes the channel in use through a toggle handshake
// (meelo_logic.sv): a load due is sent when the previous one is acknowledged (chan_ack, through
// two ref flops, equals chan_tgl): nint_tx, frac_tx take the channel in use and chan_tgl toggles.
// The fdiv side loads its copy from nint_tx, frac_tx once the toggle has passed its two flops and
// returns the toggle as chan_ack; nint_tx and frac_tx do not change until then. A load while one
// is in flight is sent after its acknowledge, so every load arrives, the last one last, however
// close the loads come and whether fdiv runs or not (it has no edge before SEARCH and in standby).
// A load is sent on the second ref edge after load_chan when none is in flight.

`timescale 1ns / 1ps

module regs (
    input  logic        clk,            // ref
    input  logic        rst_n,          // asynchronous, active low
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    // controls
    output logic        pll_en,
    output logic        ovr_en,
    output logic [3:0]  ovr_band,
    output logic        chan_commit,    // pulse
    input  logic        load_chan,      // pulse from the sequencer
    output logic [4:0]  nint_act,
    output logic [19:0] frac_act,
    // the channel in use, to the fdiv domain
    output logic        chan_tgl,       // toggles when nint_tx, frac_tx are sent
    output logic [4:0]  nint_tx,        // held from the toggle until its acknowledge
    output logic [19:0] frac_tx,
    input  logic        chan_ack,       // fdiv domain: the toggle, once copied; asynchronous
    input  logic [3:0]  band,
    output logic [3:0]  trim,
    // status
    input  logic        locked,
    input  logic        lo_en,
    input  logic        at_edge,
    input  logic        ref_lost,
    input  logic [3:0]  state,
    input  logic        band_valid
);

    logic [4:0]  nint_n;
    logic [19:0] frac_n;
    logic [15:0] trim_w [4];
    // the trim table's reset words (tb/trim_table.py, see above)
    localparam logic [63:0] TRIM_RESET = 64'h7777_7777_6666_6666;   // word 0x7 .. word 0x4
    logic        lost_seen;
    logic        chan_due;              // a load not yet sent to the fdiv domain
    logic        ack_meta, ack_s;       // chan_ack synchroniser
    logic        chan_send;

    assign chan_send = chan_due && (chan_tgl == ack_s);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pll_en      <= 1'b0;
            ovr_en      <= 1'b0;
            ovr_band    <= 4'd0;
            nint_n      <= 5'd25;
            frac_n      <= 20'd0;
            nint_act    <= 5'd25;
            frac_act    <= 20'd0;
            chan_commit <= 1'b0;
            lost_seen   <= 1'b0;
            chan_due    <= 1'b0;
            chan_tgl    <= 1'b0;
            nint_tx     <= 5'd25;
            frac_tx     <= 20'd0;
            ack_meta    <= 1'b0;
            ack_s       <= 1'b0;
            for (int i = 0; i < 4; i++) trim_w[i] <= TRIM_RESET[16 * i +: 16];
        end else begin
            chan_commit <= 1'b0;
            if (ref_lost) lost_seen <= 1'b1;
            if (we) begin
                case (addr)
                    4'h0: begin
                        pll_en   <= wdata[0];
                        ovr_en   <= wdata[1];
                        ovr_band <= wdata[7:4];
                    end
                    4'h1: nint_n <= wdata[4:0];
                    4'h2: frac_n[15:0] <= wdata;
                    4'h3: begin
                        frac_n[19:16] <= wdata[3:0];
                        chan_commit   <= 1'b1;
                    end
                    4'h4: trim_w[0] <= wdata;
                    4'h5: trim_w[1] <= wdata;
                    4'h6: trim_w[2] <= wdata;
                    4'h7: trim_w[3] <= wdata;
                    4'h8: if (wdata[3] && !ref_lost) lost_seen <= 1'b0;
                    default: ;
                endcase
            end
            if (load_chan) begin
                nint_act <= nint_n;
                frac_act <= frac_n;
            end
            // to the fdiv domain: a load is sent the cycle after it, when none is in flight
            ack_meta <= chan_ack;
            ack_s    <= ack_meta;
            chan_due <= load_chan || (chan_due && !chan_send);
            if (chan_send) begin
                nint_tx  <= nint_act;
                frac_tx  <= frac_act;
                chan_tgl <= !chan_tgl;
            end
        end
    end

    // trim = table[band]
    logic [15:0] tw;
    assign tw   = trim_w[band[3:2]];
    assign trim = tw[{band[1:0], 2'b00} +: 4];

    logic [3:0] fn_hi, fa_hi;
    logic [15:0] fn_lo, fa_lo;
    assign fn_hi = frac_n[19:16];
    assign fn_lo = frac_n[15:0];
    assign fa_hi = frac_act[19:16];
    assign fa_lo = frac_act[15:0];

    always_comb begin
        case (addr)
            4'h0:    rdata = {8'd0, ovr_band, 2'b00, ovr_en, pll_en};
            4'h1:    rdata = {11'd0, nint_n};
            4'h2:    rdata = fn_lo;
            4'h3:    rdata = {12'd0, fn_hi};
            4'h4:    rdata = trim_w[0];
            4'h5:    rdata = trim_w[1];
            4'h6:    rdata = trim_w[2];
            4'h7:    rdata = trim_w[3];
            4'h8:    rdata = {3'd0, band_valid, state, band, lost_seen, at_edge, lo_en, locked};
            4'h9:    rdata = {11'd0, nint_act};
            4'hA:    rdata = fa_lo;
            4'hB:    rdata = {12'd0, fa_hi};
            default: rdata = 16'd0;
        endcase
    end

endmodule
