* serializer_2to1 stand-in: x0, y1 on clk rise, x1 on clk fall, q = clk ? x1 : x0
.subckt serializer_2to1 d0 d1 clk clkb q vdd vss
.model sb_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sb_dac dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p input_load=1e-15)
.model sb_dff d_dff(clk_delay=8p set_delay=8p reset_delay=8p ic=0 rise_delay=1p fall_delay=1p)
.model sb_inv d_inverter(rise_delay=2p fall_delay=2p)
.model sb_and d_and(rise_delay=2p fall_delay=2p)
.model sb_or d_or(rise_delay=2p fall_delay=2p)
aadc [d0 d1 clk] [dd0 dd1 dclk] sb_adc
ainv dclk dclkn sb_inv
ax0 dd0 dclk null null x0 null sb_dff
ay1 dd1 dclk null null y1 null sb_dff
ax1 y1 dclkn null null x1 null sb_dff
ahigh [dclk x1] sel1 sb_and
alow [dclkn x0] sel0 sb_and
aor [sel1 sel0] dq sb_or
adac [dq] [q] sb_dac
.ends
