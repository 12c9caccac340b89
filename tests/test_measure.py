import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import post  # noqa: E402
from azul import measure  # noqa: E402
from azul.measure import MeasureError  # noqa: E402


def ramp(slope, level_at_zero=0.4, start=0.0, stop=20e-9, step=0.1e-9):
    time = np.arange(start, stop, step)
    return time, level_at_zero + slope * time


def write_wrdata(path, scale, *vectors):
    lines = []
    for index, x in enumerate(scale):
        fields = []
        for vector in vectors:
            fields += [f"{x:.12e}", f"{vector[index]:.12e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


# noise integration

def test_white_noise_integrates_to_density_times_root_bandwidth():
    frequency = np.linspace(0, 1e6, 1001)
    density = np.full_like(frequency, 1e-7)
    assert measure.integrated_rms(frequency, density) == pytest.approx(1e-4, rel=1e-9)


def test_noise_scales_with_density_not_its_square():
    frequency = np.linspace(0, 1e6, 11)
    low = measure.integrated_rms(frequency, np.full(11, 1e-7))
    high = measure.integrated_rms(frequency, np.full(11, 2e-7))
    assert high == pytest.approx(2 * low)


def test_negative_density_is_refused():
    with pytest.raises(MeasureError):
        measure.integrated_rms([1, 2, 3], [1e-7, -1e-7, 1e-7])


# threshold crossing and jitter

def test_crossing_of_a_known_ramp():
    time, value = ramp(15e6)
    when, slope = measure.crossing(time, value, 0.42)
    assert when == pytest.approx(0.02 / 15e6, rel=1e-9)
    assert slope == pytest.approx(15e6, rel=1e-9)


def test_crossing_finds_no_rise_on_a_falling_edge():
    time, value = ramp(-15e6, level_at_zero=0.5)
    with pytest.raises(MeasureError):
        measure.crossing(time, value, 0.42, "rise")
    when, slope = measure.crossing(time, value, 0.42, "fall")
    assert slope == pytest.approx(-15e6, rel=1e-9)


def test_crossing_starts_looking_at_start():
    time = np.arange(0, 10e-9, 0.1e-9)
    value = np.where((time > 1e-9) & (time < 2e-9), 1.0, 0.0) + np.where(time > 6e-9, 1.0, 0.0)
    when, _ = measure.crossing(time, value, 0.5, "rise", start=4e-9)
    assert 5.9e-9 < when < 6.1e-9


def test_jitter_of_one_millivolt_at_ten_millivolts_per_nanosecond():
    assert measure.jitter_ps(1e-3, 10e6) == pytest.approx(100.0)


def test_jitter_grows_when_slope_halves():
    assert measure.jitter_ps(1e-3, 5e6) == pytest.approx(200.0)


@pytest.mark.parametrize("noise, slope", [(1e-3, -10e6), (-1e-3, 10e6), (0.0, 10e6), (1e-3, 0.0), (math.nan, 10e6)])
def test_jitter_refuses_a_wrong_sign_or_empty_input(noise, slope):
    with pytest.raises(MeasureError):
        measure.jitter_ps(noise, slope)


# edges

def test_two_pulses_give_two_rising_edges_at_their_times():
    time = np.arange(0, 100e-9, 0.5e-9)
    value = np.where((time >= 20e-9) & (time < 30e-9), 1.8, 0.0) + np.where(time >= 60e-9, 1.8, 0.0)
    assert measure.rising_edges(time, value, 0.9) == pytest.approx([20e-9, 60e-9])


def test_a_falling_edge_is_not_counted():
    time = np.arange(0, 100e-9, 0.5e-9)
    value = np.where(time < 50e-9, 1.8, 0.0)
    assert measure.rising_edges(time, value, 0.9) == []


def test_edges_split_at_the_fall():
    assert measure.edges_at_and_after([2.01e-6, 5.4e-6, 6.0e-6], 2e-6, 5e-6) == (1, 2)
    assert measure.edges_at_and_after([2.01e-6], 2e-6, 5e-6) == (1, 0)


def test_an_edge_at_the_fall_counts_after_it():
    assert measure.edges_at_and_after([2.01e-6, 5e-6], 2e-6, 5e-6) == (1, 1)


def test_an_edge_before_the_rise_is_refused():
    with pytest.raises(MeasureError):
        measure.edges_at_and_after([1.5e-6, 2.01e-6], 2e-6, 5e-6)


def test_a_fall_before_the_rise_is_refused():
    with pytest.raises(MeasureError):
        measure.edges_at_and_after([5.4e-6], 5e-6, 2e-6)


# settling

def test_settle_time_of_an_exponential():
    time = np.arange(0, 2e-6, 1e-9)
    value = 0.4 + 0.1 * np.exp(-time / 100e-9)
    settled = measure.settle_time(time, value, 0.4, 5e-3, 0.0)
    assert settled == pytest.approx(100e-9 * math.log(0.1 / 5e-3), abs=2e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_takes_the_later_excursion_in_both_orders(sign):
    time = np.arange(0, 1e-6, 1e-9)
    value = np.full_like(time, 0.4)
    value[(time > 100e-9) & (time < 200e-9)] += sign * 0.05
    value[(time > 300e-9) & (time < 400e-9)] -= sign * 0.02
    assert measure.settle_time(time, value, 0.4, 5e-3, 0.0) == pytest.approx(400e-9, abs=1.5e-9)


def test_a_trace_that_ends_outside_the_band_has_not_settled():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.full_like(time, 0.41), 0.4, 5e-3, 0.0)


# peak and undershoot

def pulse_with_undershoot():
    """0.4 V baseline, a 100 mV pulse from 10 ns to 60 ns, then 2 mV below
    the baseline from 100 ns to 300 ns with 20 ns ramps, on a 1 ns grid."""
    time = np.arange(1001) * 1e-9
    corners_ns = [0, 10, 30, 60, 80, 100, 300, 320, 1000]
    corners_v = [0, 0, 0.1, 0, 0, -2e-3, -2e-3, 0, 0]
    value = 0.4 + np.interp(time * 1e9, corners_ns, corners_v)
    return time, value


def test_peak_and_undershoot_of_a_known_pulse():
    time, value = pulse_with_undershoot()
    assert measure.peak_after(time, value, 0.4, 5e-9) == pytest.approx(0.1, rel=1e-9)
    depth, below = measure.undershoot(time, value, 0.4, 5e-9, 0.7e-3)
    assert depth == pytest.approx(-2e-3, rel=1e-9)
    # more than 0.7 mV down from 88 ns to 312 ns
    assert below == pytest.approx(224e-9, rel=1e-9)


def test_a_pulse_without_undershoot_has_none():
    time, value = pulse_with_undershoot()
    value = np.maximum(value, 0.4)
    assert measure.undershoot(time, value, 0.4, 5e-9, 0.7e-3) == (0.0, 0.0)


@pytest.mark.parametrize("damage", [
    lambda value: np.where(np.arange(value.size) > 200, value.min(), value),
    lambda value: np.where(np.arange(value.size) > 45, 0.42, value),
], ids=["ends_below", "never_returns"])
def test_a_trace_that_ends_below_or_never_returns_is_refused(damage):
    time, value = pulse_with_undershoot()
    with pytest.raises(MeasureError):
        measure.undershoot(time, damage(value), 0.4, 5e-9, 0.7e-3)


def test_a_trace_that_ends_before_the_hit_is_refused():
    time, value = pulse_with_undershoot()
    with pytest.raises(MeasureError):
        measure.peak_after(time, value, 0.4, 2e-6)
    with pytest.raises(MeasureError):
        measure.undershoot(time, value, 0.4, 2e-6, 0.7e-3)


# linearity

DEVIATION = np.array([0.5, 0.5, -2.5, 1.5])


def test_inl_of_a_known_bend():
    charges = np.array([1.0, 4.0, 7.0, 10.0])
    peaks = 0.076 * charges + 1e-3 * DEVIATION
    assert measure.inl_percent(charges, peaks) == pytest.approx(2.5e-3 / peaks[3] * 100)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_inl_picks_the_largest_deviation_in_both_orders(order):
    charges = np.array([1.0, 4.0, 7.0, 10.0])
    peaks = 0.076 * charges + 1e-3 * DEVIATION[::-1]
    assert measure.inl_percent(charges[order], peaks[order]) == pytest.approx(2.5e-3 / peaks[3] * 100)


def test_inl_refuses_a_falling_line():
    with pytest.raises(MeasureError):
        measure.inl_percent([1, 4, 7, 10], [0.4, 0.3, 0.2, 0.1])


# trim

def trips(step_volts, offset=0.42):
    return offset - step_volts * np.arange(16)


def test_trim_steps_of_a_linear_dac():
    gain = 76e-3 / 1e-15
    thresholds = measure.trim_thresholds(np.arange(16), trips(1.6e-3), gain)
    steps = measure.trim_steps(thresholds)
    assert len(steps) == 15
    assert steps == pytest.approx([1.6e-3 / gain * 6241.509e15] * 15)


def test_trim_with_swapped_direction_gives_negative_steps():
    gain = 76e-3 / 1e-15
    steps = measure.trim_steps(measure.trim_thresholds(np.arange(16), trips(-1.6e-3), gain))
    assert max(steps) < 0


@pytest.mark.parametrize("upper, lower", [(1.0e-3, 1.2e-3), (1.2e-3, 1.0e-3)])
def test_trim_spans_are_each_direction_in_both_orders(upper, lower):
    gain = 76e-3 / 1e-15
    voltages = np.concatenate([0.42 - lower * np.arange(8), 0.42 - 7 * lower - upper * np.arange(1, 9)])
    thresholds = measure.trim_thresholds(np.arange(16), voltages, gain)
    above, below = measure.trim_spans(thresholds)
    to_e = 6241.509e15 / gain
    assert above == pytest.approx((7.5 * upper) * to_e)
    assert below == pytest.approx((7 * lower + 0.5 * upper) * to_e)


def test_trim_needs_all_sixteen_codes_in_order():
    with pytest.raises(MeasureError):
        measure.trim_thresholds(np.arange(15), trips(1e-3)[:15], 76e12)
    with pytest.raises(MeasureError):
        measure.trim_thresholds(np.arange(16)[::-1], trips(1e-3), 76e12)


# wrdata files

def test_wrdata_file_round_trip(tmp_path):
    time, value = ramp(15e6)
    write_wrdata(tmp_path / "edge.txt", time, value)
    scale, column = measure.read_columns(tmp_path / "edge.txt", 2)
    assert np.allclose(column, value)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("text", ["1.0 0.4\n2.0 oops\n", "1.0 0.4 7\n2.0 0.5 8\n", "1.0 0.4\n", "2.0 0.4\n1.0 0.5\n", "1.0 nan\n2.0 0.4\n"])
def test_garbled_files(tmp_path, text):
    (tmp_path / "edge.txt").write_text(text)
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "edge.txt", 2)


