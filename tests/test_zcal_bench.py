"""Known-answer checks of the zcal bench's log readers, Zout, worst-of and failure handling."""
import pathlib
import re
import sys
import threading

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/zcal"))

import zcal  # noqa: E402
from comparator_mismatch import threshold_shifts  # noqa: E402

SUPPLY = 0.7


def codes_log(trim=83, zpd=54, zpu=48, logic=None, supply=SUPPLY, end_time=None, drop=(), replace=None):
    """A seed log as ngspice and the logic print it."""
    stored = {"done": 1, "failed": 0, "timeout": 0, "trim": trim, "zpd": zpd, "zpu": zpu}
    stored.update(logic or {})
    lines = ["Reference value :  1.0e-09\rReference value :  2.0e-09\rzcal_logic_done = %d" % stored["done"]]
    lines += [f"zcal_logic_{name} = {stored[name]}" for name in ("failed", "timeout", "trim", "zpd", "zpu")]
    lines += [f"zcal_end_time = {end_time if end_time is not None else zcal.STOP:.6e}",
              f"zcal_supply = {supply}"]
    for prefix, code in (("trim", trim), ("pd", zpd), ("pu", zpu)):
        lines += [f"zcal_level_{prefix}{bit} = {supply if code >> bit & 1 else 1e-8}" for bit in range(7)]
    lines.append(zcal.DONE_MARK)
    text = "\n".join(lines)
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop))
    if replace:
        text = text.replace(*replace)
    return text


def zout_log(current_pu, current_pd, early_pu=None, early_pd=None, supply=SUPPLY, drop=()):
    lines = [f"zout_end_time = {zcal.ZOUT_STOP:.6e}", f"zout_supply = {supply}",
             f"zout_current_pu = {current_pu:.9e}", f"zout_current_pd = {current_pd:.9e}",
             f"zout_current_pu_early = {(early_pu or current_pu):.9e}",
             f"zout_current_pd_early = {(early_pd or current_pd):.9e}", zcal.ZOUT_DONE_MARK]
    return "\n".join(line for line in lines if not any(line.startswith(name) for name in drop))


# codes

def test_known_log_gives_known_codes():
    assert zcal.read_codes(codes_log()) == (83, 54, 48)
    assert zcal.read_codes(codes_log(trim=2, zpd=125, zpu=2)) == (2, 125, 2)


def test_pull_down_and_pull_up_lines_are_not_swapped():
    assert zcal.read_codes(codes_log(zpd=100, zpu=30)) == (83, 100, 30)


@pytest.mark.parametrize("drop", ["zcal_level_pd3", "zcal_logic_zpu", "zcal_supply", "zcal_end_time",
                                  zcal.DONE_MARK, "zcal_logic_done"])
def test_missing_line_fails(drop):
    with pytest.raises(zcal.ZcalError):
        zcal.read_codes(codes_log(drop=(drop,)))


@pytest.mark.parametrize("replace", [("zcal_level_trim0 = 0.7", "zcal_level_trim0 = 0.35"),
                                     ("zcal_level_trim0 = 0.7", "zcal_level_trim0 = nan"),
                                     ("zcal_level_trim0 = 0.7", "zcal_level_trim0 = high"),
                                     ("zcal_supply = 0.7", "zcal_supply = 0.07")])
def test_garbled_line_fails(replace):
    with pytest.raises(zcal.ZcalError):
        zcal.read_codes(codes_log(replace=replace))


def test_short_transient_fails():
    with pytest.raises(zcal.ZcalError):
        zcal.read_codes(codes_log(end_time=zcal.STOP / 2))


def test_lines_that_disagree_with_the_logic_fail():
    with pytest.raises(zcal.ZcalError):
        zcal.read_codes(codes_log(logic={"zpd": 55}))


@pytest.mark.parametrize("codes", [{"zpd": 0}, {"zpd": 1}, {"zpd": 126}, {"zpd": 127}, {"zpu": 1},
                                   {"zpu": 126}, {"trim": 0}, {"trim": 127}])
