#!/usr/bin/env python3
"""Writes spice/phase_detector.sp and spice/phase_detector_inputs.sp."""

import sys
from pathlib import Path

cfg = dict(src=24, snk=16, sw=12, ls=4, wk=1, cx=25.0, cs=8.0, rb=40.0, nb=2, vcfrac=0.1, rtg=12,
           out=str(Path(__file__).resolve().parents[1] / "spice" / "phase_detector.sp"),
           inputs_out=str(Path(__file__).resolve().parents[1] / "spice" / "phase_detector_inputs.sp"))
for a in sys.argv[1:]:
    k, v = a.split("=")
    cfg[k] = type(cfg[k])(v)

L = []
WIRES = []


def label(text):
    L.append("")
    L.append(f"* {text}")


def note(text):
    for line in text.split("\n"):
        L.append(f"* {line}")


def dev(name, d, g, s, b, model, n, why=""):
    j = (f"asej={{{n}*fin_area}} adej={{{n}*fin_area}} psej={{{n}*fin_perim+end_perim}} "
         f"pdej={{{n}*fin_perim+end_perim}}")
    L.append(f"{name} {d} {g} {s} {b} {model} l=20n nfin={n} {j}" + (f" $ {why}" if why else ""))


def wire(*nets):
    WIRES.extend(nets)


def inv(name, out, inp, n=1, p=1, flav="slvt", lo="vss", hi="vdd", why="", whyp=None):
    dev(f"Nn{name}", out, inp, lo, "vss", f"nmos_{flav}", n, why)
    dev(f"Np{name}", out, inp, hi, "vdd", f"pmos_{flav}", p, whyp if whyp is not None else why)
    wire(out)


def nand2(name, out, a, b, n=1, p=1, why="minimum"):
    dev(f"Nn{name}a", out, a, f"{name}_s", "vss", "nmos_slvt", n, why)
    dev(f"Nn{name}b", f"{name}_s", b, "vss", "vss", "nmos_slvt", n, why)
    dev(f"Np{name}a", out, a, "vdd", "vdd", "pmos_slvt", p, why)
    dev(f"Np{name}b", out, b, "vdd", "vdd", "pmos_slvt", p, why)
    wire(out, f"{name}_s")


def nor2(name, out, a, b, n=1, p=1, why="minimum"):
    dev(f"Nn{name}a", out, a, "vss", "vss", "nmos_slvt", n, why)
    dev(f"Nn{name}b", out, b, "vss", "vss", "nmos_slvt", n, why)
    dev(f"Np{name}a", f"{name}_s", a, "vdd", "vdd", "pmos_slvt", p, why)
    dev(f"Np{name}b", out, b, f"{name}_s", "vdd", "pmos_slvt", p, why)
    wire(out, f"{name}_s")


def tg(name, a, b, gn, gp, n=1, p=1, flav="slvt", why="", whyp=None):
    dev(f"Nn{name}", a, gn, b, "vss", f"nmos_{flav}", n, why)
    dev(f"Np{name}", a, gp, b, "vdd", f"pmos_{flav}", p, whyp if whyp is not None else why)


def dff(name, clk, clkb, d, q):
    tg(f"{name}m", d, f"{name}_m", clkb, clk, 1, 1, why="master, minimum")
    inv(f"{name}mi", f"{name}_mb", f"{name}_m", 1, 1, why="minimum")
    tg(f"{name}s", f"{name}_mb", f"{name}_s", clk, clkb, 1, 1, why="slave, minimum")
    inv(f"{name}si", q, f"{name}_s", 2, 2, why="two fins for the gates that q drives")
    wire(f"{name}_m", f"{name}_s")


lines = ["k0", "k90", "k180", "k270"]

label("phase taps")
note("Every line carries the same taps, used or not, so the four lines see the same load.")
for l in lines:
    inv(f"tap1_{l}", f"tb_{l}", l, 1, 1, why="one fin, the only gate on the line besides the rotation")
    inv(f"tap2_{l}", f"ck_{l}", f"tb_{l}", 3, 3, why="clock of up to three flops")
    inv(f"tap3_{l}", f"ckb_{l}", f"ck_{l}", 2, 2, why="clock complement of up to three flops")
    inv(f"ctap_{l}", f"ct_{l}", f"tb_{l}", 3, 3, why="into the routing flop's clock mux")

