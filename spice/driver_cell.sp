* driver_cell: SST unit cell, P and N halves with trimmed pull-up and pull-down legs
.subckt driver_cell pre preb main mainb post postb mode0 mode1 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss
.param cells=1
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9
.param rseries=300 rbase_pu=1150 rbase_pd=1800 rfinger_pu=19000 rfinger_pd=21000

* mode decode
* Main is picked in modes 00 and 10, so the select node is never left floating in idle. The picks are
* pass-gate muxes rather than NOR gates because a NOR stack with both inputs high stops the operating
* point from converging at ff and -40 C.
Nnmode0 mode0b mode0 vss vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Npmode0 mode0b mode0 vdd vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Nnmode1 mode1b mode1 vss vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Npmode1 mode1b mode1 vdd vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Nnpre mode0 mode1b pick_pre vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static, passes mode0 while mode1 is low
Nppre mode0 mode1 pick_pre vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static, passes mode0 while mode1 is low
Nnpre_off pick_pre mode1 vss vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Nnpreb pick_preb pick_pre vss vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Nppreb pick_preb pick_pre vdd vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Nnpost mode0 mode1 pick_post vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static, passes mode0 while mode1 is high
Nppost mode0 mode1b pick_post vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static, passes mode0 while mode1 is high
Nnpost_off pick_post mode1b vss vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Nnpostb pick_postb pick_post vss vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Nppostb pick_postb pick_post vdd vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Nnenable mode0 mode1b enable vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static, passes mode0 while mode1 is low
Npenable mode0 mode1 enable vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static, passes mode0 while mode1 is low
Npenable_on enable mode1b vdd vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Nnenableb enableb enable vss vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Npenableb enableb enable vdd vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Cw_mode0b mode0b vss {wire_c*cells}
Cw_mode1b mode1b vss {wire_c*cells}
Cw_pick_pre pick_pre vss {wire_c*cells}
Cw_pick_preb pick_preb vss {wire_c*cells}
Cw_pick_post pick_post vss {wire_c*cells}
Cw_pick_postb pick_postb vss {wire_c*cells}
Cw_enable enable vss {wire_c*cells}
Cw_enableb enableb vss {wire_c*cells}

* pull-up code, inverted for the PMOS fingers (zpu and zpd are active high, a 1 turns a finger on)
Nnzpu0 zpub0 zpu0 vss vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Npzpu0 zpub0 zpu0 vdd vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Nnzpu1 zpub1 zpu1 vss vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Npzpu1 zpub1 zpu1 vdd vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Nnzpu2 zpub2 zpu2 vss vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Npzpu2 zpub2 zpu2 vdd vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Nnzpu3 zpub3 zpu3 vss vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Npzpu3 zpub3 zpu3 vdd vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Nnzpu4 zpub4 zpu4 vss vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Npzpu4 zpub4 zpu4 vdd vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Nnzpu5 zpub5 zpu5 vss vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Npzpu5 zpub5 zpu5 vdd vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Nnzpu6 zpub6 zpu6 vss vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Npzpu6 zpub6 zpu6 vdd vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Cw_zpub0 zpub0 vss {wire_c*cells}
Cw_zpub1 zpub1 vss {wire_c*cells}
Cw_zpub2 zpub2 vss {wire_c*cells}
Cw_zpub3 zpub3 vss {wire_c*cells}
Cw_zpub4 zpub4 vss {wire_c*cells}
Cw_zpub5 zpub5 vss {wire_c*cells}
Cw_zpub6 zpub6 vss {wire_c*cells}

