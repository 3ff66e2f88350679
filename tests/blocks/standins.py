"""Ideal stand-ins with known timing for testing the measurements in the block benches.

Each stand-in keeps the port list of the block it replaces, so a bench deck runs unchanged around it.
Timing comes from XSPICE gates with set delays and from ideal lines, never from transistors.
"""

HEADER = """* bench measurement test, ideal stand-ins
.param vdd=0.7 rspread=1.0 cspread=1.0 wire_c=1.5e-16 vt_sigma=0.03
"""

BRIDGES = """.model sa_in adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-13 fall_delay=1e-13)
.model sa_out dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=4p t_fall=4p)
"""


def clock_buffer(delay_ps=20.0):
    """Non-inverting buffer: an ideal line of the given delay, edges kept, with the inner node that
    the decks set at the start."""
    return f""".subckt clock_buffer in out vdd vss
ein a vss in vss 1
rin a b 50
tline b vss c vss z0=50 td={delay_ps}p
rterm c vss 50
eout out vss c vss 2
rmid mid vss 1meg
.ends clock_buffer
"""


def phase_buffer(trim_ps=40.0):
    """The phase buffer's trim stages as an ideal delay of `trim_ps` from the input's mid-rail crossing
    to the middle of a 10 ps ramp at skew_fall_out (the bridge's 1 ps, the gate and half the ramp), or
    a plain copy at 0, ahead of the deck's own clock_buffer, with the stage nodes that the decks set at
    the start. The codes do nothing. A transmission line in place of the bridges made ngspice's steps
    collapse in the mux deck."""
    codes = " ".join(f"{name}{bit}" for name in ("rise", "fall", "skew") for bit in range(7))
    trims = ("eout skew_fall_out vss in vss 1" if not trim_ps else f"""\
.model sa_trim d_buffer(rise_delay={trim_ps - 6}p fall_delay={trim_ps - 6}p)
.model sa_ramp dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p)
.model sa_sense adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
asense [in] [a] sa_sense
atrim a b sa_trim
aramp [b] [skew_fall_out] sa_ramp""")
    return f""".subckt phase_buffer in out {codes} vdd vss
{trims}
rrise rise_out vss 1meg
rfall fall_out vss 1meg
rskew skew_rise_out vss 1meg
xbuffer skew_fall_out out vdd vss clock_buffer
.ends phase_buffer
"""


def retime_flop(setup_rise_ps, setup_fall_ps, clk_to_q_ps=15.0):
    """Edge flop: d reaches the sampling point setup_rise_ps after a rising and setup_fall_ps after a
    falling change, so the setup is exactly that and the hold is minus the other polarity's figure."""
    return f""".subckt retime_flop d clk q vdd vss
{BRIDGES}.model sa_delay d_buffer(rise_delay={setup_rise_ps}p fall_delay={setup_fall_ps}p)
.model sa_flop d_dff(clk_delay={clk_to_q_ps}p set_delay=1p reset_delay=1p rise_delay=1e-13 fall_delay=1e-13 ic=0)
aind [d clk] [dd ck] sa_in
adelay dd dl sa_delay
aflop dl ck NULL NULL qd NULL sa_flop
aout [qd] [q] sa_out
.ends retime_flop
"""


def held_pass_gate(delay_ps=3.0):
    """The s0 flop's clock delay: an ideal matched line."""
    return f""".subckt held_pass_gate in out vdd vss
tline in vss out vss z0=50 td={delay_ps}p
rterm out vss 50
.ends held_pass_gate
"""


def phase_detector_inputs(cap_ff=3.6):
    """The detector's input stages as an equal capacitor on each phase net; every output held low."""
    outputs = " ".join(f"{kind}{line}" for kind in ("ck", "ckb", "ct") for line in (0, 90, 180, 270))
    outputs += " " + " ".join(f"{kind}{stage}" for kind in ("s", "sb") for stage in range(4))
    held = "\n".join(f"r{name} {name} vss 1k" for name in outputs.split())
    return f""".subckt phase_detector_inputs k0 k90 k180 k270 rot0 rot1 rot2 rot3 rotb0 rotb1 rotb2 rotb3 {outputs} vdd vss
ck0 k0 vss {cap_ff}f
ck90 k90 vss {cap_ff}f
ck180 k180 vss {cap_ff}f
ck270 k270 vss {cap_ff}f
{held}
.ends phase_detector_inputs
"""


