"""Waveform measurements for the azul-tock benches.

Every function raises MeasureError rather than returning a number it could
not really measure, so a bench that loses a trace fails instead of passing.
"""

import math
import re
from pathlib import Path

import numpy as np


ELECTRONS_PER_FC = 6241.509


class MeasureError(ValueError):
    pass


def read_columns(path, count):
    """Read an ngspice wrdata file into `count` columns.

    wrdata writes a scale column before every vector, so a file of two
    vectors has four columns. We keep the first scale and each value column.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    return read_columns_from_lines(path.read_text().splitlines(), count, path)


def read_columns_from_lines(lines, count, source="input"):
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"{source}:{number}: not a number row") from None
        if len(values) != 2 * count - 2:
            raise MeasureError(f"{source}:{number}: {len(values)} fields, expected {2 * count - 2}")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise MeasureError(f"{source}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{source}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{source}: scale is not increasing")
    return [data[:, column] for column in range(count)]


def integrated_rms(frequency, density):
    """Integrate a noise density (V/sqrt(Hz)) over frequency to an rms value."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise MeasureError("noise spectrum needs matching frequency and density arrays")
    if np.any(density < 0):
        raise MeasureError("noise density is negative")
    power = np.trapezoid(density ** 2, frequency)
    return math.sqrt(power)


def crossing(time, value, level, direction="rise", start=None):
    """Time and slope of the first crossing of `level` after `start`.

    The slope is the straight line through the two samples around the
    crossing, so the transient must be sampled finely there.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if direction not in ("rise", "fall"):
        raise MeasureError(f"unknown direction {direction!r}")
    sign = 1.0 if direction == "rise" else -1.0
    above = sign * (value - level) > 0
    first = 0 if start is None else int(np.searchsorted(time, start))
    for index in range(max(first, 1), len(time)):
        if above[index] and not above[index - 1]:
            dt = time[index] - time[index - 1]
            dv = value[index] - value[index - 1]
            when = time[index - 1] + (level - value[index - 1]) * dt / dv
            return when, dv / dt
    raise MeasureError(f"no {direction} crossing of {level:.4g}")


def jitter_ps(noise_rms, slope):
    """Jitter estimate in ps: rms noise (V) over the crossing slope (V/s)."""
    if noise_rms <= 0 or not math.isfinite(noise_rms):
        raise MeasureError("noise must be positive")
    if slope <= 0 or not math.isfinite(slope):
        raise MeasureError("the threshold crossing must rise")
    return noise_rms / slope * 1e12


def rising_edges(time, value, level):
    """Times of every rising crossing of `level`."""
    value = np.asarray(value, dtype=float)
    time = np.asarray(time, dtype=float)
    above = value > level
    indices = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    return [float(time[index]) for index in indices]


def edges_at_and_after(times, rise, fall):
    """Edges from `rise` up to `fall`, and edges from `fall` on.

    Both counts are only meaningful when the pulse itself was seen, so an
    edge before `rise` or a fall that is not after the rise is an error.
    """
    if not fall > rise:
        raise MeasureError(f"fall at {fall:.4g} s is not after rise at {rise:.4g} s")
    times = np.asarray(times, dtype=float)
    if np.any(times < rise):
        raise MeasureError(f"an edge at {times.min():.4g} s comes before the rise")
    return int(np.sum(times < fall)), int(np.sum(times >= fall))


def settle_time(time, value, final, tolerance, start):
    """Time after `start` from which `value` stays within `tolerance` of `final`.

    Returns 0 when it never leaves the band. A trace that ends outside the
    band has not settled, which is an error.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    outside = np.abs(value - final) > tolerance
    outside &= time >= start
    if outside[-1]:
        raise MeasureError("trace ends outside the settling band")
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    return float(time[last + 1] - start)


