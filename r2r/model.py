# ---------------------------------------------------------------------------
# model.py  behavioural model of gain error, settling and noise
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from r2r import measure

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    """The parameters cannot give a figure."""


# ---------------------------------------------------------------- loop gain

@dataclass
class Loop:
    """Loop gain near crossover, L(s) = (g0 + g1 s) / (s (1 + a1 s + ... an s^n)),
    with s normalised to the unity-gain frequency w_u."""
    unity_hz: float
    margin_deg: float
    g0: float
    g1: float
    a: np.ndarray

    @property
    def w_u(self):
        return 2 * math.pi * self.unity_hz

    @property
    def gain_bandwidth(self):
        """Integrator gain in rad/s (G_m / C_c of the first stage), read as
        |L| w a decade below crossover, where the other poles are far."""
        frequency = self.unity_hz / 10
        return abs(self.response(frequency)) * 2 * math.pi * frequency

    def response(self, frequency):
        s = 2j * math.pi * np.asarray(frequency) / self.w_u
        denominator = 1 + sum(coefficient * s ** (k + 1) for k, coefficient in enumerate(self.a))
        return (self.g0 + self.g1 * s) / (s * denominator)


def fit_loop(frequency, loop_gain, low=0.1, high=3.0):
    """Levy's linear least-squares fit of L(s) s (1 + a1 s + ...) = g0 + g1 s
    over low..high times the unity-gain frequency, with two or three
    non-dominant poles; the better stable fit is kept. Where no fit meets
    the bound over that band, the band is cut to low..2/3 high and tried
    again: a held loop near its limit can cross 0 dB on a resonance above
    its main crossover, and the wide band then reaches past what two or
    three poles describe."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    unity_hz, margin_deg = measure.loop_margin(frequency, loop_gain)
    try:
        return fit_band(frequency, loop_gain, unity_hz, margin_deg, low, high)
    except ModelError as wide:
        try:
            return fit_band(frequency, loop_gain, unity_hz, margin_deg, low, high * 2 / 3)
        except ModelError:
            raise wide from None


def fit_band(frequency, loop_gain, unity_hz, margin_deg, low, high):
    """One band of fit_loop."""
    band = (frequency > low * unity_hz) & (frequency < high * unity_hz)
    if np.count_nonzero(band) < 8:
        raise ModelError("fewer than eight loop-gain points around crossover")
    s = 2j * math.pi * frequency[band] / (2 * math.pi * unity_hz)
    measured = loop_gain[band]

    fits = []
    for poles in (2, 3):
        columns = [np.ones_like(s), s] + [-(s ** (k + 2)) * measured for k in range(poles)]
        matrix = np.array(columns).T
        target = measured * s
        weight = 1 / np.abs(target)
        matrix = matrix * weight[:, None]
        target = target * weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        candidate = Loop(unity_hz, margin_deg, solution[0], solution[1], solution[2:])
        roots = np.roots(np.r_[candidate.a[::-1], 1.0])
        if candidate.g0 <= 0 or np.any(roots.real >= 0):
            continue
        error = np.max(np.abs(np.log(candidate.response(frequency[band]) / measured)))
        fits.append((error, candidate))
    if not fits:
        raise ModelError("no stable fit of the loop gain")
    error, best = min(fits, key=lambda fit: fit[0])
    if error > 0.25:
        raise ModelError(f"the loop-gain fit misses by {error:.2f} neper")
    return best


# ---------------------------------------------------------------- settling

def exponential(matrix):
    """Matrix exponential by scaling, a Taylor series and squaring."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    halvings = max(0, int(math.ceil(math.log2(norm / 0.5)))) if norm > 0.5 else 0
    scaled = matrix / 2 ** halvings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 24):
        term = term @ scaled / k
        result = result + term
    for _ in range(halvings):
        result = result @ result
    return result