def retime_latch(setup_rise_ps, setup_fall_ps, d_to_q_ps=15.0):
    """Latch open while clk is high, with the same input delays as the flop stand-in."""
    return f""".subckt retime_latch d clk q vdd vss
{BRIDGES}.model sa_delay d_buffer(rise_delay={setup_rise_ps}p fall_delay={setup_fall_ps}p)
.model sa_latch d_dlatch(data_delay={d_to_q_ps}p enable_delay={d_to_q_ps}p set_delay=1p reset_delay=1p rise_delay=1e-13 fall_delay=1e-13 ic=0)
aind [d clk] [dd en] sa_in
adelay dd dl sa_delay
alatch dl en NULL NULL qd NULL sa_latch
aout [qd] [q] sa_out
.ends retime_latch
"""


def divider_tspc(delay_ps=20.0, modulus=2):
    """Divide-by-2 toggle flop; modulus 3 gives a broken divider that a start-up check must catch."""
    if modulus == 2:
        core = """.model sa_toggle d_dff(clk_delay={d}p set_delay=1p reset_delay=1p rise_delay=1e-13 fall_delay=1e-13 ic=0)
atoggle qbd ck NULL NULL qd qbd sa_toggle
"""
    else:
        core = """.model sa_count d_dff(clk_delay={d}p set_delay=1p reset_delay=1p rise_delay=1e-13 fall_delay=1e-13 ic=0)
.model sa_nor d_nor(rise_delay=1e-13 fall_delay=1e-13)
.model sa_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
anor [qd q1] nx sa_nor
af0 nx ck NULL NULL qd NULL sa_count
af1 qd ck NULL NULL q1 NULL sa_count
ainv qd qbd sa_inv
"""
    return f""".subckt divider_tspc clk q qb vdd vss
{BRIDGES}{core.format(d=delay_ps)}aclk [clk] [ck] sa_in
* the bench sets initial states on x, y and z
rx x vss 1meg
ry y vss 1meg
rz z vss 1meg
aout [qd qbd] [q qb] sa_out
.ends divider_tspc
"""


def serializer_2to1(swap=False):
    """The 2:1 stage's behaviour in gates: x0 and y1 taken on clk rising, x1 on clk falling, q = clk ? x1 : x0."""
    first, second = ("d1", "d0") if swap else ("d0", "d1")
    return f""".subckt serializer_2to1 d0 d1 clk clkb q vdd vss
{BRIDGES}.model sa_flop d_dff(clk_delay=10p set_delay=1p reset_delay=1p rise_delay=1e-13 fall_delay=1e-13 ic=0)
.model sa_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model sa_sel d_or(rise_delay=20p fall_delay=20p)
.model sa_and d_and(rise_delay=1e-13 fall_delay=1e-13)
ain [{first} {second} clk] [a0 a1 ck] sa_in
ackb ck nck sa_inv
ax0 a0 ck NULL NULL x0 NULL sa_flop
ay1 a1 ck NULL NULL y1 NULL sa_flop
ax1 y1 nck NULL NULL x1 NULL sa_flop
ahigh [x1 ck] h sa_and
alow [x0 nck] l sa_and
asel [h l] qd sa_sel
aout [qd] [q] sa_out
.ends serializer_2to1
"""


