import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from azul import blocks, model  # noqa: E402
from azul.blocks import BlockError  # noqa: E402
from azul.model import ModelError  # noqa: E402


# parameter files

SCALARS = dict(gm=320e-6, pole_hz=1.0e9, go=0.86e-6, slew_current=16.6e-6, ct=161e-15, cl=99e-15, cf=8.9e-15,
               gk=279e-9, gk_fast=124e-9, pair_pole_hz=3.9e6, return_current=27.7e-9, g_in=1.1e-9,
               gm_ml=272e-9, ga=279e-9, x_return=27.9e-9, cx=1.07e-12, gx=1.2e-9)


def parameters():
    frequency = np.geomspace(1e3, 1e10, 8)
    return {
        **SCALARS,
        "overdrive": [0.01, 0.03, 0.1],
        "delay": [116e-9, 59e-9, 26e-9],
        "stage2": [22e-9, 13e-9, 7.5e-9],
        "trip": [0.4177 - 2.07e-3 * code for code in range(16)],
        "frequency": frequency.tolist(),
        "noise": {
            "out:input": (1e-22 * 1e3 / frequency + 4e-24).tolist(),
            "in:ml": [2e-26] * 8,
            "x:krummenacher": [3e-26] * 8,
        },
        "operating_point": {"vin": 0.58, "vx": 0.31},
    }


def saved(folder, values):
    path = folder / "parameters.json"
    blocks.save(values, path)
    return path


def test_a_parameter_file_round_trips(tmp_path):
    values = parameters()
    channel = blocks.load(saved(tmp_path, values))
    for name, value in SCALARS.items():
        assert getattr(channel, name) == value, name
    for name in ("overdrive", "delay", "stage2", "trip", "frequency"):
        assert np.array_equal(getattr(channel, name), values[name]), name
    assert set(channel.noise) == {("out", "input"), ("in", "ml"), ("x", "krummenacher")}
    assert np.array_equal(channel.noise[("out", "input")], values["noise"]["out:input"])


@pytest.mark.parametrize("text", [None, "gm = 320e-6\n"])
def test_a_missing_parameter_file_or_one_that_is_not_json_is_refused(tmp_path, text):
    path = tmp_path / "parameters.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ModelError):
        blocks.load(path)


def drop_cx(values):
    del values["cx"]


def damage_noise(key, density):
    return lambda values: values["noise"].update({key: density})


@pytest.mark.parametrize("damage", [
    drop_cx,
    lambda values: values.update(gm="high"),
    lambda values: values.update(ct=-161e-15),
    damage_noise("y:input", [1e-24] * 8),
    damage_noise("input", [1e-24] * 8),
    damage_noise("in:ml", [2e-26] * 7),
], ids=["missing", "not_a_number", "negative_capacitance", "unknown_node", "no_node", "off_the_grid"])
def test_a_garbled_parameter_file_is_refused(tmp_path, damage):
    values = parameters()
    damage(values)
    with pytest.raises(ModelError):
        blocks.load(saved(tmp_path, values))


@pytest.mark.parametrize("name", ["frequency", "noise"])
def test_a_nan_in_the_noise_grid_or_a_density_is_refused(tmp_path, name):
    values = parameters()
    if name == "frequency":
        values["frequency"][3] = math.nan
    else:
        values["noise"]["in:ml"][3] = math.nan
    with pytest.raises(ModelError):
        blocks.load(saved(tmp_path, values))


def test_a_noise_grid_that_is_not_a_list_is_refused(tmp_path):
    values = parameters()
    values["frequency"] = None
    with pytest.raises(ModelError):
        blocks.load(saved(tmp_path, values))


# name = value files

def test_values_of_an_operating_point(tmp_path):
    (tmp_path / "csa_amp_op.txt").write_text("vin = 0.579129\nslew_current = 1.66133E-05\n")
    assert blocks.read_values(tmp_path / "csa_amp_op.txt") == {"vin": 0.579129, "slew_current": 1.66133e-5}


@pytest.mark.parametrize("text", [None, "vin 0.579129\n", "vin = nan\n"])
def test_a_missing_or_garbled_values_file_is_refused(tmp_path, text):
    path = tmp_path / "csa_amp_op.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BlockError):
        blocks.read_values(path)


# two-column tables

def test_pairs_under_their_header(tmp_path):
    (tmp_path / "delay.txt").write_text("overdrive delay\n0.01 1.15866E-07\n0.015 9.07771E-08\n")
    overdrive, delay = blocks.read_pairs(tmp_path / "delay.txt", "overdrive delay")
    assert overdrive.tolist() == [0.01, 0.015]
    assert delay.tolist() == [1.15866e-7, 9.07771e-8]


@pytest.mark.parametrize("text", [
    None,
    "overdrive stage2\n0.01 2.2e-08\n0.015 1.8e-08\n",
    "overdrive delay\n0.01 1.2e-07\n0.015\n",
    "overdrive delay\n0.01 1.2e-07\n",
])
def test_a_missing_or_garbled_pair_file_is_refused(tmp_path, text):
    path = tmp_path / "delay.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BlockError):
        blocks.read_pairs(path, "overdrive delay")


def test_a_pair_file_with_nan_is_refused(tmp_path):
    (tmp_path / "codes.txt").write_text("code vtrip\n0 0.4177\n1 nan\n2 0.4135\n")
    with pytest.raises(BlockError):
        blocks.read_pairs(tmp_path / "codes.txt", "code vtrip")


# wrdata tables

def test_a_drive_table_with_a_complex_vector_in_two_columns():
    table = blocks.read_table(CASES / "csa_amp_drive_in.txt")
    assert set(table) == {"frequency", "i(vin)", "i(vout)"}
    assert table["frequency"].tolist() == [1e3, 1e6, 1e8, 1e9]
    assert table["i(vin)"][0] == complex(-2e-9, -9.4247779608e-10)
    assert table["i(vout)"][3] == complex(-3.2e-4, 1.8849555922e-05)


def test_a_doubled_scale_stays_one_real_column(tmp_path):
    (tmp_path / "noise.txt").write_text(" frequency frequency onoise_spectrum \n"
                                        " 1.0e+03 1.0e+03 2.0e-08 \n 1.0e+06 1.0e+06 1.0e-08 \n")
    table = blocks.read_table(tmp_path / "noise.txt")
    assert not np.iscomplexobj(table["frequency"])
    assert table["frequency"].tolist() == [1e3, 1e6]
    assert table["onoise_spectrum"].tolist() == [2e-8, 1e-8]


@pytest.mark.parametrize("rows", [
    None,
    ["1e3 -2e-9 -9e-10"],
    ["1e3 -2e-9 -9e-10", "1e6 -2e-9"],
    ["1e3 -2e-9 -9e-10", "1e6 -2e-9 nan"],
    ["1e6 -2e-9 -9e-7", "1e3 -2e-9 -9e-10"],
], ids=["missing", "one_row", "short_row", "nan", "falling_scale"])
def test_a_missing_or_garbled_table_is_refused(tmp_path, rows):
    path = tmp_path / "drive.txt"
    if rows is not None:
        path.write_text("\n".join([" frequency i(vin) i(vin) "] + rows) + "\n")
    with pytest.raises(BlockError):
        blocks.read_table(path)


# port admittances

def test_the_block_takes_the_opposite_of_the_source_current():
    table = blocks.read_table(CASES / "csa_amp_drive_in.txt")
    assert np.array_equal(blocks.taken(table, "vin"), -table["i(vin)"])
    with pytest.raises(BlockError):
        blocks.taken(table, "vx")


def test_capacitance_and_conductance_of_a_known_drive():
    table = blocks.read_table(CASES / "csa_amp_drive_in.txt")
    frequency = table["frequency"]
    into_in = blocks.taken(table, "vin")
    into_out = blocks.taken(table, "vout")
    assert blocks.capacitance(frequency, into_in) == pytest.approx(150e-15, rel=1e-9, abs=0)
    assert blocks.conductance(frequency, into_in) == pytest.approx(2e-9, rel=1e-9, abs=0)
    assert blocks.capacitance(frequency, into_out) == pytest.approx(-3e-15, rel=1e-9, abs=0)
    assert blocks.conductance(frequency, into_out) == pytest.approx(320e-6, rel=1e-9, abs=0)
    with pytest.raises(BlockError):
        blocks.capacitance(frequency, into_in, hertz=10e9)


def transconductance(frequency, pole_hz, coupling, gm=320e-6):
    return gm / (1 + 1j * frequency / pole_hz) - 2j * np.pi * frequency * coupling


@pytest.mark.parametrize("pole_hz, coupling", [(1.0e9, 50e-15), (200e6, 5e-15)])
def test_pole_of_a_lagging_gm_with_its_coupling_taken_off(pole_hz, coupling):
    frequency = np.geomspace(1e3, 1e10, 141)
    assert blocks.pole(frequency, transconductance(frequency, pole_hz, coupling), coupling) == pytest.approx(
        pole_hz, rel=1e-9, abs=0)


def test_a_gm_without_lag_has_no_pole():
    frequency = np.geomspace(1e3, 1e10, 141)
    with pytest.raises(BlockError):
        blocks.pole(frequency, np.full(frequency.size, 320e-6 + 0j), 0.0)


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_a_sweep_that_misses_the_pole_band_is_refused():
    frequency = np.geomspace(1e3, 10e6, 41)
    with pytest.raises(BlockError):
        blocks.pole(frequency, transconductance(frequency, 1e9, 5e-15), 5e-15)


# noise groups

DEVICE = "onoise.m.xamp.x{}.msky130_fd_pr__{}"

# spectra in units of 1e-8 V/sqrt(Hz) at 1 kHz, 1 MHz and 1 GHz; the device
# in xbias shares its number with an input device but is outside the block
LISTED = {
    DEVICE.format(0, "nfet_01v8_lvt"): [3, 2, 1],
    DEVICE.format(1, "nfet_01v8_lvt"): [4, 2, 1],
    DEVICE.format(2, "nfet_01v8_lvt"): [1, 1, 1],
    DEVICE.format(3, "pfet_01v8"): [2, 0, 0],
    DEVICE.format(4, "pfet_01v8"): [2, 1, 0.5],
    "onoise.m.xbias.x0.msky130_fd_pr__nfet_01v8": [1, 2, 2],
    "onoise_rbias_csa": [2, 2, 2],
}
DENSITY = {"input": [25, 8, 2], "load": [4, 1, 0.25], "cascode_bias": [10, 9, 9]}


def noise_listing(folder, listed=LISTED, scale=1.0):
    """A noise1 plot as wrdata writes it: each device's total, then its parts
    (0.6 and 0.8 of it for a MOSFET, all thermal for a resistor)."""
    columns = {"frequency": [1e3, 1e6, 1e9], "inoise_spectrum": [4e-6, 2e-6, 1e-6]}
    for name, spectrum in listed.items():
        spectrum = np.array(spectrum, dtype=float) * 1e-8
        columns[name] = spectrum
        if name.startswith("onoise."):
            columns[name + ".1overf"] = 0.6 * spectrum
            columns[name + ".id"] = 0.8 * spectrum
        else:
            columns[name + "_1overf"] = 0 * spectrum
            columns[name + "_thermal"] = spectrum
    totals = [np.array(spectrum, dtype=float) * 1e-8 for spectrum in listed.values()]
    columns["onoise_spectrum"] = scale * np.sqrt(sum(spectrum ** 2 for spectrum in totals))
    names = ["frequency"] + list(columns)
    rows = zip(columns["frequency"], *columns.values())
    lines = [" " + " ".join(names) + " "] + ["".join(f"{value: .10e} " for value in row) for row in rows]
    path = folder / "csa_amp_noise.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def amplifier_groups(path, groups=blocks.AMPLIFIER_GROUPS):
    return blocks.noise_groups(path, CASES / "csa_amp_cells.spice", "xamp", "csa_amp", groups, blocks.AMPLIFIER_OTHER)


def test_devices_fall_in_their_groups_by_gate_net_and_parts_are_not_counted_again(tmp_path):
    frequency, densities = amplifier_groups(noise_listing(tmp_path))
    assert frequency.tolist() == [1e3, 1e6, 1e9]
    assert list(densities) == ["input", "load", "cascode_bias"]
    for group, density in DENSITY.items():
        assert densities[group] == pytest.approx(np.array(density) * 1e-16, rel=1e-9, abs=0), group


def test_without_listed_groups_every_device_is_other(tmp_path):
    _, densities = amplifier_groups(noise_listing(tmp_path), groups=[])
    assert list(densities) == ["cascode_bias"]
    assert densities["cascode_bias"] == pytest.approx(np.array([39, 18, 11.25]) * 1e-16, rel=1e-9, abs=0)


@pytest.mark.parametrize("listed, scale", [
    (LISTED, 1.01),
    ({name: spectrum for name, spectrum in LISTED.items() if ".x4." not in name}, 1.0),
    ({**LISTED, DEVICE.format(9, "pfet_01v8"): [1, 1, 1]}, 1.0),
], ids=["total_off", "empty_group", "unknown_gate"])
def test_a_listing_that_does_not_add_up_or_fill_its_groups_is_refused(tmp_path, listed, scale):
    with pytest.raises(BlockError):
        amplifier_groups(noise_listing(tmp_path, listed, scale))


# top-level wiring from the channel's extraction

def test_wire_capacitances_take_the_blocks_off_the_channel():
    wires = blocks.wire_capacitances(CASES / "wired_channel.spice")
    assert wires["in"] == pytest.approx((6 + 1.2 - 2 - 0.9 - 1.1 - 0.5) * 1e-15)
    assert wires["out"] == pytest.approx((1.2 + 3.5 - 2.5 - 0.9 - 0.3) * 1e-15)


def test_wire_capacitances_need_the_extracted_channel(tmp_path):
    netlist = tmp_path / "blocks.spice"
    text = (CASES / "wired_channel.spice").read_text()
    netlist.write_text(text[text.index(".subckt csa_amp"):])
    with pytest.raises(BlockError, match="channel"):
        blocks.wire_capacitances(netlist)
