* mux_4to1: quarter-rate 4:1 mux, slot pulses steering pass gates onto a true and a complement bus
.subckt mux_4to1 s0 s1 s2 s3 ck0 ck90 ck180 ck270 q qb vdd vss
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9

* Slot k is open while slot{k} is high and slotb{k} low. Each pulse opens through a stack and closes
* through a single device, so a slot closes a few ps before the next one opens and two sources never
* drive a bus at once. The bus holds its charge through the gap.

* slot 0: slotb0 = nand(ck0, ck270), slot0 = nor(ck180, ck90)
Nnslotb_open0 slotb0 ck0 nand0 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ opening edge; the 6+6 stack pulls 14 pass-gate fins low in 9 ps at ss
Nnslotb_close0 nand0 ck270 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ same size as the opening device
Npslotb_close0 slotb0 ck270 vdd vdd pmos_slvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim+end_perim} pdej={7*fin_perim+end_perim} $ closing edge, one device; 7 fins end the overlap with the next slot early enough to take 0.3 ps off the bus edge at ss with doubled wires
Npslotb_open0 slotb0 ck0 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ only holds slotb high once the closing device is off
Npslot_open0 slot0 ck180 nor0 vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim} $ opening edge; the 8+8 stack pulls 8 pass-gate fins high in 9 ps at ss
Npslot_close0 nor0 ck90 vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim} $ same size as the opening device
Nnslot_close0 slot0 ck90 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ closing edge, one device; 6 fins, for the same reason as the 7-fin closing PMOS
Nnslot_open0 slot0 ck180 vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ only holds slot low once the closing device is off

* slot 1: slotb1 = nand(ck90, ck0), slot1 = nor(ck270, ck180)
Nnslotb_open1 slotb1 ck90 nand1 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ opening edge; the 6+6 stack pulls 14 pass-gate fins low in 9 ps at ss
Nnslotb_close1 nand1 ck0 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ same size as the opening device
Npslotb_close1 slotb1 ck0 vdd vdd pmos_slvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim+end_perim} pdej={7*fin_perim+end_perim} $ closing edge, one device; 7 fins end the overlap with the next slot early enough to take 0.3 ps off the bus edge at ss with doubled wires
Npslotb_open1 slotb1 ck90 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ only holds slotb high once the closing device is off
Npslot_open1 slot1 ck270 nor1 vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim} $ opening edge; the 8+8 stack pulls 8 pass-gate fins high in 9 ps at ss
Npslot_close1 nor1 ck180 vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim} $ same size as the opening device
Nnslot_close1 slot1 ck180 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ closing edge, one device; 6 fins, for the same reason as the 7-fin closing PMOS
Nnslot_open1 slot1 ck270 vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ only holds slot low once the closing device is off

* slot 2: slotb2 = nand(ck180, ck90), slot2 = nor(ck0, ck270)
Nnslotb_open2 slotb2 ck180 nand2 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ opening edge; the 6+6 stack pulls 14 pass-gate fins low in 9 ps at ss
Nnslotb_close2 nand2 ck90 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ same size as the opening device
Npslotb_close2 slotb2 ck90 vdd vdd pmos_slvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim+end_perim} pdej={7*fin_perim+end_perim} $ closing edge, one device; 7 fins end the overlap with the next slot early enough to take 0.3 ps off the bus edge at ss with doubled wires
Npslotb_open2 slotb2 ck180 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ only holds slotb high once the closing device is off
Npslot_open2 slot2 ck0 nor2 vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim} $ opening edge; the 8+8 stack pulls 8 pass-gate fins high in 9 ps at ss
Npslot_close2 nor2 ck270 vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim} $ same size as the opening device
Nnslot_close2 slot2 ck270 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ closing edge, one device; 6 fins, for the same reason as the 7-fin closing PMOS
Nnslot_open2 slot2 ck0 vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ only holds slot low once the closing device is off