def mux_4to1(ck0_late_ps=0.0, q_rise_ps=2.0, q_fall_ps=2.0, qb_rise_ps=2.0, qb_fall_ps=2.0,
             edge_rise_ps=10.0, edge_fall_ps=10.0, swap=False, q_net="q", qb_net="qb", load_ohm=7000,
             slot_edge_ps=6.0, bus_edge_ps=8.0, data_delay_ps=5.0, data_edge_ps=6.0):
    """Quarter-rate 4:1 mux in gates. Slot k opens on the rising edge of ck(90k), so ck0_late_ps
    shortens slot 0 and lengthens slot 3 by that much. q and qb have their own delays for each edge,
    and a resistor across the supply draws a known current. swap sends s1 in slot 2 and s2 in slot 1.
    Every inverter is paired with a buffer of the same delay, so the ideal stand-in has equal slots and
    no skew. The streams reach the slot gates data_delay_ps after they change, as in the transistor mux.
    Its internal nets are driven with set edges: slot and slotb carry the slot pulses, bus_true,
    bus_comp, mid_true and mid_comp the selected bit, and sb, dtrue and dcomp the delayed streams."""
    first, second = ("s2", "s1") if swap else ("s1", "s2")
    slots = "\n".join(
        f"a{k} [dd{k} o{k}] p{k} sa_and\n"
        f"aopen{k} [b{k} n{(k + 1) % 4}] o{k} sa_and\n"
        f"aopenb{k} o{k} ob{k} sa_inv\n"
        f"adelay{k} d{k} dd{k} sa_data\n"
        f"adatab{k} dd{k} ddb{k} sa_inv\n"
        f"aslots{k} [o{k} ob{k}] [slot{k} slotb{k}] sa_slot\n"
        f"adata{k} [ddb{k} dd{k} ddb{k}] [sb{k} dtrue{k} dcomp{k}] sa_stream"
        for k in range(4))
    return f""".subckt mux_4to1 s0 s1 s2 s3 ck0 ck90 ck180 ck270 q qb vdd vss
{BRIDGES}.model sa_late d_buffer(rise_delay={1 + ck0_late_ps}p fall_delay={1 + ck0_late_ps}p)
.model sa_wire d_buffer(rise_delay=1p fall_delay=1p)
.model sa_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model sa_buf d_buffer(rise_delay=1e-13 fall_delay=1e-13)
.model sa_and d_and(rise_delay=1e-13 fall_delay=1e-13)
.model sa_or d_or(rise_delay=1e-13 fall_delay=1e-13)
.model sa_data d_buffer(rise_delay={data_delay_ps}p fall_delay={data_delay_ps}p)
.model sa_q d_buffer(rise_delay={q_rise_ps}p fall_delay={q_fall_ps}p)
.model sa_qb d_buffer(rise_delay={qb_rise_ps}p fall_delay={qb_fall_ps}p)
.model sa_drive dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise={edge_rise_ps}p t_fall={edge_fall_ps}p)
.model sa_slot dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise={slot_edge_ps}p t_fall={slot_edge_ps}p)
.model sa_bus dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise={bus_edge_ps}p t_fall={bus_edge_ps}p)
.model sa_stream dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise={data_edge_ps}p t_fall={data_edge_ps}p)
ain [s0 {first} {second} s3 ck0 ck90 ck180 ck270] [d0 d1 d2 d3 e0 e90 e180 e270] sa_in
alate e0 c0 sa_late
a90 e90 c90 sa_wire
a180 e180 c180 sa_wire
a270 e270 c270 sa_wire
ab0 c0 b0 sa_buf
ab1 c90 b1 sa_buf
ab2 c180 b2 sa_buf
ab3 c270 b3 sa_buf
an0 c0 n0 sa_inv
an1 c90 n1 sa_inv
an2 c180 n2 sa_inv
an3 c270 n3 sa_inv
{slots}
aor [p0 p1 p2 p3] sel sa_or
atrue sel selt sa_buf
ainv sel selb sa_inv
abus [selt selb selb selt] [bus_true bus_comp mid_true mid_comp] sa_bus
aq selt qd sa_q
aqb selb qbd sa_qb
aout [qd qbd] [{q_net} {qb_net}] sa_drive
rsupply vdd vss {load_ohm}
.ends mux_4to1
"""


