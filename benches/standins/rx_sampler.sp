* rx_sampler stand-in: sample on the rising edge, hold for a period, trim at 7.5 mV a step
.subckt rx_sampler inp inn clk qp qn t3 t2 t1 t0 vsup vss
Ac [clk] [ckd] rx_sampler_adc
* trim in sign and magnitude, t3 = 1 raises the trip point
Bsampler_trip trip vss V = (v(t3) > v(vsup)/2 ? 7.5m : -7.5m) * ((v(t2) > v(vsup)/2 ? 4 : 0)
+ + (v(t1) > v(vsup)/2 ? 2 : 0) + (v(t0) > v(vsup)/2 ? 1 : 0))
Bsampler_d d vss V = v(vsup)*(0.5 + 0.5*tanh(2000*(v(inp) - v(inn) - v(trip))))
Ad [d] [dd] rx_sampler_adc
Af dd ckd nul nul q qb rx_sampler_ff
Ao [q qb] [qp qn] rx_sampler_dac
.model rx_sampler_adc adc_bridge(in_low=0.349 in_high=0.351 rise_delay=1e-12 fall_delay=1e-12)
.model rx_sampler_ff d_dff(clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model rx_sampler_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends
