* the calibration replicas on the same codes, node held at the calibration point; the half finger is
* off for the link reading of the cell and on for the rest of each code
vhalf half 0 pulse(0 {vdd} {link_time} 4p 4p {code_time-link_time-8p} {code_time})
vnode_pu node_pu 0 {0.5*vdd}
vnode_pd node_pd 0 {0.5*vdd}
xreplica_pu z0 z1 z2 z3 z4 z5 z6 half node_pu vsup 0 replica_leg pullup=1
xreplica_pd z0 z1 z2 z3 z4 z5 z6 half node_pd vsup 0 replica_leg pullup=0
