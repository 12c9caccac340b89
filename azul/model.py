"""Noise-and-error model of the azul-tock channel.

The CSA is three nodes: `in`, `out` and the Krummenacher's integrating node
`x`. Every capacitance, conductance, transconductance and noise density comes
from simulations of the blocks alone (azul.blocks) at one corner, so the model
predicts the channel's rows from its blocks without any figure of the channel
itself.
"""

from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import solve_ivp

ELECTRON = 1.602176634e-19

# bench conditions of the rows
SENSOR_CAPACITANCE = 100e-15
HIT_RISE = 1e-9
THRESHOLD_CHARGE = 0.3204e-15
NOISE_BAND = (1e3, 10e9)


class ModelError(ValueError):
    pass


@dataclass
class Channel:
    """Small-signal and large-signal parameters of the channel at one corner."""

    # amplifier: in to out
    gm: float                   # input device, S
    pole_hz: float              # cascode node, on gm
    go: float                   # output conductance of amplifier and feedback, S
    slew_current: float         # load current that pulls out up with the input device off, A

    # capacitances: CT at in, CL at out, Cf between them
    ct: float
    cl: float
    cf: float

    # Krummenacher network
    gk: float                   # fast loop: current into in per volt at out, S
    gk_fast: float              # the part of gk that passes the pair's tail pole, S
    pair_pole_hz: float         # tail pole of the rest
    return_current: float       # whole tail in MB, ML as at rest, A
    g_in: float                 # conductance at in, S
    gm_ml: float                # ML: current out of in per volt at x, S
    ga: float                   # MA: current out of x per volt at out, S
    x_return: float             # current out of x with the whole tail in MB, A
    cx: float
    gx: float

    # noise: short-circuit current densities (A^2/Hz) on `frequency`,
    # by node and group
    frequency: np.ndarray
    noise: dict = field(default_factory=dict)   # {(node, group): density}

    # discriminator: step delay against overdrive, and the part of it after
    # the first stage has reached the second stage's trip
    overdrive: np.ndarray = None
    delay: np.ndarray = None
    stage2: np.ndarray = None

    # threshold at the discriminator input against trim code, V
    trip: np.ndarray = None

    def check(self):
        for name in ("gm", "pole_hz", "slew_current", "ct", "cl", "cf", "gk", "gk_fast", "pair_pole_hz",
                     "return_current", "cx"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"{name} is {value}, not a positive number")
        for name in ("go", "g_in", "gm_ml", "ga", "x_return", "gx"):
            if not np.isfinite(getattr(self, name)):
                raise ModelError(f"{name} is not a number")
        frequency = np.asarray(self.frequency, dtype=float)
        if frequency.ndim != 1 or frequency.size < 2 or not np.all(np.isfinite(frequency)) \
                or np.any(np.diff(frequency) <= 0):
            raise ModelError("the noise densities need an increasing frequency grid")
        if not self.noise:
            raise ModelError("no noise density")
        for key, density in self.noise.items():
            density = np.asarray(density, dtype=float)
            if density.shape != frequency.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
                raise ModelError(f"noise density {key} does not fit the frequency grid")
        tables = (self.overdrive, self.delay, self.stage2)
        if any(np.ndim(table) != 1 or np.size(table) < 2 for table in tables) \
                or len({np.size(table) for table in tables}) != 1:
            raise ModelError("the discriminator's delays need one value for each overdrive")
        if np.ndim(self.trip) != 1 or np.size(self.trip) != 16:
            raise ModelError("expected a trip point for each of the 16 codes")
        if not all(np.all(np.isfinite(table)) for table in tables + (self.trip,)):
            raise ModelError("the discriminator's tables hold a value that is not a number")


NODES = ("in", "out", "x")


