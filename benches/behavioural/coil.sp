* Behavioural coil: an open, since the behavioural VCO carries its own inductor.
.subckt coil a b vss
Ra a vss 1g
Rb b vss 1g
.ends coil
