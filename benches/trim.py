#!/usr/bin/env python3
"""Command bench: one mismatch sample trimmed by the model's trim search."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from azul import blocks, model  # noqa: E402

MID_CODE = model.MID_CODE
TRIALS = 3


def nominal_header(header, folder):
    """The corner's header with mismatch off, for the model's own blocks."""
    lines = Path(header).read_text().splitlines()
    switch = [k for k, line in enumerate(lines) if line.replace(" ", "").lower().startswith(".parammc_mm_switch=")]
    if len(switch) != 1:
        raise blocks.BlockError(f"{header}: expected one MC_MM_SWITCH line")
    lines[switch[0]] = ".param MC_MM_SWITCH=0"
    path = Path(folder) / "nominal_header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def trial(code, folder, header, netlist, gain=0, center=0.0, half=0.025, steps=12):
    """Static trip of this sample at one code, by bisection of vth over
    center +- half around the baseline; gain 0 measures it in the same run."""
    run = Path(folder) / f"code{code}"
    run.mkdir(exist_ok=True)
    variables = {"gain": gain, "center": center, "half": half, "steps": steps}
    deck = blocks.write_deck(ROOT / "benches" / "trim.sp", run, header, netlist, {"code": code}, variables)
    blocks.run_ngspice(deck, run)
    values = blocks.read_values(run / "trial.txt")
    if values.get("bracketed") != 1:
        raise blocks.BlockError(f"code {code}: the trip is not within {center:+.4f} +- {half} V of the baseline")
    return values


def main():
    header, netlist, folder = blocks.environment()

    # threshold of each code on the nominal blocks
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    blocks.run_block("trim_dac", model_folder, nominal_header(header, folder), netlist)
    trips = blocks.read_trips(model_folder / "trim_dac_codes.txt")

    # A later trial only searches a few millivolts around the trip that the
    # model expects, since the first has measured the offset and the gain.
    first = trial(MID_CODE, folder, header, netlist)
    shifts = model.trim_shifts_e(trips, first["gain"])

    def offset(code):
        if code == MID_CODE:
            return first["threshold_e"]
        expected = first["vtrip"] + trips[code] - trips[MID_CODE] - first["base"]
        return trial(code, folder, header, netlist, first["gain"], expected, 0.004, 9)["threshold_e"]

    best, measured = model.trim_search(offset, shifts, TRIALS, MID_CODE)

    print(f"threshold_before_e = {measured[MID_CODE]:.4g}")
    print(f"trials = {len(measured)}")
    print(f"code = {best}")
    print(f"threshold_e = {measured[best]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, model.ModelError) as error:
        raise SystemExit(f"trim bench: {error}")