def mux_4to1_analog(tau_ps=2.0):
    """Quarter-rate 4:1 mux from behavioural sources, for benches that run several analyses: slot k
    is open while ck(90k) is high and ck(90k+90) low, and q and qb follow the selected stream through
    an RC of tau_ps. XSPICE gates keep their state from one analysis to the next, so they cannot
    stand in there."""
    high = "(0.5*(1 + tanh(100*(v({net}) - vdd/2))))"
    phases = ("ck0", "ck90", "ck180", "ck270")
    terms = " + ".join(
        f"{high.format(net=phases[k])}*(1 - {high.format(net=phases[(k + 1) % 4])})*{high.format(net=f's{k}')}"
        for k in range(4))
    return f""".subckt mux_4to1 s0 s1 s2 s3 ck0 ck90 ck180 ck270 q qb vdd vss
bsel sel vss V=vdd*({terms})
bselb selb vss V=vdd - v(sel)
rq sel q 1k
cq q vss {tau_ps}f
rqb selb qb 1k
cqb qb vss {tau_ps}f
.ends mux_4to1
"""


def driver_cell(r_pu="64000/(code+40)", r_pd="70000/(code+57.5)", post_inverted=True, connected=True,
                pin_cap_ff=(0.0, 0.0), pad_cap_ff=(0.0, 0.0), gate_tau_ps=(4.0, 4.0, 4.0, 4.0), idle_ohm=1e12,
                other_pin_cap_ff=0.0):
    """Two ideal halves whose legs follow the given resistance laws of the trim code (times rspread).

    Each gate node is a clean step through an RC of the given time constant, so its 20-80% edge is
    ln(4) times that constant. pin_cap_ff loads main and mainb, pad_cap_ff padp and padn, and idle_ohm
    ties each pad to vss in every mode, all per cell. other_pin_cap_ff loads the pre and post pins.
    connected=False sends the N half to a dummy node.
    """
    post_p = "postb" if post_inverted else "post"
    pad_n = "padn" if connected else "nowhere"
    bits = " + ".join(f"{2 ** i}*(v({{pin}}{i}) > vdd/2)" for i in range(7))
    gates = ("pullup_p", "pulldown_p", "pullup_n", "pulldown_n")
    lines = [
        ".subckt driver_cell pre preb main mainb post postb mode0 mode1 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 "
        "zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss",
        ".param cells=1",
        "bcode_pu code_pu vss V=" + bits.format(pin="zpu"),
        "bcode_pd code_pd vss V=" + bits.format(pin="zpd"),
        "ben en vss V=(v(mode1) > vdd/2) + (v(mode0) > vdd/2) > 0",
        "bselp selp vss V=(v(mode0) < vdd/2)*v(main) + (v(mode1) < vdd/2)*(v(mode0) > vdd/2)*v(preb)"
        f" + (v(mode1) > vdd/2)*(v(mode0) > vdd/2)*v({post_p})",
        "bseln seln vss V=(v(mode0) < vdd/2)*v(mainb) + (v(mode1) < vdd/2)*(v(mode0) > vdd/2)*v(pre)"
        " + (v(mode1) > vdd/2)*(v(mode0) > vdd/2)*v(post)",
        "bhighp highp vss V=0.5*(1 + tanh(40*(v(selp) - vdd/2)))",
        "bhighn highn vss V=0.5*(1 + tanh(40*(v(seln) - vdd/2)))",
    ]
    for half, pad in (("p", "padp"), ("n", pad_n)):
        law_pu = r_pu.replace("code", "v(code_pu)")
        law_pd = r_pd.replace("code", "v(code_pd)")
        lines.append(f"bup_{half} vdd {pad} I=cells*v(en)*v(high{half})*(v(vdd) - v({pad}))/(rspread*({law_pu}))")
        lines.append(f"bdown_{half} {pad} vss I=cells*v(en)*(1 - v(high{half}))*v({pad})/(rspread*({law_pd}))")
    lines.append("rnowhere nowhere vss 1k")
    for gate, tau in zip(gates, gate_tau_ps):
        half = gate[-1]
        level = f"v(high{half})" if gate.startswith("pulldown") else f"1 - v(high{half})"
        lines.append(f"b{gate} {gate}_step vss V=vdd*({level.replace('v(high', 'v(sharp')})")
        lines.append(f"r{gate} {gate}_step {gate} 1k")
        lines.append(f"c{gate} {gate} vss {tau}f")
    lines += [
        "bsharpp sharpp vss V=0.5*(1 + tanh(400*(v(selp) - vdd/2)))",
        "bsharpn sharpn vss V=0.5*(1 + tanh(400*(v(seln) - vdd/2)))",
        f"cpin_main main vss {{{pin_cap_ff[0]}f*cells}}",
        f"cpin_mainb mainb vss {{{pin_cap_ff[1]}f*cells}}",
        *(f"cpin_{pin} {pin} vss {{{other_pin_cap_ff}f*cells}}" for pin in ("pre", "preb", "post", "postb")),
        f"cpad_p padp vss {{{pad_cap_ff[0]}f*cells}}",
        f"cpad_n padn vss {{{pad_cap_ff[1]}f*cells}}",
        f"ridle_p padp vss {{{idle_ohm}/cells}}",
        f"ridle_n padn vss {{{idle_ohm}/cells}}",
        ".ends driver_cell",
    ]
    return "\n".join(lines) + "\n"


