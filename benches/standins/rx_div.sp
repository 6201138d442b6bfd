* rx_div stand-in: divide by two on both edges, then by two again
.subckt rx_div ckp ckn ck0 ck90 ck180 ck270 ck2g ck2gb vsup vss
Ac [ckp ckn] [cp cn] rx_div_adc
Aa ab cp nul nul a ab rx_div_ff
Ab a cn nul nul b bb rx_div_ff
Ag gb a nul nul g gb rx_div_ff
Ao [a b ab bb g gb] [ck0 ck90 ck180 ck270 ck2g ck2gb] rx_div_dac
.model rx_div_adc adc_bridge(in_low=0.349 in_high=0.351 rise_delay=1e-12 fall_delay=1e-12)
.model rx_div_ff d_dff(clk_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model rx_div_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends
