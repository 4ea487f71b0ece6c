import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import lock_minima, rn_run  # noqa: E402


def line(s=1, q=4, lock_us=12.0, lock_off=0, ppm=0.0, hop=0, stored=0, error_ppm=0.5):
    return {"s": s, "q": q, "lock_us": lock_us, "lock_off": lock_off, "lock_off_ppm": ppm, "hop": hop,
            "stored": stored, "error_ppm": error_ppm, "refused": 0}


# POINTS
def test_reset_counts_pack_into_the_settle_word():
    point = lock_minima.Point(**lock_minima.RESET)
    assert point.settle_word == 0x3B39
    assert point.cycles() == {"start": 100, "acquisition": 500, "settle": 350, "quiet": 350}
    assert point.key == "settle_3b39_quiet_14_ctrl_1"


@pytest.mark.parametrize("fields", [dict(start=0), dict(acquisition=32), dict(quiet=64), dict(settle=-1)])
def test_a_count_outside_its_field_fails(fields):
    with pytest.raises(ValueError):
        lock_minima.Point(**dict(lock_minima.RESET, **fields))


# FAULTS OF A RUN
def test_a_sound_run_has_no_fault():
    case = rn_run.Case(1, 4, stored=True)
    assert lock_minima.run_faults(case, [line(), line(stored=1)]) == []


def test_lock_off_is_named_at_the_stage_where_it_first_fired():
    case = rn_run.Case(1, 4, release=0.25, stored=True)
    faults = lock_minima.run_faults(case, [line(), line(stored=1, lock_off=2, ppm=-25.7)])
    assert faults == [("1/4 stored r25", "lock off", -25.7)]
    assert lock_minima.describe(("ss_hot", faults[0])) == "ss_hot 1/4 stored r25: lock -25.7 ppm off"


def test_a_stage_without_lock_is_a_fault():
    case = rn_run.Case(1, 4, hop=(13, 20))
    faults = lock_minima.run_faults(case, [line(lock_off=1, ppm=30.0), line(13, 20, -1.0, 1, 30.0, hop=1,
                                                                            error_ppm=-410.0)])
    assert faults == [("1/4 cold r00", "lock off", 30.0), ("13/20 hop r00", "no lock", -410.0)]
    assert "no lock, -410.0 ppm" in lock_minima.describe(("tt", faults[1]))


# SEARCH
class Threshold(lock_minima.Sweep):
    """A sweep whose points are sound from a threshold up in one field, without Icarus."""

    def __init__(self, name, threshold):
        self.rows, self.results, self.tried = [], {}, []
        self.name, self.threshold = name, threshold

    def sound(self, point, purpose):
        self.tried.append(point)
        return getattr(point, self.name) >= self.threshold


@pytest.mark.parametrize("threshold", [1, 9, 14, 15, 31])
def test_search_finds_the_threshold(threshold):
    sweep = Threshold("acquisition", threshold)
    assert sweep.shortest("acquisition", dict(lock_minima.RESET)) == threshold


def test_a_right_guess_takes_two_points_and_the_partner_is_at_one():
    sweep = Threshold("quiet", 14)
    assert sweep.shortest("quiet", dict(lock_minima.RESET)) == 14
    assert [point.quiet for point in sweep.tried] == [14, 13]
    assert {point.settle for point in sweep.tried} == {1}
    assert {point.start for point in sweep.tried} == {25}


def test_no_sound_value_fails():
    with pytest.raises(lock_minima.SweepError):
        Threshold("start", 40).shortest("start", dict(lock_minima.RESET))


def test_table_lists_unsound_points_with_their_faults():
    point = lock_minima.Point(**dict(lock_minima.RESET, settle=10, quiet=1))
    result = {"runs": 3, "planned": 108, "faults": ["ss_hot 8/20 cold r50: lock +24.1 ppm off"]}
    text = lock_minima.table([("settle search", point, result)])
    assert "| settle search | 25 (100) | 25 (500) | 10 (250) | 1 (25) | unsound, 3 of 108 runs |" in text
    assert "ss_hot 8/20 cold r50: lock +24.1 ppm off" in text
