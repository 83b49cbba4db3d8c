* MEELO: the one transient step limit shared by the tuning and loop decks (DR-8, R-7).
* Trap at 50 steps a cycle of the top band for the frequency benches: T_VCO at the top of the highest
* band (~4.1 GHz) is 244 ps, so TMAX = 4.9 ps. Its bias (a lower tank frequency, ~-1000 ppm) is common
* to the preset search and the loop, which run in the same deck; the tuning bench measures it against
* TMAX/2 once a corner (tmax_bias_ppm). Jitter and ISF runs use 200 steps a cycle in their own decks.
.param tmax = 4.9e-12
