import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import crossings  # noqa: E402
from common import BenchError  # noqa: E402

SS_HOT = {"process": "ss", "vdd": 1.71, "temp": 85, "res": "high", "cap": "high", "coil_scale": 1.03}


def included(text):
    return [line.split()[1].split("/combined/")[1] for line in text.splitlines() if line.startswith(".include")]


# HEADERS
def test_ci_corner_header_lines():
    text = crossings.header_text("ss_hot", SS_HOT)
    lines = text.splitlines()
    assert lines[0] == "* ss_hot"
    assert lines[1:6] == [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                          ".param process_mc_factor=1", ".param mismatch_factor=1"]
    assert included(text) == [
        "continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
        "continuous/parameters_cap_high.spice", "continuous/models_global.spice",
        "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
        "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/ss.spice",
        "corners/ss/specialized_cells.spice", "rescap/res_high__cap_high.spice",
        "rescap/res_high__cap_high__lin.spice"]
    assert lines[-4:] == [".option seed=1 ", ".temp 85", ".param vdd=1.71", ".param coil_scale=1.03"]


def test_crossing_values_reach_the_header(tmp_path):
    path = crossings.write_header(tmp_path, "ss_cold", crossings.CROSSINGS["ss_cold"])
    text = path.read_text()
    assert path.name == "ss_cold.spice"
    assert float(re.search(r"\.param vdd=([\d.]+)", text).group(1)) == 1.71
    assert float(re.search(r"\.temp ([-\d.]+)", text).group(1)) == -40
    assert float(re.search(r"\.param coil_scale=([\d.]+)", text).group(1)) == 1.03
    assert "continuous/parameters_fet_ss.spice" in included(text)


def test_passive_crossings_turn_the_pairing_round():
    fast = included(crossings.header_text("ff_rc_high", crossings.CROSSINGS["ff_rc_high"]))
    slow = included(crossings.header_text("ss_rc_low", crossings.CROSSINGS["ss_rc_low"]))
    assert "continuous/parameters_fet_ff.spice" in fast and "rescap/res_high__cap_high.spice" in fast
    assert "continuous/parameters_fet_ss.spice" in slow and "rescap/res_low__cap_low.spice" in slow
    assert "continuous/parameters_res_low.spice" not in fast
    assert "continuous/parameters_cap_high.spice" not in slow


def test_every_crossing_inside_the_ranges():
    texts = {crossings.header_text(name, corner) for name, corner in crossings.CROSSINGS.items()}
    assert len(texts) == 4
    assert crossings.CROSSINGS["ff_hot"]["vdd"] == 1.71 and crossings.CROSSINGS["ff_hot"]["temp"] == 85
    assert crossings.CROSSINGS["ss_cold"]["temp"] == -40


@pytest.mark.parametrize("change", [
    {"process": "nokit"},
    {"res": "high", "cap": "low"},
    {"res": "nom", "cap": "nom"},
    {"vdd": 1.62},
    {"vdd": "1.7l"},
    {"temp": 125},
    {"coil_scale": 3.0},
    {"seed": 1},
])
def test_garbled_corner_fails(change):
    with pytest.raises(BenchError):
        crossings.header_text("garbled", {**SS_HOT, **change})


def test_missing_key_fails():
    corner = dict(SS_HOT)
    del corner["temp"]
    with pytest.raises(BenchError):
        crossings.header_text("garbled", corner)


def test_missing_model_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "KIT", tmp_path / "nokit")
    with pytest.raises(BenchError):
        crossings.header_text("ss_hot", SS_HOT)


# JUDGEMENT
def test_divider_margin_known_answer():
    figures = {("divider", "divider_fmax_mhz"): 2000.0, ("vco", "lo_max_mhz"): 900.0}
    assert crossings.divider_margin(figures) == pytest.approx(100 * (2000 / 1800 - 1))
    assert crossings.divider_margin({("vco", "lo_max_mhz"): 900.0}) is None


def test_verdict_both_ends():
    assert crossings.verdict(849.0, None, 850) == "pass"
    assert crossings.verdict(851.0, None, 850) == "miss"
    assert crossings.verdict(891.0, 890, None) == "pass"
    assert crossings.verdict(889.0, 890, None) == "miss"
    assert crossings.verdict(None, 890, None) == "no figure"


