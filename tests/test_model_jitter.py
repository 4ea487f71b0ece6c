import copy
import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import jitter  # noqa: E402
from model.sampled import Filter, SampledLoop, resistor_inputs  # noqa: E402

CASES = ROOT / "tests" / "cases"
SYNTHETIC = CASES / "model_noise_synthetic.json"
LANDED = Filter(36.6e3, 54.5e-12, 2.2e-12, 47.6e3, 0.65e-12)
FVCO = 1.705e9
KVCO = -53e6


@pytest.fixture
def loop():
    return SampledLoop.build(LANDED, KVCO, FVCO, 0.73 * 136 * 4e-6, 200e-9)


@pytest.fixture
def sources():
    return json.loads(SYNTHETIC.read_text())


def run(loop, sources, temp_c=27.0):
    return jitter.budget(loop, LANDED, sources, temp_c, FVCO / 2)


# CONVERSIONS
def test_phase_noise_to_time_error():
    # -100 dBc/Hz SSB at 1 GHz is 2e-10 rad^2/Hz one-sided, (2 pi 1e9)^2 rad^2 per s^2
    assert jitter.dbc_to_lag(-100.0, 1e9) == pytest.approx(2e-10 / (2 * np.pi * 1e9) ** 2, rel=1e-12, abs=0)
    assert jitter.lag_to_dbc(jitter.dbc_to_lag(-123.4, 8.5e8), 8.5e8) == pytest.approx(-123.4, rel=1e-6, abs=0)
    assert jitter.reference_dbc(1e4) == pytest.approx(-140, abs=0.2)
    assert jitter.reference_dbc(1e7) == pytest.approx(-155, abs=0.01)
    assert jitter.reference_dbc(1e5) < jitter.reference_dbc(1e4)


# SOURCES
def test_lo_edges_are_white_over_the_band(loop, sources):
    result = run(loop, sources)
    sigma = sources["lo_edges_s"]
    expected = sigma * np.sqrt(2 * (jitter.BAND_HZ[1] - jitter.BAND_HZ[0]) / (FVCO / 2))
    assert result["rms_s"]["lo_edges"] == pytest.approx(expected, rel=1e-6, abs=0)


def test_sampler_edges_in_band(loop, sources):
    # far inside the bandwidth the loop follows the sampler: 2 sigma^2 T one-sided
    result = run(loop, sources)
    low = 0
    sigma = sources["edges_s"]["reference"]
    assert result["density"]["reference_edges"][low] == pytest.approx(2 * sigma ** 2 * loop.period, rel=0.01, abs=0)
    equal = copy.deepcopy(sources)
    equal["edges_s"] = {"reference": 1e-13, "divider": 1e-13, "pfd": 1e-13}
    result = run(loop, equal)
    assert np.allclose(result["density"]["pfd_edges"], result["density"]["reference_edges"], rtol=1e-9, atol=0)
    double = copy.deepcopy(equal)
    double["edges_s"]["divider"] = 2e-13
    assert np.allclose(run(loop, double)["density"]["divider_edges"], 4 * result["density"]["reference_edges"], rtol=1e-9, atol=0)
    assert np.allclose(result["density"]["divider_edges"], result["density"]["reference_edges"], rtol=1e-9, atol=0)
    # and filters them out well above it
    assert result["density"]["reference_edges"][-1] < 1e-4 * result["density"]["reference_edges"][low]


def test_reference_in_band(loop, sources):
    # -140 dBc/Hz at 100 MHz is N^2 higher at the LO's N / 2, as a time error it is unchanged
    result = run(loop, sources)
    expected = jitter.dbc_to_lag(jitter.reference_dbc(1e4), 1e8)
    assert result["density"]["reference"][0] == pytest.approx(expected, rel=0.01, abs=0)


def test_vco_is_high_passed(loop, sources):
    result = run(loop, sources)
    offset = result["offset_hz"]
    free = jitter.dbc_to_lag(np.interp(np.log(offset), np.log(sources["vco"]["offset_hz"]), sources["vco"]["dbc_hz"]), FVCO)
    assert result["density"]["vco"][-1] == pytest.approx(free[-1], rel=0.01, abs=0)
    # in band the shaping is 1 / |1 + L| up to the aliases that L holds and P does not
    suppression = np.abs(1 + loop.open_loop(offset[0]))[0] ** 2
    assert result["density"]["vco"][0] == pytest.approx(free[0] / suppression, rel=0.1, abs=0)
    assert result["density"]["vco"][0] < 1e-2 * free[0]


def test_resistor_noise_scales_with_temperature(loop, sources):
    cold = run(loop, sources, temp_c=-40.0)
    hot = run(loop, sources, temp_c=85.0)
    for name in ("r1", "r3"):
        ratio = hot["density"][name] / cold["density"][name]
        assert np.allclose(ratio, (85 + 273.15) / (-40 + 273.15))
    with pytest.raises(ValueError):
        run(loop, sources, temp_c=-300.0)