label("rotation")
note("Stage j takes line j + r, so each line passes through every stage in turn as the chop moves r.")
for j in range(4):
    for r in range(4):
        tg(f"rot{j}{r}", lines[(j + r) % 4], f"si{j}", f"rot{r}", f"rotb{r}", 4, 4,
           why="4 fins: under 1 ps into the stage input, so their spread moves the edges little" if (j, r) == (0, 0) else "as Nnrot00",
           whyp="as Nnrot00")
    wire(f"si{j}")

label("input stages")
for j in range(4):
    inv(f"st{j}", f"sb{j}", f"si{j}", 4, 5, why="drives the second inverter and the xor copy" if j == 0 else "as Nnst0",
        whyp="5 fins to the NMOS 4 put the threshold at mid-rail at ss (318 mV of 332 with 4)" if j == 0 else "as Npst0")
    inv(f"sti{j}", f"s{j}", f"sb{j}", 6, 6, why="6 fins: sharp edges into the two mux gates and the bridge drivers behind them" if j == 0 else "as Nnsti0")

# The taps, rotation and input stages are all that the phase nets see, so they form their own
# subcircuit, which the decks that copy the lane's phase nets instance as the detector's load.
INPUTS, INPUT_WIRES = L[:], WIRES[:]
INPUT_PORTS = (lines + [f"rot{r}" for r in range(4)] + [f"rotb{r}" for r in range(4)]
               + [f"{kind}_{l}" for kind in ("ck", "ckb", "ct") for l in lines]
               + [f"s{j}" for j in range(4)] + [f"sb{j}" for j in range(4)])
L.clear()
WIRES.clear()


def xor(name, a, b):
    a, b = "x" + a, "x" + b
    ab, bb = "xsb" + a[2:], "xsb" + b[2:]
    first = name == "x1"
    tg(f"{name}t", bb, name, a, ab, 4, 4, why="4 fins: full swing inside a 40 ps slot into the mux and drivers" if first else "as Nnx1t",
       whyp="as Nnx1t")
    tg(f"{name}c", b, name, ab, a, 4, 4, why="as Nnx1t")
    wire(name)


label("xor drive")
note("The xors take copies of the stage outputs. Each xor swaps its output node between b and its\n"
     "complement whenever a switches, and on the stage outputs themselves that kick landed in the middle\n"
     "of the I edges at select 0, so the I pair read differently with the Q pair's errors.")
for j in range(4):
    inv(f"xd{j}", f"xs{j}", f"sb{j}", 4, 4, why="copy of s for the xors, as strong as the stage was" if j == 0 else "as Nnxd0")
    inv(f"xdb{j}", f"xsb{j}", f"s{j}", 4, 4, why="copy of sb for the xors" if j == 0 else "as Nnxdb0")

label("xor gates for select 2")
note("Each xor passes b or its complement, as a picks.")
for n, a, b in (("x1", "s0", "s1"), ("y2", "s1", "s2"), ("x2", "s2", "s3"), ("y1", "s3", "s0")):
    xor(n, a, b)

label("bridge inputs")
note("Select 2 takes the xor gates, selects 0 and 1 the stages 0 and 2 on both pairs.")
for n, x, st in (("p1", "x1", "s0"), ("m1", "y2", "s2"), ("p2", "x2", "s0"), ("m2", "y1", "s2")):
    first = n == "p1"
    tg(f"mx{n}", x, f"d{n}", "sel2", "nsel2", 4, 4, why="4 fins, as fast as the stage behind it" if first else "as Nnmxp1",
       whyp="as Nnmxp1")
    tg(f"ms{n}", st, f"d{n}", "nsel2", "sel2", 4, 4, why="as Nnmxp1")
    wire(f"d{n}")

