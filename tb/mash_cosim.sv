// mash_cosim: top of rtl/mash111.sv for ngspice's XSPICE d_cosim with Icarus (simulation="ivlng").
// Ports in d_cosim order: inputs [fdiv rst_n], outputs [p3 p2 p1 p0 y3 y2 y1 y0] (each bus MSB
// first). y is two's complement (-3..+4); p = N_int + y - 16, one fdiv cycle after y.
// N_int and F are fixed per run: by parameter at compile time
//     iverilog -g2012 -s mash_cosim -P mash_cosim.NINT=25 -P mash_cosim.FRAC=312391 ...
// or, overriding those, by plusargs given in d_cosim's sim_args: "+nint=25" "+frac=312391".
// d_cosim starts every input at 0, so rst_n is low (reset) until the deck drives it high.
`timescale 1ns / 1ps

module mash_cosim #(
    parameter int NINT = 25,
    parameter int FRAC = 0
) (
    input  logic       fdiv,
    input  logic       rst_n,
    output logic [3:0] p,
    output logic [3:0] y
);
    logic [4:0]  nint = NINT[4:0];
    logic [19:0] frac = FRAC[19:0];
    integer      arg;

    initial begin
        if ($value$plusargs("nint=%d", arg)) nint = arg[4:0];
        if ($value$plusargs("frac=%d", arg)) frac = arg[19:0];
        $display("mash_cosim: N_int = %0d, F = %0d", nint, frac);
    end

    mash111 u_mash (.fdiv(fdiv), .rst_n(rst_n), .nint(nint), .frac(frac), .y(y), .p(p));
endmodule
