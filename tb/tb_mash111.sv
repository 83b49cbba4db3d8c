// tb_mash111: stand-alone Icarus bench of rtl/mash111.sv for tests/test_mash.py.
// Plusargs: +nint=N +frac=F [+frac2=F2 +reload=R] +ncyc=C.
// fdiv runs at 75 MHz from reset; rst_n rises in a low phase before the first rising edge.
// F changes to F2 on the falling edge after rising edge R, so edge R+1 is the first to use F2.
// After each rising edge j (1..C) the bench prints "edge j p y" on the falling edge.
`timescale 1ns / 1ps

module tb_mash111;
    logic              fdiv = 1'b0;
    logic              rst_n = 1'b1;
    logic [4:0]        nint;
    logic [19:0]       frac;
    logic signed [3:0] y;
    logic [3:0]        p;

    mash111 dut (.fdiv(fdiv), .rst_n(rst_n), .nint(nint), .frac(frac), .y(y), .p(p));

    integer n_int_a, frac_a, frac_b, reload, ncyc, j;

    initial begin
        if (!$value$plusargs("nint=%d", n_int_a)) n_int_a = 25;
        if (!$value$plusargs("frac=%d", frac_a)) frac_a = 0;
        if (!$value$plusargs("frac2=%d", frac_b)) frac_b = frac_a;
        if (!$value$plusargs("reload=%d", reload)) reload = -1;
        if (!$value$plusargs("ncyc=%d", ncyc)) ncyc = 100;
        nint = n_int_a[4:0];
        frac = frac_a[19:0];
        #0.5 rst_n = 1'b0;                   // a falling edge: the reset is asynchronous
        #0.5 $display("reset p %0d y %0d", p, y);
        #2.0 rst_n = 1'b1;                   // released 3.667 ns before the first edge
        for (j = 1; j <= ncyc; j = j + 1) begin
            #6.667 fdiv = 1'b1;              // rising edge j
            #6.667 fdiv = 1'b0;
            $display("edge %0d p %0d y %0d", j, p, y);
            if (j == reload) frac = frac_b[19:0];
        end
        $finish;
    end
endmodule