def write_log(folder, name, bench, text):
    path = folder / name / bench / "bench.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_judge_counts_a_miss_and_a_missing_log(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    write_log(tmp_path, "ss_cold", "vco", "lo_min_mhz = 851\nlo_max_mhz = 930\noverlap_min_pct = 40\n"
              "kvco_spread_pct = 8\nvctrl_monotonic_min_v = 0.05\n")
    write_log(tmp_path, "ss_cold", "divider", "count_errors = 0\ncounter_errors = 0\ndivider_fmax_mhz = 2400\n")
    assert crossings.judge(["ss_cold"], ["vco", "divider"]) == 1
    rows = (tmp_path / "results.csv").read_text().splitlines()
    assert "ss_cold,lo_low_edge,vco.lo_min_mhz,851,,850,miss" in rows
    assert any(row.startswith("ss_cold,divider_margin,") and row.endswith(",pass") for row in rows)

    assert crossings.judge(["ss_cold"], ["vco", "divider", "detector"]) > 1
    rows = (tmp_path / "results.csv").read_text().splitlines()
    assert "ss_cold,static_phase_offset,detector.offset_ps,,,50,no figure" in rows


def test_judge_all_pass(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    write_log(tmp_path, "ff_hot", "divider", "count_errors = 0\ncounter_errors = 0\ndivider_fmax_mhz = 4000\n")
    assert crossings.judge(["ff_hot"], ["divider"]) == 0
    write_log(tmp_path, "ss_cold", "divider", "count_errors = 1\ncounter_errors = 0\n")
    assert crossings.judge(["ss_cold"], ["divider"]) == 1


# MISMATCH SAMPLES
def test_sample_header_switches_mismatch_on_with_its_seed(tmp_path):
    text = crossings.header_text("ss_rc_low", crossings.CROSSINGS["ss_rc_low"], seed=7)
    lines = text.splitlines()
    assert lines[0] == "* ss_rc_low sample 7"
    assert lines[1:3] == [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0"]
    assert ".option seed=7 " in lines
    nominal = crossings.header_text("ss_rc_low", crossings.CROSSINGS["ss_rc_low"]).splitlines()
    assert [line for line in lines if line not in nominal] == lines[:2] + [".option seed=7 "]
    path = crossings.write_header(tmp_path, "ss_rc_low", crossings.CROSSINGS["ss_rc_low"], 7)
    assert path.name == "ss_rc_low_sample_7.spice"


@pytest.mark.parametrize("seed", [0, -1, 2.0, "3", True])
def test_sample_header_refuses_a_bad_seed(seed):
    with pytest.raises(BenchError):
        crossings.header_text("ss_rc_low", crossings.CROSSINGS["ss_rc_low"], seed=seed)


def write_samples(folder, values):
    for seed, value in enumerate(values, 1):
        text = "" if value is None else (value if isinstance(value, str) else f"offset_ps = {value}\n")
        write_log(folder, "ss_rc_low", f"detector_sample_{seed}", text)


@pytest.mark.parametrize("values", [[12.0, 55.0, 30.0], [30.0, 55.0, 12.0], [55.0, 12.0, 30.0]])
def test_samples_worst_is_judged_in_any_order(tmp_path, monkeypatch, values):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    write_samples(tmp_path, values)
    assert crossings.judge_samples("ss_rc_low", 3) == 1
    assert (tmp_path / "ss_rc_low_samples.csv").read_text().splitlines()[-1] == \
        "ss_rc_low,worst,detector.offset_ps,55,miss"


def test_samples_within_the_row_pass(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    write_samples(tmp_path, [25.0, 49.5])
    assert crossings.judge_samples("ss_rc_low", 2) == 0
    assert (tmp_path / "ss_rc_low_samples.csv").read_text().splitlines()[-1] == \
        "ss_rc_low,worst,detector.offset_ps,49.5,pass"


def test_a_missing_or_garbled_sample_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    write_samples(tmp_path, [25.0, "offset_ps_low = 3\n"])
    assert crossings.judge_samples("ss_rc_low", 2) == 1
    assert crossings.judge_samples("ss_rc_low", 3) == 1
    assert (tmp_path / "ss_rc_low_samples.csv").read_text().splitlines()[-1] == \
        "ss_rc_low,worst,detector.offset_ps,25,no figure"
