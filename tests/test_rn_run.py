import importlib.machinery
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from common import BenchError  # noqa: E402
from blocks import model as bench_model  # noqa: E402
from model import rn_run  # noqa: E402

CASES = ROOT / "tests" / "cases"
LINE = ("channel s=1 q=4 nint=17 band=8 gain=99 code=35 lock_us=29.859 error_ppm=-0.004 "
        "vctrl_v=0.9482 assertions=2 lock_off=1 lock_off_ppm=-24.500 release=0.250 hop=0 stored=0 cal_error=0")
REFUSED = ("refused s=19 q=20 nint=17 cal_error=5 held_s=1 held_q=20 lost_cycles=0 error_ppm=0.012 "
           "assertions=0 release=0.750 hop=1")
REFUSED_START = ("refused s=17 q=19 nint=17 cal_error=5 held_s=0 held_q=4 lost_cycles=0 error_ppm=0.000 "
                 "assertions=0 release=0.000 hop=0")


def load_logic_bench():
    loader = importlib.machinery.SourceFileLoader("logic_bench", str(ROOT / "bench" / "logic"))
    spec = importlib.util.spec_from_loader("logic_bench", loader)
    module = importlib.util.module_from_spec(spec)
    loader.exec_module(module)
    return module


logic_bench = load_logic_bench()


# SYNTHETIC PARAMETERS
# Straight tuning lines: band B runs at 1.6 GHz + 20 MHz B at 0.85 V with Kvco -50 MHz/V,
# on uneven control levels over the whole span.
LEVELS = (0.05, 0.2, 0.4, 0.625, 0.85, 1.075, 1.3, 1.5, 1.75)


def grid_hz(band, point):
    return 1.6e9 + 20e6 * band - 50e6 * (LEVELS[point] - 0.85)


SCALARS = {
    "vdd": 1.8, "temp_c": 27, "ref_hz": 1e8, "vco_drift_hz_per_c": -2e5,
    "tap_low_v": 0.45, "tap_mid_v": 0.85, "tap_high_v": 1.25, "force_tau_s": 1e-7,
    "r1_ohm": 36.6e3, "c1_f": 54.5e-12, "c2_f": 2.2e-12, "r3_ohm": 47.6e3, "c3_f": 0.15e-12,
    "cwell_low_f": 0.23e-12, "cwell_high_f": 0.75e-12, "cwell_low_v": 0.4, "cwell_high_v": 1.3,
    "pump_unit_a": 4e-6, "pump_ungated_gain_ratio": 0.73, "pump_ungated_fixed_c": 4.1e-15, "pump_reset_s": 2e-10,
    "pump_code_k0": 20, "pump_code_k1": 50, "pump_code_k2": 120,
    "pump_gain_a_k0": 4.8e-6, "pump_gain_a_k1": 4.8e-6, "pump_gain_a_k2": 4.8e-6,
    "pump_fixed_c_k0": 4.1e-15, "pump_fixed_c_k1": 4.1e-15, "pump_fixed_c_k2": 4.1e-15,
    "cp_leak_a": 0.0, "cmp_charge_c": 4.1e-15, "cmp_moment_cs": 0.0, "wide_window_s": 1e-9,
    "div_delay_s": 4e-10, "div_width_s": 2.5e-9, "divider_fmax_hz": 2.1e9,
}


# sink down to 0.3 of its own at 0.1 V, source unchanged
COMPLIANCE = {"pump_compliance_v_k0": 0.1, "pump_compliance_source_k0": 1.0, "pump_compliance_sink_k0": 0.3,
              "pump_compliance_v_k1": 0.4, "pump_compliance_source_k1": 1.0, "pump_compliance_sink_k1": 1.0}


def params_text(drop=None, extra=""):
    lines = ["# synthetic parameters for the model's tests"]
    lines += [f"{name} {value:.10g}" for name, value in {**SCALARS, **COMPLIANCE}.items() if name != drop]
    lines += [f"vco_ctrl_v_k{k} {level:g}" for k, level in enumerate(LEVELS) if f"vco_ctrl_v_k{k}" != drop]
    lines += [f"vco_hz_b{b}_k{k} {grid_hz(b, k):.10g}" for b in range(16) for k in range(len(LEVELS))]
    return "\n".join(lines) + "\n" + extra


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("rn")