def replica_leg(r_pu="64000/(code+40)", r_pd="70000/(code+57.5)", half_weight=0.5, bits=range(7),
                connected=True):
    """A leg that follows the given resistance law of its code (times rspread), pull-up or pull-down
    by its pullup parameter. The half finger adds half_weight to the code, and bits gives the code pin
    that each weight reads, so a reversed order stands for fingers on the wrong code bits."""
    code = " + ".join(f"{2 ** weight}*(v(code{pin}) > vdd/2)" for weight, pin in enumerate(bits))
    node = "node" if connected else "nowhere"
    law_pu = r_pu.replace("code", "v(code)")
    law_pd = r_pd.replace("code", "v(code)")
    return f""".subckt replica_leg code0 code1 code2 code3 code4 code5 code6 half node vdd vss
.param pullup=0
bcode code vss V={code} + {half_weight}*(v(half) > vdd/2)
bup vdd {node} I=pullup*(v(vdd) - v({node}))/(rspread*({law_pu}))
bdown {node} vss I=(1 - pullup)*v({node})/(rspread*({law_pd}))
rnowhere nowhere vss 1k
.ends replica_leg
"""


def comparator_strongarm(offset_mv=0.0, step_mv=0.8, ladder_mv=1.8, bump_code=64, bump_mv=0.0,
                         trim_sign=1, clk_to_q_ps=30.0, outp_edge_ps=10.0, outn_edge_ps=10.0,
                         stuck_bit=None, static_ohm=70000, clocked_ua=0.0, outp_net="outp"):
    """Clocked comparator with a known input offset and a trim of known step.

    trimp - trimn is ladder_mv a code about code 64, plus bump_mv on every code from bump_code up,
    and the trim gain is step_mv/ladder_mv, so the trip point of code c is offset_mv less the gain
    times that difference. The decision is taken on clk rising, and each output crosses mid-rail
    clk_to_q_ps plus half its edge later. trim_sign=-1 turns the trim the wrong way, stuck_bit holds
    one trim bit low, and outp_net="open" leaves outp tied low.
    """
    bits = " + ".join(f"{2 ** k}*(v(trim{k}) > v(vdd)/2)" for k in range(7) if k != stuck_bit)
    gain = trim_sign * step_mv / ladder_mv
    return f""".subckt comparator_strongarm inp inn short trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk outp outn vdd vss
.model sa_clk adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-13 fall_delay=1e-13)
.model sa_sign adc_bridge(in_low=0 in_high=0 rise_delay=1e-13 fall_delay=1e-13)
.model sa_flop d_dff(clk_delay={clk_to_q_ps}p set_delay=1p reset_delay=1p rise_delay=1e-13 fall_delay=1e-13 ic=0)
.model sa_outp dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise={outp_edge_ps}p t_fall={outp_edge_ps}p)
.model sa_outn dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise={outn_edge_ps}p t_fall={outn_edge_ps}p)
bcode code vss V={bits}
bdac dac vss V={ladder_mv}m*(v(code) - 64) + {bump_mv}m*(v(code) > {bump_code} - 0.5)
btrimp trimp vss V=v(vdd)/2 + v(dac)/2
btrimn trimn vss V=v(vdd)/2 - v(dac)/2
bdiff diff vss V=(v(short) > v(vdd)/2 ? 0 : v(inp) - v(inn)) + {gain}*(v(trimp) - v(trimn)) - {offset_mv}m
aclk [clk] [ck] sa_clk
asign [diff] [sign] sa_sign
aflop sign ck NULL NULL q qb sa_flop
aoutp [q] [{outp_net}] sa_outp
aoutn [qb] [outn] sa_outn
rkeep outp vss 1meg
rstatic vdd vss {static_ohm}
bclocked vdd vss I={clocked_ua}u*(v(clk) > v(vdd)/2)
.ends comparator_strongarm
"""


