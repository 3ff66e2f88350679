* retime_latch stand-in: transparent while clk is high
.subckt retime_latch d clk q vdd vss
.model sb_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sb_dac dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p input_load=1e-15)
.model sb_latch d_dlatch(data_delay=8p enable_delay=8p set_delay=8p reset_delay=8p ic=0 rise_delay=1p fall_delay=1p)
aadc [d clk] [dd dclk] sb_adc
alat dd dclk null null dq null sb_latch
adac [dq] [q] sb_dac
.ends
