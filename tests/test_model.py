import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from azul import measure, model  # noqa: E402
from azul.model import ModelError  # noqa: E402

BOLTZMANN = 1.380649e-23
LOW, HIGH = model.NOISE_BAND
GRID = np.geomspace(LOW, HIGH, 2801)
WHITE = 1e-24


def channel(**changes):
    """A near-ideal channel: an amplifier of 10 S with its pole far above the
    band, a Krummenacher of 1 nS and ML off, so out per unit current into in
    is -1/(gK + sCf)."""
    values = dict(gm=10.0, pole_hz=1e13, go=1e-9, slew_current=1e-3, ct=100e-15, cl=100e-15, cf=10e-15,
                  gk=1e-9, gk_fast=1e-9, pair_pole_hz=1e6, return_current=1e-6, g_in=0.0, gm_ml=0.0, ga=0.0,
                  x_return=1e-9, cx=1e-12, gx=1e-9, frequency=GRID,
                  noise={("in", "white"): np.full(GRID.size, WHITE)})
    values.update(changes)
    return model.Channel(**values)


def lorentzian(corner, low=LOW, high=HIGH):
    """Integral of 1/(1 + (f/corner)^2) over the band."""
    return corner * (math.atan(high / corner) - math.atan(low / corner))


def white(node, density=WHITE, group="white"):
    return {(node, group): np.full(GRID.size, density)}


# noise at out

def test_admittance_at_the_pair_pole_and_the_amplifier_pole():
    values = dict(gm=1e-3, pole_hz=1e9, go=1e-6, ct=150e-15, cl=90e-15, cf=10e-15, gk=2e-7, gk_fast=1e-7,
                  pair_pole_hz=4e6, g_in=1e-9, gm_ml=3e-7, ga=2.5e-7, cx=1e-12, gx=2e-9)
    y = model.admittance(channel(**values), [4e6, 1e9])
    for k, (frequency, pair, amplifier) in enumerate([(4e6, 1 + 1j, 1 + 4e-3j), (1e9, 1 + 250j, 1 + 1j)]):
        w = 2 * math.pi * frequency
        expected = [
            [1e-9 + 1j * w * 160e-15, -(1e-7 + 1e-7 / pair) - 1j * w * 10e-15, 3e-7],
            [1e-3 / amplifier - 1j * w * 10e-15, 1e-6 + 1j * w * 100e-15, 0],
            [0, 2.5e-7, 2e-9 + 1j * w * 1e-12],
        ]
        assert np.allclose(y[k], expected, rtol=1e-12, atol=0), frequency


def test_white_current_at_in_integrates_over_the_feedback_corner():
    gk, cf = 1e-6, 10e-15
    corner = gk / (2 * math.pi * cf)
    total, groups = model.noise_at_out(channel(gk=gk, gk_fast=gk, cf=cf))
    assert total == pytest.approx(math.sqrt(WHITE / gk ** 2 * lorentzian(corner)), rel=1e-4, abs=0)
    assert total == pytest.approx(math.sqrt(WHITE / (4 * gk * cf)), rel=1e-3, abs=0)
    assert groups == {("in", "white"): total}


def test_thermal_noise_of_the_output_conductance_gives_kt_over_c():
    # With gm near zero and in held by a 1 S g_in, out is a single node: go
    # to ground beside CL + Cf. Its own thermal current 4kT go then gives
    # 4kT go |1/(go + jwC)|^2, which integrates to kT/C over all frequencies.
    temperature, go, capacitance = 300.0, 10e-6, 200e-15
    corner = go / (2 * math.pi * capacitance)
    node = channel(gm=1e-15, g_in=1.0, go=go, cl=capacitance - 10e-15,
                   noise=white("out", 4 * BOLTZMANN * temperature * go))
    total, _ = model.noise_at_out(node)
    kt_over_c = BOLTZMANN * temperature / capacitance
    assert total == pytest.approx(math.sqrt(kt_over_c * lorentzian(corner) / (math.pi / 2 * corner)), rel=1e-4, abs=0)
    assert total == pytest.approx(math.sqrt(kt_over_c), rel=1e-3, abs=0)