def test_search_at_an_end_is_a_failed_calibration(codes):
    with pytest.raises(zcal.CalibrationFailed):
        zcal.read_codes(codes_log(**codes))


@pytest.mark.parametrize("logic", [{"failed": 1}, {"timeout": 1}, {"done": 0}])
def test_calibration_that_the_logic_failed_fails(logic):
    with pytest.raises(zcal.CalibrationFailed):
        zcal.read_codes(codes_log(logic=logic))


# Zout

def test_known_currents_give_known_zout():
    # a quarter of 0.7 V across each side: 3.5 mA is 50 ohm, 3.888... mA is 45 ohm
    pull_up, pull_down = zcal.read_zout(zout_log(0.175 / 50, 0.175 / 45))
    assert pull_up == pytest.approx(50.0, abs=1e-6)
    assert pull_down == pytest.approx(45.0, abs=1e-6)


def test_zout_scales_with_the_supply():
    assert zcal.leg_ohm(0.665, 0.665 / 4 / 52) == pytest.approx(52.0, abs=1e-9)


@pytest.mark.parametrize("current", [0.0, -3.5e-3, float("nan"), float("inf")])
def test_leg_without_current_fails(current):
    with pytest.raises(zcal.ZcalError):
        zcal.leg_ohm(SUPPLY, current)


def test_unsettled_current_fails():
    with pytest.raises(zcal.ZcalError):
        zcal.read_zout(zout_log(3.5e-3, 3.5e-3, early_pu=3.4e-3))


@pytest.mark.parametrize("drop", ["zout_current_pd", "zout_current_pu_early", "zout_supply",
                                  zcal.ZOUT_DONE_MARK])
def test_missing_driver_line_fails(drop):
    with pytest.raises(zcal.ZcalError):
        zcal.read_zout(zout_log(3.5e-3, 3.5e-3, drop=(drop,)))


# worst of the seeds

@pytest.mark.parametrize("values, worst", [([48.0, 53.5], 53.5), ([53.5, 48.0], 53.5),
                                           ([46.0, 52.0], 46.0), ([52.0, 46.0], 46.0)])
def test_farthest_from_50_ohm_in_both_orders(values, worst):
    assert zcal.farthest(values) == worst


def test_summary_prints_every_leg_and_fails_a_failed_seed():
    results = [zcal.SeedResult(1, 83, 54, 48, 49.6, 50.0), zcal.SeedResult(2, 83, 55, 47, 51.0, 47.5)]
    lines = zcal.summary(results, [(3, "the zpd search ended at code 127")])
    zouts = [float(line.split("=")[1]) for line in lines if line.startswith("zout_ohm =")]
    assert zouts == [49.6, 50.0, 51.0, 47.5, 0.0]
    assert "seeds = 2" in lines
    assert "zout_worst_ohm = 47.500" in lines


# mismatch

def test_replica_devices_follow_the_leg():
    text = (ROOT / "spice/replica_leg.sp").read_text()
    pull_up = dict(zcal.devices(text, "replica_leg", 1))
    pull_down = dict(zcal.devices(text, "replica_leg", 0))
    assert pull_up["npswitch"] == 64 and "nnswitch" not in pull_up
    assert pull_down["nnswitch"] == 48 and "npswitch" not in pull_down
    assert pull_down["nnfinger6"] == 64 and pull_up["npfinger6"] == 64


def test_unknown_condition_fails():
    text = ".subckt replica_leg a b\n.if (other == 1)\nN1 a b 0 0 nmos_rvt nfin=1\n.endif\n.ends\n"
    with pytest.raises(zcal.ZcalError):
        zcal.devices(text, "replica_leg", 1)