* p half data pins: mainb, pre, post. Every pin drives its own inverter in every mode, so a mux sees
* the same load in every preset. The select follows the inverters, which makes three inversions from
* pin to data, so the p half takes the complement pins and the n half the true ones. Each pin also
* carries its own stub of the route from the mux, which fans out to 16 cells.
Nnpin_mainb mainb_in mainb vss vss nmos_slvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ 5 fins and a 0.15 fF stub on each mux output per cell
Nppin_mainb mainb_in mainb vdd vdd pmos_slvt l=20n nfin={3*cells} asej={3*cells*fin_area} adej={3*cells*fin_area} psej={cells*(3*fin_perim+end_perim)} pdej={cells*(3*fin_perim+end_perim)} $ 5 fins and a 0.15 fF stub on each mux output per cell
Nnpin_pre pre_in pre vss vss nmos_slvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ 5 fins and a 0.15 fF stub on each mux output per cell
Nppin_pre pre_in pre vdd vdd pmos_slvt l=20n nfin={3*cells} asej={3*cells*fin_area} adej={3*cells*fin_area} psej={cells*(3*fin_perim+end_perim)} pdej={cells*(3*fin_perim+end_perim)} $ 5 fins and a 0.15 fF stub on each mux output per cell
Nnpin_post post_in post vss vss nmos_slvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ 5 fins and a 0.15 fF stub on each mux output per cell
Nppin_post post_in post vdd vdd pmos_slvt l=20n nfin={3*cells} asej={3*cells*fin_area} adej={3*cells*fin_area} psej={cells*(3*fin_perim+end_perim)} pdej={cells*(3*fin_perim+end_perim)} $ 5 fins and a 0.15 fF stub on each mux output per cell
Cw_mainb mainb vss {wire_c*cells}
Cw_pre pre vss {wire_c*cells}
Cw_post post vss {wire_c*cells}
Cw_mainb_in mainb_in vss {wire_c*cells}
Cw_pre_in pre_in vss {wire_c*cells}
Cw_post_in post_in vss {wire_c*cells}

* p half select
Nnmain_p mainb_in mode0b choice_p vss nmos_slvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ wider adds more junction to choice than it saves
Npmain_p mainb_in mode0 choice_p vdd pmos_slvt l=20n nfin={3*cells} asej={3*cells*fin_area} adej={3*cells*fin_area} psej={cells*(3*fin_perim+end_perim)} pdej={cells*(3*fin_perim+end_perim)} $ wider adds more junction to choice than it saves
Nnpre_p pre_in pick_pre choice_p vss nmos_slvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ wider adds more junction to choice than it saves
Nppre_p pre_in pick_preb choice_p vdd pmos_slvt l=20n nfin={3*cells} asej={3*cells*fin_area} adej={3*cells*fin_area} psej={cells*(3*fin_perim+end_perim)} pdej={cells*(3*fin_perim+end_perim)} $ wider adds more junction to choice than it saves
Nnpost_p post_in pick_post choice_p vss nmos_slvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ wider adds more junction to choice than it saves
Nppost_p post_in pick_postb choice_p vdd pmos_slvt l=20n nfin={3*cells} asej={3*cells*fin_area} adej={3*cells*fin_area} psej={cells*(3*fin_perim+end_perim)} pdej={cells*(3*fin_perim+end_perim)} $ wider adds more junction to choice than it saves
Cw_choice_p choice_p vss {wire_c*cells}

* p half buffer
Nnbuffer_p buffer_p choice_p vss vss nmos_slvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ drives the 12-fin data inverter
Npbuffer_p buffer_p choice_p vdd vdd pmos_slvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ drives the 12-fin data inverter
Nndata_p data_p buffer_p vss vss nmos_slvt l=20n nfin={5*cells} asej={5*cells*fin_area} adej={5*cells*fin_area} psej={cells*(5*fin_perim+end_perim)} pdej={cells*(5*fin_perim+end_perim)} $ drives 56 fins of NAND and NOR inputs
Npdata_p data_p buffer_p vdd vdd pmos_slvt l=20n nfin={7*cells} asej={7*cells*fin_area} adej={7*cells*fin_area} psej={cells*(7*fin_perim+end_perim)} pdej={cells*(7*fin_perim+end_perim)} $ drives 56 fins of NAND and NOR inputs
Cw_buffer_p buffer_p vss {wire_c*cells}
Cw_data_p data_p vss {wire_c*cells}

