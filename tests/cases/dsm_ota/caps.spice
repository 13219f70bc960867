* made up for the test: the first integrator's groups as ideal capacitors, S 1 pF and I 4 pF
.subckt dsm_int1_caps TOP_S BOT_S TOP_I BOT_I DUMMY
Cs TOP_S BOT_S 1p
Ci TOP_I BOT_I 4p
.ends dsm_int1_caps
