#!/usr/bin/env python3
"""Writes analog/trim_dac.spice from repeated four-device cells."""

import sys

out = sys.argv[1] if len(sys.argv) > 1 else "analog/trim_dac.spice"
REF_CELLS = 17
W, L, STACK = 0.5, 20, 4
CASCODE_W, CASCODE_L = 0.42, 3
def mos(name, d, g, s, b, model, w, l):
    a = round(w * 0.29, 4); p = round(2 * (w + 0.29), 4)
    return f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w} l={l} ad={a:g} as={a:g} pd={p:g} ps={p:g}"
def cell(prefix, top):
    nodes = [top] + [f"{prefix}_{j}" for j in range(1, STACK)] + ["vss"]
    return [mos(f"{prefix}_{j+1}", nodes[j], "ibias_trim", nodes[j+1], "vss", "nfet_01v8", W, L) for j in range(STACK)]
o = []
o.append("* azul-tock threshold trim DAC, written by tools/make_trim_dac.py")
o.append("")
o.append(".subckt trim_dac trim0 trim1 trim2 trim3 load_a load_b ibias_trim vdd vss")
o.append("")
o.append("* reference cells")
o.append(f"* The unit is ibias_trim over the {REF_CELLS} reference cells, {200 / REF_CELLS:.1f} nA, for a")
o.append("* 135 e- step. A code step moves one unit from one side of the discriminator")
o.append("* load to the other. Retune with REF_CELLS in the generator.")
o.append("* Every cell here and in the bits is the same stack of four 0.5/20 devices, W/L")
o.append("* 1/160 and 40 um2, for about 0.15 V of overdrive at the unit current.")
o.append("* W is 0.5 rather than 0.42 because the ss models reject a 0.42/20 device.")
o.append("* The gate line carries about 9 pF, so after power-up the currents take")
o.append("* tens of microseconds to settle while ibias_trim charges it.")
for k in range(1, REF_CELLS + 1):
    o += cell(f"ref{k}", "ref_drain")
o.append("")
o.append("* reference cascode")
o.append("* It holds the reference cells' drains where the bit cascodes hold the sink")
o.append("* lines, about 0.2 V, so every unit matches the reference within 0.2% over the")
o.append("* corners (0.5% low without it). Four fingers at the bit cascodes' density.")
for k in range(1, 5):
    o.append(mos(f"cascode_ref{k}", "ibias_trim", "ibias_trim", "ref_drain", "vss", "nfet_01v8_lvt",
                 round(CASCODE_W * REF_CELLS / 4, 3), CASCODE_L))
o.append("")
for b in range(4):
    o.append(f"* bit {b}, {['one unit', 'two units', 'four units', 'eight units'][b]}")
    for u in range(1, 2**b + 1):
        o += cell(f"unit{b}_{u}", f"sink{b}")
    o.append("")
o.append("* bit cascodes")
o.append(f"* {CASCODE_W}/{CASCODE_L} lvt per unit, on the gate line, holds each sink line 0.20 to 0.23 V")
o.append("* above vss over the corners. The cascode then stays saturated with load_b at")
o.append("* 0.30 V, and load_a and load_b see its drain and the switches rather than the")
o.append("* sink line and the unit stacks. A longer one adds its own gate to load_b while")
o.append("* load_b sits low, and a shorter one lifts the sink lines and passes more of the")
o.append("* stacks' capacitance through its lower output resistance. Bit 3 is two fingers")
o.append("* that share the drain.")
for b in range(4):
    fingers = 2 if b == 3 else 1
    for k in range(1, fingers + 1):
        o.append(mos(f"cascode{b}_{k}", f"tap{b}", "ibias_trim", f"sink{b}", "vss", "nfet_01v8_lvt",
                     round(CASCODE_W * 2**b / fingers, 3), CASCODE_L))
o.append("")
o.append("* steering switches")
o.append("* 0.5/0.15 drops under 2 mV at 0.6 V with all eight units of bit 3")
for b in range(4):
    o.append(mos(f"steer_b{b}", "load_b", f"trim{b}", f"tap{b}", "vss", "nfet_01v8", 0.5, 0.15))
    o.append(mos(f"steer_a{b}", "load_a", f"trim{b}_n", f"tap{b}", "vss", "nfet_01v8", 0.5, 0.15))
o.append("")
o.append("* bit complements, minimum size")
for b in range(4):
    o.append(mos(f"inv_p{b}", f"trim{b}_n", f"trim{b}", "vdd", "vdd", "pfet_01v8", 0.42, 0.15))
    o.append(mos(f"inv_n{b}", f"trim{b}_n", f"trim{b}", "vss", "vss", "nfet_01v8", 0.42, 0.15))
o.append("")
o.append(".ends trim_dac")
open(out, "w").write("\n".join(o) + "\n")
