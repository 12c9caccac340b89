#!/usr/bin/env python3
"""Figures that the decks leave to Python, read from their run folder."""

import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from azul import measure  # noqa: E402

# noise groups at out: block instance, the nets on the devices' gates (None
# for any gate) and whether a MOS capacitor may join; the first group that
# holds a device wins. The channel joins xg to x, so ML's gate shares its net
# with CX, a MOS capacitor, which stays in the Krummenacher group.
NOISE_GROUPS = [
    ("noise_ml_uv", "xfeedback", {"x", "xg"}, False),
    ("noise_krummenacher_uv", "xfeedback", None, True),
    ("noise_input_uv", "xamp", {"in"}, True),
    ("noise_load_uv", "xamp", {"vbp"}, True),
    ("noise_cascode_bias_uv", "xamp", None, True),
]
OTHER_NOISE = "noise_other_uv"
CHANNEL = "xchannel"


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_value(path, name):
    """One `name = value` line that the deck printed with echo into a file."""
    for line in Path(path).read_text().splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            try:
                return float(value)
            except ValueError:
                raise measure.MeasureError(f"{path}: {name} is not a number") from None
    raise measure.MeasureError(f"{path}: no {name}")


def jitter_figures(folder):
    """The transistor estimate and its noise groups, as {name: value}."""
    frequency, density = measure.read_columns(folder / "noise.txt", 2)
    time, out = measure.read_columns(folder / "edge.txt", 2)
    threshold = read_value(folder / "levels.txt", "threshold")
    start = read_value(folder / "levels.txt", "thit")
    noise = measure.integrated_rms(frequency, density)
    _, slope = measure.crossing(time, out, threshold, "rise", start)

    devices = measure.read_noise_contributions(folder / "noise_contributions.txt")
    placed = place_devices(folder)
    groups = measure.group_noise(devices, NOISE_GROUPS, OTHER_NOISE, CHANNEL, placed)
    write_device_noise(folder / "noise_devices.csv", devices, placed)

    figures = {"noise_uv": noise * 1e6, "noise_devices_uv": measure.root_sum_square(devices.values()) * 1e6}
    figures.update({name: rms * 1e6 for name, rms in groups.items()})
    figures["slope_mv_ns"] = slope * 1e-6
    figures["jitter_ps"] = measure.jitter_ps(noise, slope)
    return figures


def jitter(folder):
    for name, value in jitter_figures(folder).items():
        print(f"{name} = {value:.4g}")


def place_devices(folder):
    """Block and gate net of every device in the channel, from the netlist
    that the run simulated: signoff's cells first, then the deck."""
    # signoff writes its deck as run.sp, while the model bench runs its own copy of jitter.sp
    decks = [folder / name for name in ("run.sp", "jitter.sp") if (folder / name).is_file()]
    if len(decks) != 1:
        raise measure.MeasureError(f"{folder}: {len(decks)} decks, expected run.sp or jitter.sp")
    nets = measure.read_device_nets([folder / "cells.spice", decks[0]], CHANNEL)
    blocks = list(dict.fromkeys(block for _, block, *_ in NOISE_GROUPS))
    return measure.device_blocks(nets, blocks)


def write_device_noise(path, devices, placed):
    """Every device's rms noise at out in V, largest first."""
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["device", "group", "noise_v"])
        for device, rms in measure.largest_first(devices):
            group = measure.noise_group(device, NOISE_GROUPS, OTHER_NOISE, CHANNEL, placed)
            writer.writerow([device, group, f"{rms:.6e}"])


def hit_edges(folder):
    """Times of the rising edges of hit, at half the supply."""
    time, hit = measure.read_columns(folder / "hit.txt", 2)
    supply = read_value(folder / "levels.txt", "vdd")
    return measure.rising_edges(time, hit, supply / 2)


def print_edge_times(times):
    for index, when in enumerate(times, 1):
        print(f"edge{index}_ns = {when * 1e9:.4g}")


def edges(folder):
    times = hit_edges(folder)
    print_edge_times(times)
    print(f"edges = {len(times)}")


def opposite(folder):
    times = hit_edges(folder)
    rise = read_value(folder / "levels.txt", "rise")
    fall = read_value(folder / "levels.txt", "fall")
    at_rise, after_fall = measure.edges_at_and_after(times, rise, fall)
    print_edge_times(times)
    print(f"rise_edges = {at_rise}")
    if at_rise != 1:
        raise measure.MeasureError(f"{at_rise} edges at the rise, so the fall is not judged")
    print(f"fall_edges = {after_fall}")


def hole(folder):
    """Edges, the largest excursion above the baseline and the settling time
    after a hit of hole polarity."""
    edges(folder)
    time, out = measure.read_columns(folder / "out.txt", 2)
    base = read_value(folder / "levels.txt", "base")
    start = read_value(folder / "levels.txt", "thit")
    print(f"overshoot_mv = {measure.peak_after(time, out, base, start) * 1e3:.4g}")
    print(f"settle_us = {measure.settle_time(time, out, base, 5e-3, start) * 1e6:.4g}")


def recovery(folder):
    time, out = measure.read_columns(folder / "out.txt", 2)
    base = read_value(folder / "levels.txt", "base")
    start = read_value(folder / "levels.txt", "thit")
    print(f"return_ns = {measure.settle_time(time, out, base, 5e-3, start) * 1e9:.4g}")


def response(folder):
    """Peak, and how far and how long out stays below its baseline once the
    hit has returned."""
    time, out = measure.read_columns(folder / "out.txt", 2)
    base = read_value(folder / "levels.txt", "base")
    start = read_value(folder / "levels.txt", "thit")
    peak = measure.peak_after(time, out, base, start)
    lowest, below = measure.undershoot(time, out, base, start, 1e-3)
    print(f"peak_mv = {peak * 1e3:.4g}")
    print(f"baseline_low_mv = {lowest * 1e3:.4g}")
    print(f"baseline_low_us = {below * 1e6:.4g}")


def startup(folder):
    time, out = measure.read_columns(folder / "out.txt", 2)
    print(f"settle_us = {measure.settle_time(time, out, out[-1], 5e-3, 0.0) * 1e6:.4g}")


def linearity(folder):
    charges, peaks = measure.read_columns(folder / "peaks.txt", 2)
    print(f"inl_pct = {measure.inl_percent(charges, peaks):.4g}")


def trimdac(folder):
    lines = (folder / "trips.txt").read_text().splitlines()
    gain = read_value(folder / "trips.txt", "gain")
    codes, trips = measure.read_columns_from_lines(lines[1:], 2, folder / "trips.txt")
    thresholds = measure.trim_thresholds(codes, trips, gain)
    for step in measure.trim_steps(thresholds):
        print(f"step_e = {step:.4g}")
    for span in measure.trim_spans(thresholds):
        print(f"span_e = {span:.4g}")


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: post.py BENCH")
    folder = run_folder()
    bench = argv[1]
    if bench == "jitter":
        jitter(folder)
    elif bench in ("typical", "channel"):
        edges(folder)
    elif bench == "opposite":
        opposite(folder)
    elif bench == "hole":
        hole(folder)
    elif bench == "recovery":
        recovery(folder)
    elif bench == "startup":
        startup(folder)
    elif bench == "response":
        response(folder)
    elif bench == "linearity":
        linearity(folder)
    elif bench == "trimdac":
        trimdac(folder)
    else:
        raise SystemExit(f"post.py: unknown bench {bench}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except measure.MeasureError as error:
        raise SystemExit(f"post.py: {error}")