def test_amplifier_noise_at_out_sees_the_noise_gain():
    # The input device's series noise e^2 reaches out as the current density
    # S = gm^2 e^2. With in virtual and g_in zero, out/i = s(CT + Cf)/(gm (gK + sCf)),
    # which is flat at (CT + Cf)/(gm Cf) above the gK/Cf corner (16 Hz here),
    # so S integrates over the band less a Lorentzian below the corner.
    gk, gm, ct, cf = 1e-12, 10.0, 100e-15, 10e-15
    corner = gk / (2 * math.pi * cf)
    total, _ = model.noise_at_out(channel(gk=gk, gk_fast=gk, gm=gm, ct=ct, cf=cf, noise=white("out")))
    flat = (ct + cf) / (gm * cf)
    assert total == pytest.approx(flat * math.sqrt(WHITE * (HIGH - LOW - lorentzian(corner))), rel=1e-4, abs=0)


def test_noise_at_x_reaches_out_through_ml_and_the_feedback():
    # out/i = gm_ML/((gX + sCX)(gK + sCf)). In w the two poles split by
    # partial fractions, 1/((a^2 + b^2 w^2)(c^2 + d^2 w^2)) =
    # (b^2/(a^2 + b^2 w^2) - d^2/(c^2 + d^2 w^2))/(b^2 c^2 - a^2 d^2),
    # and each term integrates to an arctangent.
    gm_ml, gx, cx, gk, cf = 0.5e-6, 1e-6, 1e-12, 1e-6, 10e-15
    node = channel(gm_ml=gm_ml, gx=gx, cx=cx, gk=gk, gk_fast=gk, cf=cf, noise=white("x"))
    total, _ = model.noise_at_out(node)

    def antiderivative(frequency):
        w = 2 * math.pi * frequency
        return (cx / gx * math.atan(cx * w / gx) - cf / gk * math.atan(cf * w / gk)) / (2 * math.pi)

    power = WHITE * gm_ml ** 2 * (antiderivative(HIGH) - antiderivative(LOW)) / ((cx * gk) ** 2 - (gx * cf) ** 2)
    assert total == pytest.approx(math.sqrt(power), rel=1e-4, abs=0)


def test_groups_add_in_quadrature_to_the_total():
    both = {**white("in", WHITE, "feedback"), **white("out", 3 * WHITE, "input")}
    total, groups = model.noise_at_out(channel(gk=1e-6, gk_fast=1e-6, noise=both))
    alone_in, _ = model.noise_at_out(channel(gk=1e-6, gk_fast=1e-6, noise=white("in", WHITE, "feedback")))
    alone_out, _ = model.noise_at_out(channel(gk=1e-6, gk_fast=1e-6, noise=white("out", 3 * WHITE, "input")))
    assert groups[("in", "feedback")] == pytest.approx(alone_in, rel=1e-12, abs=0)
    assert groups[("out", "input")] == pytest.approx(alone_out, rel=1e-12, abs=0)
    assert total == pytest.approx(math.hypot(alone_in, alone_out), rel=1e-12, abs=0)
    assert total < alone_in + alone_out


def test_noise_outside_the_band_is_left_out():
    frequency = np.geomspace(100.0, 100e9, 3001)
    density = np.where((frequency < 0.5 * LOW) | (frequency > 2 * HIGH), 1e-18, 0.0)
    total, _ = model.noise_at_out(channel(frequency=frequency, noise={("in", "white"): density}))
    assert total == 0.0


def test_a_grid_that_misses_the_band_is_refused():
    frequency = np.geomspace(20e9, 100e9, 11)
    with pytest.raises(ModelError):
        model.noise_at_out(channel(frequency=frequency, noise={("in", "white"): np.full(11, WHITE)}))


# equivalent noise charge

def test_enc_is_the_noise_over_the_gain_per_electron_with_the_gain_patched(monkeypatch):
    gk, cf = 1e-6, 10e-15
    monkeypatch.setattr(model, "gain", lambda channel: 1 / cf)
    noise = math.sqrt(WHITE / gk ** 2 * lorentzian(gk / (2 * math.pi * cf)))
    assert model.enc(channel(gk=gk, gk_fast=gk, cf=cf)) == pytest.approx(noise * cf / model.ELECTRON, rel=1e-4, abs=0)


# jitter

@pytest.mark.parametrize("noise, slope, expected", [
    (1e-3, 100e6, 10e-12),
    (2e-3, 100e6, 20e-12),
    (1e-3, 200e6, 5e-12),
])
def test_jitter_is_the_noise_over_the_slope(monkeypatch, noise, slope, expected):
    asked = []
    monkeypatch.setattr(model, "noise_at_out", lambda channel: (noise, {}))

    def slope_at_threshold(channel, charge, level):
        asked.append((charge, level))
        return 1e-9, slope

    monkeypatch.setattr(model, "slope_at_threshold", slope_at_threshold)
    assert model.jitter(channel(), charge=3e-15, level=0.05) == pytest.approx(expected, rel=1e-12, abs=0)
    assert asked == [(3e-15, 0.05)]


def test_slope_at_the_threshold_of_a_near_ideal_channel_follows_the_hit():
    # out = Q t^2/(2 Cf T^2) while the hit rises over T = 1 ns, so a level L
    # is crossed at t = T sqrt(2 Cf L/Q) with the slope sqrt(2 Q L/Cf)/T.
    charge, level, cf = 2e-15, 0.05, 10e-15
    when, slope = model.slope_at_threshold(channel(), charge, level)
    assert when == pytest.approx(1e-9 * math.sqrt(2 * cf * level / charge), rel=1e-3, abs=0)
    assert slope == pytest.approx(math.sqrt(2 * charge * level / cf) / 1e-9, rel=1e-3, abs=0)


# threshold crossing

def test_crossing_of_a_known_ramp():
    time = np.linspace(0, 20e-9, 201)
    when, slope = model.crossing(time, 15e6 * time, 0.1)
    assert when == pytest.approx(0.1 / 15e6, rel=1e-12, abs=0)
    assert slope == pytest.approx(15e6, rel=1e-9, abs=0)


@pytest.mark.parametrize("first, second", [(10e6, 40e6), (40e6, 10e6)])
def test_crossing_on_the_second_of_two_unequal_ramps_in_both_orders(first, second):
    time = np.linspace(0, 20e-9, 201)
    value = np.where(time < 5e-9, first * time, first * 5e-9 + second * (time - 5e-9))
    level = first * 5e-9 + second * 2.35e-9
    when, slope = model.crossing(time, value, level)
    assert when == pytest.approx(7.35e-9, rel=1e-9, abs=0)
    assert slope == pytest.approx(second, rel=1e-6, abs=0)


def test_a_falling_trace_or_one_that_starts_above_does_not_cross():
    time = np.linspace(0, 20e-9, 201)
    with pytest.raises(ModelError):
        model.crossing(time, 0.2 - 15e6 * time, 0.1)
    with pytest.raises(ModelError):
        model.crossing(time, 0.15 + 15e6 * time, 0.1)


# sensor hit

def test_hit_current_integrates_to_the_charge():
    time = np.linspace(-1e-9, 5e-9, 6001)
    assert np.trapezoid(model.hit_current(2e-15, time), time) == pytest.approx(2e-15, rel=1e-9, abs=0)


def test_hit_current_peaks_at_q_per_nanosecond_at_one_nanosecond():
    current = model.hit_current(2e-15, [-0.5e-9, 0.5e-9, 1e-9, 1.5e-9, 2e-9, 3e-9])
    assert current == pytest.approx([0, 1e-6, 2e-6, 1e-6, 0, 0], abs=1e-18)


# transient response

@pytest.fixture(scope="module")
def pulse():
    return model.response(channel(), 1e-15, 4e-9, points=401)


def test_a_hit_drives_out_up_to_q_over_cf_on_a_near_ideal_channel(pulse):
    _, out = pulse
    assert out.max() == pytest.approx(1e-15 / 10e-15, rel=1e-3, abs=0)
    assert out.min() > -1e-6


def test_small_charges_give_equal_gains(pulse):
    _, half = model.response(channel(), 0.5e-15, 4e-9, points=401)
    assert half.max() / 0.5e-15 == pytest.approx(pulse[1].max() / 1e-15, rel=1e-6, abs=0)


def test_out_settles_to_q_over_cf_at_the_loop_time_constant():
    # With gK, go and the amplifier pole negligible, out/i has the single pole
    # s = -gm Cf/(CT CL + CT Cf + CL Cf), so after the hit the rest of the step
    # to Q/Cf falls exponentially at that time constant (1.2 ns here).
    time, out = model.response(channel(gm=1e-3, gk=1e-12, gk_fast=1e-12), 1e-15, 10e-9, points=1001)
    rest = 1e-15 / 10e-15 - np.interp([4e-9, 8e-9], time, out)
    loop = (100e-15 * 100e-15 + 2 * 100e-15 * 10e-15) / (1e-3 * 10e-15)
    assert 4e-9 / math.log(rest[0] / rest[1]) == pytest.approx(loop, rel=1e-2, abs=0)


def test_gain_is_the_peak_over_the_charge_on_a_short_response(monkeypatch):
    # gain runs its transient to 300 ns, so it is cut to 4 ns, past the hit
    response = model.response
    monkeypatch.setattr(model, "response",
                        lambda channel, charge, stop, points=4000: response(channel, charge, 4e-9, points=401))
    assert model.gain(channel(cf=20e-15), 1e-15) == pytest.approx(1 / 20e-15, rel=1e-3, abs=0)


# discriminator

OVERDRIVE = [0.01, 0.03, 0.1]
DELAY = [40e-9, 20e-9, 10e-9]
STAGE2 = [8e-9, 5e-9, 3e-9]
LEVEL = 0.3


def discriminator(overdrive=OVERDRIVE, delay=DELAY, stage2=STAGE2):
    return channel(overdrive=np.array(overdrive), delay=np.array(delay), stage2=np.array(stage2))


def step(overdrive, start=0.0, stop=400e-9):
    time = np.linspace(0, stop, 40001)
    return time, np.where(time >= start, LEVEL + overdrive, LEVEL - 0.02)


def table_delay(overdrive, table_overdrive=OVERDRIVE, delay=DELAY, stage2=STAGE2):
    """Delay of a step between table points: the first stage's time on a
    log-log line, the second stage's on a line in log overdrive."""
    log = np.log(table_overdrive)
    first = np.log(np.subtract(delay, stage2))
    return math.exp(np.interp(math.log(overdrive), log, first)) + np.interp(math.log(overdrive), log, stage2)


def test_a_step_on_a_table_point_fires_after_its_delay():
    for overdrive, delay in zip(OVERDRIVE, DELAY):
        edge = model.discriminator_edge(discriminator(), *step(overdrive), LEVEL)
        assert edge == pytest.approx(delay, rel=1e-9, abs=0)
    later = model.discriminator_edge(discriminator(), *step(0.03, start=50e-9), LEVEL)
    assert later == pytest.approx(50e-9 + 20e-9, abs=10e-12)


def test_a_step_between_table_points_fires_after_the_log_interpolated_delay():
    for overdrive in (0.017, 0.05):
        edge = model.discriminator_edge(discriminator(), *step(overdrive), LEVEL)
        assert edge == pytest.approx(table_delay(overdrive), rel=1e-9, abs=0)
        assert DELAY[2] < edge < DELAY[0]


