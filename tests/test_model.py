# ---------------------------------------------------------------------------
# test_model.py  known answers and bad input for the model
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from r2r import measure, model, model_bench

CASES = Path(__file__).resolve().parent / "cases" / "model"


def two_pole_loop(frequency, gain_bandwidth_hz, pole_hz, zero_hz, dc_gain=1e5):
    s = 2j * math.pi * frequency
    dominant = 2 * math.pi * gain_bandwidth_hz / dc_gain
    return dc_gain * (1 - s / (2 * math.pi * zero_hz)) / ((1 + s / dominant) * (1 + s / (2 * math.pi * pole_hz)))


# ---------------------------------------------------------------- loop fit

def test_fit_recovers_a_two_pole_loop():
    frequency = np.logspace(0, 9, 181)
    loop = model.fit_loop(frequency, two_pole_loop(frequency, 16e6, 60e6, 300e6))
    assert loop.gain_bandwidth / (2 * math.pi) == pytest.approx(16e6, rel=0.02)
    assert loop.response(np.array([5e6, 20e6, 40e6])) == pytest.approx(
        two_pole_loop(np.array([5e6, 20e6, 40e6]), 16e6, 60e6, 300e6), rel=0.02)


def test_fit_refuses_a_loop_without_crossing():
    frequency = np.logspace(0, 9, 181)
    with pytest.raises(measure.MeasureError):
        model.fit_loop(frequency, 0.5 / (1 + 1j * frequency / 1e3))


# ---------------------------------------------------------------- settling

def follower(gain_bandwidth_hz):
    frequency = np.logspace(0, 10, 201)
    return model.fit_loop(frequency, two_pole_loop(frequency, gain_bandwidth_hz, 1e10, 1e12))


def test_linear_settling_is_ln_of_step_over_band():
    loop = follower(10e6)
    time, out = model.step_response(loop, loop, 0.5, 1e12, [0, 1e-6], [0, 0])
    expected = math.log(0.5 / 1e-3) / (2 * math.pi * 10e6)
    assert model.settling_time(time, out, 0.5) == pytest.approx(expected, rel=0.03)


def test_slew_adds_the_ramp():
    loop = follower(10e6)
    time, out = model.step_response(loop, loop, 0.5, 10e6, [0, 1e-6], [0, 0])
    ramp = (0.5 - 10e6 / (2 * math.pi * 10e6)) / 10e6
    linear = math.log(10e6 / (2 * math.pi * 10e6) / 1e-3) / (2 * math.pi * 10e6)
    assert model.settling_time(time, out, 0.5) == pytest.approx(ramp + linear, rel=0.05)


def test_recovered_gm_loop_speeds_settling():
    held, running = follower(5e6), follower(10e6)
    time, slow = model.step_response(held, running, 0.5, 1e12, [0, 1e-6], [0, 0])
    time, fast = model.step_response(held, running, 0.5, 1e12, [0, 1e-6], [1, 1])
    assert model.settling_time(time, fast, 0.5) == pytest.approx(model.settling_time(time, slow, 0.5) / 2, rel=0.03)


def test_held_offset_fades_with_the_recovery():
    loop = follower(10e6)
    time, held = model.step_response(loop, loop, 0.5, 1e12, [0, 1e-6], [0, 0], offset=0.4e-3)
    time, half = model.step_response(loop, loop, 0.5, 1e12, [0, 1e-6], [0.5, 0.5], offset=0.4e-3)
    time, back = model.step_response(loop, loop, 0.5, 1e12, [0, 1e-6], [1, 1], offset=0.4e-3)
    assert held[-1] - back[-1] == pytest.approx(0.4e-3, abs=1e-9)
    assert half[-1] - back[-1] == pytest.approx(0.2e-3, abs=1e-9)


def test_held_loop_on_a_resonance_is_fitted_over_the_narrower_band():
    frequency, gain = model_bench.loop_gain(CASES / "held_resonance")
    unity_hz, margin_deg = measure.loop_margin(frequency, gain)
    with pytest.raises(model.ModelError):
        model.fit_band(frequency, gain, unity_hz, margin_deg, 0.1, 3.0)
    loop = model.fit_loop(frequency, gain)
    band = (frequency > 0.1 * unity_hz) & (frequency < 2.0 * unity_hz)
    assert np.max(np.abs(np.log(loop.response(frequency[band]) / gain[band]))) <= 0.25