def test_comparator_draws_match_the_comparator_mismatch_bench():
    text = (ROOT / "spice/comparator_strongarm.sp").read_text()
    lines = zcal.mismatch_lines(3, text + (ROOT / "spice/replica_leg.sp").read_text(), 0.03)
    expected = threshold_shifts(3, zcal.devices(text, "comparator_strongarm"), 0.03)
    name, shift = expected[0]
    assert lines[0] == f"alter @n.xcmp.{name}[delvtrand] = {shift:.6e}"
    assert len(lines) == len(expected) + 2 * 11 + 27


# a seed that cannot run

@pytest.fixture
def bench(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_HEADER": "header.sp", "SIGNOFF_NETLIST": "cells.sp", "SIGNOFF_VDD": "0.7",
                        "SIGNOFF_RSPREAD": "1", "SIGNOFF_CSPREAD": "1", "SIGNOFF_VT_SIGMA": "0.03",
                        "SIGNOFF_DIR": str(tmp_path), "TURA_ZCAL_SEEDS": "1,2"}.items():
        monkeypatch.setenv(name, value)
    library = tmp_path / "tura_zcal_cosim.so"
    library.write_text("")
    monkeypatch.setattr(zcal, "LIBRARY", library)
    monkeypatch.setattr(zcal, "netlist_text", lambda corner: "")
    monkeypatch.setattr(zcal, "seed_deck", lambda *args: ("deck", zcal.STOP))
    monkeypatch.setattr(zcal, "zout_deck", lambda *args: "deck")
    return monkeypatch


def figures(output):
    return [line for line in output.splitlines() if line.startswith(("zout_ohm =", "seeds ="))]


def test_crashed_seed_fails_the_bench(bench, capsys):
    def run_deck(corner, name, text, mark):
        if name == "seed2":
            raise zcal.charz.BenchError("ngspice failed on seed2: exit 139")
        return None, {}, codes_log() if name.startswith("seed") else zout_log(3.5e-3, 3.5e-3)
    bench.setattr(zcal.charz, "run_deck", run_deck)
    assert zcal.main() == 1
    assert figures(capsys.readouterr().out) == ["zout_ohm = 50.000", "zout_ohm = 50.000", "zout_ohm = 0",
                                                "seeds = 1"]


def collapsing_runs(fine_collapses):
    """run_deck whose seed 2 collapses under the coarse step limit, and under the fine one too when
    fine_collapses; the deck writer records the step limit of each seed run."""
    steps, names = [], []

    def seed_deck(corner, seed, text, sigma, max_step, word):
        steps.append((seed, max_step))
        return "deck", zcal.STOP

    def run_deck(corner, name, text, mark):
        names.append(name)
        if name == "seed2" or (name == "seed2_fine" and fine_collapses):
            raise zcal.charz.BenchError(f"ngspice failed on {name}: doAnalyses: TRAN:  Timestep too small")
        return None, {}, codes_log() if name.startswith("seed") else zout_log(3.5e-3, 3.5e-3)

    return seed_deck, run_deck, steps, names


def test_collapsed_seed_runs_again_at_the_fine_step(bench, capsys):
    bench.setenv("TURA_WORKERS", "1")
    seed_deck, run_deck, steps, names = collapsing_runs(False)
    bench.setattr(zcal, "seed_deck", seed_deck)
    bench.setattr(zcal.charz, "run_deck", run_deck)
    assert zcal.main() == 0
    assert steps == [(1, zcal.MAX_STEP), (2, zcal.MAX_STEP), (2, zcal.FINE_STEP)]
    assert zcal.FINE_STEP < zcal.MAX_STEP
    assert "seed2_fine" in names
    output = capsys.readouterr().out
    assert figures(output) == ["zout_ohm = 50.000"] * 4 + ["seeds = 2"]
    rows = [line.split() for line in output.splitlines() if re.match(r"\s+[12]\s", line)]
    assert [row[-1] for row in rows] == ["5", "2"]


def test_seed_that_collapses_at_the_fine_step_fails_the_bench(bench, capsys):
    bench.setenv("TURA_WORKERS", "1")
    seed_deck, run_deck, steps, names = collapsing_runs(True)
    bench.setattr(zcal, "seed_deck", seed_deck)
    bench.setattr(zcal.charz, "run_deck", run_deck)
    assert zcal.main() == 1
    assert names.count("seed2_fine") == 1
    assert figures(capsys.readouterr().out)[-1] == "seeds = 1"