* slot 3: slotb3 = nand(ck270, ck180), slot3 = nor(ck90, ck0)
Nnslotb_open3 slotb3 ck270 nand3 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ opening edge; the 6+6 stack pulls 14 pass-gate fins low in 9 ps at ss
Nnslotb_close3 nand3 ck180 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ same size as the opening device
Npslotb_close3 slotb3 ck180 vdd vdd pmos_slvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim+end_perim} pdej={7*fin_perim+end_perim} $ closing edge, one device; 7 fins end the overlap with the next slot early enough to take 0.3 ps off the bus edge at ss with doubled wires
Npslotb_open3 slotb3 ck270 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ only holds slotb high once the closing device is off
Npslot_open3 slot3 ck90 nor3 vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim} $ opening edge; the 8+8 stack pulls 8 pass-gate fins high in 9 ps at ss
Npslot_close3 nor3 ck0 vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim} $ same size as the opening device
Nnslot_close3 slot3 ck0 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ closing edge, one device; 6 fins, for the same reason as the 7-fin closing PMOS
Nnslot_open3 slot3 ck90 vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ only holds slot low once the closing device is off

* data of slot k: dtrue = s two inverters on, dcomp = not s three inverters on. sb drives only dtrue,
* and dcomp is driven from dtrue, which keeps 11 fins on each s pin and gives both bus sources 34 fins.
* The pre mux uses a stream in the slot after the one it changes in, so dcomp settles only about 6 ps
* before its pulse at ss with doubled wires.
Nnsb0 sb0 s0 vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perim+end_perim} pdej={5*fin_perim+end_perim} $ 11 fins on each s pin, 33 for the three muxes on a stream
Npsb0 sb0 s0 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ 11 fins on each s pin, 33 for the three muxes on a stream
Nndtrue0 dtrue0 sb0 vss vss nmos_slvt l=20n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_perim+end_perim} pdej={17*fin_perim+end_perim} $ its resistance is in series with the pass gate's, and 34 fins is what sb can drive in 11.3 ps at ss with doubled wires
Npdtrue0 dtrue0 sb0 vdd vdd pmos_slvt l=20n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_perim+end_perim} pdej={17*fin_perim+end_perim} $ its resistance is in series with the pass gate's, and 34 fins is what sb can drive in 11.3 ps at ss with doubled wires
Nndcomp0 dcomp0 dtrue0 vss vss nmos_slvt l=20n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_perim+end_perim} pdej={17*fin_perim+end_perim} $ as dtrue, so both buses have the same edge; a smaller source lets the dtrue swing from the other bus through
Npdcomp0 dcomp0 dtrue0 vdd vdd pmos_slvt l=20n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_perim+end_perim} pdej={17*fin_perim+end_perim} $ as dtrue, so both buses have the same edge; a smaller source lets the dtrue swing from the other bus through
Nnsb1 sb1 s1 vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perim+end_perim} pdej={5*fin_perim+end_perim} $ 11 fins on each s pin, 33 for the three muxes on a stream
Npsb1 sb1 s1 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ 11 fins on each s pin, 33 for the three muxes on a stream
Nndtrue1 dtrue1 sb1 vss vss nmos_slvt l=20n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_perim+end_perim} pdej={17*fin_perim+end_perim} $ its resistance is in series with the pass gate's, and 34 fins is what sb can drive in 11.3 ps at ss with doubled wires
Npdtrue1 dtrue1 sb1 vdd vdd pmos_slvt l=20n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_perim+end_perim} pdej={17*fin_perim+end_perim} $ its resistance is in series with the pass gate's, and 34 fins is what sb can drive in 11.3 ps at ss with doubled wires
Nndcomp1 dcomp1 dtrue1 vss vss nmos_slvt l=20n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_perim+end_perim} pdej={17*fin_perim+end_perim} $ as dtrue, so both buses have the same edge; a smaller source lets the dtrue swing from the other bus through
Npdcomp1 dcomp1 dtrue1 vdd vdd pmos_slvt l=20n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_perim+end_perim} pdej={17*fin_perim+end_perim} $ as dtrue, so both buses have the same edge; a smaller source lets the dtrue swing from the other bus through
Nnsb2 sb2 s2 vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perim+end_perim} pdej={5*fin_perim+end_perim} $ 11 fins on each s pin, 33 for the three muxes on a stream
Npsb2 sb2 s2 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ 11 fins on each s pin, 33 for the three muxes on a stream
Nndtrue2 dtrue2 sb2 vss vss nmos_slvt l=20n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_perim+end_perim} pdej={17*fin_perim+end_perim} $ its resistance is in series with the pass gate's, and 34 fins is what sb can drive in 11.3 ps at ss with doubled wires
Npdtrue2 dtrue2 sb2 vdd vdd pmos_slvt l=20n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_perim+end_perim} pdej={17*fin_perim+end_perim} $ its resistance is in series with the pass gate's, and 34 fins is what sb can drive in 11.3 ps at ss with doubled wires
Nndcomp2 dcomp2 dtrue2 vss vss nmos_slvt l=20n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_perim+end_perim} pdej={17*fin_perim+end_perim} $ as dtrue, so both buses have the same edge; a smaller source lets the dtrue swing from the other bus through
Npdcomp2 dcomp2 dtrue2 vdd vdd pmos_slvt l=20n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_perim+end_perim} pdej={17*fin_perim+end_perim} $ as dtrue, so both buses have the same edge; a smaller source lets the dtrue swing from the other bus through
Nnsb3 sb3 s3 vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perim+end_perim} pdej={5*fin_perim+end_perim} $ 11 fins on each s pin, 33 for the three muxes on a stream
Npsb3 sb3 s3 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ 11 fins on each s pin, 33 for the three muxes on a stream
Nndtrue3 dtrue3 sb3 vss vss nmos_slvt l=20n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_perim+end_perim} pdej={17*fin_perim+end_perim} $ its resistance is in series with the pass gate's, and 34 fins is what sb can drive in 11.3 ps at ss with doubled wires
Npdtrue3 dtrue3 sb3 vdd vdd pmos_slvt l=20n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_perim+end_perim} pdej={17*fin_perim+end_perim} $ its resistance is in series with the pass gate's, and 34 fins is what sb can drive in 11.3 ps at ss with doubled wires
Nndcomp3 dcomp3 dtrue3 vss vss nmos_slvt l=20n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_perim+end_perim} pdej={17*fin_perim+end_perim} $ as dtrue, so both buses have the same edge; a smaller source lets the dtrue swing from the other bus through
Npdcomp3 dcomp3 dtrue3 vdd vdd pmos_slvt l=20n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_perim+end_perim} pdej={17*fin_perim+end_perim} $ as dtrue, so both buses have the same edge; a smaller source lets the dtrue swing from the other bus through

