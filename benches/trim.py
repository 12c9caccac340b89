#!/usr/bin/env python3
"""Command bench: one mismatch sample trimmed by the model's trim search."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from azul import blocks, model  # noqa: E402

MID_CODE = 8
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


def trial(code, folder, header, netlist):
    """Threshold offset of this sample at one code, in electrons, and its gain."""
    run = Path(folder) / f"code{code}"
    run.mkdir(exist_ok=True)
    deck = blocks.write_deck(ROOT / "benches" / "trim.sp", run, header, netlist, {"code": code})
    blocks.run_ngspice(deck, run)
    values = blocks.read_values(run / "trial.txt")
    return values["threshold_e"], values["gain"]


def main():
    header, netlist, folder = blocks.environment()

    # threshold of each code on the nominal blocks
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    blocks.run_block("trim_dac", model_folder, nominal_header(header, folder), netlist)
    _, trips = blocks.read_pairs(model_folder / "trim_dac_codes.txt", "code vtrip")

    measured = {}
    before, gain = trial(MID_CODE, folder, header, netlist)
    measured[MID_CODE] = before
    shifts = model.trim_shifts_e(trips, gain)
    code = MID_CODE
    while len(measured) < TRIALS:
        code = model.trim_code(measured[code] - shifts[code], shifts)
        if code in measured:
            break
        measured[code], _ = trial(code, folder, header, netlist)

    best = min(measured, key=lambda chosen: abs(measured[chosen]))
    print(f"threshold_before_e = {before:.4g}")
    print(f"trials = {len(measured)}")
    print(f"code = {best}")
    print(f"threshold_e = {measured[best]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, model.ModelError) as error:
        raise SystemExit(f"trim bench: {error}")