label("switch drivers")
note("The PMOS switch gates swing between vdd and vc and the NMOS switch gates between vss and vcn,\n"
     "which keeps the switches near saturation and halves the charge that each edge couples into ba and bb.\n"
     "Each input opens a source switch into one side and a sink switch out of the other, so that when\n"
     "both inputs of a pair are low for a moment, the source and the sink stop together and the\n"
     "common mode holds.")
ls, wk = cfg["ls"], cfg["wk"]
for n in ("p1", "m1", "p2", "m2"):
    inv(f"d{n}i", f"d{n}b", f"d{n}", 2, 2, why="complement for the sink switch driver" if n == "p1" else "as Nndp1i")
inv("pgf1", "pg_f1", "dp1", ls, wk, lo="vc", why="pulls the PMOS switch on quickly", whyp="one fin, the off edge")
inv("pgr1", "pg_r1", "dm1", ls, wk, lo="vc", why="as Nnpgf1", whyp="as Nppgf1")
inv("ngf1", "ng_f1", "dp1b", wk, ls, hi="vcn", why="one fin, the off edge", whyp="pulls the NMOS switch on quickly")
inv("ngr1", "ng_r1", "dm1b", wk, ls, hi="vcn", why="as Nnngf1", whyp="as Npngf1")
inv("pgf2", "pg_f2", "dp2", ls, wk, lo="vc", why="as Nnpgf1", whyp="as Nppgf1")
inv("pgr2", "pg_r2", "dm2", ls, wk, lo="vc", why="as Nnpgf1", whyp="as Nppgf1")
inv("ngf2", "ng_f2", "dp2b", wk, ls, hi="vcn", why="as Nnngf1", whyp="as Npngf1")
inv("ngr2", "ng_r2", "dm2b", wk, ls, hi="vcn", why="as Nnngf1", whyp="as Npngf1")

label("bridge")
note("One source and one sink, always steered, so neither ever stops. Pair 1 sends the source to ba\n"
     "and takes the sink from bb while dp1 is high, the other way round while dm1 is high.")
s = cfg["sw"]
dev("Npsrc", "sp", "vbp", "vdd", "vdd", "pmos_rvt", cfg["src"], f"{cfg['src']} rvt fins, 12 times the replica: about 40 uA")
dev("Nnsnk", "sn", "vbn", "vss", "vss", "nmos_rvt", cfg["snk"], f"{cfg['snk']} rvt fins, 8 times the bias diode: about 40 uA")
first = True
for n, pout, nin in (("f1", "ba", "bb"), ("r1", "bb", "ba"), ("f2", "ba", "bb"), ("r2", "bb", "ba")):
    dev(f"Np{n}", pout, f"pg_{n}", "sp", "vdd", "pmos_lvt", s, f"{s} lvt fins keep the switch near saturation at 40 uA" if first else "as Npf1")
    dev(f"Nn{n}", nin, f"ng_{n}", "sn", "vss", "nmos_lvt", s, "as Npf1")
    first = False
L.append(f"Cs_a ba vbp {{{cfg['cs']}f*cspread}} $ common-mode feedback into the source gate")
L.append(f"Cs_b bb vbp {{{cfg['cs']}f*cspread}} $ as Cs_a")
wire("sp", "sn", "ba", "bb", "vbp")

label("bias")
vf = cfg["vcfrac"]
L.append(f"Rvc_top vdd vcn {{{vf * 60:.4g}k*rspread}} $ vcn at {1 - vf:g} vdd, the NMOS switch gate level")
L.append(f"Rvc_mid vcn vc {{{(1 - 2 * vf) * 60:.4g}k*rspread}} $ about 10 uA through the divider")
L.append(f"Rvc_bot vc vss {{{vf * 60:.4g}k*rspread}} $ vc at {vf:g} vdd, the PMOS switch gate level")
L.append("Cvc vc vss {200f*cspread} $ holds vc against the driver edges")
L.append("Cvcn vcn vss {200f*cspread} $ as Cvc")
L.append("Rtop vdd vref {20k*rspread} $ reference at vdd/2 for the port")
L.append("Rbot vref vss {20k*rspread} $ as Rtop")
L.append("Cref vref vss {300f*cspread} $ holds vref against the port reset")
note("The integrators and the idle bridge work into their own reference, vx. The bridge's common-mode\n"
     "current moves vx by some tens of millivolts, which would otherwise shift the port.")