* p half pre-drivers; the enable devices only hold the switches off in idle
Npup_p pullup_p data_p vdd vdd pmos_slvt l=20n nfin={14*cells} asej={14*cells*fin_area} adej={14*cells*fin_area} psej={cells*(14*fin_perim+end_perim)} pdej={cells*(14*fin_perim+end_perim)} $ turns the 64-fin switch off within 12 ps at ss
Npup_idle_p pullup_p enable vdd vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Nnup_p pullup_p data_p nand_p vss nmos_slvt l=20n nfin={16*cells} asej={16*cells*fin_area} adej={16*cells*fin_area} psej={cells*(16*fin_perim+end_perim)} pdej={cells*(16*fin_perim+end_perim)} $ stack of two turns the 64-fin switch on within 12 ps at ss
Nnup_enable_p nand_p enable vss vss nmos_slvt l=20n nfin={16*cells} asej={16*cells*fin_area} adej={16*cells*fin_area} psej={cells*(16*fin_perim+end_perim)} pdej={cells*(16*fin_perim+end_perim)} $ stack of two, as above
Nndown_p pulldown_p data_p vss vss nmos_slvt l=20n nfin={8*cells} asej={8*cells*fin_area} adej={8*cells*fin_area} psej={cells*(8*fin_perim+end_perim)} pdej={cells*(8*fin_perim+end_perim)} $ turns the 48-fin switch off within 12 ps at ss
Nndown_idle_p pulldown_p enableb vss vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Npdown_p pulldown_p data_p nor_p vdd pmos_slvt l=20n nfin={18*cells} asej={18*cells*fin_area} adej={18*cells*fin_area} psej={cells*(18*fin_perim+end_perim)} pdej={cells*(18*fin_perim+end_perim)} $ stack of two turns the 48-fin switch on within 12 ps at ss
Npdown_enable_p nor_p enableb vdd vdd pmos_slvt l=20n nfin={18*cells} asej={18*cells*fin_area} adej={18*cells*fin_area} psej={cells*(18*fin_perim+end_perim)} pdej={cells*(18*fin_perim+end_perim)} $ stack of two, as above
Cw_pullup_p pullup_p vss {wire_c*cells}
Cw_pulldown_p pulldown_p vss {wire_c*cells}
Cw_nand_p nand_p vss {wire_c*cells}
Cw_nor_p nor_p vss {wire_c*cells}