def divider_static(delay_ps=20.0, modulus=2):
    """The phase monitor's static divide-by-2 in gates, the same toggle flop as divider_tspc with the
    nodes m and s that the bench starts in place of x, y and z."""
    text = divider_tspc(delay_ps, modulus).replace("divider_tspc", "divider_static")
    text = text.replace("* the bench sets initial states on x, y and z", "* the bench sets initial states on m and s")
    return text.replace("rx x vss 1meg\nry y vss 1meg\nrz z vss 1meg\n", "rm m vss 1meg\nrs s vss 1meg\n")


HELD_GATES = """.model sa_clock dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)
.model sa_fast d_dff(clk_delay=1e-13 set_delay=1p reset_delay=1p rise_delay=1e-13 fall_delay=1e-13 ic=0)
.model sa_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model sa_xor d_xor(rise_delay=1e-13 fall_delay=1e-13)
"""


def _held_phase_ramps():
    """hold_high and hold_low count nanoseconds as volts from the last rising and the last falling clock
    edge, and drop back to zero within a few ps of the next edge."""
    return """aclockbit [ck] [clock] sa_clock
chigh hold_high vss 1f
bhigh vss hold_high I=1u*v(clock) - 1m*v(hold_high)*(1 - v(clock))
clow hold_low vss 1f
blow vss hold_low I=1u*(1 - v(clock)) - 1m*v(hold_low)*v(clock)
"""


def _held_node(node, level, ramp, up, down, missing):
    """A held node at the rail its level (0 or 1) gives, leaving it at `up` mV/ps while it is held low
    and `down` mV/ps while it is held high, with the ramp of its hold phase."""
    name = f"{node}_missing" if node in missing else node
    return (f"b{node} {name} vss V=v(vdd)*({level}) + v({ramp})*((1 - ({level}))*({up}) - ({level})*({down}))\n")


def _leak(devices, slopes):
    """The droop slope that the shifted devices among `devices` set: a device leaks only while the
    bench gives it a shift of more than 1 mV."""
    terms = [f"(v(shift_{device}) > 1e-3 ? {slopes.get(device, 0.0)} : 0)" for device in devices]
    return " + ".join(terms) if terms else "0"


def _shift_sources(devices, lost=()):
    """A zero-volt source for each holding device, which the test sets where the bench sets delvtrand.
    A lost device has no source, so nothing can set its shift."""
    return "".join(f"r{device} shift_{device} vss 1k\n" if device in lost else f"v{device} shift_{device} vss 0\n"
                   for device in devices)


