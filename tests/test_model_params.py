import pathlib
import re
import sys

import pytest

from model import rows
from model.params import format_params, need, parse_params, read_params, write_params

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from blocks import detector, model as bench_model  # noqa: E402


def test_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    write_params(path, {"vdd": 1.8, "c1_f": 54.5e-12, "kvco": -4.8e7}, "written by a test\nsecond line")
    values = read_params(path)
    assert values == pytest.approx({"vdd": 1.8, "c1_f": 54.5e-12, "kvco": -4.8e7}, rel=1e-9)
    assert path.read_text().startswith("# written by a test\n# second line\n")


def test_need_order_and_missing():
    values = parse_params("a 1\nb 2\n")
    assert need(values, "b", "a") == [2.0, 1.0]
    with pytest.raises(KeyError, match="c"):
        need(values, "a", "c")


@pytest.mark.parametrize("text", [
    "vdd\n",                 # no value
    "vdd 1.8 V\n",           # three fields
    "vdd one\n",             # not a number
    "vdd nan\n",             # not finite
    "Vdd 1.8\n",             # bad name
    "vdd 1.8\nvdd 1.7\n",    # twice
    "# only a comment\n",    # empty
])
def test_garbled(text):
    with pytest.raises(ValueError):
        parse_params(text)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_params(tmp_path / "none.txt")


def test_write_refuses_bad_values():
    with pytest.raises(ValueError):
        format_params({"x": float("inf")}, "note")
    with pytest.raises(ValueError):
        format_params({"x-y": 1}, "note")


# COMMITTED PARAMETER FILES

CORNERS = {"tt": (1.8, 27.0), "ss_hot": (1.71, 85.0), "ff_cold": (1.89, -40.0)}
WRITTEN = re.compile(r"# Written by bench model \(bench/blocks/model\.py\) at (\w+) in "
                     r"(a design run|the CI run) of commit [0-9a-f]{7,40}\.")


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_file_names_its_run_and_corner(corner):
    path = ROOT / "tests" / "cases" / f"model_params_{corner}.txt"
    match = WRITTEN.fullmatch(path.read_text().splitlines()[0])
    assert match and match.group(1) == corner
    values = read_params(path)
    assert (values["vdd"], values["temp_c"]) == pytest.approx(CORNERS[corner])


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_file_was_swept_at_the_trim_in_use(corner):
    values = read_params(ROOT / "tests" / "cases" / f"model_params_{corner}.txt")
    ranking = bench_model.ranking_params(values)
    replayed, curves = rows.replay_all(ranking)
    codes, _, _ = rows.sweep_points(values)
    assert tuple(codes) == bench_model.sweep_codes(replayed, rows.replay_loops(ranking, replayed, curves)[0])
    assert bench_model.lowest_code(replayed, detector.Q) == detector.OFFSET_CODE[corner]