# noise contributions

# device path, rms at out in uV, its group and its gate net; each group adds
# up to a whole number of uV, and the whole listing to 13 uV
LISTED_DEVICES = [
    ("xchannel.xfeedback.xleak_a", 7.2, "noise_ml_uv", "xg"),
    ("xchannel.xfeedback.xleak_b", 5.4, "noise_ml_uv", "xg"),
    ("xchannel.xfeedback.xpair_out", 2.0, "noise_krummenacher_uv", "out"),
    ("xchannel.xfeedback.xtail_1_a", 3.0, "noise_krummenacher_uv", "vbk"),
    ("xchannel.xfeedback.xref", 6.0, "noise_krummenacher_uv", "ibias_krum"),
    ("xchannel.xamp.xinput", 3.0, "noise_input_uv", "in"),
    ("xchannel.xamp.x7", 4.0, "noise_input_uv", "in"),
    ("xchannel.xamp.xload", 3.0, "noise_load_uv", "vbp"),
    ("xchannel.xamp.xcasn", 1.2, "noise_cascode_bias_uv", "vcn"),
    ("xchannel.xamp.xcasp", 1.6, "noise_cascode_bias_uv", "vcp"),
    ("xchannel.xdiscriminator.xload", 0.8, "noise_other_uv", "pgate"),
]
GROUP_UV = {
    "noise_ml_uv": 9.0,
    "noise_krummenacher_uv": 7.0,
    "noise_input_uv": 5.0,
    "noise_load_uv": 3.0,
    "noise_cascode_bias_uv": 2.0,
    "noise_other_uv": 1.0,
}
MODEL = "msky130_fd_pr__nfet_01v8"


