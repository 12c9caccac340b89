"""Block simulations that give the model its parameters at one corner.

Each deck in benches/blocks runs one block (the discriminator with the trim
DAC that it carries) from the models and cells that signoff hands a command
bench in $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so a drawn block is simulated
from its extracted netlist. Ports are held by voltage sources, and each port
current is read as the current that the block takes.
"""

import json
import math
import os
import subprocess
from pathlib import Path

import numpy as np

from azul import measure, model

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "blocks"

# mid-band frequency for capacitances, where the bias filters have settled
CAPACITANCE_HZ = 100e6
# low frequency for conductances and the capacitor on x
LOW_HZ = 1e3
# band for the second pole of the amplifier's gm
POLE_BAND_HZ = (50e6, 300e6)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# noise groups by the net on a device's gate, for each block's own ports
AMPLIFIER_GROUPS = [("input", {"in"}), ("load", {"vbp"})]
AMPLIFIER_OTHER = "cascode_bias"
FEEDBACK_GROUPS = [("ml", {"xg", "x"})]
FEEDBACK_OTHER = "krummenacher"

# the bench's sensor
SENSOR = model.SENSOR_CAPACITANCE


class BlockError(RuntimeError):
    pass


def environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set: run through signoff")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"{path}: missing")
    return header, netlist, Path(folder)


def expand(path):
    """Lines of a deck or include file, with each relative .include replaced
    by the file's own lines, found beside the file that names it."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            lines += expand(path.parent / words[1])
        else:
            lines.append(line)
    return lines


def write_deck(source, folder, header, netlist, params=None, variables=None):
    """The deck with the corner's header and cells after its title line, its
    own includes written in, parameters before its control section and
    control variables at its start."""
    lines = expand(source)
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        if line.strip().lower() == ".control" and params:
            out.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
        out.append(line)
        if line.strip().lower() == ".control" and variables:
            out += [f"set {name} = {value}" for name, value in variables.items()]
    deck = Path(folder) / Path(source).name
    deck.write_text("\n".join(out) + "\n")
    return deck


def run_ngspice(deck, folder, log=None):
    """Run one deck in batch in its folder; any error line fails it."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / (log or Path(deck).with_suffix(".log").name)
    with open(log, "w") as file:
        done = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=file,
                              stderr=subprocess.STDOUT, env={**os.environ, "HOME": str(folder)})
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith("error") or " failed!" in line or "no convergence" in line.lower()]
    if done.returncode != 0 or bad:
        raise BlockError(f"{deck}: ngspice failed ({log}): {bad[0] if bad else done.returncode}")
    return text


def run_block(name, folder, header, netlist, params=None):
    deck = write_deck(DECKS / f"{name}.sp", folder, header, netlist, params)
    run_ngspice(deck, folder)


def read_values(path):
    """`name = value` lines."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        name, equals, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise BlockError(f"{path}:{number}: not a name = number line") from None
        if not equals or not math.isfinite(values[name.strip()]):
            raise BlockError(f"{path}:{number}: not a name = number line")
    return values


def read_pairs(path, header):
    """Two-column table under a given header line."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: missing")
    lines = path.read_text().split("\n")
    if lines[0].split() != header.split():
        raise BlockError(f"{path}: expected the header {header}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            first, second = (float(word) for word in line.split())
        except ValueError:
            raise BlockError(f"{path}:{number}: not two numbers") from None
        if not (math.isfinite(first) and math.isfinite(second)):
            raise BlockError(f"{path}:{number}: not two numbers")
        rows.append((first, second))
    if len(rows) < 2:
        raise BlockError(f"{path}: fewer than two rows")
    return np.array(rows).T


def read_table(path):
    """A wrdata file with vector names, as {name: column}; a complex vector's
    real and imaginary columns share its name and come back as one array."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BlockError(f"{path}: fewer than two rows")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BlockError(f"{path}: not a table of numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: rows do not match the header")
    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name and name != names[0]:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table.setdefault(name, data[:, column])
            column += 1
    scale = table[names[0]]
    if np.any(np.diff(np.real(scale)) <= 0):
        raise BlockError(f"{path}: the scale does not increase")
    return table


def taken(table, source):
    """Current that the block takes from the node of a grounded source."""
    key = f"i({source})"
    if key not in table:
        raise BlockError(f"no {key}")
    return -table[key]


def at(frequency, values, hertz):
    """Value at one frequency, interpolated on a log scale."""
    frequency = np.real(frequency)
    if not frequency[0] <= hertz <= frequency[-1]:
        raise BlockError(f"{hertz:g} Hz is outside the sweep")
    log = np.log(frequency)
    return np.interp(np.log(hertz), log, np.real(values)) + 1j * np.interp(np.log(hertz), log, np.imag(values))


def capacitance(frequency, admittance, hertz=CAPACITANCE_HZ):
    return float(np.imag(at(frequency, admittance, hertz)) / (2 * np.pi * hertz))


def conductance(frequency, admittance, hertz=LOW_HZ):
    return float(np.real(at(frequency, admittance, hertz)))


def pole(frequency, transconductance, coupling, band=POLE_BAND_HZ):
    """Single pole that fits gm(f) after the in-out capacitance is taken off."""
    frequency = np.real(frequency)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not inside.any():
        raise BlockError("the sweep has no point in the pole band")
    lagging = transconductance[inside] + 2j * np.pi * frequency[inside] * coupling
    ratio = -np.imag(lagging) / np.real(lagging)
    if np.any(ratio <= 0):
        raise BlockError("the amplifier's gm shows no lag in the pole band")
    return float(np.median(frequency[inside] / ratio))


def noise_groups(path, netlist, block, subcircuit, groups, other):
    """Noise density of each group of a block's devices, A^2/Hz, by the
    net on their gates, from a wrdata file of every spectrum of noise1."""
    table = read_table(path)
    frequency = np.real(table["frequency"])
    gates = measure.read_gate_nets(netlist)
    # devices in subcircuits are onoise.m.PATH, top-level ones onoise_NAME
    names = {name[len("onoise."):]: name for name in table if name.startswith(("onoise.", "onoise_"))
             and name != "onoise_spectrum"}
    densities = {name: np.zeros_like(frequency) for name, _ in groups}
    densities[other] = np.zeros_like(frequency)
    counted = np.zeros_like(frequency)
    for name in names:
        cut = max(name.rfind("."), name.rfind("_"))
        if cut > 0 and name[:cut] in names:
            continue  # a part of a device listed under its total
        device = measure.noise_device_path(name)
        parts = device.lower().split(".")
        square = np.real(table[names[name]]) ** 2
        counted += square
        if parts[0] != block or len(parts) < 3:
            densities[other] += square
            continue
        key = (subcircuit, parts[1])
        if key not in gates:
            raise BlockError(f"{device}: no gate net in {subcircuit}")
        group = next((group for group, nets in groups if gates[key] in nets), other)
        densities[group] += square
    total = np.real(table["onoise_spectrum"]) ** 2
    if not np.allclose(counted, total, rtol=1e-4, atol=1e-40):
        raise BlockError(f"{path}: the devices do not add up to onoise_spectrum")
    for name, _ in groups:
        if not np.any(densities[name] > 0):
            raise BlockError(f"{path}: no device in the group {name}")
    return frequency, densities


def read_trips(path):
    """Trip point of every code from the trim_dac deck's five codes."""
    codes, trips = read_pairs(path, "code vtrip")
    if len(set(codes)) != len(codes):
        raise BlockError(f"{path}: a code is listed twice")
    try:
        return model.dac_trips(dict(zip(codes.astype(int).tolist(), trips)))
    except model.ModelError as error:
        raise BlockError(f"{path}: {error}") from None


# the blocks' own ports on the channel's in and out
WIRED_PORTS = {
    "in": (("csa_amp", "in"), ("csa_feedback", "in"), ("injector", "in")),
    "out": (("csa_amp", "out"), ("csa_feedback", "out"), ("discriminator", "out")),
}
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(word):
    """A SPICE value such as 1.2f or 3.4e-16, in SI units."""
    word = word.lower()
    for suffix, scale in SCALE.items():
        if word.endswith(suffix):
            return float(word[:-1]) * scale
    return float(word)


def net_capacitances(path):
    """Capacitance on every net of every subcircuit in a netlist, from its
    capacitor lines, as {subcircuit: {net: F}}."""
    subcircuits = {}
    subcircuit = None
    for line in Path(path).read_text().lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            subcircuit = subcircuits.setdefault(words[1], {})
        elif words[0] == ".ends":
            subcircuit = None
        elif subcircuit is not None and words[0].startswith("c") and len(words) >= 4:
            try:
                value = spice_number(words[3])
            except ValueError:
                raise BlockError(f"{path}: no value in {line.strip()}") from None
            for net in words[1:3]:
                subcircuit[net] = subcircuit.get(net, 0.0) + value
    return subcircuits


def wire_capacitances(netlist):
    """The top level's capacitance on in and out, as {net: F}: what the
    channel's extraction carries on each net less what the blocks' own
    extractions carry on their ports there."""
    subcircuits = net_capacitances(netlist)
    wires = {}
    for net, ports in WIRED_PORTS.items():
        cells = ["channel"] + [cell for cell, _ in ports]
        missing = [cell for cell in cells if not subcircuits.get(cell)]
        if missing:
            raise BlockError(f"{netlist}: no extracted capacitance in {', '.join(missing)}")
        blocks = sum(subcircuits[cell].get(port, 0.0) for cell, port in ports)
        wires[net] = subcircuits["channel"].get(net, 0.0) - blocks
        if wires[net] <= 0:
            raise BlockError(f"{netlist}: the channel carries no more on {net} than its blocks")
    return wires


BLOCKS = ("csa_amp", "csa_feedback", "discriminator", "trim_dac", "injector")


def run_blocks(folder, header, netlist, names=BLOCKS):
    """Run the block decks in folder; the feedback and the injector sit at
    the amplifier's input voltage."""
    folder = Path(folder)
    vin = None
    for name in names:
        params = {"vin_amp": vin} if name in ("csa_feedback", "injector") else None
        if params and vin is None:
            raise BlockError(f"{name} needs the amplifier's operating point first")
        run_block(name, folder, header, netlist, params)
        if name == "csa_amp":
            vin = read_values(folder / "csa_amp_op.txt")["vin"]


def read_parameters(folder, netlist):
    """The model's parameters from the files that the block decks wrote."""
    folder = Path(folder)
    vin = read_values(folder / "csa_amp_op.txt")["vin"]
    slew = read_values(folder / "csa_amp_op.txt")["slew_current"]
    drive_in = read_table(folder / "csa_amp_drive_in.txt")
    drive_out = read_table(folder / "csa_amp_drive_out.txt")
    frequency = np.real(drive_in["frequency"])
    amp = {
        "in_in": taken(drive_in, "vin"), "out_in": taken(drive_in, "vout"),
        "in_out": taken(drive_out, "vin"), "out_out": taken(drive_out, "vout"),
    }
    amp_coupling = -capacitance(frequency, amp["in_out"])
    noise_frequency, amp_noise = noise_groups(folder / "csa_amp_noise.txt", netlist, "xamp", "csa_amp",
                                              AMPLIFIER_GROUPS, AMPLIFIER_OTHER)

    values = read_values(folder / "csa_feedback_op.txt")
    feedback = {}
    for driven in ("in", "out", "x"):
        table = read_table(folder / f"csa_feedback_drive_{driven}.txt")
        for port in ("in", "out", "x"):
            feedback[f"{port}_{driven}"] = taken(table, f"v{port}")
    _, feedback_in_noise = noise_groups(folder / "csa_feedback_noise_in.txt", netlist, "xfeedback",
                                        "csa_feedback", FEEDBACK_GROUPS, FEEDBACK_OTHER)
    _, feedback_x_noise = noise_groups(folder / "csa_feedback_noise_x.txt", netlist, "xfeedback",
                                       "csa_feedback", [], FEEDBACK_OTHER)

    discriminator_in = taken(read_table(folder / "discriminator_drive_in.txt"), "vout")
    overdrive, delay = read_pairs(folder / "discriminator_delay.txt", "overdrive delay")
    _, stage2 = read_pairs(folder / "discriminator_stage2.txt", "overdrive stage2")

    trips = read_trips(folder / "trim_dac_codes.txt")

    injector_in = taken(read_table(folder / "injector_drive_in.txt"), "vin")
    _, injector_noise = noise_groups(folder / "injector_noise.txt", netlist, "xinjector", "injector",
                                     [], "injector")

    wires = wire_capacitances(netlist)
    cf = -capacitance(frequency, feedback["in_out"]) + amp_coupling

    # The pair's tail node delays part of gk: what is gone at CAPACITANCE_HZ
    # shows at low frequency as a lag, which takes that much off Cf.
    gk = -conductance(frequency, feedback["in_out"])
    gk_fast = -conductance(frequency, feedback["in_out"], CAPACITANCE_HZ)
    lag = capacitance(frequency, feedback["in_out"], LOW_HZ) - capacitance(frequency, feedback["in_out"])
    if not 0 < gk_fast < gk or lag <= 0:
        raise BlockError("the Krummenacher pair shows no tail pole")
    pair_pole_hz = (gk - gk_fast) / lag / (2 * np.pi)
    return {
        "gm": conductance(frequency, amp["out_in"]),
        "pole_hz": pole(frequency, amp["out_in"], amp_coupling),
        "go": conductance(frequency, amp["out_out"]) + conductance(frequency, feedback["out_out"]),
        "slew_current": slew,
        "cf": cf,
        "ct": SENSOR + wires["in"] + capacitance(frequency, amp["in_in"]) + capacitance(frequency, feedback["in_in"])
        + capacitance(frequency, injector_in) - cf,
        "cl": wires["out"] + capacitance(frequency, amp["out_out"]) + capacitance(frequency, feedback["out_out"])
        + capacitance(frequency, discriminator_in) - cf,
        "gk": gk,
        "gk_fast": gk_fast,
        "pair_pole_hz": pair_pole_hz,
        "return_current": -values["return_in"],
        "g_in": conductance(frequency, amp["in_in"]) + conductance(frequency, feedback["in_in"]),
        "gm_ml": conductance(frequency, feedback["in_x"]),
        "ga": conductance(frequency, feedback["x_out"]),
        "x_return": values["return_x"],
        "cx": capacitance(frequency, feedback["x_x"], LOW_HZ),
        "gx": conductance(frequency, feedback["x_x"]),
        "stage2": stage2.tolist(),
        "overdrive": overdrive.tolist(),
        "delay": delay.tolist(),
        "trip": trips.tolist(),
        "frequency": noise_frequency.tolist(),
        "noise": {
            **{f"out:{group}": density.tolist() for group, density in amp_noise.items()},
            **{f"in:{group}": density.tolist() for group, density in feedback_in_noise.items()},
            "x:krummenacher": feedback_x_noise[FEEDBACK_OTHER].tolist(),
            "in:injector": injector_noise["injector"].tolist(),
        },
        "operating_point": {"vin": vin, "vx": values["vx"]},
    }


def save(parameters, path):
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")


def load(path):
    """A Channel from a parameter file that save wrote."""
    path = Path(path)
    if not path.is_file():
        raise model.ModelError(f"{path}: missing")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise model.ModelError(f"{path}: not a parameter file ({error})") from None
    return channel_from(values, path)


def channel_from(values, source="parameters"):
    scalars = ("gm", "pole_hz", "go", "slew_current", "ct", "cl", "cf", "gk", "gk_fast", "pair_pole_hz",
               "return_current", "g_in",
               "gm_ml", "ga", "x_return", "cx", "gx")
    arrays = ("frequency", "overdrive", "delay", "stage2", "trip")
    if not isinstance(values, dict):
        raise model.ModelError(f"{source}: not a parameter file")
    missing = [name for name in scalars + arrays + ("noise",) if name not in values]
    if missing:
        raise model.ModelError(f"{source}: no {', '.join(missing)}")
    try:
        scalar = {name: float(values[name]) for name in scalars}
        array = {name: np.array(values[name], dtype=float) for name in arrays}
        if any(table.ndim != 1 for table in array.values()):
            raise ValueError
        noise = {tuple(key.split(":", 1)): np.array(density, dtype=float)
                 for key, density in values["noise"].items()}
    except (TypeError, ValueError, AttributeError):
        raise model.ModelError(f"{source}: a parameter is not a number") from None
    for key in noise:
        if len(key) != 2 or key[0] not in model.NODES:
            raise model.ModelError(f"{source}: noise {':'.join(key)} is on no node of the model")
    channel = model.Channel(**scalar, frequency=array["frequency"], noise=noise, overdrive=array["overdrive"],
                            delay=array["delay"], stage2=array["stage2"], trip=array["trip"])
    channel.check()
    return channel