def peak_after(time, value, base, start):
    """Largest excursion of a trace above its baseline after `start`."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    after = time >= start
    if not after.any():
        raise MeasureError("the trace ends before the hit")
    return float(value[after].max() - base)


def undershoot(time, value, base, start, tolerance):
    """Depth below the baseline once a pulse has come back down, and the time
    from its first to its last point more than `tolerance` below it.

    Returns (depth in the trace's unit, a negative number or zero; seconds).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - base
    after = np.nonzero(time >= start)[0]
    if not after.size:
        raise MeasureError("the trace ends before the hit")
    peak = after[np.argmax(value[after])]
    down = peak + np.nonzero(value[peak:] <= 0)[0]
    if not down.size:
        raise MeasureError("the pulse does not come back to its baseline")
    tail = value[down[0]:]
    low = np.nonzero(tail < -tolerance)[0]
    if low.size and low[-1] == tail.size - 1:
        raise MeasureError("the trace ends below the baseline")
    below = float(time[down[0] + low[-1]] - time[down[0] + low[0]]) if low.size else 0.0
    return float(min(tail.min(), 0.0)), below


def inl_percent(charges, peaks):
    """Largest deviation of the peaks from their least-squares line, in
    percent of the peak at the largest charge."""
    charges = np.asarray(charges, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if charges.size < 3 or charges.shape != peaks.shape:
        raise MeasureError("linearity needs at least three charges with a peak each")
    slope, offset = np.polyfit(charges, peaks, 1)
    if slope <= 0:
        raise MeasureError("the peak must grow with charge")
    deviation = np.abs(peaks - (slope * charges + offset))
    return float(deviation.max() / peaks[np.argmax(charges)] * 100.0)


def trim_thresholds(codes, trips, gain):
    """Charge threshold of each code in electrons, from the vth at which the
    discriminator trips with the CSA at its baseline.

    A lower trip voltage means that out must rise further past vth, so the
    threshold in charge is the negative trip voltage over the gain.
    """
    codes = np.asarray(codes, dtype=float)
    if not np.array_equal(codes, np.arange(16)):
        raise MeasureError("trim needs the trip voltage of codes 0 to 15 in order")
    if gain <= 0:
        raise MeasureError("gain must be positive")
    return -np.asarray(trips, dtype=float) / gain * ELECTRONS_PER_FC * 1e15


def trim_steps(thresholds):
    """The 15 threshold steps between adjacent codes, in electrons."""
    return [float(step) for step in np.diff(thresholds)]


def trim_spans(thresholds):
    """Shift of code 15 above and code 0 below mid-scale (codes 7 and 8)."""
    middle = (thresholds[7] + thresholds[8]) / 2
    return [float(thresholds[15] - middle), float(middle - thresholds[0])]


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def read_noise_contributions(path):
    """Integrated output noise of every device, as {device path: rms in V},
    from an ngspice `print all` of the noise2 plot.

    ngspice lists a device's total and then its parts under the same name
    with a suffix (`.id`, `.1overf` on a MOSFET, `_thermal` on a resistor).
    We keep the totals, and check that the parts add up to each total and
    the totals to onoise_total, so that no line is lost or counted twice.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    listed = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name or len(name.split()) != 1:
            raise MeasureError(f"{path}:{number}: not a name = value line")
        try:
            rms = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number") from None
        if not math.isfinite(rms) or rms < 0:
            raise MeasureError(f"{path}:{number}: {name} is not a noise value")
        if name in listed:
            raise MeasureError(f"{path}:{number}: {name} is listed twice")
        listed[name] = rms

    if "onoise_total" not in listed:
        raise MeasureError(f"{path}: no onoise_total")
    total = listed.pop("onoise_total")
    tolerance = 1e-9 * total

    # output noise only, each name without its onoise_total prefix
    names = {}
    for name, rms in listed.items():
        if name == "inoise_total" or name[:13] in ("inoise_total.", "inoise_total_"):
            continue
        prefix, device = name[:13], name[13:]
        if prefix not in ("onoise_total.", "onoise_total_") or not device:
            raise MeasureError(f"{path}: cannot parse {name}")
        names[device] = rms

    # device totals and their parts
    totals = {}
    parts = {}
    for name, rms in names.items():
        cut = max(name.rfind("."), name.rfind("_"))
        stem = name[:cut] if cut > 0 else None
        if stem in names:
            parts.setdefault(stem, []).append(rms)
        else:
            totals[name] = rms
    if not totals:
        raise MeasureError(f"{path}: no device noise")
    for name, values in parts.items():
        if name not in totals:
            raise MeasureError(f"{path}: cannot parse the parts of {name}")
        if not math.isclose(root_sum_square(values), totals[name], rel_tol=1e-6, abs_tol=tolerance):
            raise MeasureError(f"{path}: the parts of {name} do not add up to its total")
    if not math.isclose(root_sum_square(totals.values()), total, rel_tol=1e-6):
        raise MeasureError(f"{path}: the devices do not add up to onoise_total")

    devices = {}
    for name, rms in totals.items():
        device = noise_device_path(name)
        if device in devices:
            raise MeasureError(f"{path}: two devices at {device}")
        devices[device] = rms
    return devices


def noise_device_path(name):
    """Instance path of a device that ngspice names with its kind first.

    m.xchannel.xamp.xinput.msky130_fd_pr__nfet_01v8_lvt is at
    xchannel.xamp.xinput.msky130_fd_pr__nfet_01v8_lvt, and a device at the
    top level (rvbl) keeps its name.
    """
    if "." not in name:
        return name
    kind, _, device = name.partition(".")
    if len(kind) != 1 or not kind.isalpha() or "" in device.split("."):
        raise MeasureError(f"cannot parse the device name {name}")
    return device


def read_gate_nets(path):
    """Gate net of every MOSFET in the subcircuits of a netlist, as
    {(subcircuit, instance): net}, all in lower case.

    A schematic names its devices and an extracted netlist numbers them, so
    a device is known by the net on its gate, which both keep.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    gates = {}
    subcircuit = None
    for line in lines:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            subcircuit = words[1]
        elif words[0] == ".ends":
            subcircuit = None
        elif subcircuit and words[0].startswith("x"):
            model = next((word for word in words[1:] if "=" not in word and "fet" in word), None)
            if model and len(words) > 5 and words.index(model) == 5:
                gates[(subcircuit, words[0])] = words[2]
    if not gates:
        raise MeasureError(f"{path}: no MOSFET in any subcircuit")
    return gates


def netlist_lines(path):
    """Lines of a SPICE file in lower case, continuations joined, without
    comments, blank lines or a .control section."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = []
    control = False
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def read_device_nets(paths, top):
    """Nets on the terminals of every device inside the top-level instance
    `top`, as {device path: (model, nets)}, read from the netlists in the
    order that ngspice reads them.

    A device's path is the one ngspice gives it (xchannel.xamp.x12). Each net
    is named as `top`'s own subcircuit sees it: its ports and nets as they
    are (in, out), and a net inside a block instance with the instance in
    front (xamp.vbp). A flat extraction of the whole channel names its nets
    inside a block xamp_vbp, so both read alike once a block is known by the
    prefix of its nets.
    """
    subcircuits = {}
    instances = {}
    for path in paths:
        inside = None
        for line in netlist_lines(path):
            words = [word for word in line.split() if "=" not in word and word != "params:"]
            if words[0] == ".subckt":
                inside = words[1]
                # ngspice keeps the first definition of a subcircuit
                if inside not in subcircuits:
                    subcircuits[inside] = (words[2:], [])
                    body = subcircuits[inside][1]
                else:
                    body = []
            elif words[0] == ".ends":
                inside = None
            elif inside:
                body.append(words)
            elif words[0].startswith("x"):
                instances[words[0]] = words
    if top not in instances:
        raise MeasureError(f"no instance {top} at the top level")
    name = instances[top][-1]
    if name not in subcircuits:
        raise MeasureError(f"{top}: no subcircuit {name}")

    devices = {}

    def expand(subcircuit, prefix, path, nets):
        ports, body = subcircuits[subcircuit]
        if len(ports) != len(nets):
            raise MeasureError(f"{path}: {len(nets)} nets on the {len(ports)} ports of {subcircuit}")
        outside = dict(zip(ports, nets))
        for words in body:
            device = f"{path}.{words[0]}"
            local = [outside.get(net, net if net == "0" else prefix + net) for net in words[1:-1]]
            model = words[-1]
            if words[0].startswith("x") and model in subcircuits:
                expand(model, f"{prefix}{words[0]}.", device, local)
            elif words[0].startswith(("x", "m")):
                devices[device] = (model, tuple(local))

    ports = subcircuits[name][0]
    expand(name, "", top, ports)
    if not devices:
        raise MeasureError(f"{top}: no device")
    return devices


def net_owner(net, blocks):
    """The block whose own net `net` is (xamp.vbp or xamp_vbp), else None."""
    return next((block for block in blocks if net.startswith((f"{block}.", f"{block}_"))), None)


def device_blocks(devices, blocks):
    """Block of every device of read_device_nets, as {device: (block, gate,
    capacitor)}: the gate net as the block names it (None on a device that
    is not a MOSFET), and whether drain and source share a net, as on a MOS
    capacitor. The block is None for a device that fits no block or more
    than one.

    A device is a block's when each of its nets is the block's own or one of
    the top's nets that the block's other devices reach, since a flat
    netlist keeps no block instance.
    """
    reached = {block: set() for block in blocks}
    for _, nets in devices.values():
        owners = {net_owner(net, blocks) for net in nets}
        for block in owners - {None}:
            reached[block].update(net for net in nets if net_owner(net, blocks) is None)

    found = {}
    for device, (model, nets) in devices.items():
        fits = set(blocks)
        for net in nets:
            owner = net_owner(net, blocks)
            fits &= {owner} if owner else {block for block in blocks if net in reached[block]}
        if len(fits) != 1:
            found[device] = (None, None, False)
            continue
        block = fits.pop()
        if "fet" in model and len(nets) == 4:
            gate = nets[1][len(block) + 1:] if net_owner(nets[1], blocks) else nets[1]
            found[device] = (block, gate, nets[0] == nets[2])
        else:
            found[device] = (block, None, False)
    return found


def noise_group(device, groups, other, top, placed):
    """Name of the first group that holds a device of the noise listing, else `other`.

    A group is (name, block, gate nets, capacitors), where None takes any
    gate and capacitors says whether a MOS capacitor may join. `placed` is
    what device_blocks gives. A device inside `top` that the netlist does
    not hold is an error, because it would silently fall into the wrong
    group.
    """
    name = device.lower()
    if not name.startswith(f"{top}."):
        return other
    instance = name if name in placed else name.rpartition(".")[0]
    if instance not in placed:
        raise MeasureError(f"{device}: not in the netlist")
    block, gate, capacitor = placed[instance]
    for group, owner, nets, capacitors in groups:
        if block == owner and (nets is None or gate in nets) and (capacitors or not capacitor):
            return group
    return other


def group_noise(devices, groups, other, top, placed):
    """rms of each group of devices, in V, in the order of `groups` and then `other`.

    A group that no device falls into means that the devices or their nets
    have changed, so it is an error rather than a zero.
    """
    members = {name: [] for name, *_ in groups}
    members[other] = []
    for device, rms in devices.items():
        members[noise_group(device, groups, other, top, placed)].append(rms)
    empty = [name for name, values in members.items() if not values]
    if empty:
        raise MeasureError(f"no device in {', '.join(empty)}")
    return {name: root_sum_square(values) for name, values in members.items()}


def largest_first(devices):
    """(device, rms) pairs from the largest rms down, ties by name."""
    return sorted(devices.items(), key=lambda item: (-item[1], item[0]))