def divider_tspc_held(slopes=None, nominal=0.0, both_edges=False, missing=(), lost=(), delay_ps=20.0):
    """divider_tspc with x, y and z held as in the cell: x and y while clk is high, z while it is low.
    A shifted holding device (np2 on x held 0, np3 on y held 0, nn2 on y held 1, nn4 on z held 1, np4 on
    z held 0) moves its node off the rail at slopes[device] mV/ps from the edge that starts the hold,
    and nominal adds that slope to every held node. both_edges makes a stage that toggles on both edges,
    missing leaves a node out and lost drops a device's shift source."""
    slopes = slopes or {}
    toggle = ("atoggle_rise qbit_rise ck NULL NULL bit_rise qbit_rise sa_fast\n"
              "ackinv ck ckb sa_inv\n"
              "atoggle_fall qbit_fall ckb NULL NULL bit_fall qbit_fall sa_fast\n"
              "aboth [bit_rise bit_fall] bit sa_xor\n") if both_edges else \
        "atoggle qbit ck NULL NULL bit qbit sa_fast\n"
    x_level = "v(clock)*v(state) + (1 - v(clock))*(1 - v(state))"
    y_level = "1 - v(clock)*v(state)"
    z_level = "v(state)"
    lines = [
        ".subckt divider_tspc clk q qb vdd vss",
        BRIDGES + HELD_GATES.rstrip("\n"),
        f".model sa_late d_buffer(rise_delay={delay_ps}p fall_delay={delay_ps}p)",
        "aclk [clk] [ck] sa_in",
        toggle.rstrip("\n"),
        "astate [bit] [state] sa_clock",
        "alate bit late sa_late",
        "alateb late lateb sa_inv",
        "aout [late lateb] [q qb] sa_out",
        _held_phase_ramps().rstrip("\n"),
        _shift_sources(("np2", "np3", "nn2", "nn4", "np4"), lost).rstrip("\n"),
        _held_node("x", x_level, "hold_high", f"{nominal} + {_leak(['np2'], slopes)}", "0", missing).rstrip("\n"),
        _held_node("y", y_level, "hold_high", f"{nominal} + {_leak(['np3'], slopes)}",
                   f"{nominal} + {_leak(['nn2'], slopes)}", missing).rstrip("\n"),
        _held_node("z", z_level, "hold_low", f"{nominal} + {_leak(['np4'], slopes)}",
                   f"{nominal} + {_leak(['nn4'], slopes)}", missing).rstrip("\n"),
        ".ends divider_tspc",
    ]
    return "\n".join(lines) + "\n"


def divider_static_held(slopes=None, nominal=0.0, both_edges=False, missing=(), lost=(), delay_ps=20.0):
    """The phase monitor's static stage with m held while clk is high and s while it is low. A shifted
    master pass-gate device (nnm, npm) moves m, and a shifted slave one (nns, nps) moves s, off either
    rail at slopes[device] mV/ps; the other options are those of divider_tspc_held."""
    text = divider_tspc_held({}, 0.0, both_edges, (), (), delay_ps)
    text = text.replace("divider_tspc", "divider_static")
    start = text.index("vnp2 ")
    text = text[:start] + "".join(line for line in text[start:].splitlines(True)
                                  if line.startswith(".ends"))
    slopes = slopes or {}
    m_level = "v(clock)*v(state) + (1 - v(clock))*(1 - v(state))"
    s_level = "1 - v(state)"
    master = f"{nominal} + {_leak(['nnm', 'npm'], slopes)}"
    slave = f"{nominal} + {_leak(['nns', 'nps'], slopes)}"
    body = (_shift_sources(("nnm", "npm", "nns", "nps"), lost)
            + _held_node("m", m_level, "hold_high", master, master, missing)
            + _held_node("s", s_level, "hold_low", slave, slave, missing)
            + f"bmb mb vss V=v(vdd)*(1 - ({m_level}))\n")
    return text.replace(".ends divider_static", body + ".ends divider_static")


