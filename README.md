# azul-tock

azul-tock is the timing front-end channel of a 3D-sensor tracking pixel on SKY130 at 1.8 V. A single-stage telescopic charge-sensitive amplifier (CSA) with a Krummenacher feedback integrates the electron charge of a sensor hit on a 10 fF MIM capacitor, a two-stage discriminator turns its output into a rising edge on `hit`, a 4-bit current DAC trims the threshold, and a test-charge injector on a 10 fF MIM capacitor lets the channel be calibrated without a sensor. The Krummenacher network returns the output at a constant current and sinks up to 15 nA of sensor leakage through an integrating loop, so the baseline stays at `vbl`. Every block is hand-written SPICE on nfet_01v8, nfet_01v8_lvt, pfet_01v8 and cap_mim_m3_1. The core, the four blocks on `in` and `out`, is drawn in Magic from the kit's own device generators, and the rows are simulated on its extracted netlists.

```
             vinj  inj                                trim0..3  ibias_trim
               |    |                                     |       |
            +--+----+--+                               +--+-------+--+
            | injector |                               |  trim_dac   |
            +----+-----+                               +--+-------+--+
                 |          +---------+                   |       |
 sensor    in    |          |         |   out          +--+-------+---+
 (bench) --------+----------+ csa_amp +-------+--------+ discriminator +--> hit
                 |          |         |       |        +-------+-------+
                 |          +---------+       |                |
                 |     +------------------+   |               vth
                 +-----+   csa_feedback   +<--+
                       | Cf, Krummenacher |
                       +--------+---------+
                                |
                       vbl, ibias_krum           ibias_csa, ibias_disc
```

## Results

The figures below come from the `signoff run signoff/azul.toml` of the test command, run by `.ci/run` in a clean clone at commit @COMMIT@ (@CISECONDS@ for the whole of CI). That run simulates `csa_amp`, `csa_feedback`, `discriminator` and `injector` from their extracted netlists and `trim_dac` from its schematic, with the 5 fF wire estimates on `in` and `out` between the blocks that `analog/channel.spice` keeps until the top level is drawn. Because one block is still a schematic, signoff labels every row "met on the schematic". The corners are typical (tt, 1.8 V, 27 °C), slow (ss, 1.62 V, -20 °C, high R and C) and fast (ff, 1.98 V, 70 °C, low R and C). The run ended SIGNOFF OPEN, with only `model_agreement` failing, and both planted faults were caught. Jitter is an estimate: the rms noise at `out` from `.noise` (1 kHz to 10 GHz) over the slope of the transient at the threshold crossing.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
@ROWS@
| model agreement | ≤ 20 % | | | | not built, pending |
| time walk 1 to 10 fC (stretch) | ≤ 2 ns | | | | not built |
| dispersion after trim (stretch) | ≤ 80 e- rms | | | | not built |

@NOISE@

The rows before the layout, on the schematic, are in `doc/corners.md` (`make corners JOBS=6` at commit 12612b1, with the wire estimates of that time). It also holds the crossing corners (ss at -20 °C and ff at 70 °C, each at 1.62 V, with the passives crossed), which were not run again on the extracted core. There, every row was met but two. The 10 fC linearity at ss, -20 °C, 1.62 V with low passives was 1.13 %, inside the 2 % row but above the 1 % that we aim for, so it is listed in `signoff/pending`. The trim steps follow the charge gain, from 110 to 161 e-, while the specification sets them at typical alone.

What is still open is listed in `signoff/pending`, which the test command prints. The design failures met so far are in `doc/failures.md`, and the design review is in `doc/design_review.rst`.

## Layout

`make layout` draws the four core blocks, each from its own Magic script in `layout/` (sharing the helpers in `layout/draw.tcl`), into `build/layout/`. Each block has its own configuration, `signoff/BLOCK.toml`, with the specification's three corners, Magic's and the kit's KLayout DRC, LVS against the block's schematic, extraction, and one row of its own on the block alone. The test command runs all four before the channel. Every figure in this table is from the extracted layout, from the same CI run as above.

| Block | Area | Wiring | Own row | Typical | Slow | Fast |
|---|---|---|---|---|---|---|
@BLOCKS@

Matched devices are drawn as common-centroid or interdigitated units with dummies at both ends. That covers the Krummenacher pair (dummy, MA, MB, MB, MA, dummy), the discriminator pair (dummy, A A B B B B A A, dummy) in its own n-well on its common source, and the 39 CSA load copies with their diode in a 4 by 12 array. Cf and Cinj have their bottom plates on the driven side. The layout fault `open_reference_via` (a via left out in `layout/csa_feedback.tcl`) is caught by LVS in `signoff/csa_feedback.toml`.

![The four drawn blocks, from the left: csa_amp, csa_feedback, discriminator and injector](doc/layout.png)

The picture is made from the built layout by `make pictures` (`tools/layout_png.py`).

## Setting up and running

The sign-off command `signoff` is a tool that this project needs; it is installed on the design machines and is not part of the repository, and neither are ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make typical    # whole channel at typical: a 2 fC hit at 2 us, a 2 fC test charge at 3 us
make layout     # the four core blocks drawn in Magic, into build/layout
make test       # the layout, measurement tests, each drawn block's signoff run, then signoff run signoff/azul.toml and signoff/pending
```

```
make corners JOBS=6   # every bench at the three corners, the 30 mismatch samples and the crossing corners, into doc/corners.md
```

Each makes a Python virtual environment in `.venv` first (numpy and pytest). The layout needs Magic, Netgen and KLayout, and `make pictures` the Python that carries KLayout's module (`PYTHON_EXE`, by default `/opt/eda/bin/python3`). `make corners` runs outside CI and took about 25 minutes with six jobs before the layout. `make model` and `make datasheet` are not built yet. While designing, one bench runs at one corner with `signoff sim signoff/azul.toml BENCH --corner typical`.

The test charge comes from `inj`: its rising edge puts `Cinj·vinj` (2 fC at 0.2 V) of electron polarity on `in`, and its falling edge takes the charge back slowly, as a few nA over about 2 µs. `inj` must therefore stay low for at least 4 µs before the next test charge.

## Files

| Path | Contents |
|---|---|
| `analog/` | one subcircuit per block, and `channel.spice`, which only wires them |
| `benches/` | one ngspice deck per row, the shared bench sources, and `post.py` for the figures computed in Python |
| `azul/measure.py` | waveform and noise measurements, tested in `tests/` |
| `signoff/` | the channel's configuration, one configuration for each drawn block, their corners, the locked limits (an exact copy) and the pending list |
| `tools/make_trim_dac.py` | writes `analog/trim_dac.spice`, whose devices are repeated cells |
| `tools/make_corners.py`, `corners/crossings.toml` | `make corners` and its crossing corners, which write `doc/corners.md` |
| `layout/` | one Magic script per drawn block, and `draw.tcl`, the helpers they share |
| `tools/layout_png.py` | `make pictures`, which draws `doc/layout.png` from the built layout |
| `tests/faults/` | planted faults, each a patch applied to a copy |
