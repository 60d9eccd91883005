* bw_sel and gain pins at the 10 MHz and 0 dB setting
vbw bw_sel 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0