def admittance(channel, frequency):
    """Nodal admittance matrix of in, out and x at each frequency, shape (n, 3, 3).

    Rows are the current that each node takes, columns the node voltages.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gm = channel.gm / (1 + s / (2 * np.pi * channel.pole_hz))
    gk = channel.gk_fast + (channel.gk - channel.gk_fast) / (1 + s / (2 * np.pi * channel.pair_pole_hz))
    y = np.zeros(s.shape + (3, 3), dtype=complex)
    y[..., 0, 0] = channel.g_in + s * (channel.ct + channel.cf)
    y[..., 0, 1] = -gk - s * channel.cf
    y[..., 0, 2] = channel.gm_ml
    y[..., 1, 0] = gm - s * channel.cf
    y[..., 1, 1] = channel.go + s * (channel.cl + channel.cf)
    y[..., 2, 1] = channel.ga
    y[..., 2, 2] = channel.gx + s * channel.cx
    return y


def output_impedance(channel, frequency):
    """Voltage at out per unit current into each node, shape (n, 3)."""
    z = np.linalg.inv(admittance(channel, frequency))
    return z[..., 1, :]


def noise_at_out(channel, band=NOISE_BAND):
    """rms noise at out, in total and by (node, group), integrated over the band."""
    frequency = channel.frequency
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise ModelError("the noise grid does not cover the band")
    frequency = frequency[inside]
    transfer = np.abs(output_impedance(channel, frequency)) ** 2
    groups = {}
    for (node, group), density in channel.noise.items():
        spectrum = transfer[:, NODES.index(node)] * np.asarray(density)[inside]
        groups[(node, group)] = float(np.sqrt(np.trapezoid(spectrum, frequency)))
    total = float(np.sqrt(sum(rms ** 2 for rms in groups.values())))
    return total, groups


def hit_current(charge, time):
    """Triangular sensor pulse, 1 ns up and 1 ns down, peak Q/1 ns."""
    time = np.asarray(time, dtype=float)
    peak = charge / HIT_RISE
    rising = np.clip(time / HIT_RISE, 0, 1)
    falling = np.clip((time - HIT_RISE) / HIT_RISE, 0, 1)
    return peak * (rising - falling)


def response(channel, charge, stop, points=4000):
    """out above its baseline after a hit at time 0, from the large-signal model.

    The input device follows its weak-inversion law, so it turns off and out
    slews at the load current on a large hit, and the Krummenacher pair and MA
    saturate at their measured currents. Returns (time, out).
    """
    nut = channel.slew_current / channel.gm
    tau_pole = 1 / (2 * np.pi * channel.pole_hz)
    tau_pair = 1 / (2 * np.pi * channel.pair_pole_hz)
    fast_share = channel.gk_fast / channel.gk
    capacitance = np.array([
        [channel.ct + channel.cf, -channel.cf, 0],
        [-channel.cf, channel.cl + channel.cf, 0],
        [0, 0, channel.cx],
    ])
    inverse = np.linalg.inv(capacitance)

    def pair(current, conductance, volts):
        return current * np.tanh(conductance * volts / current)

    def derivative(t, state):
        v_in, v_out, v_x, i_amp, i_slow = state
        i_pair = pair(channel.return_current, channel.gk, v_out)
        taken = np.array([
            channel.g_in * v_in - fast_share * i_pair - i_slow + channel.gm_ml * v_x,
            i_amp + channel.go * v_out,
            pair(channel.x_return, channel.ga, v_out) + channel.gx * v_x,
        ])
        injected = np.array([-hit_current(charge, t), 0, 0])
        voltages = inverse @ (injected - taken)
        drive = channel.slew_current * np.expm1(min(v_in / nut, 50))
        return np.append(voltages, [(drive - i_amp) / tau_pole, ((1 - fast_share) * i_pair - i_slow) / tau_pair])

    # fine steps through the hit, longer ones after it
    time = np.linspace(0, stop, points)
    split = min(stop, 50e-9)
    state = np.zeros(5)
    outs = []
    for start, end, step in ((0, split, 0.02e-9), (split, stop, max(stop / 2000, 0.02e-9))):
        if end <= start:
            continue
        solution = solve_ivp(derivative, (start, end), state, method="Radau", dense_output=True,
                             max_step=step, rtol=1e-6, atol=1e-12)
        if not solution.success:
            raise ModelError(f"the transient did not solve: {solution.message}")
        state = solution.y[:, -1]
        wanted = time[(time > start) & (time <= end)] if outs else time[time <= end]
        outs.append(solution.sol(wanted)[1])
    return time, np.concatenate(outs)


def gain(channel, charge=2e-15):
    """Peak of out over the charge, V/C."""
    time, out = response(channel, charge, 300e-9)
    return float(out.max() / charge)


def threshold(channel):
    """The bench's threshold above the baseline: 0.3204 fC at the charge gain."""
    return THRESHOLD_CHARGE * gain(channel)