def serializer_2to1_held(slopes=None, nominal=0.0, missing=(), lost=(), leak_follows_shift=True, stuck=False):
    """serializer_2to1 with x0 = d0 and y1b = not d1 taken on clk rising and held while clk is low, and
    q showing x0. A shifted holding device (npx0c on x0 held 0, nnx0c on x0 held 1, npy1c and nny1c on
    y1b) moves its node off the rail at slopes[device] mV/ps from the falling edge. Each holding device's
    off current is 1 nA times exp(shift/30 mV), the same for every shift if leak_follows_shift is False,
    and stuck holds x0 low."""
    slopes = slopes or {}
    devices = ("npx0c", "nnx0c", "npy1c", "nny1c")
    x0_level = "0" if stuck else "v(bit0)"
    lines = [
        ".subckt serializer_2to1 d0 d1 clk clkb q vdd vss",
        BRIDGES + HELD_GATES.rstrip("\n"),
        ".model sa_q dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=4p t_fall=4p)",
        "ain [d0 d1 clk] [a0 a1 ck] sa_in",
        "ainv1 a1 a1b sa_inv",
        "ax0 a0 ck NULL NULL b0 NULL sa_fast",
        "ay1 a1b ck NULL NULL b1 NULL sa_fast",
        "abits [b0 b1] [bit0 bit1] sa_clock",
        _held_phase_ramps().rstrip("\n"),
        _shift_sources(devices, lost).rstrip("\n"),
        _held_node("x0", x0_level, "hold_low", f"{nominal} + {_leak(['npx0c'], slopes)}",
                   f"{nominal} + {_leak(['nnx0c'], slopes)}", missing).rstrip("\n"),
        _held_node("y1b", "v(bit1)", "hold_low", f"{nominal} + {_leak(['npy1c'], slopes)}",
                   f"{nominal} + {_leak(['nny1c'], slopes)}", missing).rstrip("\n"),
        "bq q vss V=v(x0)",
    ]
    for device in devices:
        law = f"exp(v(shift_{device})/0.03)" if leak_follows_shift and device not in lost else "1"
        lines.append(f"bids_{device} ids_{device} vss V=1n*{law}")
    lines.append(".ends serializer_2to1")
    return "\n".join(lines) + "\n"


def serializer_2to1_timed(setup_rise_ps, setup_fall_ps, clk_to_x_ps=15.0):
    """serializer_2to1 with known capture timing for the 16:8 capture fixture. Each input reaches its
    flop setup_rise_ps after a rising and setup_fall_ps after a falling change, as in retime_flop, and
    the flops drive the analog nodes x0 and y1b (y1b inverted) that the fixture reads. A pulse at 20 ps
    loads the inputs' starting levels, as the fixture's initial conditions do on the transistor nodes."""
    return f""".subckt serializer_2to1 d0 d1 clk clkb q vdd vss
vload load vss pwl(0 0 19p 0 20p 0.7 22p 0.7 23p 0)
{BRIDGES}.model sa_delay d_buffer(rise_delay={setup_rise_ps}p fall_delay={setup_fall_ps}p)
.model sa_flop d_dff(clk_delay={clk_to_x_ps}p set_delay=1p reset_delay=1p rise_delay=1e-13 fall_delay=1e-13 ic=0)
.model sa_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model sa_sel d_or(rise_delay=1e-13 fall_delay=1e-13)
.model sa_and d_and(rise_delay=1e-13 fall_delay=1e-13)
ain [d0 d1 clk load] [a0 a1 edge start] sa_in
aclock [edge start] ck sa_sel
ackb ck nck sa_inv
adelay0 a0 b0 sa_delay
adelay1 a1 b1 sa_delay
ax0 b0 ck NULL NULL x0d NULL sa_flop
ay1 b1 ck NULL NULL y1d y1bd sa_flop
ax1 y1d nck NULL NULL x1d NULL sa_flop
ahigh [x1d ck] h sa_and
alow [x0d nck] l sa_and
asel [h l] qd sa_sel
aout [x0d y1bd qd] [x0 y1b q] sa_out
.ends serializer_2to1
"""