* pass gates onto the buses; 7 PMOS to 4 NMOS fins gives equal bus rise and fall at every corner,
* and wider gates add more junction to the bus than they take off its resistance
Nntrue0 bus_true slot0 dtrue0 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ the junctions of four pass gates set the bus edge
Nptrue0 bus_true slotb0 dtrue0 vdd pmos_slvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim+end_perim} pdej={7*fin_perim+end_perim} $ the junctions of four pass gates set the bus edge
Nncomp0 bus_comp slot0 dcomp0 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ as the true pass gate
Npcomp0 bus_comp slotb0 dcomp0 vdd pmos_slvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim+end_perim} pdej={7*fin_perim+end_perim} $ as the true pass gate
Nntrue1 bus_true slot1 dtrue1 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ the junctions of four pass gates set the bus edge
Nptrue1 bus_true slotb1 dtrue1 vdd pmos_slvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim+end_perim} pdej={7*fin_perim+end_perim} $ the junctions of four pass gates set the bus edge
Nncomp1 bus_comp slot1 dcomp1 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ as the true pass gate
Npcomp1 bus_comp slotb1 dcomp1 vdd pmos_slvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim+end_perim} pdej={7*fin_perim+end_perim} $ as the true pass gate
Nntrue2 bus_true slot2 dtrue2 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ the junctions of four pass gates set the bus edge
Nptrue2 bus_true slotb2 dtrue2 vdd pmos_slvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim+end_perim} pdej={7*fin_perim+end_perim} $ the junctions of four pass gates set the bus edge
Nncomp2 bus_comp slot2 dcomp2 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ as the true pass gate
Npcomp2 bus_comp slotb2 dcomp2 vdd pmos_slvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim+end_perim} pdej={7*fin_perim+end_perim} $ as the true pass gate
Nntrue3 bus_true slot3 dtrue3 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ the junctions of four pass gates set the bus edge
Nptrue3 bus_true slotb3 dtrue3 vdd pmos_slvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim+end_perim} pdej={7*fin_perim+end_perim} $ the junctions of four pass gates set the bus edge
Nncomp3 bus_comp slot3 dcomp3 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ as the true pass gate
Npcomp3 bus_comp slotb3 dcomp3 vdd pmos_slvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim+end_perim} pdej={7*fin_perim+end_perim} $ as the true pass gate