def crossing(time, value, level):
    """First rising crossing of level, interpolated, and the slope there."""
    above = np.nonzero(value >= level)[0]
    if not above.size or above[0] == 0:
        raise ModelError("out does not cross the threshold")
    k = above[0]
    slope = (value[k] - value[k - 1]) / (time[k] - time[k - 1])
    return float(time[k - 1] + (level - value[k - 1]) / slope), float(slope)


def slope_at_threshold(channel, charge, level):
    time, out = response(channel, charge, 30e-9, points=30001)
    return crossing(time, out, level)


def jitter(channel, charge=2e-15, level=None):
    """rms noise at out over the slope at the threshold crossing, s."""
    if level is None:
        level = threshold(channel)
    noise, _ = noise_at_out(channel)
    _, slope = slope_at_threshold(channel, charge, level)
    return noise / slope


def enc(channel):
    """Equivalent noise charge, electrons rms."""
    noise, _ = noise_at_out(channel)
    return noise / gain(channel) / ELECTRON


def discriminator_edge(channel, time, out, level):
    """Time of the discriminator's edge for a waveform at its input.

    The first stage is an integrator. It needs a fixed charge to reach the
    second stage's trip, and takes it at a rate that depends on the overdrive:
    a step of overdrive v brings the first stage to the trip after d(v) - s(v),
    where d is the measured delay and s the measured part after the trip. The
    edge follows by s at the overdrive of that moment. Below the smallest
    measured overdrive the rate falls in proportion.
    """
    overdrive = np.asarray(channel.overdrive, dtype=float)
    stage2 = np.asarray(channel.stage2, dtype=float)
    first = np.asarray(channel.delay, dtype=float) - stage2
    if np.any(first <= 0) or np.any(stage2 < 0) or np.any(np.diff(overdrive) <= 0):
        raise ModelError("the discriminator's stages need positive delays at rising overdrives")
    rate = 1 / first
    above = np.asarray(out) - level
    clipped = np.log(np.clip(above, overdrive[0], overdrive[-1]))
    per_second = np.where(above <= 0, 0.0,
                          np.exp(np.interp(clipped, np.log(overdrive), np.log(rate)))
                          * np.minimum(np.maximum(above, 0) / overdrive[0], 1))
    collected = np.concatenate(([0], np.cumsum(0.5 * (per_second[1:] + per_second[:-1]) * np.diff(time))))
    full = np.nonzero(collected >= 1)[0]
    if not full.size:
        return None
    k = full[0]
    share = (1 - collected[k - 1]) / (collected[k] - collected[k - 1])
    tripped = time[k - 1] + share * (time[k] - time[k - 1])
    after = np.interp(np.log(max(above[k], overdrive[0])), np.log(overdrive), stage2)
    return float(tripped + after)


def edge_time(channel, charge, level=None):
    """Time of the discriminator edge after a hit of the given charge, s."""
    if level is None:
        level = threshold(channel)
    time, out = response(channel, charge, 400e-9, points=40001)
    return discriminator_edge(channel, time, out, level)


