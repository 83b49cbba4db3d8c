* Behavioural charge pump: ideal steered currents (21 uA, x4 with fast), hold opens the output,
* force ties it to vmid through 1 kohm, comparators at 0.35 V and 0.80 V.
.subckt cp up upb dn dnb ib trim0 trim1 trim2 trim3 fast hold force vmid out vt_lo vt_hi vdd vss
Rib ib vss 50k
Bpump vss out I = 21u * (1 + 3*0.5*(1+tanh((v(fast,vss)-0.6)/0.02)))
+ * (0.5*(1+tanh((v(up,vss)-0.6)/0.02)) - 0.5*(1+tanh((v(dn,vss)-0.6)/0.02)))
+ * (1 - 0.5*(1+tanh((v(hold,vss)-0.6)/0.02)))
Bforce out vss I = v(out,vmid) * 1m * 0.5*(1+tanh((v(force,vss)-0.6)/0.02))
Blo vt_lo vss V = v(vdd,vss) * 0.5*(1+tanh((0.35-v(out,vss))/0.005))
Bhi vt_hi vss V = v(vdd,vss) * 0.5*(1+tanh((v(out,vss)-0.80)/0.005))
.ends cp