def contribution_lines(devices=LISTED_DEVICES, total_uv=13.0):
    """A noise2 listing as ngspice prints it, with input-referred lines."""
    lines = [f"inoise_total = {4.1e-6:.10e}", f"onoise_total = {total_uv * 1e-6:.10e}"]
    for path, rms_uv, _, _ in devices:
        name = f"m.{path}.{MODEL}"
        rms = rms_uv * 1e-6
        lines.append(f"inoise_total.{name} = {rms / 80:.10e}")
        lines.append(f"onoise_total.{name} = {rms:.10e}")
        lines.append(f"onoise_total.{name}.1overf = {0.6 * rms:.10e}")
        lines.append(f"onoise_total.{name}.id = {0.8 * rms:.10e}")
        lines.append(f"onoise_total.{name}.rd = {0.0:.10e}")
    # the bench resistor on vbl, 0.6 uV, which falls in no group
    lines += [f"onoise_total_rvbl = {0.6e-6:.10e}", f"onoise_total_rvbl_1overf = {0.0:.10e}",
              f"onoise_total_rvbl_thermal = {0.6e-6:.10e}"]
    return lines


def write_contributions(folder, lines):
    path = folder / "noise_contributions.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def cells_text(devices=LISTED_DEVICES):
    """The blocks of the listing as a netlist, one MOSFET for each device, with
    an extracted netlist's numbered name where the listing has one."""
    blocks = {"xamp": "csa_amp", "xfeedback": "csa_feedback", "xdiscriminator": "discriminator"}
    lines = []
    for instance, subcircuit in blocks.items():
        lines.append(f".subckt {subcircuit} in out vdd vss")
        for path, _, _, gate in devices:
            _, block, device = path.split(".")
            if block == instance:
                lines.append(f"{device.upper()} drain {gate} source vss sky130_fd_pr__nfet_01v8")
                lines.append("+ w=1 l=1")
        lines.append(f"X{instance}_cf in out sky130_fd_pr__cap_mim_m3_1 w=2 l=2")
        lines.append(f".ends {subcircuit}")
    return "\n".join(lines) + "\n"


