import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import regenerate  # noqa: E402
from model import replay  # noqa: E402


def test_each_trim_definition_is_found_once_with_the_value_in_use():
    for path, pattern in regenerate.TRIM_FILES.items():
        found = re.findall(pattern, path.read_text())
        assert len(found) == 1, path
        assert int(found[0][1]) == replay.TRIM_A, path
        if found[0][3]:
            assert float(found[0][3]) == replay.TRIM_A / 16, path


def test_set_trim_writes_every_file(tmp_path, monkeypatch):
    copies = {}
    for path, pattern in regenerate.TRIM_FILES.items():
        copy = tmp_path / path.name
        copy.write_text(path.read_text())
        copies[copy] = pattern
    monkeypatch.setattr(regenerate, "TRIM_FILES", copies)
    monkeypatch.setattr(replay, "TRIM_A", replay.TRIM_A)
    regenerate.set_trim(500)
    for path, pattern in copies.items():
        [found] = re.findall(pattern, path.read_text())
        assert found[1] == "500"
        assert found[3] in ("", "31.25")
    assert replay.TRIM_A == 500


def test_set_offset_codes_rewrites_the_table(tmp_path, monkeypatch):
    copy = tmp_path / "detector.py"
    copy.write_text(regenerate.DETECTOR.read_text())
    monkeypatch.setattr(regenerate, "DETECTOR", copy)
    held = re.search(r'"ss_rc_low": (\d+)', copy.read_text()).group(1)
    regenerate.set_offset_codes({"tt": 70, "ss_hot": 66, "ff_cold": 73})
    # the crossing's code, which no replay gives, is kept
    assert f'OFFSET_CODE = {{"tt": 70, "ss_hot": 66, "ff_cold": 73, "ss_rc_low": {held}}}' in copy.read_text()


def test_a_missing_definition_stops_the_script(tmp_path, monkeypatch):
    copy = tmp_path / "detector.py"
    copy.write_text("Q = 20\n")
    monkeypatch.setattr(regenerate, "DETECTOR", copy)
    with pytest.raises(SystemExit):
        regenerate.set_offset_codes({"tt": 70})