* p half legs
Rseries_p padp leg_p {rseries*rspread/cells} $ shared by both legs, shields the pad from the switch capacitance
Npswitch_p leg_p pullup_p bank_pu_p vdd pmos_slvt l=20n nfin={64*cells} asej={64*cells*fin_area} adej={64*cells*fin_area} psej={cells*(64*fin_perim+end_perim)} pdej={cells*(64*fin_perim+end_perim)} $ about 120 ohm at tt, so its spread over corners stays inside the trim range
Nnswitch_p leg_p pulldown_p bank_pd_p vss nmos_slvt l=20n nfin={48*cells} asej={48*cells*fin_area} adej={48*cells*fin_area} psej={cells*(48*fin_perim+end_perim)} pdej={cells*(48*fin_perim+end_perim)} $ about 120 ohm at tt, so its spread over corners stays inside the trim range
Rbase_pu_p bank_pu_p vdd {rbase_pu*rspread/cells} $ puts the 800 ohm code near mid-range at tt
Rbase_pd_p bank_pd_p vss {rbase_pd*rspread/cells} $ puts the 800 ohm code near mid-range at tt
Cw_leg_p leg_p vss {wire_c*cells}
Cw_bank_pu_p bank_pu_p vss {wire_c*cells}
Cw_bank_pd_p bank_pd_p vss {wire_c*cells}
* binary fingers; the ballast resistor takes most of each finger's resistance, so the step stays
* under 1.5% at ff while the code range covers ss at rspread 1.15
Rfinger_pu_p0 bank_pu_p finger_pu_p0 {rfinger_pu/1*rspread/cells} $ ballast of weight 1
Npfinger_p0 finger_pu_p0 zpub0 vdd vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ weight 1
Rfinger_pd_p0 bank_pd_p finger_pd_p0 {rfinger_pd/1*rspread/cells} $ ballast of weight 1
Nnfinger_p0 finger_pd_p0 zpd0 vss vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ weight 1
Rfinger_pu_p1 bank_pu_p finger_pu_p1 {rfinger_pu/2*rspread/cells} $ ballast of weight 2
Npfinger_p1 finger_pu_p1 zpub1 vdd vdd pmos_rvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ weight 2
Rfinger_pd_p1 bank_pd_p finger_pd_p1 {rfinger_pd/2*rspread/cells} $ ballast of weight 2
Nnfinger_p1 finger_pd_p1 zpd1 vss vss nmos_rvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ weight 2
Rfinger_pu_p2 bank_pu_p finger_pu_p2 {rfinger_pu/4*rspread/cells} $ ballast of weight 4
Npfinger_p2 finger_pu_p2 zpub2 vdd vdd pmos_rvt l=20n nfin={4*cells} asej={4*cells*fin_area} adej={4*cells*fin_area} psej={cells*(4*fin_perim+end_perim)} pdej={cells*(4*fin_perim+end_perim)} $ weight 4
Rfinger_pd_p2 bank_pd_p finger_pd_p2 {rfinger_pd/4*rspread/cells} $ ballast of weight 4
Nnfinger_p2 finger_pd_p2 zpd2 vss vss nmos_rvt l=20n nfin={4*cells} asej={4*cells*fin_area} adej={4*cells*fin_area} psej={cells*(4*fin_perim+end_perim)} pdej={cells*(4*fin_perim+end_perim)} $ weight 4
Rfinger_pu_p3 bank_pu_p finger_pu_p3 {rfinger_pu/8*rspread/cells} $ ballast of weight 8
Npfinger_p3 finger_pu_p3 zpub3 vdd vdd pmos_rvt l=20n nfin={8*cells} asej={8*cells*fin_area} adej={8*cells*fin_area} psej={cells*(8*fin_perim+end_perim)} pdej={cells*(8*fin_perim+end_perim)} $ weight 8
Rfinger_pd_p3 bank_pd_p finger_pd_p3 {rfinger_pd/8*rspread/cells} $ ballast of weight 8
Nnfinger_p3 finger_pd_p3 zpd3 vss vss nmos_rvt l=20n nfin={8*cells} asej={8*cells*fin_area} adej={8*cells*fin_area} psej={cells*(8*fin_perim+end_perim)} pdej={cells*(8*fin_perim+end_perim)} $ weight 8
Rfinger_pu_p4 bank_pu_p finger_pu_p4 {rfinger_pu/16*rspread/cells} $ ballast of weight 16
Npfinger_p4 finger_pu_p4 zpub4 vdd vdd pmos_rvt l=20n nfin={16*cells} asej={16*cells*fin_area} adej={16*cells*fin_area} psej={cells*(16*fin_perim+end_perim)} pdej={cells*(16*fin_perim+end_perim)} $ weight 16
Rfinger_pd_p4 bank_pd_p finger_pd_p4 {rfinger_pd/16*rspread/cells} $ ballast of weight 16
Nnfinger_p4 finger_pd_p4 zpd4 vss vss nmos_rvt l=20n nfin={16*cells} asej={16*cells*fin_area} adej={16*cells*fin_area} psej={cells*(16*fin_perim+end_perim)} pdej={cells*(16*fin_perim+end_perim)} $ weight 16
Rfinger_pu_p5 bank_pu_p finger_pu_p5 {rfinger_pu/32*rspread/cells} $ ballast of weight 32
Npfinger_p5 finger_pu_p5 zpub5 vdd vdd pmos_rvt l=20n nfin={32*cells} asej={32*cells*fin_area} adej={32*cells*fin_area} psej={cells*(32*fin_perim+end_perim)} pdej={cells*(32*fin_perim+end_perim)} $ weight 32
Rfinger_pd_p5 bank_pd_p finger_pd_p5 {rfinger_pd/32*rspread/cells} $ ballast of weight 32
Nnfinger_p5 finger_pd_p5 zpd5 vss vss nmos_rvt l=20n nfin={32*cells} asej={32*cells*fin_area} adej={32*cells*fin_area} psej={cells*(32*fin_perim+end_perim)} pdej={cells*(32*fin_perim+end_perim)} $ weight 32
Rfinger_pu_p6 bank_pu_p finger_pu_p6 {rfinger_pu/64*rspread/cells} $ ballast of weight 64
Npfinger_p6 finger_pu_p6 zpub6 vdd vdd pmos_rvt l=20n nfin={64*cells} asej={64*cells*fin_area} adej={64*cells*fin_area} psej={cells*(64*fin_perim+end_perim)} pdej={cells*(64*fin_perim+end_perim)} $ weight 64
Rfinger_pd_p6 bank_pd_p finger_pd_p6 {rfinger_pd/64*rspread/cells} $ ballast of weight 64
Nnfinger_p6 finger_pd_p6 zpd6 vss vss nmos_rvt l=20n nfin={64*cells} asej={64*cells*fin_area} adej={64*cells*fin_area} psej={cells*(64*fin_perim+end_perim)} pdej={cells*(64*fin_perim+end_perim)} $ weight 64
Cw_finger_pu_p0 finger_pu_p0 vss {wire_c*cells}
Cw_finger_pu_p1 finger_pu_p1 vss {wire_c*cells}
Cw_finger_pu_p2 finger_pu_p2 vss {wire_c*cells}
Cw_finger_pu_p3 finger_pu_p3 vss {wire_c*cells}
Cw_finger_pu_p4 finger_pu_p4 vss {wire_c*cells}
Cw_finger_pu_p5 finger_pu_p5 vss {wire_c*cells}
Cw_finger_pu_p6 finger_pu_p6 vss {wire_c*cells}
Cw_finger_pd_p0 finger_pd_p0 vss {wire_c*cells}
Cw_finger_pd_p1 finger_pd_p1 vss {wire_c*cells}
Cw_finger_pd_p2 finger_pd_p2 vss {wire_c*cells}
Cw_finger_pd_p3 finger_pd_p3 vss {wire_c*cells}
Cw_finger_pd_p4 finger_pd_p4 vss {wire_c*cells}
Cw_finger_pd_p5 finger_pd_p5 vss {wire_c*cells}
Cw_finger_pd_p6 finger_pd_p6 vss {wire_c*cells}
Cw_padp padp vss {wire_c*cells}