def test_failed_calibration_fails_the_figures(bench, capsys):
    def run_deck(corner, name, text, mark):
        if name == "seed2":
            return None, {}, codes_log(zpd=127)
        return None, {}, codes_log() if name.startswith("seed") else zout_log(3.5e-3, 3.5e-3)
    bench.setattr(zcal.charz, "run_deck", run_deck)
    assert zcal.main() == 0
    assert figures(capsys.readouterr().out) == ["zout_ohm = 50.000", "zout_ohm = 50.000", "zout_ohm = 0",
                                                "seeds = 1"]


# seeds side by side

def seed_runs(order):
    """run_deck that finishes the seeds in the given order. Each code pair gives its codes in ohm as
    Zout, and seeds 2 and 4 find the same codes."""
    codes = {1: (54, 48), 2: (52, 50), 3: (55, 47), 4: (52, 50)}
    zouts, finished, done = [], [], threading.Condition()

    def run_deck(corner, name, text, mark):
        if name.startswith("seed"):
            seed = int(name[4:])
            with done:
                done.wait_for(lambda: order.index(seed) == len(finished), timeout=5)
                finished.append(seed)
                done.notify_all()
            zpd, zpu = codes[seed]
            return None, {}, codes_log(zpd=zpd, zpu=zpu)
        zouts.append(name)
        zpu, zpd = (int(part) for part in re.findall(r"\d+", name))
        return None, {}, zout_log(0.25 * SUPPLY / zpu, 0.25 * SUPPLY / zpd)

    return run_deck, zouts


@pytest.mark.parametrize("workers, order", [("1", [1, 2, 3, 4]), ("4", [4, 3, 2, 1]), ("2", [2, 1, 4, 3])])
def test_seed_figures_do_not_depend_on_the_workers(bench, capsys, workers, order):
    bench.setenv("TURA_ZCAL_SEEDS", "1,2,3,4")
    bench.setenv("TURA_WORKERS", workers)
    run_deck, zouts = seed_runs(order)
    bench.setattr(zcal.charz, "run_deck", run_deck)
    assert zcal.main() == 0
    output = capsys.readouterr().out
    assert figures(output) == ["zout_ohm = 48.000", "zout_ohm = 54.000", "zout_ohm = 50.000",
                               "zout_ohm = 52.000", "zout_ohm = 47.000", "zout_ohm = 55.000",
                               "zout_ohm = 50.000", "zout_ohm = 52.000", "seeds = 4"]
    assert [line.split()[0] for line in output.splitlines()[3:7]] == ["1", "2", "3", "4"]
    assert sorted(zouts) == ["zout_pu47_pd55", "zout_pu48_pd54", "zout_pu50_pd52"]
    assert "zout_worst_ohm = 55.000" in output


def test_zout_run_that_fails_is_tried_again_by_the_next_seed(bench, capsys):
    bench.setenv("TURA_WORKERS", "1")
    tries = []

    def run_deck(corner, name, text, mark):
        if name.startswith("seed"):
            return None, {}, codes_log()
        tries.append(name)
        return None, {}, zout_log(3.5e-3, 3.5e-3, drop=("zout_supply",) if len(tries) == 1 else ())

    bench.setattr(zcal.charz, "run_deck", run_deck)
    assert zcal.main() == 1
    assert tries == ["zout_pu48_pd54", "zout_pu48_pd54"]
    assert figures(capsys.readouterr().out) == ["zout_ohm = 50.000", "zout_ohm = 50.000", "zout_ohm = 0",
                                                "seeds = 1"]


@pytest.mark.parametrize("workers", ["0", "many"])
def test_garbled_worker_count_fails(bench, workers):
    bench.setenv("TURA_WORKERS", workers)
    assert zcal.main() == 1
