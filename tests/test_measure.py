# ---------------------------------------------------------------------------
# test_measure.py  known answers for the bench measurements
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from r2r import measure, post


# ---------------------------------------------------------------- loop gain

def two_pole(frequency, dc_gain=1e4, first=1e3, second=20e6):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def expected_two_pole(dc_gain=1e4, first=1e3, second=20e6):
    # |T| = 1 solved on a fine grid, phase from the two poles
    grid = np.logspace(5, 9, 400001)
    magnitude = np.abs(two_pole(grid, dc_gain, first, second))
    f0 = grid[np.argmin(np.abs(magnitude - 1))]
    return f0, 180 - math.degrees(math.atan(f0 / first) + math.atan(f0 / second))


def test_loop_margin_two_pole():
    frequency = np.logspace(2, 9, 141)
    ugb, margin = measure.loop_margin(frequency, two_pole(frequency))
    f0, pm = expected_two_pole()
    assert ugb == pytest.approx(f0, rel=0.01)
    assert margin == pytest.approx(pm, abs=0.5)


def test_loop_margin_tells_a_factor_of_two():
    frequency = np.logspace(2, 9, 141)
    ugb, _ = measure.loop_margin(frequency, two_pole(frequency))
    double, _ = measure.loop_margin(frequency, 2 * two_pole(frequency))
    assert double / ugb == pytest.approx(1.6, rel=0.1)


def test_loop_margin_refuses_a_swapped_sign():
    frequency = np.logspace(2, 9, 141)
    with pytest.raises(measure.MeasureError, match="sign"):
        measure.loop_margin(frequency, -two_pole(frequency))


def test_loop_margin_needs_exactly_one_crossing():
    frequency = np.logspace(2, 9, 141)
    gain = two_pole(frequency)
    peak = 1 + 1e3 * np.exp(-((np.log10(frequency) - 8.5) / 0.1) ** 2)
    with pytest.raises(measure.MeasureError, match="3 crossings"):
        measure.loop_margin(frequency, gain * peak)
    with pytest.raises(measure.MeasureError, match="0 crossings"):
        measure.loop_margin(frequency, gain * 1e-6)


