* Behavioural bias: the nominal currents of docs/blocks.md sourced into the consumers' diodes, and an
* ideal vmid. en gates everything.
.subckt bias en ib_cp ib_vco ib_cml0 ib_cml1 ib_cml2 ib_cml3 ib_cml4 vmid vdd vss
Bcp  vdd ib_cp   I = 10u * 0.5*(1+tanh((v(en,vss)-0.6)/0.02))
Bvco vdd ib_vco  I = 40u * 0.5*(1+tanh((v(en,vss)-0.6)/0.02))
Bc0  vdd ib_cml0 I = 10u * 0.5*(1+tanh((v(en,vss)-0.6)/0.02))
Bc1  vdd ib_cml1 I = 10u * 0.5*(1+tanh((v(en,vss)-0.6)/0.02))
Bc2  vdd ib_cml2 I = 10u * 0.5*(1+tanh((v(en,vss)-0.6)/0.02))
Rc3  ib_cml3 vss 1g
Rc4  ib_cml4 vss 1g
Bmid vmid vss V = 0.575 * 0.5*(1+tanh((v(en,vss)-0.6)/0.02))
.ends bias
