#!/usr/bin/env python3
"""Print the model at one corner: its parameters, ENC, jitter and time walk
against charge, the baseline after 10 fC, and the trim search of the samples."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from azul import blocks, model  # noqa: E402

CHARGES_FC = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10)


def read_trim(folder):
    """Each sample's lines from the trim bench, by sample number."""
    samples = {}
    for log in sorted(Path(folder).glob("*_sample_*/command.log")):
        number = int(log.parent.name.rsplit("_", 1)[1])
        values = blocks.read_values(log)
        missing = {"threshold_before_e", "trials", "code", "threshold_e"} - set(values)
        if missing:
            raise SystemExit(f"{log}: no {', '.join(sorted(missing))}")
        samples[number] = values
    if not samples:
        raise SystemExit(f"{folder}: no trim samples")
    return samples


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model_run", help="run folder of the model bench (parameters.json, model.json)")
    parser.add_argument("trim_run", help="folder of the trim bench's sample runs")
    args = parser.parse_args()

    channel = blocks.load(Path(args.model_run) / "parameters.json")
    bench = json.loads((Path(args.model_run) / "model.json").read_text())

    print("Parameters from the block simulations")
    for label, value, unit in (
            ("gm, input device", channel.gm * 1e6, "uS"),
            ("second pole on gm", channel.pole_hz * 1e-6, "MHz"),
            ("CT at in, with the 100 fF sensor", channel.ct * 1e15, "fF"),
            ("CL at out", channel.cl * 1e15, "fF"),
            ("Cf", channel.cf * 1e15, "fF"),
            ("gK at low frequency", channel.gk * 1e9, "nS"),
            ("gK past the pair's tail pole", channel.gk_fast * 1e9, "nS"),
            ("tail pole", channel.pair_pole_hz * 1e-6, "MHz"),
            ("return current", channel.return_current * 1e9, "nA"),
            ("gm of ML", channel.gm_ml * 1e9, "nS"),
            ("CX", channel.cx * 1e12, "pF"),
            ("load current (slew limit)", channel.slew_current * 1e6, "uA")):
        print(f"  {label:34s} {value:9.4g} {unit}")

    gain = model.gain(channel)
    level = model.THRESHOLD_CHARGE * gain
    noise, groups = model.noise_at_out(channel)
    print()
    print(f"Gain {gain * 1e-12:.4g} mV/fC, threshold {level * 1e3:.4g} mV above the baseline")
    print(f"Noise at out {noise * 1e3:.4g} mV rms, ENC {noise / gain / model.ELECTRON:.4g} e- rms")
    for (node, group), rms in sorted(groups.items(), key=lambda item: -item[1]):
        print(f"  {group + ' at ' + node:24s} {rms * 1e3:6.3f} mV")

    print()
    print("Jitter and edge time against charge, a line every 10 s or so")
    print("  charge   slope     jitter   edge")
    edges = {}
    for charge in CHARGES_FC:
        _, slope = model.slope_at_threshold(channel, charge * 1e-15, level)
        edges[charge] = model.edge_time(channel, charge * 1e-15, level)
        edge = f"{edges[charge] * 1e9:7.2f} ns" if edges[charge] is not None else "   none"
        print(f"  {charge:3d} fC {slope * 1e-6:6.2f} mV/ns {noise / slope * 1e12:6.1f} ps {edge}", flush=True)
    if edges[1] is not None and edges[10] is not None:
        print(f"Time walk from 1 to 10 fC: {(edges[1] - edges[10]) * 1e9:.3g} ns")

    shift, settling, lasting = model.baseline_after(channel)
    print()
    print(f"After 10 fC the baseline sits {shift * 1e3:.3g} mV low and returns with {settling * 1e6:.3g} us,"
          f" more than 1 mV low for {lasting * 1e6:.3g} us")
    print(f"Transistor jitter estimate at 2 fC: {bench['transistor_jitter_ps']:.4g} ps,"
          f" model {bench['jitter_ps']:.4g} ps, {bench['agreement_pct']:.3g} % apart")

    samples = read_trim(args.trim_run)
    print()
    print("Trim search, threshold offset in e- before and after")
    print("  sample   before  code trials    after")
    for number, values in sorted(samples.items()):
        print(f"  {number:6d} {values['threshold_before_e']:8.1f} {int(values['code']):5d}"
              f" {int(values['trials']):6d} {values['threshold_e']:8.1f}")
    before = np.array([values["threshold_before_e"] for values in samples.values()])
    after = np.array([values["threshold_e"] for values in samples.values()])
    print(f"Dispersion over {len(samples)} samples: {before.std(ddof=1):.4g} e- rms before trim,"
          f" {after.std(ddof=1):.4g} e- rms after")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, model.ModelError) as error:
        raise SystemExit(f"model report: {error}")