def test_loop_margin_refuses_garbled_input():
    frequency = np.logspace(2, 9, 141)
    gain = two_pole(frequency)
    gain[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.loop_margin(frequency, gain)
    with pytest.raises(measure.MeasureError):
        measure.loop_margin(frequency[::-1], two_pole(frequency[::-1]))


def injections(loop, loading):
    """Both injections into an amplifier whose input admittance, times the
    return side's source impedance, is loading."""
    vx = 1 / (1 + loop + loading)
    vy = -(loop + loading) * vx
    ix = loading / (1 + loop + loading)
    iy = (1 + loop) / (1 + loop + loading)
    return vx, vy, ix, iy


def test_double_injection_recovers_the_loop():
    loop = two_pole(np.logspace(3, 8, 11))
    for loading in (0.01, 0.5, 3.0):
        result = measure.double_injection(*injections(loop, loading))
        assert np.allclose(result, loop / (1 + loading), rtol=1e-9)


def test_double_injection_is_not_the_voltage_ratio():
    loop = two_pole(np.logspace(3, 8, 11))
    vx, vy, ix, iy = injections(loop, 0.5)
    assert not np.allclose(-vy / vx, loop / 1.5, rtol=0.05)
    assert not np.allclose(measure.double_injection(vx, vy, ix, -iy), loop / 1.5, rtol=0.05)


# ---------------------------------------------------------------- transients

def exponential_step(tau=20e-9, level=0.5, start=100e-9, stop=2e-6, points=4001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, 0.0, level * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_settling_time_of_an_exponential():
    time, value = exponential_step()
    taken, final = measure.settling_time(time, value, 100e-9, 2e-6)
    assert final == pytest.approx(0.5, abs=1e-6)
    assert taken == pytest.approx(20e-9 * math.log(0.5 / 1e-3), rel=0.01)


def test_settling_time_of_a_falling_step():
    time, value = exponential_step(level=-0.5)
    taken, final = measure.settling_time(time, value + 1.0, 100e-9, 2e-6)
    assert final == pytest.approx(0.5, abs=1e-6)
    assert taken == pytest.approx(20e-9 * math.log(0.5 / 1e-3), rel=0.01)


def test_settling_time_tells_a_factor_of_two():
    time, value = exponential_step(tau=40e-9)
    taken, _ = measure.settling_time(time, value, 100e-9, 2e-6)
    assert taken == pytest.approx(40e-9 * math.log(0.5 / 1e-3), rel=0.01)


def test_final_value_refuses_a_moving_end():
    time, value = exponential_step(tau=600e-9)
    with pytest.raises(measure.MeasureError, match="moves"):
        measure.settling_time(time, value, 100e-9, 2e-6)


def test_settling_needs_three_times_its_time():
    time, value = exponential_step(tau=60e-9, stop=1.2e-6)
    with pytest.raises(measure.MeasureError, match="three times"):
        measure.settling_time(time, value, 100e-9, 1.2e-6)


def test_window_refuses_a_cut_record():
    time, value = exponential_step(stop=1e-6)
    with pytest.raises(measure.MeasureError, match="cover"):
        measure.settling_time(time, value, 100e-9, 2e-6)


def test_entry_time():
    time = np.linspace(0, 10, 1001)
    value = np.minimum(time, 5.0)
    assert measure.entry_time(time, value, 5.0, 0.1) == pytest.approx(4.91, abs=0.011)
    with pytest.raises(measure.MeasureError, match="ends at"):
        measure.entry_time(time, value, 6.0, 0.1)


# ---------------------------------------------------------------- sweeps

def test_variation_both_orders():
    assert measure.variation_pct([100, 110, 90], 3) == pytest.approx(20.0)
    assert measure.variation_pct([90, 110, 100], 3) == pytest.approx(20.0)
    assert measure.variation_pct([110, 100, 90], 3) == pytest.approx(20.0)


def test_variation_needs_every_point():
    with pytest.raises(measure.MeasureError, match="points"):
        measure.variation_pct([100, 110], 3)
    with pytest.raises(measure.MeasureError):
        measure.variation_pct([100, float("nan"), 90], 3)
    with pytest.raises(measure.MeasureError, match="positive"):
        measure.variation_pct([100, -110, 90], 3)


# ---------------------------------------------------------------- spectra

def test_worst_harmonic():
    f0 = 250e3
    time = np.linspace(0, 18e-6, 18001)
    value = 0.85 + 0.5 * np.sin(2 * np.pi * f0 * time) + 0.5e-3 * np.sin(2 * np.pi * 3 * f0 * time) \
        + 0.25e-3 * np.sin(2 * np.pi * 2 * f0 * time)
    result = measure.worst_harmonic_dbc(time, value, f0, 2e-6, 4)
    assert result == pytest.approx(-60.0, abs=0.2)


def test_worst_harmonic_picks_the_larger_in_either_order():
    f0 = 250e3
    time = np.linspace(0, 18e-6, 18001)
    base = 0.5 * np.sin(2 * np.pi * f0 * time)
    second = base + 1e-3 * np.sin(2 * np.pi * 2 * f0 * time) + 0.1e-3 * np.sin(2 * np.pi * 5 * f0 * time)
    fifth = base + 0.1e-3 * np.sin(2 * np.pi * 2 * f0 * time) + 1e-3 * np.sin(2 * np.pi * 5 * f0 * time)
    assert measure.worst_harmonic_dbc(time, second, f0, 2e-6, 4) == pytest.approx(-54.0, abs=0.2)
    assert measure.worst_harmonic_dbc(time, fifth, f0, 2e-6, 4) == pytest.approx(-54.0, abs=0.2)


# ---------------------------------------------------------------- records

def write(folder, name, text):
    (folder / name).write_text(text)


def test_offset_from_a_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rows = "\n".join(f" {t:.6e}  {0.9012:.6e}" for t in np.linspace(0, 1e-6, 101))
    write(tmp_path, "offset.dat", " time  v(out)\n" + rows + "\n")
    assert post.main(["offset", "--start", "0", "--stop", "1e-6", "--reference", "0.9"]) == 0
    assert capsys.readouterr().out.strip() == "vos_mv = 1.2"


def test_cut_and_garbled_records_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["gm", "--points", "31"]) == 1
    write(tmp_path, "gm.dat", " cm  gm\n 0.15 2e-4\n 0.2 2.1e-4\n")
    assert post.main(["gm", "--points", "31"]) == 1
    write(tmp_path, "gm.dat", " cm  gm\n 0.15 2e-4\n 0.2 x\n")
    assert post.main(["gm", "--points", "2"]) == 1
    write(tmp_path, "gm.dat", " cm  other\n 0.15 2e-4\n 0.2 2e-4\n")
    assert post.main(["gm", "--points", "2"]) == 1
    write(tmp_path, "gm.dat", " cm  gm\n 0.15 2e-4\n 0.2\n")
    assert post.main(["gm", "--points", "2"]) == 1


def test_settle_refuses_a_wrong_final_level(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, value = exponential_step(start=0.5e-6, stop=2e-6)
    rows = "\n".join(f" {t:.9e}  {0.65 + v:.9e}" for t, v in zip(time, value))
    write(tmp_path, "settle.dat", " time  v(out)\n" + rows + "\n")
    arguments = ["settle", "--steps", "0.5e-6:2e-6"]
    assert post.main(arguments + ["--base", "0.65", "--offsets", "0.5"]) == 0
    assert post.main(arguments + ["--base", "0.65", "--offsets", "0.45"]) == 1


def test_noise_contributors_ranked(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, "run.log", "onoise.m.xa.m1 = 3e-09\nonoise.m.xa.m1.id = 2.9e-09\nonoise.m.xb.m2 = 4e-09\n")
    assert post.main(["noise", "--top", "2"]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    assert "m.xb.m2" in lines[0] and "64.0 %" in lines[0]
    assert "m.xa.m1" in lines[1] and "36.0 %" in lines[1]


def test_noise_without_sources_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise"]) == 1
    write(tmp_path, "run.log", "en_nv = 24\n")
    assert post.main(["noise"]) == 1


def two_steps(first_tau, second_tau):
    time = np.linspace(0, 3.5e-6, 14001)
    up = 0.5 * (1 - np.exp(-np.clip(time - 0.5e-6, 0, None) / first_tau))
    down = 0.5 * np.exp(-np.clip(time - 2e-6, 0, None) / second_tau)
    value = 0.65 + np.where(time < 2e-6, up, down)
    return time, value


def test_settle_takes_the_slower_step_in_either_order(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    expected = 40e-9 * math.log(0.5 / 1e-3) * 1e9
    for taus in ((20e-9, 40e-9), (40e-9, 20e-9)):
        time, value = two_steps(*taus)
        rows = "\n".join(f" {t:.9e}  {v:.9e}" for t, v in zip(time, value))
        write(tmp_path, "settle.dat", " time  v(out)\n" + rows + "\n")
        assert post.main(["settle", "--steps", "0.5e-6:2e-6,2e-6:3.5e-6", "--base", "0.65", "--offsets", "0.5,0"]) == 0
        figure = float(capsys.readouterr().out.split("=")[1])
        assert figure == pytest.approx(expected, rel=0.01)


def test_noise_counts_resistors(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, "run.log", "onoise.m.xa.m1 = 3e-09\n"
          "onoise_r.xb.xr1.rbody = 3e-09\nonoise_r.xb.xr1.rbody_thermal = 3e-09\nonoise_r.xb.xr1.rhead = 4e-09\n"
          "onoise_rsrc = 1e-09\nonoise_rsrc_1overf = 0\n")
    assert post.main(["noise", "--top", "3"]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    assert "r.xb.xr1" in lines[0] and "5.00 nV" in lines[0] and "71.4 %" in lines[0]
    assert "m.xa.m1" in lines[1] and "25.7 %" in lines[1]
    assert "rsrc" in lines[2] and "2.9 %" in lines[2]


def startup_record(folder, first_delay, second_delay, level=0.9):
    time = np.linspace(0, 15e-6, 7501)
    out = level * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 100e-9))
    vctln = 0.55 * (time > first_delay)
    vctlp = 0.90 * (time > second_delay)
    rows = "\n".join(f" {t:.9e}  {o:.9e}  {n:.9e}  {p:.9e}" for t, o, n, p in zip(time, out, vctln, vctlp))
    write(folder, "startup.dat", " time  v(out)  vctln  vctlp\n" + rows + "\n")
    write(folder, "startop.dat", " vctln  vctlp\n 0.55  0.90\n")


def test_startup_waits_for_the_later_tail_in_either_order(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for delays in ((2e-6, 3e-6), (3e-6, 2e-6)):
        startup_record(tmp_path, *delays)
        assert post.main(["startup", "--target", "0.9"]) == 0
        figure = float(capsys.readouterr().out.split("=")[1])
        assert figure == pytest.approx(3.0, abs=0.01)


def test_startup_refuses_a_stuck_output_or_a_missing_column(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    startup_record(tmp_path, 2e-6, 3e-6, level=0.45)
    assert post.main(["startup", "--target", "0.9"]) == 1
    startup_record(tmp_path, 2e-6, 3e-6)
    write(tmp_path, "startop.dat", " vctln\n 0.55\n")
    assert post.main(["startup", "--target", "0.9"]) == 1
    write(tmp_path, "startop.dat", " vctln  vctlp\n 0.55  0.80\n")
    assert post.main(["startup", "--target", "0.9"]) == 1
