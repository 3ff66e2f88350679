* latch_tree: 16:8 and 8:4 serializers and the retiming of the four quarter-rate streams
.subckt latch_tree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 c1 c1b c3 c3b ck0 ck90 ck180 ck270 s0 s1 s2 s3 vdd vss

* 16:8, clocked by c1b so it captures on the falling edge of c1, half a period after the logic launches
xser16_0 d0 d8 c1b c1 t0 vdd vss serializer_2to1
xser16_1 d1 d9 c1b c1 t1 vdd vss serializer_2to1
xser16_2 d2 d10 c1b c1 t2 vdd vss serializer_2to1
xser16_3 d3 d11 c1b c1 t3 vdd vss serializer_2to1
xser16_4 d4 d12 c1b c1 t4 vdd vss serializer_2to1
xser16_5 d5 d13 c1b c1 t5 vdd vss serializer_2to1
xser16_6 d6 d14 c1b c1 t6 vdd vss serializer_2to1
xser16_7 d7 d15 c1b c1 t7 vdd vss serializer_2to1

* 8:4, captures on the falling edge of c3, midway between the c1 edges that move t
xser8_0 t0 t4 c3b c3 r0 vdd vss serializer_2to1
xser8_1 t1 t5 c3b c3 r1 vdd vss serializer_2to1
xser8_2 t2 t6 c3b c3 r2 vdd vss serializer_2to1
xser8_3 t3 t7 c3b c3 r3 vdd vss serializer_2to1

* retiming; r moves a delay Tc after each ck0 rising edge
* r arrives late in the s0 window, so the s0 flop takes ck180 through a pass gate held on, 2.3 ps later
* at ss. Without it s0 setup at ss was 9.5 ps. Two inverters would add 8 ps there, and the pre mux's
* complement copy of s0 would then settle after its slot opens, since s0 is used one slot after it
* changes.
xlate ck180 ck180_late vdd vss held_pass_gate
xret0 r0 ck180_late s0 vdd vss retime_flop
xret1 r1 ck270 s1 vdd vss retime_flop
xret2 r2 ck0 s2 vdd vss retime_flop

* s3 is used after r has moved on, so a latch open while ck180 is high holds r3 across the group boundary
xhold3 r3 ck180 r3_held vdd vss retime_latch
xret3 r3_held ck90 s3 vdd vss retime_flop
.ends latch_tree

* held_pass_gate: the s0 flop's clock delay, a pass gate held on. blk_mux includes this file and
* clocks its own s0 flop through it.
.subckt held_pass_gate in out vdd vss
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9
Nnpass out vdd in vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perim+end_perim} pdej={5*fin_perim+end_perim} $ five fins for 2.3 ps at ss and 1.8 ps at tt into the flop's clock pin; three fins gave 3.6 ps at ss with doubled wires and left the pre mux 1.3 ps less data setup on s0
Nppass out vss in vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perim+end_perim} pdej={5*fin_perim+end_perim} $ five fins for 2.3 ps at ss and 1.8 ps at tt into the flop's clock pin; three fins gave 3.6 ps at ss with doubled wires and left the pre mux 1.3 ps less data setup on s0
Cw_out out vss {wire_c}
.ends held_pass_gate