def test_a_step_under_the_smallest_overdrive_charges_the_first_stage_in_proportion():
    edge = model.discriminator_edge(discriminator(), *step(0.005), LEVEL)
    assert edge == pytest.approx(2 * (DELAY[0] - STAGE2[0]) + STAGE2[0], rel=1e-9, abs=0)


def test_a_waveform_below_the_threshold_never_fires():
    time, out = step(0.05)
    assert model.discriminator_edge(discriminator(), time, out - 0.06, LEVEL) is None
    assert model.discriminator_edge(discriminator(), time, np.full_like(time, LEVEL), LEVEL) is None


def test_a_step_that_ends_before_the_first_stage_trips_does_not_fire():
    # once the first stage trips, the edge follows even past the trace's end
    assert model.discriminator_edge(discriminator(), *step(0.03, stop=14e-9), LEVEL) is None
    edge = model.discriminator_edge(discriminator(), *step(0.03, stop=16e-9), LEVEL)
    assert edge == pytest.approx(20e-9, rel=1e-9, abs=0)


def test_a_larger_overdrive_fires_earlier():
    edges = [model.discriminator_edge(discriminator(), *step(overdrive), LEVEL)
             for overdrive in (0.004, 0.01, 0.02, 0.05, 0.07, 0.1)]
    assert all(later > earlier for later, earlier in zip(edges, edges[1:]))


SLOW = ([50e-9, 30e-9, 12e-9], [5e-9, 9e-9, 2e-9])
FAST = ([30e-9, 14e-9, 6e-9], [10e-9, 2e-9, 1e-9])


@pytest.mark.parametrize("tables", [(SLOW, FAST), (FAST, SLOW)])
def test_unequal_tables_in_both_orders_give_their_own_delays(tables):
    edges = []
    for delay, stage2 in tables:
        chosen = discriminator(delay=delay, stage2=stage2)
        for overdrive, expected in zip(OVERDRIVE, delay):
            edge = model.discriminator_edge(chosen, *step(overdrive), LEVEL)
            assert edge == pytest.approx(expected, rel=1e-9, abs=0)
        edge = model.discriminator_edge(chosen, *step(0.02), LEVEL)
        assert edge == pytest.approx(table_delay(0.02, delay=delay, stage2=stage2), rel=1e-9, abs=0)
        edges.append(edge)
    assert (edges[0] > edges[1]) == (tables[0] is SLOW)


def test_a_discriminator_table_with_stage2_past_the_delay_or_falling_overdrives_is_refused():
    with pytest.raises(ModelError):
        model.discriminator_edge(discriminator(stage2=[8e-9, 20e-9, 3e-9]), *step(0.03), LEVEL)
    with pytest.raises(ModelError):
        model.discriminator_edge(discriminator(OVERDRIVE[::-1], DELAY[::-1], STAGE2[::-1]), *step(0.03), LEVEL)


# baseline after a large hit

@pytest.mark.parametrize("gk, ga, gm_ml", [(2e-6, 5e-6, 1e-6), (5e-6, 2e-6, 3e-6)])
def test_baseline_after_a_large_hit_follows_its_closed_form(gk, ga, gm_ml):
    loop = channel(gk=gk, gk_fast=gk, ga=ga, gm_ml=gm_ml, x_return=1e-6, return_current=2e-6, cx=1e-12)
    shift, settling, lasting = model.baseline_after(loop, charge=10e-15, tolerance=1e-3)
    drop = 10e-15 * 1e-6 / (2e-6 * 1e-12)
    assert shift == pytest.approx(gm_ml * drop / gk, rel=1e-12, abs=0)
    assert settling == pytest.approx(gk * 1e-12 / (ga * gm_ml), rel=1e-12, abs=0)
    assert lasting == pytest.approx(settling * math.log(shift / 1e-3), rel=1e-12, abs=0)