def step_response(held, running, step, slew_rate, recovery_time, recovery, stop=1e-6, dt=20e-12, offset=0.0,
                  edge=0.0, input_tau=0.0):
    """Follower output after a step of the source at t = 0.

    The first stage integrates the error at gain_bandwidth(t), clipped to the
    slew rate, and the non-dominant poles and zero of the fitted loop follow
    it. Until the gm loop moves the tails, the loop is the held one (tails at
    the start level's currents), whose output sits off the settled one by
    offset in the step's direction; as the tail controls recover by the
    share y(t), the integrator gain goes over to the running loop's and the
    offset fades:

        dx/dt = clip(w_held (1 + (w_run / w_held - 1) y(t)) e, -SR, SR)
        e = u - v_out
        out = v_out + offset (1 - y(t))

    The source ramps over edge and reaches the pairs' gates u through the
    source resistance and the input's capacitance, input_tau = R_s C_in:

        du/dt = (ramp(t / edge) step - u) / input_tau
    """
    if slew_rate <= 0:
        raise ModelError("slew rate must be positive")
    a = np.asarray(held.a, dtype=float)
    order = len(a)
    ratio = running.gain_bandwidth / held.gain_bandwidth

    # states x, z, z', ... in time normalised to 1 / w_u of the held loop:
    # a_n z^(n) + ... + a_1 z' + z = x, and v_out = g0 z + g1 z'
    system = np.zeros((order + 1, order + 1))
    for k in range(1, order):
        system[k, k + 1] = 1.0
    system[order, 0] = 1.0 / a[-1]
    system[order, 1:] = -np.r_[1.0, a[:-1]] / a[-1]
    augmented = np.zeros((order + 2, order + 2))
    augmented[:order + 1, :order + 1] = system
    augmented[0, order + 1] = 1.0
    discrete = exponential(augmented * dt * held.w_u)
    transition, drive = discrete[:order + 1, :order + 1], discrete[:order + 1, order + 1]

    slew = slew_rate / held.w_u / abs(step)
    steps = int(round(stop / dt))
    time = np.arange(steps) * dt
    share = np.interp(time, recovery_time, recovery, left=0.0, right=recovery[-1])
    ramp = np.clip(time / edge, 0.0, 1.0) if edge > 0 else np.ones(steps)
    lag = math.exp(-dt / input_tau) if input_tau > 0 else 0.0
    gate = 0.0
    state = np.zeros(order + 1)
    output = np.empty(steps)
    for k in range(steps):
        gate = ramp[k] + (gate - ramp[k]) * lag
        v_out = held.g0 * state[1] + held.g1 * state[2]
        rate = (1 + (ratio - 1) * share[k]) * (gate - v_out)
        rate = min(max(rate, -slew), slew)
        state = transition @ state + drive * rate
        output[k] = v_out
    return time, step * output + offset * (1 - share)


def settling_time(time, output, step, band=1e-3):
    """Last time outside step +- band."""
    outside = np.flatnonzero(np.abs(output - step) > band)
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(output) - 1:
        raise ModelError("the model has not settled by the end of its run")
    return float(time[outside[-1] + 1])


def input_time_constant(frequency, transfer, unity_hz, above=10.0):
    """R_s C_in of the input, from the phase of v(inp) / v(src) at above times
    the loop's unity-gain frequency, where the loop no longer bootstraps the
    pairs' gates and the gate capacitance is seen whole."""
    frequency = np.asarray(frequency, dtype=float)
    phase = np.unwrap(np.angle(np.asarray(transfer, dtype=complex)))
    at = above * unity_hz
    if not frequency[0] <= at <= frequency[-1]:
        raise ModelError(f"the input's transfer does not reach {at:.3g} Hz")
    lag = -float(np.interp(math.log(at), np.log(frequency), phase))
    if not 0 < lag < math.pi / 2:
        raise ModelError(f"the input's phase at {at:.3g} Hz is not that of one pole")
    return math.tan(lag) / (2 * math.pi * at)


def recovery_share(control_time, controls, start_levels, end_levels, least=1e-3):
    """Share of the way that the tail controls have gone from their start to
    their end levels, the mean over the controls that move by more than
    least volts."""
    shares = [(np.asarray(trace) - begin) / (end - begin)
              for trace, begin, end in zip(controls, start_levels, end_levels) if abs(end - begin) > least]
    if not shares:
        return np.asarray(control_time), np.zeros(len(control_time))
    return np.asarray(control_time), np.mean(shares, axis=0)


# ---------------------------------------------------------------- gain error

def gain_error_pct(ratio, low, high, switch_ohm, gate_current_low, gate_current_high):
    """Gain error of a non-inverting stage at feedback ratio beta, from the
    slope between two output levels (V, A0) at low and high:

        vin = beta (V (1 + 1 / (A0 beta)) + I_g R_sw / beta)
        error = -(V2 / A0_2 - V1 / A0_1) / (beta (V2 - V1)) - R_sw (I_2 - I_1) / (beta (V2 - V1))

    The string's own ratio error is in beta, which the caller takes from the
    feedback tap, against the nominal 1 / gain."""
    (v_low, a0_low), (v_high, a0_high) = low, high
    if v_high <= v_low or a0_low <= 0 or a0_high <= 0:
        raise ModelError("gain error needs two output levels, rising, with positive open-loop gain")
    span = v_high - v_low
    loop_term = -(v_high / a0_high - v_low / a0_low) / (ratio * span)
    switch_term = -switch_ohm * (gate_current_high - gate_current_low) / (ratio * span)
    return 100 * (loop_term + switch_term)


def string_error_pct(ratio, gain):
    return 100 * (1 / (gain * ratio) - 1)


# ---------------------------------------------------------------- noise

def input_noise(temperature_k, source_ohm, switch_ohm, stage_density, fold_current, stage_gm):
    """Input-referred density (V/rtHz): source and switch resistors, the
    input stage's own density, and the summing stage's noise current at a
    fold node over the stage transconductance:

        e_n^2 = 4kT (R_s + R_sw) + e_stage^2 + (i_fold / G_m)^2
    """
    if stage_gm <= 0 or min(stage_density, fold_current, source_ohm, switch_ohm) < 0:
        raise ModelError("noise needs a positive transconductance and no negative density")
    thermal = 4 * BOLTZMANN * temperature_k * (source_ohm + switch_ohm)
    return math.sqrt(thermal + stage_density ** 2 + (fold_current / stage_gm) ** 2)
