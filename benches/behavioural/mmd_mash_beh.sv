// Behavioural multi-modulus divider for the loop bench's behavioural stand-in (benches/behavioural/mmd.sp),
// not product RTL. ngspice runs one Icarus d_cosim instance per simulation, so this stand-in carries the
// MASH (rtl/mash111.sv) with it: the counter takes P from the modulator inside, and P leaves on the
// mmd's p ports for the bench to record.
// Modulus 16 + P; fdiv is high for about the first half of the cycle. N_int and F come from plusargs "+nint=" "+frac=".
`timescale 1ns / 1ps
module mmd_mash_beh (
    input  logic       lo,
    input  logic       rst_n,
    output logic       fdiv,
    output logic [3:0] p,
    output logic [3:0] y
);
    logic [4:0]  nint = 5'd25;
    logic [19:0] frac = 20'd0;
    integer      arg;
    logic [4:0]  count = 5'd0;
    logic [4:0]  half = 5'd8;
    initial begin
        fdiv = 1'b0;
        if ($value$plusargs("nint=%d", arg)) nint = arg[4:0];
        if ($value$plusargs("frac=%d", arg)) frac = arg[19:0];
    end
    mash111 u_mash (.fdiv(fdiv), .rst_n(rst_n), .nint(nint), .frac(frac), .y(y), .p(p));
    logic load = 1'b0;
    // fdiv rises on the LO edge after the count ends; the MASH loads P on that fdiv edge, and the
    // counter takes it one LO edge later, so P loaded on an fdiv edge sets the cycle that edge starts
    // (as the transistor mmd does).
    always @(posedge lo or negedge rst_n) begin
        if (!rst_n) begin
            count <= 5'd0;
            fdiv  <= 1'b0;
            load  <= 1'b0;
        end else if (count == 5'd0 && !load) begin
            fdiv  <= 1'b1;
            load  <= 1'b1;
        end else if (load) begin
            count <= 5'd14 + {1'b0, p};
            half  <= (5'd16 + {1'b0, p}) >> 1;
            load  <= 1'b0;
        end else begin
            count <= count - 5'd1;
            if (count == half) fdiv <= 1'b0;
        end
    end
endmodule