* n half data pins: main, preb, postb
Nnpin_main main_in main vss vss nmos_slvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ 5 fins and a 0.15 fF stub on each mux output per cell
Nppin_main main_in main vdd vdd pmos_slvt l=20n nfin={3*cells} asej={3*cells*fin_area} adej={3*cells*fin_area} psej={cells*(3*fin_perim+end_perim)} pdej={cells*(3*fin_perim+end_perim)} $ 5 fins and a 0.15 fF stub on each mux output per cell
Nnpin_preb preb_in preb vss vss nmos_slvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ 5 fins and a 0.15 fF stub on each mux output per cell
Nppin_preb preb_in preb vdd vdd pmos_slvt l=20n nfin={3*cells} asej={3*cells*fin_area} adej={3*cells*fin_area} psej={cells*(3*fin_perim+end_perim)} pdej={cells*(3*fin_perim+end_perim)} $ 5 fins and a 0.15 fF stub on each mux output per cell
Nnpin_postb postb_in postb vss vss nmos_slvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ 5 fins and a 0.15 fF stub on each mux output per cell
Nppin_postb postb_in postb vdd vdd pmos_slvt l=20n nfin={3*cells} asej={3*cells*fin_area} adej={3*cells*fin_area} psej={cells*(3*fin_perim+end_perim)} pdej={cells*(3*fin_perim+end_perim)} $ 5 fins and a 0.15 fF stub on each mux output per cell
Cw_main main vss {wire_c*cells}
Cw_preb preb vss {wire_c*cells}
Cw_postb postb vss {wire_c*cells}
Cw_main_in main_in vss {wire_c*cells}
Cw_preb_in preb_in vss {wire_c*cells}
Cw_postb_in postb_in vss {wire_c*cells}

* n half select
Nnmain_n main_in mode0b choice_n vss nmos_slvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ wider adds more junction to choice than it saves
Npmain_n main_in mode0 choice_n vdd pmos_slvt l=20n nfin={3*cells} asej={3*cells*fin_area} adej={3*cells*fin_area} psej={cells*(3*fin_perim+end_perim)} pdej={cells*(3*fin_perim+end_perim)} $ wider adds more junction to choice than it saves
Nnpre_n preb_in pick_pre choice_n vss nmos_slvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ wider adds more junction to choice than it saves
Nppre_n preb_in pick_preb choice_n vdd pmos_slvt l=20n nfin={3*cells} asej={3*cells*fin_area} adej={3*cells*fin_area} psej={cells*(3*fin_perim+end_perim)} pdej={cells*(3*fin_perim+end_perim)} $ wider adds more junction to choice than it saves
Nnpost_n postb_in pick_post choice_n vss nmos_slvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ wider adds more junction to choice than it saves
Nppost_n postb_in pick_postb choice_n vdd pmos_slvt l=20n nfin={3*cells} asej={3*cells*fin_area} adej={3*cells*fin_area} psej={cells*(3*fin_perim+end_perim)} pdej={cells*(3*fin_perim+end_perim)} $ wider adds more junction to choice than it saves
Cw_choice_n choice_n vss {wire_c*cells}