def test_resistor_noise_above_the_bandwidth(loop, sources):
    # 4kTR through the filter by impedance division, then lag = -Kvco v / (jw fvco)
    result = run(loop, sources)
    offset = result["offset_hz"]
    index = np.argmin(np.abs(offset - 20e6))
    f = offset[index]
    s = 2j * np.pi * f
    c1, c2, c3 = (1 / (s * c) for c in (LANDED.c1, LANDED.c2, LANDED.c3))
    pump_side = 1 / (1 / c2 + 1 / (LANDED.r1 + c1))
    from_r3 = c3 / (pump_side + LANDED.r3 + c3)
    control_side = 1 / (1 / c2 + 1 / (LANDED.r3 + c3))
    from_r1 = control_side / (control_side + LANDED.r1 + c1) * c3 / (LANDED.r3 + c3)
    four_kt = 4 * 1.380649e-23 * 300.15
    for name, share in (("r3", from_r3), ("r1", from_r1)):
        expected = four_kt * getattr(LANDED, name) * abs(share * KVCO / FVCO / s) ** 2
        assert result["density"][name][index] == pytest.approx(expected, rel=0.02, abs=0)


def test_resistor_inputs_at_low_frequency(loop):
    # at DC the caps share the source: vctrl is C1/Ctot of an R1 source, -(C1+C2)/Ctot of an R3 source
    total = LANDED.c1 + LANDED.c2 + LANDED.c3
    inputs = resistor_inputs(LANDED)
    freq = 1.0
    for name, share in (("r1", LANDED.c1 / total), ("r3", -(LANDED.c1 + LANDED.c2) / total)):
        lag = loop.continuous(freq, inputs[name])[0] * 2j * np.pi * freq
        assert lag == pytest.approx(-KVCO / FVCO * share, rel=1e-4, abs=0)


def test_pump_noise_is_gated(loop, sources):
    half = copy.deepcopy(sources)
    half["pump_current"]["on_fraction"] = sources["pump_current"]["on_fraction"] / 2
    assert np.allclose(run(loop, half)["density"]["pump"], run(loop, sources)["density"]["pump"] / 2, rtol=1e-9, atol=0)


def test_total_is_the_sum_of_sources(loop, sources):
    result = run(loop, sources)
    assert result["total_s"] == pytest.approx(np.sqrt(sum(v ** 2 for v in result["rms_s"].values())), rel=1e-6, abs=0)
    assert set(result["rms_s"]) == {"vco", "pump", "r1", "r3", "reference_edges", "divider_edges",
                                    "pfd_edges", "reference", "lo_edges"}
    assert 0.1e-12 < result["total_s"] < 5e-12


# GARBLED INPUTS
def mutations():
    yield "no vco", lambda d: d.pop("vco")
    yield "no run", lambda d: d.pop("run")
    yield "empty run", lambda d: d.update(run=" ")
    yield "no edge", lambda d: d["edges_s"].pop("pfd")
    yield "no on fraction", lambda d: d["pump_current"].pop("on_fraction")
    yield "zero on fraction", lambda d: d["pump_current"].update(on_fraction=0)
    yield "text value", lambda d: d["vco"].update(dbc_hz=["low"] * len(d["vco"]["offset_hz"]))
    yield "short curve", lambda d: d["vco"].update(dbc_hz=d["vco"]["dbc_hz"][:-1])
    yield "offsets backwards", lambda d: d["vco"].update(offset_hz=d["vco"]["offset_hz"][::-1])
    yield "narrow band", lambda d: d["pump_current"].update(offset_hz=[1e4, 1e6], a2_hz=[1e-22, 1e-22])
    yield "negative density", lambda d: d["pump_current"].update(a2_hz=[-x for x in d["pump_current"]["a2_hz"]])
    yield "negative jitter", lambda d: d.update(lo_edges_s=-1e-13)
    yield "nan jitter", lambda d: d["edges_s"].update(reference=float("nan"))


@pytest.mark.parametrize("name, change", list(mutations()), ids=[name for name, _ in mutations()])
def test_garbled_sources(loop, sources, name, change):
    change(sources)
    with pytest.raises(ValueError):
        run(loop, sources)


def test_read_sources(tmp_path):
    assert jitter.read_sources(SYNTHETIC)["run"]
    bad = tmp_path / "noise.json"
    bad.write_text("{\"vco\": ")
    with pytest.raises(ValueError):
        jitter.read_sources(bad)
    with pytest.raises(FileNotFoundError):
        jitter.read_sources(tmp_path / "missing.json")


def test_plot(loop, sources, tmp_path):
    path = tmp_path / "phase_noise.png"
    jitter.plot(run(loop, sources), path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
