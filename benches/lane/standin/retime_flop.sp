* retime_flop stand-in
.subckt retime_flop d clk q vdd vss
.model sb_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sb_dac dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p input_load=1e-15)
.model sb_dff d_dff(clk_delay=8p set_delay=8p reset_delay=8p ic=0 rise_delay=1p fall_delay=1p)
aadc [d clk] [dd dclk] sb_adc
adff dd dclk null null dq null sb_dff
adac [dq] [q] sb_dac
.ends