# CHANNEL LINES
def test_channel_line_is_read():
    result = rn_run.parse_channel_line(LINE)
    assert (result["s"], result["q"], result["nint"], result["band"]) == (1, 4, 17, 8)
    assert (result["gain"], result["code"], result["assertions"]) == (99, 35, 2)
    assert result["lock_off"] == 1 and result["lock_off_ppm"] == pytest.approx(-24.5)
    assert result["lock_us"] == pytest.approx(29.859)
    assert result["error_ppm"] == pytest.approx(-0.004)
    assert result["vctrl_v"] == pytest.approx(0.9482)
    assert (result["release"], result["hop"], result["stored"]) == (0.25, 0, 0)
    assert (result["cal_error"], result["refused"]) == (0, 0)


def test_no_lock_reads_minus_one():
    line = LINE.replace("lock_us=29.859", "lock_us=-1.000")
    assert rn_run.parse_channel_line(line)["lock_us"] == -1.0


@pytest.mark.parametrize("line", [
    LINE.replace(" gain=99", ""),
    LINE + " extra=1",
    LINE.replace("code=35", "code=3x5"),
    LINE.replace("band=8 gain=99", "gain=99 band=8"),
    LINE.replace("lock_us=29.859", "lock_us=-29.859"),
    LINE.replace("error_ppm=-0.004", "error_ppm=nan"),
    LINE.replace(" release=0.250", ""),
    LINE.replace("hop=0", "hop=2"),
    LINE.replace("stored=0", "stored=2"),
    LINE.replace(" stored=0", ""),
    LINE.replace(" cal_error=0", ""),
    LINE.replace("cal_error=0", "cal_error=8"),
    LINE.replace(" lock_off=1", ""),
    LINE.replace("lock_off_ppm=-24.500", "lock_off_ppm=x"),
    LINE.replace("lock_off=1 lock_off_ppm=-24.500", "lock_off_ppm=-24.500 lock_off=1"),
    "",
])
def test_garbled_channel_line_fails(line):
    with pytest.raises(rn_run.ModelRunError):
        rn_run.parse_channel_line(line)


def test_refused_line_is_read():
    result = rn_run.parse_refused_line(REFUSED)
    assert (result["s"], result["q"], result["nint"], result["cal_error"]) == (19, 20, 17, 5)
    assert (result["held_s"], result["held_q"], result["lost_cycles"]) == (1, 20, 0)
    assert (result["release"], result["hop"], result["refused"]) == (0.75, 1, 1)
    assert result["error_ppm"] == pytest.approx(0.012)


def test_refused_cold_start_line_is_read():
    result = rn_run.parse_refused_line(REFUSED_START)
    assert (result["s"], result["q"], result["held_s"], result["held_q"]) == (17, 19, 0, 4)
    assert (result["hop"], result["refused"], result["cal_error"]) == (0, 1, 5)


@pytest.mark.parametrize("line", [
    REFUSED.replace(" held_q=20", ""),
    REFUSED.replace("lost_cycles=0", "lost_cycles=-3"),
    REFUSED.replace("hop=1", "hop=2"),
    REFUSED.replace("cal_error=5", "cal_error=x"),
    REFUSED + " stored=0",
    "refused",
])
def test_garbled_refused_line_fails(line):
    with pytest.raises(rn_run.ModelRunError):
        rn_run.parse_refused_line(line)


def test_other_lines_are_skipped_and_a_garbled_result_fails():
    text = f"assertion lock_off: lock with the LO 21.0 ppm off at 3.000 us\n{LINE}\ntrace 1.00 us\n{REFUSED}\n"
    assert [line["refused"] for line in rn_run.result_lines(text)] == [0, 1]
    with pytest.raises(rn_run.ModelRunError):
        rn_run.result_lines(text + "channel s=1 q=4\n")
    with pytest.raises(rn_run.ModelRunError):
        rn_run.result_lines(text + "refused s=19 q=20\n")


def test_bad_channel_argument_fails():
    with pytest.raises(ValueError):
        rn_run.normalise((1,))


# CASES
def test_a_case_takes_a_hop_or_a_stored_relock_not_both():
    with pytest.raises(ValueError):
        rn_run.Case(1, 4, hop=(13, 20), stored=True)


@pytest.mark.parametrize("hold_us, stop_us", [(80.0, 80.0), (0.0, 80.0), (10.0, 5.0)])
def test_a_hold_outside_the_stage_fails(hold_us, stop_us):
    with pytest.raises(ValueError):
        rn_run.Case(1, 4, hold_us=hold_us, stop_us=stop_us)