L.append("Rxtop vdd vx {20k*rspread} $ as Rtop")
L.append("Rxbot vx vss {20k*rspread} $ as Rtop")
L.append("Cxref vx vss {300f*cspread} $ takes the reset charge of the integrators")
L.append(f"Rbias vdd vbn {{{cfg['rb']:g}k*rspread}} $ about 9 uA into the bias diode")
L.append("Cbn vbn vss {50f*cspread} $ holds vbn against the sink's drain")
dev("Nnbias", "vbn", "vbn", "vss", "vss", "nmos_rvt", cfg["nb"], "bias diode")
dev("Nnrep", "vbp0", "vbn", "vss", "vss", "nmos_rvt", cfg["nb"], "mirrors the bias into the PMOS replica")
dev("Nprep", "vbp0", "vbp0", "vdd", "vdd", "pmos_rvt", max(1, round(cfg["nb"] * cfg["src"] / cfg["snk"])),
    "replica of the source at the sink's current density")
wire("vbn", "vbp0", "vc", "vcn", "vref", "vx")

label("integrators")
for x in ("x1p", "x1n", "x2p", "x2n"):
    first = x == "x1p"
    L.append(f"C{x} {x} vss {{{cfg['cx']:g}f*cspread}} $ " + ("about 7 mV at the port for 1 ps of pair imbalance a period" if first else "as Cx1p"))
    tg(f"rx_{x}", x, "vx", "rstx", "rstxb", 6, 6, "lvt", why="6 lvt fins clear the integrator in 100 ps" if first else "as Nnrx_x1p",
       whyp="as Nnrx_x1p")
    wire(x)

label("routing")
note("The bridge works into x1 during the first half of the window and into x2, the other way round,\n"
     "during the second, and into vref in between. Both halves open and close on one flop and one\n"
     "chain, so that their widths match. Only the last gate of each half is its own, and it is large.")
r = cfg["rtg"]
tg("r1_b", "bb", "x1p", "ra1", "ra1b", r, r, "lvt", why=f"{r} lvt fins, small drop at 40 uA")
tg("r1_a", "ba", "x1n", "ra1", "ra1b", r, r, "lvt", why="as Nnr1_b")
tg("r2_a", "ba", "x2p", "ra2", "ra2b", r, r, "lvt", why="as Nnr1_b")
tg("r2_b", "bb", "x2n", "ra2", "ra2b", r, r, "lvt", why="as Nnr1_b")
tg("rab_a", "ba", "vx", "rab", "rabb", r, r, "lvt", why="as Nnr1_b")
tg("rab_b", "bb", "vx", "rab", "rabb", r, r, "lvt", why="as Nnr1_b")
tg("rab_v", "vbp", "vbp0", "rab", "rabb", 2, 2, "rvt", why="resets the source gate between the halves")

label("port")
tg("rp_p", "outp", "vref", "rstp", "rstpb", 4, 4, "lvt", why="holds the port at vref while the window runs")
tg("rp_n", "outn", "vref", "rstp", "rstpb", 4, 4, "lvt", why="as Nnrp_p")
for x, o in (("x1p", "outp"), ("x2p", "outp"), ("x1n", "outn"), ("x2n", "outn")):
    tg(f"cb_{x}", x, o, "cmb", "cmbb", 4, 4, "rvt", why="rvt, so the held port leaks little at ss" if x == "x1p" else "as Nncb_x1p")
wire("outp", "outn")

label("select decode")
inv("sel0i", "sel0b", "sel0", why="minimum"); inv("sel1i", "sel1b", "sel1", why="minimum")
nand2("nsel3", "nsel3", "sel0", "sel1"); inv("sel3i", "sel3", "nsel3", why="minimum")
nor2("sel2", "sel2", "sel1b", "sel0"); inv("nsel2", "nsel2", "sel2", why="minimum")

