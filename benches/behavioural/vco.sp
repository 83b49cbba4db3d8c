* Behavioural VCO: an ideal LC tank whose capacitance falls with vtune and rises with the band code,
* kept oscillating by a tanh negative conductance. It carries its own inductor (1 nH, Q = 10 at
* 3.8 GHz: 2.39 ohm in series), so the behavioural coil is an open. 1.754 pF in all gives 3.80 GHz at
* band 8, vtune 0.575 V; 92 fF/V gives K_VCO = 100 MHz/V; 27.7 fF a code gives a 30 MHz band step.
* The tuned part is a 1 pF capacitor driven at k times the tank voltage, its current fed back to the
* tank (an ideal capacitor of k pF, with a proper Jacobian).
.subckt vco outp outn vtune band0 band1 band2 band3 park ib en vdd vss
Rib ib vss 10k
Lt outp ml 1n
Rs ml outn 2.39
Rcmp outp cm 2k
Rcmn outn cm 2k
Vcm cm vss 0.6
Cfix outp outn 1.2p
Bx x vss V = v(outp,outn) * (0.554 + 0.0277*(0.5*(1+tanh((v(band0,vss)-0.6)/0.02))
+ + 2*0.5*(1+tanh((v(band1,vss)-0.6)/0.02)) + 4*0.5*(1+tanh((v(band2,vss)-0.6)/0.02))
+ + 8*0.5*(1+tanh((v(band3,vss)-0.6)/0.02)) - 8) - 0.092*(v(vtune,vss)-0.575))
Vsense x xs 0
Cref xs vss 1p
Fc outp outn Vsense 1
Bg outp outn I = -17.6m*0.15*tanh(v(outp,outn)/0.15) * 0.5*(1+tanh((v(en,vss)-0.6)/0.02))
.ends vco