def test_stages_and_arguments_of_a_stored_relock():
    case = rn_run.Case(1, 20, release=0.25, stored=True)
    assert case.expected() == [(1, 20, 17, 0, 0), (1, 20, 17, 0, 1)]
    assert "+stored=1" in case.arguments() and not any(word.startswith("+hop") for word in case.arguments())
    assert case.name == "1_20_17_r250_stored"


def test_forced_counts_and_control_reach_the_arguments():
    words = rn_run.Case(1, 4, settle=0x3B39, quiet=14, control=5).arguments()
    assert {"+force_settle=3b39", "+force_quiet=14", "+control=5"} <= set(words)
    plain = rn_run.Case(1, 4).arguments()
    assert not any(word.startswith(("+force", "+control")) for word in plain)


@pytest.mark.parametrize("settings", [{"settle": 0x3B20}, {"settle": 0x0339}, {"settle": 0x8442},
                                      {"quiet": 64}, {"quiet": -1}, {"control": 4}])
def test_a_bad_forced_count_or_control_fails(settings):
    with pytest.raises(ValueError):
        rn_run.Case(1, 4, **settings)


# The time-out is 30 s and 1 s a simulated microsecond over every stage's bound.
def test_time_out_follows_the_simulated_length():
    assert rn_run.Case(1, 4).wall_limit_s() == pytest.approx(30.0 + 82.0)
    assert rn_run.Case(1, 4, hop=(13, 20)).wall_limit_s() == pytest.approx(30.0 + 164.0)
    assert rn_run.Case(1, 4, stored=True, stop_us=40.0).wall_limit_s() == pytest.approx(30.0 + 84.0)


# PARAMETER FILE
def test_missing_parameter_file_fails(folder):
    with pytest.raises(rn_run.ModelRunError):
        rn_run.run_channels(folder / "absent.txt", [(1, 4)], folder)


@pytest.mark.parametrize("name, text", [
    ("unknown", params_text(extra="vco_hz_b16_k0 1.9e9\n")),
    ("missing", params_text(drop="c1_f")),
    ("garbled", params_text().replace("r1_ohm 36600", "r1_ohm 36.6k")),
    ("twice", params_text(extra="r3_ohm 47600\n")),
    ("level_gap", params_text(drop="vco_ctrl_v_k3")),
    ("level_order", params_text().replace("vco_ctrl_v_k2 0.4", "vco_ctrl_v_k2 0.7")),
    ("point_beyond", params_text(extra="vco_hz_b3_k9 1.7e9\n")),
    ("compliance_missing", params_text(drop="pump_compliance_sink_k1")),
    ("compliance_top", params_text().replace("pump_compliance_sink_k1 1", "pump_compliance_sink_k1 0.9")),
    ("compliance_gap", params_text(extra="pump_compliance_v_k3 0.5\n")),
    ("pump_one_code", params_text(drop="pump_code_k1")),
    ("pump_incomplete", params_text(drop="pump_fixed_c_k2")),
    ("pump_gap", params_text(extra="pump_code_k4 200\npump_gain_a_k4 4.8e-6\npump_fixed_c_k4 4.1e-15\n")),
    ("pump_order", params_text().replace("pump_code_k1 50", "pump_code_k1 150")),
    ("pump_beyond", params_text(extra="pump_code_k16 250\n")),
])
def test_bad_parameter_file_stops_the_model(folder, name, text):
    path = folder / f"params_{name}.txt"
    path.write_text(text)
    with pytest.raises(rn_run.ModelRunError):
        rn_run.run_channels(path, [(1, 4)], folder)


# KNOWN ANSWER
# At 1/4 the VCO must sit at 1725 MHz. Band 6 reaches it at 0.75 V (band 7 would need 1.05 V),
# and the taps 0.8 V apart give 320 x 50 MHz/V x 0.8 V / 100 MHz = 128 counts.
def test_cold_start_on_straight_tuning_lines(folder, monkeypatch):
    path = folder / "params_straight.txt"
    path.write_text(params_text())
    monkeypatch.chdir(folder.parent)
    [result] = rn_run.run_channels(path, [(1, 4)], folder.name)
    assert result["band"] == 6
    assert result["vctrl_v"] == pytest.approx(0.75, abs=0.005)
    assert abs(result["gain"] - 128.0) <= 1.5
    assert 0 < result["lock_us"] < 64
    assert abs(result["error_ppm"]) < 1.0
    assert result["assertions"] == 0


# Five swept codes are read, and the loop locks on them.
def test_more_swept_codes_are_read(folder, monkeypatch):
    path = folder / "params_five_codes.txt"
    more = {f"pump_{part}_k{k}": value for k, (code, gain) in enumerate(((3, 4.6e-6), (11, 4.8e-6), (17, 5.0e-6),
                                                                          (120, 5.2e-6), (200, 5.4e-6)))
            for part, value in (("code", code), ("gain_a", gain), ("fixed_c", 4.1e-15))}
    text = params_text()
    for name, value in more.items():
        text = "\n".join(line for line in text.splitlines() if not line.startswith(name + " ")) + "\n"
    path.write_text(text + "".join(f"{name} {value:.10g}\n" for name, value in more.items()))
    monkeypatch.chdir(folder.parent)
    [result] = rn_run.run_channels(path, [(1, 4)], folder.name)
    assert result["band"] == 6
    assert abs(result["error_ppm"]) < 1.0
    assert result["assertions"] == 0


# A hop gives a second line timed from its own channel write, and the release phase moves
# the divider's edge, not the band or the code.
def test_hop_and_release_phases(folder):
    path = folder / "params_straight.txt"
    path.write_text(params_text())
    cases = [rn_run.Case(1, 4, release=0.0, hop=(13, 20)), rn_run.Case(1, 4, release=0.5)]
    hop_lines, [plain] = rn_run.run_cases(path, cases, folder)
    first, second = hop_lines
    assert (first["hop"], second["hop"]) == (0, 1)
    assert (second["s"], second["q"]) == (13, 20)
    assert 0 < second["lock_us"] < 64
    assert abs(second["error_ppm"]) < 1.0
    assert (plain["band"], plain["code"]) == (first["band"], first["code"])
    assert plain["release"] == 0.5
    assert plain["lock_us"] != first["lock_us"]


# The relock from the stored band and code skips the band search and the gain counts, about
# 16 us of the cold start's 26 us on these lines.
def test_refused_hop_and_stored_relock(folder):
    path = folder / "params_straight.txt"
    path.write_text(params_text())
    cases = [rn_run.Case(1, 20, release=0.25, hop=(19, 20), hold_us=2.0, stop_us=40.0),
             rn_run.Case(1, 4, stored=True, hold_us=2.0, stop_us=40.0)]
    (first, refused), (cold, stored) = rn_run.run_cases(path, cases, folder)
    assert first["lock_us"] > 0 and not first["refused"]
    assert (refused["refused"], refused["cal_error"]) == (1, 5)
    assert (refused["s"], refused["q"], refused["held_s"], refused["held_q"]) == (19, 20, 1, 20)
    assert refused["lost_cycles"] == 0 and refused["assertions"] == 0
    assert (stored["stored"], stored["hop"], stored["cal_error"]) == (1, 0, 0)
    assert (stored["band"], stored["code"]) == (cold["band"], cold["code"])
    assert 8.0 < stored["lock_us"] < 14.0 < cold["lock_us"]
    assert abs(stored["error_ppm"]) <= 20.0 and stored["assertions"] == 0


# A cold start written out of range must come back as a refusal of the asked channel, with
# the reset channel kept and the loop never started.
def test_refused_cold_start(folder):
    path = folder / "params_straight.txt"
    path.write_text(params_text())
    [[line]] = rn_run.run_cases(path, [rn_run.Case(17, 19, hold_us=2.0, stop_us=40.0)], folder)
    assert (line["refused"], line["hop"], line["cal_error"]) == (1, 0, 5)
    assert (line["s"], line["q"], line["held_s"], line["held_q"], line["lost_cycles"]) == (17, 19, 0, 4, 0)


# Counts driven past the register block reach the sequencer: with acquisition and gated settle
# at 20 and 25 cycles and QUIET at 25, lock comes early and off on these lines.
def test_forced_short_counts_lock_off(folder):
    path = folder / "params_straight.txt"
    path.write_text(params_text())
    cases = [rn_run.Case(1, 4, hold_us=2.0, stop_us=40.0, settle=0x0439, quiet=1)]
    [[line]] = rn_run.run_cases(path, cases, folder)
    assert line["lock_off"] > 0 and abs(line["lock_off_ppm"]) > 20.0


# A restart that never comes ends the run at its bound, with the reason in the error.
def test_restart_wait_runs_out(folder):
    path = folder / "params_straight.txt"
    path.write_text(params_text())
    case = rn_run.Case(1, 4, hop=(13, 20), restart_cycles=0, hold_us=2.0, stop_us=40.0)
    with pytest.raises(rn_run.ModelRunError, match="time-out: no restart or refusal of the write of 13/20"):
        rn_run.run_cases(path, [case], folder)


def test_lock_wait_runs_out_as_no_lock(folder):
    path = folder / "params_straight.txt"
    path.write_text(params_text())
    [[line]] = rn_run.run_cases(path, [rn_run.Case(1, 4, hold_us=2.0, stop_us=5.0)], folder)
    assert line["lock_us"] == -1.0
    log = (folder / "channel_1_4_17_r000.log").read_text()
    assert "no lock: 1/4 not held for 200 reference cycles within 500 of its start" in log


def test_icarus_time_out_fails(folder, monkeypatch):
    path = folder / "params_straight.txt"
    path.write_text(params_text())
    monkeypatch.setattr(rn_run, "WALL_S_PER_US", 0.0)
    monkeypatch.setattr(rn_run, "WALL_START_S", 0.5)
    case = rn_run.Case(1, 4, release=0.5)
    with pytest.raises(rn_run.ModelRunError, match="timed out after 0 s"):
        rn_run.run_cases(path, [case], folder)
    assert (folder / f"channel_{case.name}.log").exists()


def test_release_outside_a_period_fails(folder):
    with pytest.raises(ValueError):
        rn_run.run_cases(folder / "params_straight.txt", [rn_run.Case(1, 4, release=1.0)], folder)


# LOGIC BENCH OUTPUT
def test_logic_figures_are_read():
    text = (CASES / "logic_one_failure.txt").read_text()
    assert logic_bench.logic_figures(text) == (1, 3)


@pytest.mark.parametrize("case", ["logic_missing_cases.txt", "logic_garbled.txt",
                                  "logic_miscounted.txt"])
def test_bad_logic_output_fails(case):
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.logic_figures((CASES / case).read_text())


def test_repeated_figure_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.figure_value("unknown_outputs = 0\nunknown_outputs = 0\n", "unknown_outputs")
    assert logic_bench.figure_value("x\nunknown_outputs = 12\n", "unknown_outputs") == 12


# BENCH CHANNEL RUNS
def stage(s, q, lock_us, release=0.0, hop=0, stored=0):
    return {"s": s, "q": q, "nint": 17, "lock_us": lock_us, "release": release, "hop": hop, "stored": stored,
            "cal_error": 0, "refused": 0, "band": 6, "code": 23, "assertions": 0}


def refusal(release=0.0, cal_error=5, held=(1, 20), lost=0):
    return {"s": 19, "q": 20, "nint": 17, "cal_error": cal_error, "held_s": held[0], "held_q": held[1],
            "lost_cycles": lost, "release": release, "hop": 1, "refused": 1, "assertions": 0}


def test_write_cases_cover_every_release():
    channels = [(1, 4), (7, 10), (3, 8)]
    cases = bench_model.write_cases(channels)
    refused = {(case.s, case.q, case.hop, case.release) for case in cases if case.hop}
    stored = {(case.s, case.q, case.release) for case in cases if case.stored}
    starts = [(case.s, case.q, case.release) for case in cases if not case.hop and not case.stored]
    assert refused == {(1, 20, (19, 20), release) for release in bench_model.RELEASES}
    assert stored == {(s, q, release) for s, q in channels for release in bench_model.RELEASES}
    assert starts == [(17, 19, 0.0)]
    assert len(cases) == len(refused) + len(stored) + 1


def test_every_cold_start_of_the_set_opens_a_stored_relock():
    channels = [(1, 4), (7, 10), (0, 4)]
    cases = bench_model.lock_cases(channels)
    alone = [case for case in cases if not case.hop and not case.stored and (case.s, case.q) in channels]
    assert alone == []
    assert sum(1 for case in cases if case.stored) == len(channels) * len(bench_model.RELEASES)


def test_stored_lock_is_the_worst_either_order():
    lines = [stage(1, 4, 10.5, stored=1), stage(7, 10, 12.25, 0.5, stored=1), stage(1, 4, 30.0),
             stage(1, 20, 11.0, stored=1)]
    assert bench_model.stored_lock(lines) == 12.25
    assert bench_model.stored_lock(lines[::-1]) == 12.25


def test_stored_lock_without_lock_counts_the_stage_length():
    lines = [stage(1, 20, 11.0, stored=1), stage(1, 20, -1.0, 0.75, stored=1)]
    assert bench_model.stored_lock(lines) == bench_model.RUN_US


def test_stored_lock_without_relocks_fails():
    with pytest.raises(BenchError):
        bench_model.stored_lock([stage(1, 4, 25.0)])


def test_refused_hop_passes_only_refused_and_held():
    hop = rn_run.Case(1, 20, release=0.25, hop=(19, 20))
    cold = stage(1, 20, 26.0, 0.25)
    assert bench_model.refusal_faults([hop], [[cold, refusal(0.25)]]) == []
    for wrong in (refusal(0.25, cal_error=0), refusal(0.25, held=(19, 20)), refusal(0.25, lost=3),
                  stage(19, 20, 25.0, 0.25, hop=1)):
        [fault] = bench_model.refusal_faults([hop], [[cold, wrong]])
        assert "hop 1/20 to 19/20 at release 0.25" in fault


def refused_start(cal_error=5, held=(0, 4), lost=0):
    return dict(refusal(cal_error=cal_error, held=held, lost=lost), s=17, q=19, hop=0)


def test_refused_cold_start_passes_only_refused_and_never_started():
    start = rn_run.Case(17, 19)
    assert bench_model.refusal_faults([start], [[refused_start()]]) == []
    for wrong in (refused_start(cal_error=0), refused_start(held=(17, 19)), refused_start(lost=12),
                  dict(stage(17, 19, 25.0), refused=0)):
        [fault] = bench_model.refusal_faults([start], [[wrong]])
        assert "cold start of 17/19" in fault


def test_a_refused_legal_cold_start_is_a_fault():
    cold = rn_run.Case(1, 4, stored=True)
    assert bench_model.refusal_faults([cold], [[stage(1, 4, 26.0), stage(1, 4, 12.0, stored=1)]]) == []
    [fault] = bench_model.refusal_faults([cold], [[dict(refused_start(), s=1, q=4)]])
    assert "cold start of 1/4" in fault


def test_first_lines_leave_a_refused_cold_start_out():
    cases = [rn_run.Case(17, 19), rn_run.Case(1, 4)]
    assert bench_model.first_lines(cases, [[refused_start()], [stage(1, 4, 26.0)]]) == [stage(1, 4, 26.0)]


def test_a_refused_legal_hop_is_a_fault():
    hop = rn_run.Case(1, 4, hop=(13, 20))
    wrong = dict(refusal(), s=13, q=20, held_s=1, held_q=4)
    assert bench_model.refusal_faults([hop], [[stage(1, 4, 26.0), stage(13, 20, 25.0, hop=1)]]) == []
    assert len(bench_model.refusal_faults([hop], [[stage(1, 4, 26.0), wrong]])) == 1


def test_stage_figures_name_each_stage_once():
    cases = [rn_run.Case(1, 20, release=0.25, hop=(19, 20)), rn_run.Case(1, 20, release=0.25, stored=True)]
    cold = stage(1, 20, 26.0, 0.25)
    lines = [[cold, refusal(0.25)], [cold, stage(1, 20, 11.5, 0.25, stored=1)]]
    figures, timed = bench_model.stage_figures(cases, lines)
    assert figures == {"lock_us_1_20_r25": 26.0, "cal_error_hop_1_20_to_19_20_r25": 5,
                       "lost_cycles_hop_1_20_to_19_20_r25": 0, "lock_us_stored_1_20_r25": 11.5}
    assert list(timed) == ["1_20_r25"]


def test_disagreeing_repeats_of_a_cold_start_fail():
    cases = [rn_run.Case(1, 20, hop=(19, 20)), rn_run.Case(1, 20, stored=True)]
    lines = [[stage(1, 20, 26.0), refusal()], [stage(1, 20, 26.5), stage(1, 20, 11.5, stored=1)]]
    with pytest.raises(BenchError):
        bench_model.stage_figures(cases, lines)