* n half buffer
Nnbuffer_n buffer_n choice_n vss vss nmos_slvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ drives the 12-fin data inverter
Npbuffer_n buffer_n choice_n vdd vdd pmos_slvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ drives the 12-fin data inverter
Nndata_n data_n buffer_n vss vss nmos_slvt l=20n nfin={5*cells} asej={5*cells*fin_area} adej={5*cells*fin_area} psej={cells*(5*fin_perim+end_perim)} pdej={cells*(5*fin_perim+end_perim)} $ drives 56 fins of NAND and NOR inputs
Npdata_n data_n buffer_n vdd vdd pmos_slvt l=20n nfin={7*cells} asej={7*cells*fin_area} adej={7*cells*fin_area} psej={cells*(7*fin_perim+end_perim)} pdej={cells*(7*fin_perim+end_perim)} $ drives 56 fins of NAND and NOR inputs
Cw_buffer_n buffer_n vss {wire_c*cells}
Cw_data_n data_n vss {wire_c*cells}

* n half pre-drivers; the enable devices only hold the switches off in idle
Npup_n pullup_n data_n vdd vdd pmos_slvt l=20n nfin={14*cells} asej={14*cells*fin_area} adej={14*cells*fin_area} psej={cells*(14*fin_perim+end_perim)} pdej={cells*(14*fin_perim+end_perim)} $ turns the 64-fin switch off within 12 ps at ss
Npup_idle_n pullup_n enable vdd vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Nnup_n pullup_n data_n nand_n vss nmos_slvt l=20n nfin={16*cells} asej={16*cells*fin_area} adej={16*cells*fin_area} psej={cells*(16*fin_perim+end_perim)} pdej={cells*(16*fin_perim+end_perim)} $ stack of two turns the 64-fin switch on within 12 ps at ss
Nnup_enable_n nand_n enable vss vss nmos_slvt l=20n nfin={16*cells} asej={16*cells*fin_area} adej={16*cells*fin_area} psej={cells*(16*fin_perim+end_perim)} pdej={cells*(16*fin_perim+end_perim)} $ stack of two, as above
Nndown_n pulldown_n data_n vss vss nmos_slvt l=20n nfin={8*cells} asej={8*cells*fin_area} adej={8*cells*fin_area} psej={cells*(8*fin_perim+end_perim)} pdej={cells*(8*fin_perim+end_perim)} $ turns the 48-fin switch off within 12 ps at ss
Nndown_idle_n pulldown_n enableb vss vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ static
Npdown_n pulldown_n data_n nor_n vdd pmos_slvt l=20n nfin={18*cells} asej={18*cells*fin_area} adej={18*cells*fin_area} psej={cells*(18*fin_perim+end_perim)} pdej={cells*(18*fin_perim+end_perim)} $ stack of two turns the 48-fin switch on within 12 ps at ss
Npdown_enable_n nor_n enableb vdd vdd pmos_slvt l=20n nfin={18*cells} asej={18*cells*fin_area} adej={18*cells*fin_area} psej={cells*(18*fin_perim+end_perim)} pdej={cells*(18*fin_perim+end_perim)} $ stack of two, as above
Cw_pullup_n pullup_n vss {wire_c*cells}
Cw_pulldown_n pulldown_n vss {wire_c*cells}
Cw_nand_n nand_n vss {wire_c*cells}
Cw_nor_n nor_n vss {wire_c*cells}

