* rx_sampler stand-in: sample on the rising edge, hold for a period, trim ignored
.subckt rx_sampler inp inn clk qp qn t3 t2 t1 t0 vsup vss
Ac [clk] [ckd] rx_sampler_adc
Bsampler_d d vss V = v(vsup)*(0.5 + 0.5*tanh(2000*(v(inp) - v(inn))))
Ad [d] [dd] rx_sampler_adc
Af dd ckd nul nul q qb rx_sampler_ff
Ao [q qb] [qp qn] rx_sampler_dac
.model rx_sampler_adc adc_bridge(in_low=0.349 in_high=0.351 rise_delay=1e-12 fall_delay=1e-12)
.model rx_sampler_ff d_dff(clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model rx_sampler_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends
