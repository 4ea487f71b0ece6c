import importlib.machinery
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import edges  # noqa: E402

ACCUM = ROOT / "rtl" / "lisfrac_accum.sv"
RTL = [
    ROOT / "rtl" / f"lisfrac_{name}.sv"
    for name in ["accum", "sync", "count", "trim", "regs", "sequencer", "ctrl"]
]
COSIM = ROOT / "rtl" / "lisfrac_loop_cosim.sv"
COSIM_DECK = ROOT / "tests" / "cases" / "rtl_cosim.cir"
COSIM_SIGNALS = ["ref_b", "carry", "nsel1", "nsel0", "arm", "ungated"]
VDD = 1.8


def load_logic_bench():
    loader = importlib.machinery.SourceFileLoader("logic_bench_cases", str(ROOT / "bench" / "logic"))
    spec = importlib.util.spec_from_loader("logic_bench_cases", loader)
    module = importlib.util.module_from_spec(spec)
    loader.exec_module(module)
    return module


logic_bench = load_logic_bench()


# HELPERS
def closing_counts(text, bench):
    """Pass and fail counts from a testbench's closing line; a missing line is an error."""
    found = re.findall(rf"^{bench}: (\d+) passed, (\d+) failed$", text, re.MULTILINE)
    if len(found) == 0:
        raise ValueError(f"{bench} printed no closing line")
    passed, failed = found[-1]
    return int(passed), int(failed)


def run_bench(bench, work):
    image = work / f"{bench}.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, RTL), str(ROOT / "tb" / f"{bench}.sv")],
        check=True,
    )
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    return result.returncode, result.stdout


def unknown_outputs(text):
    """The count of unknown outputs from tb_reset; a missing or repeated line is an error."""
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"tb_reset printed {len(found)} unknown_outputs lines")
    return int(found[0])


def load_wrdata(path, names):
    """Time and one column per name from an ngspice wrdata file of len(names) vectors."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) or data.shape[0] < 10:
        raise ValueError(f"{path}: {data.shape} does not hold {len(names)} vectors")
    return data[:, 0], {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def crossings(time, value, rising, level=VDD / 2):
    return edges.crossings(time, value, level, rising)


# HELPER TESTS
def test_closing_line_is_read():
    assert closing_counts("x\ntb_accum: 12 passed, 3 failed\n", "tb_accum") == (12, 3)


def test_missing_closing_line_fails():
    with pytest.raises(ValueError):
        closing_counts("tb_accum: 12 passed\n", "tb_accum")


def test_unknown_outputs_is_read():
    assert unknown_outputs("tb_reset: 9 passed, 3 failed\nunknown_outputs = 3\n") == 3
    assert unknown_outputs("unknown_outputs = 0\n") == 0


def test_missing_or_repeated_unknown_outputs_fails():
    with pytest.raises(ValueError):
        unknown_outputs("tb_reset: 9 passed, 0 failed\n")
    with pytest.raises(ValueError):
        unknown_outputs("unknown_outputs = 0\nunknown_outputs = 0\n")
    with pytest.raises(ValueError):
        unknown_outputs("unknown_outputs = x\n")


def test_crossings_known_ramp():
    time = np.linspace(0.0, 4.0, 401)
    value = np.where(time < 2.0, time, 4.0 - time)
    assert crossings(time, value, True, 0.9) == pytest.approx([0.9])
    assert crossings(time, value, False, 0.9) == pytest.approx([3.1])


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("0 0 0 1\n1 1 1 0\n")
    with pytest.raises(ValueError):
        load_wrdata(path, COSIM_SIGNALS)
    with pytest.raises(OSError):
        load_wrdata(tmp_path / "absent.dat", COSIM_SIGNALS)


# LOGIC BENCH CASE LIST
def case_lines(names, verdict="pass"):
    return "".join(f"case {name} {verdict} reason\n" for name in names)


def test_every_listed_case_is_run_and_no_other():
    assert logic_bench.selected_cases((ROOT / "tb" / "tb_logic.sv").read_text()) == logic_bench.CASES


def test_case_list_is_read():
    expected = ("stored_1_4", "stored_1_4_short")
    logic_bench.check_cases("trace x\n" + case_lines(expected), expected)
    logic_bench.check_cases(case_lines(expected[:1]) + case_lines(expected[1:], "fail"), expected)


@pytest.mark.parametrize("names", [("stored_1_4",), ("stored_1_4", "stored_1_4_short", "stale_wide_1_4"),
                                   ("stored_1_4_short", "stored_1_4"), ("stored_1_4", "stored_1_4"), ()])
def test_missing_extra_or_reordered_case_fails(names):
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.check_cases(case_lines(names), ("stored_1_4", "stored_1_4_short"))


MISSES = {"mid_1_4_short": "reason"}


def test_listed_miss_is_kept_apart_from_failures():
    text = case_lines(("lock_1_4",)) + case_lines(("mid_1_4_short", "gated_0_4"), "fail")
    assert logic_bench.split_misses(text, MISSES) == (["gated_0_4"], ["mid_1_4_short"])
    assert logic_bench.split_misses(case_lines(("lock_1_4",)) + case_lines(("mid_1_4_short",), "fail"),
                                    MISSES) == ([], ["mid_1_4_short"])


@pytest.mark.parametrize("text", [case_lines(("mid_1_4_short", "lock_1_4")), case_lines(("lock_1_4",))])
def test_listed_miss_that_passes_or_is_absent_fails(text):
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.split_misses(text, MISSES)


def test_listed_misses_are_cases():
    assert set(logic_bench.LISTED_MISSES) <= set(logic_bench.CASES)


def test_corner_cases_are_expected_under_their_corner():
    assert set(logic_bench.CORNER_CASES) <= set(logic_bench.CASES)
    corner_names = logic_bench.EXPECTED[len(logic_bench.CASES):]
    assert corner_names == ("stale_wide_1_4_ss_hot", "stale_wide_3_8_ss_hot", "minima_ss_hot", "minima_long_ss_hot",
                            "stale_wide_1_4_ff_cold", "stale_wide_3_8_ff_cold", "minima_ff_cold",
                            "minima_long_ff_cold")
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.check_cases(case_lines(logic_bench.CASES))


def test_slices_cover_the_list_once_in_order():
    cases = ("a", "b", "c", "d", "e")
    assert logic_bench.slices(cases, ("a", "c", "e")) == [(0, 1), (2, 3), (4, 4)]
    spans = logic_bench.slices()
    assert spans[0][0] == 0 and spans[-1][1] == len(logic_bench.CASES) - 1
    assert all(last + 1 == first for (_, last), (first, _) in zip(spans, spans[1:]))


@pytest.mark.parametrize("starts", [("b", "c"), ("a", "d", "c"), ("a", "a"), ("a", "x")])
def test_slices_out_of_order_or_not_from_the_top_fail(starts):
    with pytest.raises((logic_bench.LogicBenchError, ValueError)):
        logic_bench.slices(("a", "b", "c", "d"), starts)


SWEPT_KEY = re.compile(r"pump_(code|gain_a|fixed_c)_k(\d+)\Z")


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_corner_parameter_files_hold_the_typical_keys(corner):
    # The number of swept pump codes follows the corner's replay, so those keys are checked apart.
    def keys(path):
        return [line.split()[0] for line in path.read_text().splitlines() if line and not line.startswith("#")]

    def swept(names):
        found = sorted((int(match[2]), match[1]) for match in map(SWEPT_KEY.match, names) if match)
        codes = len(found) // 3
        assert found == sorted((k, part) for k in range(codes) for part in ("code", "gain_a", "fixed_c"))
        return codes

    path = logic_bench.CORNER_PARAMS[corner]
    assert path.read_text().startswith("# Written by bench model")
    corner_keys, typical_keys = keys(path), keys(logic_bench.PARAMS)
    assert [name for name in corner_keys if not SWEPT_KEY.match(name)] == \
        [name for name in typical_keys if not SWEPT_KEY.match(name)]
    assert swept(corner_keys) >= 2 and swept(typical_keys) >= 2


def test_timed_out_run_fails(tmp_path, monkeypatch):
    def hang(*args, **kwargs):
        raise subprocess.TimeoutExpired(args[0], kwargs["timeout"])

    monkeypatch.setattr(logic_bench.subprocess, "run", hang)
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.run(tmp_path / "tb_logic.vvp", [], tmp_path, "tb_logic", 1)


def test_selected_cases_are_read_in_order():
    source = 'if (selected("b_2")) one();\n    if (selected("a_1")) two("a_1", 1, 4);\n'
    assert logic_bench.selected_cases(source) == ("b_2", "a_1")


# TESTBENCHES
@pytest.mark.parametrize("bench", ["tb_accum", "tb_reset"])
def test_icarus_bench(bench, tmp_path):
    code, output = run_bench(bench, tmp_path)
    passed, failed = closing_counts(output, bench)
    assert failed == 0, output
    assert passed > 500
    assert code == 0


def test_reset_leaves_no_unknown_output(tmp_path):
    code, output = run_bench("tb_reset", tmp_path)
    assert code == 0, output
    assert unknown_outputs(output) == 0, output


# COSIMULATION
def test_cosim_deck(tmp_path):
    shutil.copy(COSIM_DECK, tmp_path)
    subprocess.run(
        ["iverilog", "-g2012", "-s", "lisfrac_loop_cosim", "-o", "lisfrac_loop_cosim.vvp", str(ACCUM), str(COSIM)],
        cwd=tmp_path,
        check=True,
    )
    result = subprocess.run(
        ["ngspice", "-b", COSIM_DECK.name], cwd=tmp_path, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stdout + result.stderr
    time, wave = load_wrdata(tmp_path / "rtl_cosim.dat", COSIM_SIGNALS)

    # sample each logic cycle 2 ns after its ref_b edge
    edges = crossings(time, wave["ref_b"], True)
    samples = {name: [] for name in COSIM_SIGNALS[1:]}
    for edge in edges:
        index = np.searchsorted(time, edge + 2e-9)
        for name in samples:
            samples[name].append(bool(wave[name][index] > VDD / 2))
    samples = {name: np.array(bits) for name, bits in samples.items()}

    # reset values while rst_n is low (edges at 5, 15, 25 ns)
    assert not samples["carry"][:3].any() and not samples["arm"][:3].any()
    assert samples["ungated"][:3].all() and samples["nsel0"].all() and not samples["nsel1"].any()

    # carry and arm once every 4 cycles, arm two cycles after carry at s/q = 1/4
    carry_cycles = np.nonzero(samples["carry"])[0]
    arm_cycles = np.nonzero(samples["arm"])[0]
    assert len(carry_cycles) >= 3 and len(arm_cycles) >= 2
    assert set(np.diff(carry_cycles)) == {4} and set(np.diff(arm_cycles)) == {4}
    assert (arm_cycles[0] - carry_cycles[0]) % 4 == 2

    # handover at the edge that samples the first arm
    assert samples["ungated"][: arm_cycles[0] + 1].all()
    assert not samples["ungated"][arm_cycles[0] + 1 :].any()

    # output delay from the clock edge
    carry_rise = crossings(time, wave["carry"], True)
    delays = [rise - edges[edges < rise][-1] for rise in carry_rise]
    assert 200e-12 < min(delays) and max(delays) < 300e-12
