import pytest

from model.params import format_params, need, parse_params, read_params, write_params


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