def test_source_edge_delays_a_single_pole_follower():
    # a ramp of T into w / (s + w) leaves e^(-wt) (e^(wT) - 1) / (wT) to settle
    loop = follower(10e6)
    w, edge = 2 * math.pi * 10e6, 4e-9
    time, sharp = model.step_response(loop, loop, 0.5, 1e12, [0, 1e-6], [0, 0])
    time, ramped = model.step_response(loop, loop, 0.5, 1e12, [0, 1e-6], [0, 0], edge=edge)
    later = math.log((math.exp(w * edge) - 1) / (w * edge)) / w
    assert model.settling_time(time, ramped, 0.5) - model.settling_time(time, sharp, 0.5) == \
        pytest.approx(later, abs=0.1e-9)


def test_input_lag_of_a_single_pole_follower():
    # an RC of tau before w / (s + w): 1 - (tau e^(-t/tau) - e^(-wt) / w) / (tau - 1 / w)
    loop = follower(10e6)
    w, tau = 2 * math.pi * 10e6, 5e-9
    time, out = model.step_response(loop, loop, 0.5, 1e12, [0, 1e-6], [0, 0], input_tau=tau)
    for t in (20e-9, 50e-9, 100e-9):
        expected = 0.5 * (1 - (tau * math.exp(-t / tau) - math.exp(-w * t) / w) / (tau - 1 / w))
        assert np.interp(t, time, out) == pytest.approx(expected, abs=2e-3)


def test_input_time_constant_of_an_rc():
    frequency = np.logspace(5, 9, 81)
    transfer = 1 / (1 + 2j * math.pi * frequency * 1.5e-9)
    assert model.input_time_constant(frequency, transfer, 15e6) == pytest.approx(1.5e-9, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.input_time_constant(frequency, transfer, 150e6)


def test_unsettled_model_is_an_error():
    loop = follower(1e6)
    time, out = model.step_response(loop, loop, 0.5, 1e12, [0, 1e-6], [0, 0], stop=200e-9)
    with pytest.raises(model.ModelError):
        model.settling_time(time, out, 0.5)


# ---------------------------------------------------------------- gain and noise

def test_gain_error_of_finite_open_loop_gain():
    error = model.gain_error_pct(0.5, (0.65, 1000.0), (1.15, 1000.0), 200.0, 0.0, 0.0)
    assert error == pytest.approx(-0.2, rel=1e-6)


def test_string_ratio_error_sign():
    assert model.string_error_pct(0.2525, 4) == pytest.approx(100 * (1 / 1.01 - 1), rel=1e-9)


def test_gain_error_needs_rising_levels():
    with pytest.raises(model.ModelError):
        model.gain_error_pct(0.5, (1.15, 1000.0), (0.65, 1000.0), 0.0, 0.0, 0.0)


def test_noise_adds_in_power():
    density = model.input_noise(300.0, 1e3, 0.0, 10e-9, 0.0, 300e-6)
    assert density == pytest.approx(math.sqrt(4 * model.BOLTZMANN * 300 * 1e3 + 1e-16), rel=1e-9)
    with_fold = model.input_noise(300.0, 0.0, 0.0, 0.0, 3e-12, 300e-6)
    assert with_fold == pytest.approx(10e-9, rel=1e-9)


def test_noise_refuses_zero_transconductance():
    with pytest.raises(model.ModelError):
        model.input_noise(300.0, 1e3, 0.0, 10e-9, 1e-12, 0.0)


# ---------------------------------------------------------------- bench input

def test_garbled_loop_record_fails():
    with pytest.raises((ValueError, model_bench.BenchError)):
        frequency, gain = model_bench.loop_gain(CASES / "garbled")
        model.fit_loop(frequency, gain)


def test_missing_record_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.loop_gain(tmp_path)


def test_missing_figure_fails():
    assert model_bench.printed(CASES / "missing_figure", "v(vgate)") == pytest.approx(1.0204375504)
    with pytest.raises(model_bench.BenchError):
        model_bench.printed(CASES / "missing_figure", "v(xdut.vctl_n)")


def test_bench_without_its_netlist_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["--folder", str(tmp_path), "--vdd", "1.8", "--temp", "27"]) == 1
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    assert model_bench.main(["--folder", str(tmp_path), "--header", str(header),
                             "--netlist", str(tmp_path / "none.spice"), "--vdd", "1.8", "--temp", "27"]) == 1