def time_walk(channel, low=1e-15, high=10e-15):
    level = threshold(channel)
    late = edge_time(channel, low, level)
    early = edge_time(channel, high, level)
    if late is None or early is None:
        raise ModelError("a hit does not fire the discriminator")
    return late - early


def baseline_after(channel, charge=10e-15, tolerance=1e-3):
    """How far and how long out sits below its baseline after a large hit.

    While the pair returns the charge, MA is off and the sink pulls x down by
    Q/CX (scaled by the two saturated currents). ML then sinks that much less,
    and the fast loop holds out low by gm_ML dx/gK until MA restores x, with
    the time constant gK CX/(gA gm_ML). Returns (shift in V, time constant
    and time below `tolerance`, both in s).
    """
    drop = charge * channel.x_return / (channel.return_current * channel.cx)
    shift = channel.gm_ml * drop / channel.gk
    settling = channel.gk * channel.cx / (channel.ga * channel.gm_ml)
    if settling <= 0:
        raise ModelError("the leakage loop does not restore x")
    lasting = settling * np.log(shift / tolerance) if shift > tolerance else 0.0
    return float(shift), float(settling), float(lasting)


MID_CODE = 8
BIT_CODES = (9, 10, 12, 0)


def dac_trips(measured):
    """Trip point of each of the 16 codes from the mid code and the four codes
    that differ from it in one bit, as the DAC's bits add.

    measured maps codes 8, 9, 10, 12 and 0 to their trip points in V.
    """
    if sorted(measured) != sorted((MID_CODE,) + BIT_CODES):
        raise ModelError("expected the trips of codes 0, 8, 9, 10 and 12")
    middle = measured[MID_CODE]
    weights = [measured[code] - middle for code in BIT_CODES]
    trips = []
    for code in range(16):
        flipped = [(code >> bit & 1) != (MID_CODE >> bit & 1) for bit in range(4)]
        trips.append(middle + sum(weight for weight, on in zip(weights, flipped) if on))
    return np.array(trips)


def trim_shifts_e(trips, gain):
    """Threshold shift of each code from mid-scale, in electrons.

    trips are the discriminator's static trip points in V against code and
    gain is in V/C. A lower trip point needs a larger charge to fire, so its
    shift is positive. Mid-scale is halfway between codes 7 and 8.
    """
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (16,) or not np.all(np.isfinite(trips)):
        raise ModelError("expected a trip point for each of the 16 codes")
    if not np.isfinite(gain) or gain <= 0:
        raise ModelError("the gain must be a positive number")
    middle = (trips[7] + trips[8]) / 2
    return (middle - trips) / gain / ELECTRON


def trim_code(offset_e, thresholds_e):
    """Code whose threshold shift best cancels an offset, in electrons.

    thresholds_e[code] is the threshold shift of each code from mid-scale. The
    offset is what a channel measures at any code, less that code's shift.
    """
    thresholds_e = np.asarray(thresholds_e, dtype=float)
    if thresholds_e.ndim != 1 or thresholds_e.size < 2 or not np.all(np.isfinite(thresholds_e)):
        raise ModelError("thresholds must be a list of numbers, one for each code")
    return int(np.argmin(np.abs(offset_e + thresholds_e)))


def trim_search(measure, shifts_e, trials=3, start=MID_CODE):
    """A channel's code from at most `trials` measurements of its threshold
    offset in electrons, the first at `start` and each next at the code whose
    shift best cancels the offset that the last one showed.

    measure(code) returns the offset measured at that code. Returns the
    measured code with the smallest offset, and {code: offset} of every trial.
    """
    measured = {start: measure(start)}
    code = start
    while len(measured) < trials:
        code = trim_code(measured[code] - shifts_e[code], shifts_e)
        if code in measured:
            break
        measured[code] = measure(code)
    best = min(measured, key=lambda chosen: abs(measured[chosen]))
    return best, measured