* outputs; the two halves are the same circuit on opposite data, so q and qb stay aligned without
* a cross-coupled pair. The mid inverter is kept small because the bus already carries 1.9 fF of
* pass gates at ss, and every fin of gate added here costs the bus edge about 0.2 ps.
Nnmid_true mid_true bus_true vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perim+end_perim} pdej={5*fin_perim+end_perim} $ drives the 44-fin output stage in 11.3 ps at ss with doubled wires
Npmid_true mid_true bus_true vdd vdd pmos_slvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim+end_perim} pdej={7*fin_perim+end_perim} $ drives the 44-fin output stage in 11.3 ps at ss with doubled wires
Nnq q mid_true vss vss nmos_slvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perim+end_perim} pdej={20*fin_perim+end_perim} $ 16 driver-cell pins of 5 fins and a stub each, about 7 fF and 9.4 fF with doubled wires; 20 to 24 fins gives equal rise and fall
Npq q mid_true vdd vdd pmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim+end_perim} pdej={24*fin_perim+end_perim} $ 16 driver-cell pins of 5 fins and a stub each, about 7 fF and 9.4 fF with doubled wires; 20 to 24 fins gives equal rise and fall
Nnmid_comp mid_comp bus_comp vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perim+end_perim} pdej={5*fin_perim+end_perim} $ as the true half
Npmid_comp mid_comp bus_comp vdd vdd pmos_slvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim+end_perim} pdej={7*fin_perim+end_perim} $ as the true half
Nnqb qb mid_comp vss vss nmos_slvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perim+end_perim} pdej={20*fin_perim+end_perim} $ as the true half
Npqb qb mid_comp vdd vdd pmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim+end_perim} pdej={24*fin_perim+end_perim} $ as the true half

Cw_slot0 slot0 vss {wire_c}
Cw_slotb0 slotb0 vss {wire_c}
Cw_nand0 nand0 vss {wire_c}
Cw_nor0 nor0 vss {wire_c}
Cw_sb0 sb0 vss {wire_c}
Cw_dtrue0 dtrue0 vss {wire_c}
Cw_dcomp0 dcomp0 vss {wire_c}
Cw_slot1 slot1 vss {wire_c}
Cw_slotb1 slotb1 vss {wire_c}
Cw_nand1 nand1 vss {wire_c}
Cw_nor1 nor1 vss {wire_c}
Cw_sb1 sb1 vss {wire_c}
Cw_dtrue1 dtrue1 vss {wire_c}
Cw_dcomp1 dcomp1 vss {wire_c}
Cw_slot2 slot2 vss {wire_c}
Cw_slotb2 slotb2 vss {wire_c}
Cw_nand2 nand2 vss {wire_c}
Cw_nor2 nor2 vss {wire_c}
Cw_sb2 sb2 vss {wire_c}
Cw_dtrue2 dtrue2 vss {wire_c}
Cw_dcomp2 dcomp2 vss {wire_c}
Cw_slot3 slot3 vss {wire_c}
Cw_slotb3 slotb3 vss {wire_c}
Cw_nand3 nand3 vss {wire_c}
Cw_nor3 nor3 vss {wire_c}
Cw_sb3 sb3 vss {wire_c}
Cw_dtrue3 dtrue3 vss {wire_c}
Cw_dcomp3 dcomp3 vss {wire_c}
Cw_bus_true bus_true vss {wire_c}
Cw_bus_comp bus_comp vss {wire_c}
Cw_mid_true mid_true vss {wire_c}
Cw_mid_comp mid_comp vss {wire_c}
Cw_q q vss {wire_c}
Cw_qb qb vss {wire_c}
.ends mux_4to1
