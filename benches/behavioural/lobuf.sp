* Behavioural LO buffer: each output is a smooth comparator of its CML input pair to 0 / 1.2 V,
* gated by en, each driving its mixer-switch gate through 50 ohm.
.subckt lobuf ip in qp qn en ib loip loin loqp loqn vdd vss
Rib ib vss 50k
Bi  xi  vss V = 1.2*0.5*(1+tanh(v(ip,in)/0.02)) * 0.5*(1+tanh((v(en,vss)-0.6)/0.02))
Bib xib vss V = 1.2*0.5*(1+tanh(v(in,ip)/0.02)) * 0.5*(1+tanh((v(en,vss)-0.6)/0.02))
Bq  xq  vss V = 1.2*0.5*(1+tanh(v(qp,qn)/0.02)) * 0.5*(1+tanh((v(en,vss)-0.6)/0.02))
Bqb xqb vss V = 1.2*0.5*(1+tanh(v(qn,qp)/0.02)) * 0.5*(1+tanh((v(en,vss)-0.6)/0.02))
Ri  xi  loip 50
Rib2 xib loin 50
Rq  xq  loqp 50
Rqb xqb loqn 50
.ends lobuf
