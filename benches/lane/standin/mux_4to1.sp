* mux_4to1 stand-in: slot k sends s[k] while ck(90k) and ck(90k+270) are high
.subckt mux_4to1 s0 s1 s2 s3 ck0 ck90 ck180 ck270 q qb vdd vss
.model sb_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sb_dac dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p input_load=1e-15)
.model sb_inv d_inverter(rise_delay=2p fall_delay=2p)
.model sb_and d_and(rise_delay=2p fall_delay=2p)
.model sb_or d_or(rise_delay=2p fall_delay=2p)
aadc [s0 s1 s2 s3 ck0 ck90 ck180 ck270] [d0 d1 d2 d3 c0 c90 c180 c270] sb_adc
a0 [d0 c0 c270] p0 sb_and
a1 [d1 c90 c0] p1 sb_and
a2 [d2 c180 c90] p2 sb_and
a3 [d3 c270 c180] p3 sb_and
aor [p0 p1 p2 p3] dq sb_or
ainv dq dqb sb_inv
adac [dq dqb] [q qb] sb_dac
.ends