label("window retiming")
note("window is taken on k90 and then on k0, which leaves 120 ps from the k90 flop to the first\n"
     "half. The first half so opens on the second k0 edge after window rises, a whole period after the\n"
     "edge that meets the new phase codes. A later start would push the end of the second half past\n"
     "the comparator clock. window must arrive before the first k90 rising edge after the cw edge that\n"
     "raises it (82 to 136 ps after cw over the corners in the phasecal bench); a later window is taken\n"
     "a k0 period later, and the halves become three and five periods.")
dff("fw90", "ck_k90", "ckb_k90", "window", "w90"); inv("w90i", "w90b", "w90", why="minimum")
dff("fw0", "ck_k0", "ckb_k0", "w90", "w0"); inv("w0i", "w0b", "w0", why="minimum")
dff("fc1", "ck_k0", "ckb_k0", "c1", "c1r")
nand2("c1c", "c1n", "c1", "c1r")

label("first half")
note("fa rises with w0 and falls after four k0 periods, counted on c1.")
dev("Nnd1a", "d1b", "w90", "d1_n1", "vss", "nmos_slvt", 1, "minimum")
dev("Nnd1b", "d1_n1", "w0b", "vss", "vss", "nmos_slvt", 1, "minimum")
dev("Nnd1d", "d1b", "fa", "d1_n3", "vss", "nmos_slvt", 1, "minimum")
dev("Nnd1e", "d1_n3", "c1n", "vss", "vss", "nmos_slvt", 1, "minimum")
dev("Npd1a", "d1_p", "w90", "vdd", "vdd", "pmos_slvt", 1, "minimum")
dev("Npd1b", "d1_p", "w0b", "vdd", "vdd", "pmos_slvt", 1, "minimum")
dev("Npd1d", "d1b", "fa", "d1_p", "vdd", "pmos_slvt", 1, "minimum")
dev("Npd1e", "d1b", "c1n", "d1_p", "vdd", "pmos_slvt", 1, "minimum")
wire("d1b", "d1_n1", "d1_n3", "d1_p")
inv("d1i", "d1", "d1b", why="minimum")
dff("ffa", "ck_k0", "ckb_k0", "d1", "fa"); inv("fai", "fab", "fa", why="minimum")

label("second half")
note("q270 follows fa by three quarters of a period and lasts four periods, and the routing flop\n"
     "takes it on k180 (selects 0 and 1) or k90 (select 2), where the rotated bridge is in the\n"
     "same state as at the start of the first half.")
nand2("q270d", "q270db", "w0", "fab"); inv("q270i", "q270d", "q270db", why="minimum")
dff("fq270", "ck_k270", "ckb_k270", "q270d", "q270")

label("chop")
note("The chop holds the alternate rotation from the window's arrival to the end of the first half.\n"
     "hold is the chop four gates later. It steers the routing and picks the routing flop's clock\n"
     "and input, and it changes only after the routing has closed.")
inv("w0d1", "w0d1", "w0b", why="minimum"); inv("w0d2", "w0bd", "w0d1", why="minimum")
nand2("cht", "cht", "window", "w0bd"); nand2("chn", "chop0", "cht", "fab")
inv("chd1", "chd1", "chop0", why="minimum"); inv("chd2", "chop", "chd1", 2, 2, why="drives the rotation decode")
inv("chi", "chopb", "chop", 2, 2, why="drives the rotation decode")
inv("hd1", "hd1", "chop", why="minimum"); inv("hd2", "hd2", "hd1", why="minimum")
inv("hd3", "holdb", "hd2", 2, 2, why="drives the clock and input muxes"); inv("hd4", "hold", "holdb", 2, 2, why="as Nnhd3")