* n half legs
Rseries_n padn leg_n {rseries*rspread/cells} $ shared by both legs, shields the pad from the switch capacitance
Npswitch_n leg_n pullup_n bank_pu_n vdd pmos_slvt l=20n nfin={64*cells} asej={64*cells*fin_area} adej={64*cells*fin_area} psej={cells*(64*fin_perim+end_perim)} pdej={cells*(64*fin_perim+end_perim)} $ about 120 ohm at tt, so its spread over corners stays inside the trim range
Nnswitch_n leg_n pulldown_n bank_pd_n vss nmos_slvt l=20n nfin={48*cells} asej={48*cells*fin_area} adej={48*cells*fin_area} psej={cells*(48*fin_perim+end_perim)} pdej={cells*(48*fin_perim+end_perim)} $ about 120 ohm at tt, so its spread over corners stays inside the trim range
Rbase_pu_n bank_pu_n vdd {rbase_pu*rspread/cells} $ puts the 800 ohm code near mid-range at tt
Rbase_pd_n bank_pd_n vss {rbase_pd*rspread/cells} $ puts the 800 ohm code near mid-range at tt
Cw_leg_n leg_n vss {wire_c*cells}
Cw_bank_pu_n bank_pu_n vss {wire_c*cells}
Cw_bank_pd_n bank_pd_n vss {wire_c*cells}
* binary fingers; the ballast resistor takes most of each finger's resistance, so the step stays
* under 1.5% at ff while the code range covers ss at rspread 1.15
Rfinger_pu_n0 bank_pu_n finger_pu_n0 {rfinger_pu/1*rspread/cells} $ ballast of weight 1
Npfinger_n0 finger_pu_n0 zpub0 vdd vdd pmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ weight 1
Rfinger_pd_n0 bank_pd_n finger_pd_n0 {rfinger_pd/1*rspread/cells} $ ballast of weight 1
Nnfinger_n0 finger_pd_n0 zpd0 vss vss nmos_rvt l=20n nfin={1*cells} asej={1*cells*fin_area} adej={1*cells*fin_area} psej={cells*(1*fin_perim+end_perim)} pdej={cells*(1*fin_perim+end_perim)} $ weight 1
Rfinger_pu_n1 bank_pu_n finger_pu_n1 {rfinger_pu/2*rspread/cells} $ ballast of weight 2
Npfinger_n1 finger_pu_n1 zpub1 vdd vdd pmos_rvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ weight 2
Rfinger_pd_n1 bank_pd_n finger_pd_n1 {rfinger_pd/2*rspread/cells} $ ballast of weight 2
Nnfinger_n1 finger_pd_n1 zpd1 vss vss nmos_rvt l=20n nfin={2*cells} asej={2*cells*fin_area} adej={2*cells*fin_area} psej={cells*(2*fin_perim+end_perim)} pdej={cells*(2*fin_perim+end_perim)} $ weight 2
Rfinger_pu_n2 bank_pu_n finger_pu_n2 {rfinger_pu/4*rspread/cells} $ ballast of weight 4
Npfinger_n2 finger_pu_n2 zpub2 vdd vdd pmos_rvt l=20n nfin={4*cells} asej={4*cells*fin_area} adej={4*cells*fin_area} psej={cells*(4*fin_perim+end_perim)} pdej={cells*(4*fin_perim+end_perim)} $ weight 4
Rfinger_pd_n2 bank_pd_n finger_pd_n2 {rfinger_pd/4*rspread/cells} $ ballast of weight 4
Nnfinger_n2 finger_pd_n2 zpd2 vss vss nmos_rvt l=20n nfin={4*cells} asej={4*cells*fin_area} adej={4*cells*fin_area} psej={cells*(4*fin_perim+end_perim)} pdej={cells*(4*fin_perim+end_perim)} $ weight 4
Rfinger_pu_n3 bank_pu_n finger_pu_n3 {rfinger_pu/8*rspread/cells} $ ballast of weight 8
Npfinger_n3 finger_pu_n3 zpub3 vdd vdd pmos_rvt l=20n nfin={8*cells} asej={8*cells*fin_area} adej={8*cells*fin_area} psej={cells*(8*fin_perim+end_perim)} pdej={cells*(8*fin_perim+end_perim)} $ weight 8
Rfinger_pd_n3 bank_pd_n finger_pd_n3 {rfinger_pd/8*rspread/cells} $ ballast of weight 8
Nnfinger_n3 finger_pd_n3 zpd3 vss vss nmos_rvt l=20n nfin={8*cells} asej={8*cells*fin_area} adej={8*cells*fin_area} psej={cells*(8*fin_perim+end_perim)} pdej={cells*(8*fin_perim+end_perim)} $ weight 8
Rfinger_pu_n4 bank_pu_n finger_pu_n4 {rfinger_pu/16*rspread/cells} $ ballast of weight 16
Npfinger_n4 finger_pu_n4 zpub4 vdd vdd pmos_rvt l=20n nfin={16*cells} asej={16*cells*fin_area} adej={16*cells*fin_area} psej={cells*(16*fin_perim+end_perim)} pdej={cells*(16*fin_perim+end_perim)} $ weight 16
Rfinger_pd_n4 bank_pd_n finger_pd_n4 {rfinger_pd/16*rspread/cells} $ ballast of weight 16
Nnfinger_n4 finger_pd_n4 zpd4 vss vss nmos_rvt l=20n nfin={16*cells} asej={16*cells*fin_area} adej={16*cells*fin_area} psej={cells*(16*fin_perim+end_perim)} pdej={cells*(16*fin_perim+end_perim)} $ weight 16
Rfinger_pu_n5 bank_pu_n finger_pu_n5 {rfinger_pu/32*rspread/cells} $ ballast of weight 32
Npfinger_n5 finger_pu_n5 zpub5 vdd vdd pmos_rvt l=20n nfin={32*cells} asej={32*cells*fin_area} adej={32*cells*fin_area} psej={cells*(32*fin_perim+end_perim)} pdej={cells*(32*fin_perim+end_perim)} $ weight 32
Rfinger_pd_n5 bank_pd_n finger_pd_n5 {rfinger_pd/32*rspread/cells} $ ballast of weight 32
Nnfinger_n5 finger_pd_n5 zpd5 vss vss nmos_rvt l=20n nfin={32*cells} asej={32*cells*fin_area} adej={32*cells*fin_area} psej={cells*(32*fin_perim+end_perim)} pdej={cells*(32*fin_perim+end_perim)} $ weight 32
Rfinger_pu_n6 bank_pu_n finger_pu_n6 {rfinger_pu/64*rspread/cells} $ ballast of weight 64
Npfinger_n6 finger_pu_n6 zpub6 vdd vdd pmos_rvt l=20n nfin={64*cells} asej={64*cells*fin_area} adej={64*cells*fin_area} psej={cells*(64*fin_perim+end_perim)} pdej={cells*(64*fin_perim+end_perim)} $ weight 64
Rfinger_pd_n6 bank_pd_n finger_pd_n6 {rfinger_pd/64*rspread/cells} $ ballast of weight 64
Nnfinger_n6 finger_pd_n6 zpd6 vss vss nmos_rvt l=20n nfin={64*cells} asej={64*cells*fin_area} adej={64*cells*fin_area} psej={cells*(64*fin_perim+end_perim)} pdej={cells*(64*fin_perim+end_perim)} $ weight 64
Cw_finger_pu_n0 finger_pu_n0 vss {wire_c*cells}
Cw_finger_pu_n1 finger_pu_n1 vss {wire_c*cells}
Cw_finger_pu_n2 finger_pu_n2 vss {wire_c*cells}
Cw_finger_pu_n3 finger_pu_n3 vss {wire_c*cells}
Cw_finger_pu_n4 finger_pu_n4 vss {wire_c*cells}
Cw_finger_pu_n5 finger_pu_n5 vss {wire_c*cells}
Cw_finger_pu_n6 finger_pu_n6 vss {wire_c*cells}
Cw_finger_pd_n0 finger_pd_n0 vss {wire_c*cells}
Cw_finger_pd_n1 finger_pd_n1 vss {wire_c*cells}
Cw_finger_pd_n2 finger_pd_n2 vss {wire_c*cells}
Cw_finger_pd_n3 finger_pd_n3 vss {wire_c*cells}
Cw_finger_pd_n4 finger_pd_n4 vss {wire_c*cells}
Cw_finger_pd_n5 finger_pd_n5 vss {wire_c*cells}
Cw_finger_pd_n6 finger_pd_n6 vss {wire_c*cells}
Cw_padn padn vss {wire_c*cells}
.ends driver_cell
