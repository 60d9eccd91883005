* radio pins with the tuner held idle at the nominal code: rst_n low, no reference clock
vrst_n rst_n 0 0
vfref fref 0 0
vtune tune 0 0
