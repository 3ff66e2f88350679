* clock_divider: c3, c1 and cw from ck0, each through its own clock_buffer
.subckt clock_divider ck0 c3 c3b c1 c1b cw vdd vss

* 3.125 GHz
xdiv_c3 ck0 q_c3 qb_c3 vdd vss divider_tspc
xbuf_c3 q_c3 c3 vdd vss clock_buffer
xbuf_c3b qb_c3 c3b vdd vss clock_buffer

* 1.5625 GHz
xdiv_c1 c3 q_c1 qb_c1 vdd vss divider_tspc
xbuf_c1 q_c1 c1 vdd vss clock_buffer
xbuf_c1b qb_c1 c1b vdd vss clock_buffer

* 781.25 MHz word clock; its qb is left open
xdiv_cw c1 q_cw qb_cw vdd vss divider_tspc
xbuf_cw q_cw cw vdd vss clock_buffer
.ends clock_divider
