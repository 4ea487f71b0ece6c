import pathlib
import sys
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import common  # noqa: E402


def usage(user, system):
    return SimpleNamespace(ru_utime=user, ru_stime=system)


def test_cpu_minutes_adds_self_and_children():
    start = (usage(1.0, 0.5), usage(10.0, 2.0))
    end = (usage(31.0, 0.5), usage(100.0, 32.0))
    assert common.cpu_minutes(start, end) == pytest.approx((30.0 + 120.0) / 60)


def test_cpu_minutes_counts_system_time():
    start = (usage(0.0, 0.0), usage(0.0, 0.0))
    end = (usage(0.0, 60.0), usage(0.0, 0.0))
    assert common.cpu_minutes(start, end) == pytest.approx(1.0)


def test_cpu_minutes_backwards_fails():
    start = (usage(5.0, 0.0), usage(0.0, 0.0))
    end = (usage(1.0, 0.0), usage(0.0, 0.0))
    with pytest.raises(common.BenchError):
        common.cpu_minutes(start, end)


def test_cpu_minutes_garbled_fails():
    start = (usage(0.0, 0.0), usage(0.0, 0.0))
    end = (usage(float("nan"), 0.0), usage(0.0, 0.0))
    with pytest.raises(common.BenchError):
        common.cpu_minutes(start, end)
