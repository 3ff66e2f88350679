* logic_cosim: PRBS7 and 32:16 stage in Verilator, bench buffers to the latch tree
.subckt logic_cosim reset c1 cw d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vbench vss
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9

* two inverters, so the bit keeps its polarity
.subckt logic_cosim_buffer in out vbench vss
Nn1 mid in vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin, loads only the second stage
Np1 mid in vbench vbench pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin, loads only the second stage
Cw_mid mid vss {wire_c}
Nn2 out mid vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ like a small flop output, drives one latch-tree input and its wire
Np2 out mid vbench vbench pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ like a small flop output, drives one latch-tree input and its wire
Cw_out out vss {wire_c}
.ends logic_cosim_buffer

* clock-tree root buffer of the logic on c1 and cw, and its wire
* BUFx4_ASAP7_75t_R pin A, 0.539 fF in asap7sc7p5t_INVBUF_RVT_TT_nldm_211120 (0.511 fF ss, 0.582 fF ff)
Croot_c1 c1 vss 0.539f
Croot_cw cw vss 0.539f
Cw_c1 c1 vss {wire_c}
Cw_cw cw vss {wire_c}

* clocks and reset into the logic, threshold at vdd/2
* d_cosim hands a vector's bits over MSB first, so in[2:0] is cw, c1, reset.
abridge_in [cw c1 reset] [cw_logic c1_logic reset_logic] logic_adc
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p

* logic, with the clock to output delay of its flops
acosim [cw_logic c1_logic reset_logic] [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] null logic_model
.model logic_model d_cosim simulation="./tura_lane_cosim.so" delay=5p

* outputs, MSB first as well
abridge_out [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p
Cw_a0 a0 vss {wire_c}
Cw_a1 a1 vss {wire_c}
Cw_a2 a2 vss {wire_c}
Cw_a3 a3 vss {wire_c}
Cw_a4 a4 vss {wire_c}
Cw_a5 a5 vss {wire_c}
Cw_a6 a6 vss {wire_c}
Cw_a7 a7 vss {wire_c}
Cw_a8 a8 vss {wire_c}
Cw_a9 a9 vss {wire_c}
Cw_a10 a10 vss {wire_c}
Cw_a11 a11 vss {wire_c}
Cw_a12 a12 vss {wire_c}
Cw_a13 a13 vss {wire_c}
Cw_a14 a14 vss {wire_c}
Cw_a15 a15 vss {wire_c}

* bench buffers
xbuffer0 a0 d0 vbench vss logic_cosim_buffer
xbuffer1 a1 d1 vbench vss logic_cosim_buffer
xbuffer2 a2 d2 vbench vss logic_cosim_buffer
xbuffer3 a3 d3 vbench vss logic_cosim_buffer
xbuffer4 a4 d4 vbench vss logic_cosim_buffer
xbuffer5 a5 d5 vbench vss logic_cosim_buffer
xbuffer6 a6 d6 vbench vss logic_cosim_buffer
xbuffer7 a7 d7 vbench vss logic_cosim_buffer
xbuffer8 a8 d8 vbench vss logic_cosim_buffer
xbuffer9 a9 d9 vbench vss logic_cosim_buffer
xbuffer10 a10 d10 vbench vss logic_cosim_buffer
xbuffer11 a11 d11 vbench vss logic_cosim_buffer
xbuffer12 a12 d12 vbench vss logic_cosim_buffer
xbuffer13 a13 d13 vbench vss logic_cosim_buffer
xbuffer14 a14 d14 vbench vss logic_cosim_buffer
xbuffer15 a15 d15 vbench vss logic_cosim_buffer
.ends logic_cosim