label("routing flop")
note("Every clock tap ct_k0 to ct_k270 sees one mux gate, used or not.")
nand2("k0s", "k0sel", "holdb", "nsel3"); inv("k0si", "k0selb", "k0sel", why="minimum")
nor2("m180", "m180", "k0sel", "sel2", why="minimum"); inv("m180i", "m180b", "m180", why="minimum")
nor2("m90", "m90", "hold", "nsel2", why="minimum"); inv("m90i", "m90b", "m90", why="minimum")
tg("ckr0", "ct_k0", "ckr", "k0sel", "k0selb", 2, 2, why="clock of the first half, and of both at select 3")
tg("ckr180", "ct_k180", "ckr", "m180", "m180b", 2, 2, why="clock of the second half, selects 0 and 1")
tg("ckr90", "ct_k90", "ckr", "m90", "m90b", 2, 2, why="clock of the second half, select 2")
tg("ckr270", "ct_k270", "ckr", "vss", "vdd", 2, 2, why="off, loads ct_k270 as the others")
inv("ckri", "ckrb", "ckr", 2, 2, why="clock complement of the routing flop")
wire("ckr")
tg("dr1", "d1", "dr", "hold", "holdb", 1, 1, why="minimum")
tg("drq", "q270", "dr", "holdb", "hold", 1, 1, why="minimum")
wire("dr")
dff("fr", "ckr", "ckrb", "dr", "rq")
inv("ra0", "rab0", "rq", 2, 2, why="shared by both halves")
inv("ra00", "ras", "rab0", 6, 6, why="shared by both halves, drives the two half gates")
inv("rabd", "rab", "ras", 8, 8, why="drives the idle gates, 26 fins of each kind")
inv("rabi", "rabb", "rab", 8, 8, why="as Nnrabd")

label("half gates")
nand2("g1", "g1b", "ras", "hold", 6, 6, why="6 fins: the first half's own gates are large, so their spread is small")
inv("g1i", "ra1", "g1b", 12, 12, why="24 NMOS gate fins of r1 in a few ps")
inv("g1j", "ra1b", "ra1", 12, 12, why="24 PMOS gate fins of r1 in a few ps")
nand2("g2", "g2b", "ras", "holdb", 6, 6, why="as Nng1a")
inv("g2i", "ra2", "g2b", 12, 12, why="as Nng1i")
inv("g2j", "ra2b", "ra2", 12, 12, why="as Nng1j")

label("integrator reset, port reset and combine")
note("rstp holds the port at vref from w90 to q270. cmb joins x1 and x2 onto the port from the end\n"
     "of the second half until xr, a c1 flop that clears the integrators after the decision.")
dev("Nnina", "intb", "w90", "vss", "vss", "nmos_slvt", 1, "minimum")
dev("Nninb", "intb", "q270", "vss", "vss", "nmos_slvt", 1, "minimum")
dev("Nninc", "intb", "ra2", "vss", "vss", "nmos_slvt", 1, "minimum")
dev("Npina", "int_p1", "w90", "vdd", "vdd", "pmos_slvt", 2, "two fins for the three-high stack")
dev("Npinb", "int_p2", "q270", "int_p1", "vdd", "pmos_slvt", 2, "as Npina")
dev("Npinc", "intb", "ra2", "int_p2", "vdd", "pmos_slvt", 2, "as Npina")
wire("intb", "int_p1", "int_p2")
nor2("rpd", "rstp", "w90b", "q270", 2, 2, why="drives the port reset")
inv("rpi", "rstpb", "rstp", 2, 2, why="as Nnrpda")
inv("c1b", "c1b", "c1", why="minimum"); inv("c1bb", "c1d", "c1b", why="minimum")
inv("wini", "windowb", "window", why="minimum")
nand2("xrd", "xrdb", "intb", "windowb"); inv("xrdi", "xrdd", "xrdb", why="minimum")
dff("fxr", "c1b", "c1d", "xrdd", "xr")
nand2("xra", "xrw", "xr", "windowb")
nand2("rxa", "rsw", "window", "w90b", 2, 2, why="drives the reset nand")
nand2("rxo", "rstx", "rsw", "xrw", 2, 2, why="drives 24 reset gate fins")
inv("rxi", "rstxb", "rstx", 2, 2, why="as Nnrxoa")
nand2("cm", "cmbb", "intb", "xrw", 2, 2, why="drives 16 combine gate fins")
inv("cmi", "cmb", "cmbb", 2, 2, why="as Nncma")

