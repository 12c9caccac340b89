#!/usr/bin/env python3
"""Command bench: the model at one corner against the transistor jitter estimate."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import post  # noqa: E402
from azul import blocks, model  # noqa: E402


def transistor_jitter(folder, header, netlist):
    """The jitter bench's deck on the same header and cells, in its own folder."""
    folder.mkdir(exist_ok=True)
    deck = blocks.write_deck(ROOT / "benches" / "jitter.sp", folder, header, netlist)
    (folder / "cells.spice").write_text(Path(netlist).read_text())
    blocks.run_ngspice(deck, folder)
    return post.jitter_figures(folder)


def main():
    header, netlist, folder = blocks.environment()

    blocks.run_blocks(folder, header, netlist)
    parameters = blocks.read_parameters(folder, netlist)
    blocks.save(parameters, folder / "parameters.json")
    channel = blocks.load(folder / "parameters.json")

    gain = model.gain(channel)
    level = model.THRESHOLD_CHARGE * gain
    noise, groups = model.noise_at_out(channel)
    _, slope = model.slope_at_threshold(channel, 2e-15, level)
    jitter = noise / slope
    walk = model.time_walk(channel)
    shift, settling, lasting = model.baseline_after(channel)

    transistor = transistor_jitter(folder / "transistor", header, netlist)
    agreement = abs(jitter * 1e12 - transistor["jitter_ps"]) / transistor["jitter_ps"] * 100

    results = {
        "gain_mv_fc": gain * 1e-12,
        "noise_uv": noise * 1e6,
        "slope_mv_ns": slope * 1e-6,
        "jitter_ps": jitter * 1e12,
        "enc_e": noise / gain / model.ELECTRON,
        "walk_ns": walk * 1e9,
        "baseline_low_mv": shift * 1e3,
        "baseline_settling_us": settling * 1e6,
        "baseline_low_us": lasting * 1e6,
        "transistor_jitter_ps": transistor["jitter_ps"],
        "transistor_noise_uv": transistor["noise_uv"],
        "transistor_slope_mv_ns": transistor["slope_mv_ns"],
        "agreement_pct": agreement,
    }
    results.update({f"noise_{node}_{group}_uv": rms * 1e6 for (node, group), rms in groups.items()})
    (folder / "model.json").write_text(json.dumps(results, indent=1) + "\n")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, model.ModelError, post.measure.MeasureError) as error:
        raise SystemExit(f"model bench: {error}")
