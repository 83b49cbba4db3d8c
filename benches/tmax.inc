* MEELO: the one transient step limit shared by the tuning and loop decks (DR-8).
* T_VCO at the top of the highest band (~4.1 GHz) is 244 ps; TMAX <= T_VCO/100 gives 2.4 ps.
.param tmax = 2.4e-12
