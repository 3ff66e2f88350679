* phase_monitor: a bench phase divided by 32 for the logic's clock check

* The first two stages are the lane's divider_tspc, so the bench phase sees the load that ck0 sees.
* From stage 3 on every node is held for 320 ps or more, longer than a TSPC node lasts at ff, 125 C and
* 0.665 V with a leaky holding device, so those stages are static.
.subckt phase_monitor ck mon vdd vss
xstage1 ck q1 qb1 vdd vss divider_tspc
xstage2 q1 q2 qb2 vdd vss divider_tspc
xstage3 q2 q3 qb3 vdd vss divider_static
xstage4 q3 q4 qb4 vdd vss divider_static
xstage5 q4 mon qb5 vdd vss divider_static
.ends phase_monitor
