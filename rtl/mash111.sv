// mash111: MASH 1-1-1 sigma-delta modulator of the MEELO divider (architecture.md §4).
//
// Three 20-bit accumulators in cascade; their carries c1, c2, c3 are combined with the
// error-cancellation network
//     y[k] = c1[k] + (1 - z^-1) c2[k] + (1 - z^-1)^2 c3[k]                 (y in -3..+4)
// so that y[k] = (F + d[k]) / 2^20 - (1 - z^-1)^3 a3[k] / 2^20, where a3 is the third
// accumulator: the quantization error of the last stage, shaped by the third-order NTF.
// The divider modulus is N[k] = N_int + y[k] and the MMD takes P = N - 16 (5..13 in use).
//
// LSB dither on the first stage (fixed seed, deterministic):
//   s is a 23-bit Fibonacci LFSR, polynomial x^23 + x^18 + 1 (maximal, period 2^23 - 1),
//   seed LFSR_SEED, shifted once on every fdiv rising edge: s <= {s[21:0], s[22] ^ s[17]}.
//   Its bit stream is b[k] = s[21]; the previous bit b[k-1] is s[22] (already shifted).
//   The first stage adds d[k] = b[k] - b[k-1]: one LSB on the cycles where the bit stream
//   rises, one LSB taken away on the cycles where it falls, nothing otherwise.
//   The dither is thus first-order shaped: its sum telescopes to b[k] - b[0], so the mean
//   of y is exactly F/2^20 (no offset on any channel) and the dither moves the divider's
//   phase by at most 2^-20 of an LO cycle (no in-band floor).
//   It is off while F = 0 (an integer channel needs none): then acc1 + F + d never goes
//   below zero and c1 stays in {0, 1}, which keeps y in -3..+4.
//
// Timing (DR-6). Every register is loaded on the RISING edge of fdiv; rst_n is asynchronous,
// active low. At rising edge k the accumulators take frac (sampled at that edge) and y is
// loaded with y[k]. P is loaded from the y register, not from the adder chain:
//     p <= N_int + y - 16         (on rising edge k+1: P = N_int + y[k] - 16)
// so P has ONE fdiv cycle of latency after y: the y computed at edge k is on p from
// edge k+1 (plus clock-to-q) until edge k+2. The long path (three 20-bit adders and the
// cancellation) ends in the y register; p follows a 4-bit adder only, so P's clock-to-out
// is one flip-flop's. The fdiv clock is to be timed at 9.5 ns (DR-6; no timing run yet).
// model/mash.py copies this bit for bit.
// Reset state: accumulators, carry delays and y are 0; the LFSR holds LFSR_SEED;
// p holds P_RESET = 9 (modulus 25, mid-range) until the first rising edge after reset,
// which loads p = N_int - 16 (y register still 0).
//
// Widths: P = N_int + y - 16 is taken modulo 16, that is nint[3:0] + y, valid for
// nint 16..31 (24 and 25 in use).

`timescale 1ns / 1ps

module mash111 #(
    parameter logic [22:0] LFSR_SEED = 23'h4D2C35,  // any non-zero value; fixed for the twin
    parameter logic [3:0]  P_RESET   = 4'd9         // modulus 25 until the first edge
) (
    input  logic              fdiv,   // divider output: every register on its rising edge
    input  logic              rst_n,  // asynchronous, active low
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [4:0]        nint,   // N_int, 16..31 (24 or 25 in use); bit 4 is 1, unused
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [19:0]       frac,   // F: N = N_int + F / 2^20
    output logic signed [3:0] y,      // registered modulator output, -3..+4
    output logic [3:0]        p       // registered P = N_int + y - 16, one cycle after y
);

    logic [19:0] acc1, acc2, acc3;    // accumulator states a1, a2, a3
    logic        c2_d1;               // c2[k-1]
    logic        c3_d1, c3_d2;        // c3[k-1], c3[k-2]
    logic [22:0] lfsr;                // dither LFSR state s

    // Dither d[k] = b[k] - b[k-1], off while F = 0.
    logic dith_on, dith_up, dith_down;
    assign dith_on   = |frac;
    assign dith_up   = dith_on &  lfsr[21] & ~lfsr[22];   // d = +1
    assign dith_down = dith_on & ~lfsr[21] &  lfsr[22];   // d = -1

    // Accumulator chain; bit 20 of each sum is the carry (overflow) of that stage.
    // s1 = a1 + F + d lies in 0 .. 2^21 - 1 (d = -1 only when F >= 1), so 21 bits hold it.
    logic [20:0] s1, s2, s3;
    assign s1 = {1'b0, acc1} + {1'b0, frac} + {20'd0, dith_up} - {20'd0, dith_down};
    assign s2 = {1'b0, acc2} + {1'b0, s1[19:0]};           // stage 2 integrates new a1
    assign s3 = {1'b0, acc3} + {1'b0, s2[19:0]};           // stage 3 integrates new a2

    logic c1, c2, c3;
    assign c1 = s1[20];
    assign c2 = s2[20];
    assign c3 = s3[20];

    // Error cancellation: y = c1 + (c2 - c2[k-1]) + (c3 - 2 c3[k-1] + c3[k-2]).
    logic signed [3:0] y_next;
    assign y_next = $signed({3'b000, c1})
                  + $signed({3'b000, c2}) - $signed({3'b000, c2_d1})
                  + $signed({3'b000, c3}) - $signed({2'b00, c3_d1, 1'b0})
                  + $signed({3'b000, c3_d2});

    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            acc1  <= 20'd0;
            acc2  <= 20'd0;
            acc3  <= 20'd0;
            c2_d1 <= 1'b0;
            c3_d1 <= 1'b0;
            c3_d2 <= 1'b0;
            lfsr  <= LFSR_SEED;
            y     <= 4'sd0;
            p     <= P_RESET;
        end else begin
            acc1  <= s1[19:0];
            acc2  <= s2[19:0];
            acc3  <= s3[19:0];
            c2_d1 <= c2;
            c3_d1 <= c3;
            c3_d2 <= c3_d1;
            lfsr  <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
            y     <= y_next;
            p     <= nint[3:0] + y;            // N_int + y - 16, modulo 16
        end
    end

endmodule