label("rotation decode")
note("r1 = chop and not select 3, r0 = sel0 or sel1 and chop. Selects 0 and 1 swap the two lines of\n"
     "their pair and select 2 rotates all four by three. Select 3 holds rotation 1.")
dev("Nnrsa", "rselb", "sel0", "vss", "vss", "nmos_slvt", 1, "minimum")
dev("Nnrsb", "rselb", "sel1", "rsel_n", "vss", "nmos_slvt", 1, "minimum")
dev("Nnrsc", "rsel_n", "chop", "vss", "vss", "nmos_slvt", 1, "minimum")
dev("Nprsa", "rsel_p", "sel0", "vdd", "vdd", "pmos_slvt", 1, "minimum")
dev("Nprsb", "rselb", "sel1", "rsel_p", "vdd", "pmos_slvt", 1, "minimum")
dev("Nprsc", "rselb", "chop", "rsel_p", "vdd", "pmos_slvt", 1, "minimum")
wire("rselb", "rsel_n", "rsel_p"); inv("rseli", "rsel", "rselb", why="minimum")
nor2("r1d", "r1c", "chopb", "sel3", 2, 2, why="drives the rotation decode")
inv("r1i", "r1cb", "r1c", 2, 2, why="as Nnr1da")
nor2("rd0", "rot0", "r1c", "rsel", 3, 4, why="drives four rotation gates")
nor2("rd1", "rot1", "r1c", "rselb", 3, 4, why="as Nnrd0a")
nor2("rd2", "rot2", "r1cb", "rsel", 3, 4, why="as Nnrd0a")
nor2("rd3", "rot3", "r1cb", "rselb", 3, 4, why="as Nnrd0a")
for q in range(4):
    inv(f"rdi{q}", f"rotb{q}", f"rot{q}", 3, 3, why="drives four rotation gates")

def wire_loads(nets, skip=()):
    found, seen = [], {n.lower() for n in skip}
    for w in nets:
        if w.lower() not in seen:
            seen.add(w.lower())
            found.append(f"Cw_{w} {w} vss {{wire_c}}")
    return found


params = ".param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9"
# The input stages are a cell of their own, because the decks that copy the lane's phase nets load
# them with the stages alone.
inputs = ["* Generated by tools/gen_phase_detector.py; edit the generator, not this file",
          "* phase_detector_inputs: taps, rotation and input stages, the detector's whole load on the phase nets",
          "",
          f".subckt phase_detector_inputs {' '.join(INPUT_PORTS)} vdd vss",
          params] + INPUTS + ["", "* wire load"] + wire_loads(INPUT_WIRES) + [".ends phase_detector_inputs"]
open(cfg["inputs_out"], "w").write("\n".join(inputs) + "\n")
out = ["* Generated by tools/gen_phase_detector.py; edit the generator, not this file",
       "* phase_detector: pair-difference phase detector with chopped inputs and currents",
       "* Its input stages are phase_detector_inputs (spice/phase_detector_inputs.sp).",
       "",
       ".subckt phase_detector k0 k90 k180 k270 sel0 sel1 window c1 outp outn vdd vss",
        params,
        "",
        "* taps, rotation and input stages",
        f"xinputs {' '.join(INPUT_PORTS)} vdd vss phase_detector_inputs"] + L
out += ["", "* wire load"] + wire_loads(WIRES, skip=INPUT_WIRES) + [".ends phase_detector"]
open(cfg["out"], "w").write("\n".join(out) + "\n")
names = [l.split()[0].lower() for l in inputs + out if l and l[0] in "NRC"]
dups = {n for n in names if names.count(n) > 1 and not n.startswith("cw_")}
devices = sum(1 for l in INPUTS + L if l.startswith("N"))
print(devices, "devices", "DUPLICATES " + str(dups) if dups else "")