def test_baseline_shift_doubles_with_the_charge_and_keeps_its_time_constant():
    loop = channel(gk=2e-6, gk_fast=2e-6, ga=5e-6, gm_ml=1e-6, x_return=1e-6, return_current=2e-6)
    once = model.baseline_after(loop, charge=10e-15)
    twice = model.baseline_after(loop, charge=20e-15)
    assert twice[0] == pytest.approx(2 * once[0], rel=1e-12, abs=0)
    assert twice[1] == once[1]
    assert twice[2] - once[2] == pytest.approx(once[1] * math.log(2), rel=1e-9, abs=0)


def test_a_shift_under_the_tolerance_takes_no_time():
    loop = channel(gk=2e-6, gk_fast=2e-6, ga=5e-6, gm_ml=1e-6, x_return=1e-6, return_current=2e-6)
    shift, settling, lasting = model.baseline_after(loop, charge=10e-15, tolerance=3e-3)
    assert shift == pytest.approx(2.5e-3, rel=1e-12)
    assert settling > 0
    assert lasting == 0.0


def test_a_leakage_loop_that_does_not_restore_x_is_refused():
    loop = channel(gk=2e-6, gk_fast=2e-6, ga=-5e-6, gm_ml=1e-6, x_return=1e-6, return_current=2e-6)
    with pytest.raises(ModelError):
        model.baseline_after(loop)


# trim

GAIN = 76e-3 / 1e-15


def trips(step=2e-3):
    return 0.42 - step * np.arange(16)


def test_a_linear_trim_table_gives_equal_steps_about_mid_scale():
    shifts = model.trim_shifts_e(trips(), GAIN)
    step = 2e-3 / GAIN / model.ELECTRON
    assert np.diff(shifts) == pytest.approx(np.full(15, step), rel=1e-9, abs=0)
    assert shifts[7] == pytest.approx(-step / 2, rel=1e-9, abs=0)
    assert shifts[8] == pytest.approx(step / 2, rel=1e-9, abs=0)


def test_a_lower_trip_gives_a_positive_shift_as_the_trim_bench_measures_it():
    # The trim bench's post (measure.trim_thresholds) takes a falling trip
    # voltage as a rising threshold in charge, and the model must agree.
    table = trips()
    shifts = model.trim_shifts_e(table, GAIN)
    thresholds = measure.trim_thresholds(np.arange(16), table, GAIN)
    assert shifts[15] > 0 > shifts[0]
    assert shifts == pytest.approx(thresholds - (thresholds[7] + thresholds[8]) / 2, rel=1e-7, abs=0)


@pytest.mark.parametrize("table, gain", [
    (trips()[:15], GAIN),
    (np.where(np.arange(16) == 3, np.nan, trips()), GAIN),
    (trips(), 0.0),
])
def test_a_trim_table_of_the_wrong_length_or_with_nan_or_without_gain_is_refused(table, gain):
    with pytest.raises(ModelError):
        model.trim_shifts_e(table, gain)


def test_the_chosen_code_cancels_a_known_offset():
    shifts = 150.0 * (np.arange(16) - 7.5)
    assert model.trim_code(420.0, shifts) == 5
    for offset in np.linspace(-1100, 1100, 45):
        code = model.trim_code(offset, shifts)
        assert abs(offset + shifts[code]) <= 75.0 + 1e-9


@pytest.mark.parametrize("offsets", [(2.13, -4.07), (-4.07, 2.13)])
def test_unequal_offsets_in_both_orders_pick_their_own_codes(offsets):
    # offsets in steps, on a DAC whose trip falls with code and on one whose trip rises
    for direction in (1, -1):
        shifts = model.trim_shifts_e(trips(direction * 2e-3), GAIN)
        step = abs(shifts[1] - shifts[0])
        codes = [model.trim_code(offset * step, shifts) for offset in offsets]
        assert codes[0] != codes[1]
        for offset, code in zip(offsets, codes):
            assert abs(offset * step + shifts[code]) <= step / 2
        larger = int(np.argmax(offsets))
        assert (codes[larger] < codes[1 - larger]) == (direction > 0)


