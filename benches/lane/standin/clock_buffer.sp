* clock_buffer stand-in: ideal logic with 8 ps output edges
.subckt clock_buffer in out vdd vss
.model sb_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sb_dac dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p input_load=1e-15)
.model sb_buf d_buffer(rise_delay=2p fall_delay=2p)
aadc [in] [din] sb_adc
abuf din dout sb_buf
adac [dout] [out] sb_dac
.ends