def gate_nets(folder, devices=LISTED_DEVICES):
    path = folder / "cells.spice"
    path.write_text(cells_text(devices))
    return measure.read_gate_nets(path)


def test_contributions_keep_each_device_total_under_its_path(tmp_path):
    devices = measure.read_noise_contributions(write_contributions(tmp_path, contribution_lines()))
    assert len(devices) == len(LISTED_DEVICES) + 1
    assert devices[f"xchannel.xamp.xinput.{MODEL}"] == pytest.approx(3e-6, rel=1e-9)
    assert devices[f"xchannel.xfeedback.xleak_a.{MODEL}"] == pytest.approx(7.2e-6, rel=1e-9)
    assert devices["rvbl"] == pytest.approx(0.6e-6, rel=1e-9)


def test_gate_nets_of_named_and_numbered_devices(tmp_path):
    gates = gate_nets(tmp_path)
    assert gates[("csa_amp", "xinput")] == "in"
    assert gates[("csa_amp", "x7")] == "in"
    assert gates[("csa_feedback", "xleak_b")] == "xg"
    assert ("csa_feedback", "xxfeedback_cf") not in gates


@pytest.mark.parametrize("text", ["", "* nothing\n", ".subckt csa_amp in out\n.ends csa_amp\n"])
def test_gate_nets_of_a_netlist_without_devices(tmp_path, text):
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(MeasureError):
        measure.read_gate_nets(tmp_path / "cells.spice")