def test_trim_code_refuses_a_threshold_list_that_is_not_one_number_per_code():
    with pytest.raises(ModelError):
        model.trim_code(0.0, [100.0])
    with pytest.raises(ModelError):
        model.trim_code(0.0, [0.0, math.nan, 2.0])


# DAC table from its bit weights and the trim search

def binary_trips(middle=0.401, step=-0.002):
    return {code: middle + step * (code - 8) for code in (8, 9, 10, 12, 0)}


def test_the_dac_table_of_a_binary_dac_is_linear_in_the_code():
    trips = model.dac_trips(binary_trips())
    assert trips == pytest.approx([0.401 - 0.002 * (code - 8) for code in range(16)], abs=1e-12)


def test_each_bit_weight_lands_on_its_own_codes():
    measured = {8: 0.4, 9: 0.4 - 1e-3, 10: 0.4 - 2.5e-3, 12: 0.4 - 3e-3, 0: 0.4 + 9e-3}
    trips = model.dac_trips(measured)
    assert trips[11] == pytest.approx(0.4 - 3.5e-3, abs=1e-12)
    assert trips[7] == pytest.approx(0.4 + 9e-3 - 6.5e-3, abs=1e-12)
    assert trips[15] == pytest.approx(0.4 - 6.5e-3, abs=1e-12)


def test_the_dac_table_needs_exactly_its_five_codes():
    measured = binary_trips()
    del measured[12]
    with pytest.raises(ModelError):
        model.dac_trips(measured)


def searched_channel(offset_e, true_step_e, model_step_e=140.0):
    """A channel whose codes really move the threshold by true_step_e, searched
    with a model that believes model_step_e; returns the search and the calls."""
    shifts = model_step_e * (np.arange(16) - 7.5)
    calls = []

    def measure_at(code):
        calls.append(code)
        return offset_e + true_step_e * (code - 7.5)

    best, measured = model.trim_search(measure_at, shifts)
    return best, measured, calls


@pytest.mark.parametrize("offset_e", [430.0, -610.0, -430.0, 610.0])
def test_the_search_cancels_offsets_of_either_sign_within_half_a_step(offset_e):
    best, measured, calls = searched_channel(offset_e, 140.0)
    assert len(calls) <= 3 and calls[0] == 8
    assert abs(measured[best]) <= 70.0 + 1e-9
    assert measured[best] == pytest.approx(offset_e + 140.0 * (best - 7.5))


@pytest.mark.parametrize("offsets", [(350.0, -520.0), (-520.0, 350.0)])
def test_unequal_offsets_get_codes_on_opposite_sides_in_both_orders(offsets):
    codes = [searched_channel(offset, 140.0)[0] for offset in offsets]
    assert (codes[0] < 8) == (offsets[0] > 0)
    assert (codes[1] < 8) == (offsets[1] > 0)
    assert codes[0] != codes[1]


@pytest.mark.parametrize("offset_e", [800.0, -800.0])
def test_a_second_trial_corrects_a_dac_that_steps_more_than_the_model_thinks(offset_e):
    best, measured, calls = searched_channel(offset_e, 175.0)
    assert len(calls) == 3
    assert abs(measured[best]) < abs(measured[calls[1]]) or abs(measured[calls[1]]) <= 87.5
    assert abs(measured[best]) <= 87.5 + 1e-9


def test_the_search_stops_once_the_code_repeats():
    # at code 8 this channel shows +20 e-, and code 7 would show -120 e-
    best, measured, calls = searched_channel(-50.0, 140.0)
    assert calls == [8]
    assert best == 8
