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


# CORE SLOTS

def test_core_slot_holds_count_at_once(tmp_path):
    with common.core_slot(2, tmp_path, patience=0.3) as first, common.core_slot(2, tmp_path, patience=0.3) as second:
        assert {first, second} == {0, 1}
        with pytest.raises(common.BenchError):
            with common.core_slot(2, tmp_path, patience=0.3):
                pass


def test_core_slot_frees_on_leaving_and_on_error(tmp_path):
    with common.core_slot(1, tmp_path, patience=0.3) as index:
        assert index == 0
    with pytest.raises(ValueError):
        with common.core_slot(1, tmp_path, patience=0.3):
            raise ValueError("inside")
    with common.core_slot(1, tmp_path, patience=0.3) as index:
        assert index == 0


def test_core_slot_held_by_another_process(tmp_path):
    import subprocess
    holder = subprocess.Popen([sys.executable, "-c",
                               "import fcntl, sys, time; f = open(sys.argv[1], 'a'); "
                               "fcntl.flock(f, fcntl.LOCK_EX); print('held', flush=True); time.sleep(30)",
                               str(tmp_path / "core0")], stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        with pytest.raises(common.BenchError):
            with common.core_slot(1, tmp_path, patience=0.3):
                pass
        with common.core_slot(2, tmp_path, patience=0.3) as index:
            assert index == 1
    finally:
        holder.kill()
        holder.wait()
    with common.core_slot(1, tmp_path, patience=0.3) as index:
        assert index == 0


@pytest.mark.parametrize("count", [0, -1, 1.5, "2"])
def test_core_slot_garbled_count_fails(tmp_path, count):
    with pytest.raises(common.BenchError):
        with common.core_slot(count, tmp_path, patience=0.3):
            pass