def test_missing_gate_nets(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_gate_nets(tmp_path / "cells.spice")


def test_root_sum_square_of_a_known_listing(tmp_path):
    devices = measure.read_noise_contributions(write_contributions(tmp_path, contribution_lines()))
    assert measure.root_sum_square(devices.values()) == pytest.approx(13e-6, rel=1e-9)
    assert measure.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_first_in_both_orders(order):
    devices = dict(list({"a": 2e-6, "b": 5e-6, "c": 3e-6}.items())[::order])
    assert measure.largest_first(devices) == [("b", 5e-6), ("c", 3e-6), ("a", 2e-6)]


def test_missing_contributions(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_noise_contributions(tmp_path / "noise_contributions.txt")


@pytest.mark.parametrize("damage", [
    lambda lines: [],
    lambda lines: ["", " "],
    lambda lines: lines[:3] + [lines[3].replace(" = ", " ")] + lines[4:],
    lambda lines: lines[:3] + [lines[3].split(" = ")[0] + " = high"] + lines[4:],
    lambda lines: lines[:3] + [lines[3].split(" = ")[0] + " = nan"] + lines[4:],
    lambda lines: lines[:3] + [lines[3].split(" = ")[0] + " = -1e-6"] + lines[4:],
    lambda lines: lines + ["vnoise_total_rvbl = 1e-9"],
    lambda lines: lines + ["onoise_totalrvbl = 1e-9"],
    lambda lines: lines + [lines[3]],
    lambda lines: [line for line in lines if not line.startswith("onoise_total =")],
])
def test_garbled_contributions(tmp_path, damage):
    path = write_contributions(tmp_path, damage(contribution_lines()))
    with pytest.raises(MeasureError):
        measure.read_noise_contributions(path)


def test_parts_that_do_not_add_up_are_refused(tmp_path):
    lines = [line.replace(".id = 5.76", ".id = 11.52") for line in contribution_lines()]
    assert lines != contribution_lines()
    with pytest.raises(MeasureError):
        measure.read_noise_contributions(write_contributions(tmp_path, lines))


def test_a_lost_device_is_refused(tmp_path):
    lines = contribution_lines(LISTED_DEVICES[1:])
    with pytest.raises(MeasureError):
        measure.read_noise_contributions(write_contributions(tmp_path, lines))


# noise groups by the nets on each device

CASES = Path(__file__).resolve().parent / "cases"
FORMS = ["blocks", "flat"]

# each case device in the channel built from its blocks and in the flat
# channel, its rms at out in uV and its group; the case's groups are GROUP_UV
CASE_DEVICES = [
    ("xamp.x0", "x1", 2.4, "noise_load_uv"),
    ("xamp.x1", "x3", 1.2, "noise_cascode_bias_uv"),
    ("xamp.x2", "x5", 4.0, "noise_input_uv"),
    ("xamp.x3", "x7", 1.8, "noise_load_uv"),
    ("xamp.x4", "x9", 1.6, "noise_cascode_bias_uv"),
    ("xamp.x5", "x11", 3.0, "noise_input_uv"),
    ("xamp.x6", "x13", 0.0, "noise_cascode_bias_uv"),
    ("xamp.x7", "x15", 0.0, "noise_other_uv"),
    ("xfeedback.x0", "x2", 7.2, "noise_ml_uv"),
    ("xfeedback.x1", "x8", 2.0, "noise_krummenacher_uv"),
    ("xfeedback.x2", "x0", 6.0, "noise_krummenacher_uv"),
    ("xfeedback.x3", "x12", 2.0, "noise_krummenacher_uv"),
    ("xfeedback.x4", "x6", 2.0, "noise_krummenacher_uv"),
    ("xfeedback.x5", "x10", 5.4, "noise_ml_uv"),
    ("xfeedback.x6", "x14", 1.0, "noise_krummenacher_uv"),
    ("xdiscriminator.x0", "x4", 0.8, "noise_other_uv"),
    ("xdiscriminator.x1", "x16", 0.0, "noise_other_uv"),
]


def case_device(entry, form):
    return f"xchannel.{entry[FORMS.index(form)]}"


def case_folder(folder, form, devices=CASE_DEVICES, names=None):
    """A jitter run folder's netlist and noise listing from a case; `names`
    picks the form of the device names in the listing, by default `form`'s."""
    (folder / "cells.spice").write_text((CASES / f"noise_{form}_cells.spice").read_text())
    (folder / "run.sp").write_text((CASES / f"noise_{form}_deck.sp").read_text())
    listed = [(case_device(entry, names or form), entry[2], None, None) for entry in devices]
    total = math.sqrt(sum(entry[2] ** 2 for entry in devices) + 0.6 ** 2)
    write_contributions(folder, contribution_lines(listed, total_uv=total))
    return folder


def case_groups(folder):
    devices = measure.read_noise_contributions(folder / "noise_contributions.txt")
    return measure.group_noise(devices, post.NOISE_GROUPS, post.OTHER_NOISE, post.CHANNEL, post.place_devices(folder))


@pytest.mark.parametrize("form", FORMS)
def test_noise_groups_of_both_naming_forms(tmp_path, form):
    groups = case_groups(case_folder(tmp_path, form))
    assert list(groups) == list(GROUP_UV)
    for name, rms_uv in GROUP_UV.items():
        assert groups[name] == pytest.approx(rms_uv * 1e-6, rel=1e-9), name


@pytest.mark.parametrize("form", FORMS)
def test_every_case_device_falls_in_its_group(tmp_path, form):
    placed = post.place_devices(case_folder(tmp_path, form))
    for entry in CASE_DEVICES:
        device = f"{case_device(entry, form)}.{MODEL}"
        assert measure.noise_group(device, post.NOISE_GROUPS, post.OTHER_NOISE, post.CHANNEL, placed) == entry[3], device
    assert measure.noise_group("rvbl", post.NOISE_GROUPS, post.OTHER_NOISE, post.CHANNEL, placed) == "noise_other_uv"


def test_device_nets_of_the_blocks_form(tmp_path):
    case_folder(tmp_path, "blocks")
    nets = measure.read_device_nets([tmp_path / "cells.spice", tmp_path / "run.sp"], "xchannel")
    assert nets["xchannel.xamp.x0"] == ("sky130_fd_pr__pfet_01v8", ("xamp.drain_load", "xamp.vbp", "vdd", "vdd"))
    assert nets["xchannel.xamp.x4"][1] == ("xamp.drain_load", "xamp.vcp", "out", "vdd")
    assert nets["xchannel.xfeedback.x0"][1] == ("in", "x", "xfeedback.leak_1", "vss")
    assert nets["xchannel.xfeedback.x7"] == ("sky130_fd_pr__cap_mim_m3_1", ("in", "out"))
    assert len(nets) == len(CASE_DEVICES) + 1


def test_device_nets_of_the_flat_form_ignore_the_later_schematic(tmp_path):
    case_folder(tmp_path, "flat")
    nets = measure.read_device_nets([tmp_path / "cells.spice", tmp_path / "run.sp"], "xchannel")
    assert nets["xchannel.x1"] == ("sky130_fd_pr__pfet_01v8", ("xamp_drain_load", "xamp_vbp", "vdd", "vdd"))
    assert nets["xchannel.x9"][1] == ("xamp_drain_load", "xamp_vcp", "out", "vdd")
    assert not any(device.startswith(("xchannel.xamp.", "xchannel.xfeedback.")) for device in nets)
    assert len(nets) == len(CASE_DEVICES) + 1


def test_ml_gate_under_the_feedback_own_net_name(tmp_path):
    case_folder(tmp_path, "flat")
    cells = tmp_path / "cells.spice"
    cells.write_text(re.sub(r"(?<= )x(?= )", "xfeedback_xg", cells.read_text()))
    placed = post.place_devices(tmp_path)
    assert placed["xchannel.x2"] == ("xfeedback", "xg", False)
    assert placed["xchannel.x6"] == ("xfeedback", "xg", True)
    groups = case_groups(tmp_path)
    for name, rms_uv in GROUP_UV.items():
        assert groups[name] == pytest.approx(rms_uv * 1e-6, rel=1e-9), name


def test_a_device_on_two_blocks_nets_joins_no_block():
    devices = {
        "xchannel.x0": ("sky130_fd_pr__nfet_01v8", ("xamp_a", "in", "vss", "vss")),
        "xchannel.x1": ("sky130_fd_pr__nfet_01v8", ("xfeedback_b", "in", "vss", "vss")),
        "xchannel.x2": ("sky130_fd_pr__nfet_01v8", ("xamp_a", "in", "xfeedback_b", "vss")),
        "xchannel.x3": ("sky130_fd_pr__nfet_01v8", ("in", "in", "vss", "vss")),
    }
    placed = measure.device_blocks(devices, ["xamp", "xfeedback"])
    assert placed["xchannel.x0"] == ("xamp", "in", False)
    assert placed["xchannel.x1"] == ("xfeedback", "in", False)
    assert placed["xchannel.x2"] == (None, None, False)
    assert placed["xchannel.x3"] == (None, None, False)


@pytest.mark.parametrize("form", FORMS)
def test_a_group_without_devices_is_refused(tmp_path, form):
    case_folder(tmp_path, form, [entry for entry in CASE_DEVICES if entry[3] != "noise_load_uv"])
    with pytest.raises(MeasureError, match="noise_load_uv"):
        case_groups(tmp_path)


def test_the_block_names_on_a_flat_netlist_are_refused(tmp_path):
    case_folder(tmp_path, "flat", names="blocks")
    with pytest.raises(MeasureError, match="not in the netlist"):
        case_groups(tmp_path)


def test_a_flat_netlist_of_unknown_block_names_is_refused(tmp_path):
    case_folder(tmp_path, "flat")
    cells = tmp_path / "cells.spice"
    cells.write_text(cells.read_text().replace("xamp_", "amp_").replace("xfeedback_", "feedback_"))
    with pytest.raises(MeasureError, match="no device in"):
        case_groups(tmp_path)


@pytest.mark.parametrize("top", ["xnothing", "vdd"])
def test_a_deck_without_the_channel_is_refused(tmp_path, top):
    case_folder(tmp_path, "blocks")
    with pytest.raises(MeasureError):
        measure.read_device_nets([tmp_path / "cells.spice", tmp_path / "run.sp"], top)


def test_a_channel_without_its_subcircuit_is_refused(tmp_path):
    case_folder(tmp_path, "blocks")
    deck = tmp_path / "run.sp"
    deck.write_text(re.sub(r"\.subckt channel.*?\.ends channel\n", "", deck.read_text(), flags=re.S))
    assert ".subckt" not in deck.read_text()
    with pytest.raises(MeasureError, match="no subcircuit channel"):
        measure.read_device_nets([tmp_path / "cells.spice", deck], "xchannel")


def test_missing_deck(tmp_path):
    case_folder(tmp_path, "blocks")
    (tmp_path / "run.sp").unlink()
    with pytest.raises(MeasureError):
        measure.read_device_nets([tmp_path / "cells.spice", tmp_path / "run.sp"], "xchannel")


# the post script on a jitter run folder

def jitter_folder(folder, slope=15e6, density=1e-7, form="blocks"):
    frequency = np.linspace(0, 1e6, 101)
    write_wrdata(folder / "noise.txt", frequency, np.full_like(frequency, density))
    time, value = ramp(slope, start=1.99e-6, stop=2.1e-6)
    write_wrdata(folder / "edge.txt", time, value - slope * 1.99e-6)
    (folder / "levels.txt").write_text("threshold = 0.42\nthit = 1.99e-6\n")
    case_folder(folder, form)


def run_post(folder, bench):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), bench],
                          capture_output=True, text=True, env=environment)


