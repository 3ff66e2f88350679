* phase_buffer: rise, fall and skew trims ahead of the clock buffer of one phase line
.subckt phase_buffer in out rise0 rise1 rise2 rise3 rise4 rise5 rise6 fall0 fall1 fall2 fall3 fall4 fall5 fall6 skew0 skew1 skew2 skew3 skew4 skew5 skew6 vdd vss

* Each phase_trim delays the falling edge of its own output, so stages one and three move the rising
* edge of out and stages two and four its falling edge. Skew is a rise stage and a fall stage on the
* same code, so that every stage is the same circuit.
xrise in rise_out rise0 rise1 rise2 rise3 rise4 rise5 rise6 vdd vss phase_trim
xfall rise_out fall_out fall0 fall1 fall2 fall3 fall4 fall5 fall6 vdd vss phase_trim
xskew_rise fall_out skew_rise_out skew0 skew1 skew2 skew3 skew4 skew5 skew6 vdd vss phase_trim

* The last stage drives the clock buffer, whose lower threshold lengthens the falling edge it sees, so
* it is made stronger to keep the skew range of both edges alike.
xskew_fall skew_rise_out skew_fall_out skew0 skew1 skew2 skew3 skew4 skew5 skew6 vdd vss phase_trim slow=14 fast=90

* drive of the phase net
xbuffer skew_fall_out out vdd vss clock_buffer
.ends phase_buffer
