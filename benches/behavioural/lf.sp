* Behavioural loop filter: the first-cut values of architecture section 2 as ideal R and C;
* fast shorts half of R1.
.subckt lf in fast vtune vdd vss
R1a in n1 7k
R1b n1 n2 7k
Bsw in n1 I = v(in,n1) * 1m * 0.5*(1+tanh((v(fast,vss)-0.6)/0.02))
C1 n2 vss 560p
C2 in vss 28p
R3 in vtune 53k
C3 vtune vss 2.8p
.ends lf
