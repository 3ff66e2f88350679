* phase_monitor: a bench phase divided by 32 for the logic's clock check
* A parent of five divider_tspc stages in a ripple chain. The first stage loads its phase the same
* way the lane's divider loads ck0, so the four phases carry equal loads.
.subckt phase_monitor ck mon vdd vss
xstage1 ck q1 qb1 vdd vss divider_tspc
xstage2 q1 q2 qb2 vdd vss divider_tspc
xstage3 q2 q3 qb3 vdd vss divider_tspc
xstage4 q3 q4 qb4 vdd vss divider_tspc
xstage5 q4 mon qb5 vdd vss divider_tspc
.ends phase_monitor