def test_post_jitter_on_a_known_folder(tmp_path):
    jitter_folder(tmp_path)
    result = run_post(tmp_path, "jitter")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["jitter_ps"]) == pytest.approx(1e-4 / 15e6 * 1e12, rel=1e-3)


@pytest.mark.parametrize("form", FORMS)
def test_post_jitter_prints_the_noise_groups(tmp_path, form):
    jitter_folder(tmp_path, form=form)
    result = run_post(tmp_path, "jitter")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["noise_uv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["noise_devices_uv"] == pytest.approx(13.0, rel=1e-3)
    for name, rms_uv in GROUP_UV.items():
        assert figures[name] == pytest.approx(rms_uv, rel=1e-3), name


@pytest.mark.parametrize("order", [1, -1])
def test_post_jitter_lists_devices_largest_first_in_both_orders(tmp_path, order):
    jitter_folder(tmp_path)
    write_contributions(tmp_path, (tmp_path / "noise_contributions.txt").read_text().splitlines()[::order])
    assert run_post(tmp_path, "jitter").returncode == 0
    lines = (tmp_path / "noise_devices.csv").read_text().splitlines()
    assert lines[0] == "device,group,noise_v"
    rows = [line.split(",") for line in lines[1:]]
    assert len(rows) == len(CASE_DEVICES) + 1
    assert [row[0] for row in rows[:3]] == [f"xchannel.xfeedback.{name}.{MODEL}" for name in ("x0", "x2", "x5")]
    assert [float(row[2]) for row in rows[:3]] == pytest.approx([7.2e-6, 6e-6, 5.4e-6], rel=1e-6)
    assert ["rvbl", "noise_other_uv", "6.000000e-07"] in rows
    values = [float(row[2]) for row in rows]
    assert values == sorted(values, reverse=True)


@pytest.mark.parametrize("name", ["cells.spice", "run.sp", "noise_contributions.txt"])
def test_post_jitter_fails_without_its_netlist_or_contributions(tmp_path, name):
    jitter_folder(tmp_path)
    (tmp_path / name).unlink()
    result = run_post(tmp_path, "jitter")
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_jitter_reads_the_model_bench_deck(tmp_path):
    jitter_folder(tmp_path)
    (tmp_path / "run.sp").rename(tmp_path / "jitter.sp")
    figures = post.jitter_figures(tmp_path)
    for name, rms_uv in GROUP_UV.items():
        assert figures[name] == pytest.approx(rms_uv, rel=1e-3), name


def test_post_jitter_fails_on_two_decks(tmp_path):
    jitter_folder(tmp_path)
    (tmp_path / "jitter.sp").write_text((tmp_path / "run.sp").read_text())
    with pytest.raises(MeasureError, match="2 decks"):
        post.jitter_figures(tmp_path)


def test_post_jitter_fails_when_a_group_is_empty(tmp_path):
    jitter_folder(tmp_path)
    case_folder(tmp_path, "blocks", [entry for entry in CASE_DEVICES if entry[3] != "noise_ml_uv"])
    result = run_post(tmp_path, "jitter")
    assert result.returncode != 0
    assert "noise_ml_uv" in result.stderr
    assert "jitter_ps" not in result.stdout


def test_post_jitter_fails_without_its_noise_file(tmp_path):
    jitter_folder(tmp_path)
    (tmp_path / "noise.txt").unlink()
    result = run_post(tmp_path, "jitter")
    assert result.returncode != 0
    assert "jitter_ps" not in result.stdout


def test_post_jitter_fails_on_a_garbled_threshold(tmp_path):
    jitter_folder(tmp_path)
    (tmp_path / "levels.txt").write_text("threshold = high\nthit = 1.99e-6\n")
    assert run_post(tmp_path, "jitter").returncode != 0


# the post script on an opposite-edge run folder

def opposite_folder(folder, pulses, levels="vdd = 1.8\nrise = 2e-6\nfall = 5e-6\n"):
    time = np.arange(1.5e-6, 13e-6, 1e-9)
    hit = np.zeros_like(time)
    for start in pulses:
        hit[(time >= start) & (time < start + 50e-9)] = 1.8
    write_wrdata(folder / "hit.txt", time, hit)
    (folder / "levels.txt").write_text(levels)


def figures_of(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_post_opposite_counts_a_false_edge_after_the_fall(tmp_path):
    opposite_folder(tmp_path, [2.01e-6, 5.58e-6])
    result = run_post(tmp_path, "opposite")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["rise_edges"] == "1"
    assert figures["fall_edges"] == "1"


def test_post_opposite_with_a_clean_fall(tmp_path):
    opposite_folder(tmp_path, [2.01e-6])
    figures = figures_of(run_post(tmp_path, "opposite"))
    assert (figures["rise_edges"], figures["fall_edges"]) == ("1", "0")


def test_post_opposite_fails_when_the_test_charge_gives_no_edge(tmp_path):
    opposite_folder(tmp_path, [])
    result = run_post(tmp_path, "opposite")
    assert result.returncode != 0
    assert "fall_edges" not in result.stdout


def test_post_opposite_fails_without_the_fall_time(tmp_path):
    opposite_folder(tmp_path, [2.01e-6], levels="vdd = 1.8\nrise = 2e-6\n")
    result = run_post(tmp_path, "opposite")
    assert result.returncode != 0
    assert "fall_edges" not in result.stdout
