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

The figures below come from the `signoff run signoff/azul.toml` of the test command, run by `.ci/run` in a clean clone at commit f71471c (32 min 17 s for the whole of CI, which then also ran `make datasheet`). That run simulates `csa_amp`, `csa_feedback`, `discriminator` and `injector` from their extracted netlists and `trim_dac` from its schematic, with the 5 fF wire estimates on `in` and `out` between the blocks that `analog/channel.spice` keeps until the top level is drawn. Such a row is tagged "extracted core" below. Because one block is still a schematic, signoff itself labels every row "met on the schematic". The corners are typical (tt, 1.8 V, 27 °C), slow (ss, 1.62 V, -20 °C, high R and C) and fast (ff, 1.98 V, 70 °C, low R and C). The run ended SIGNOFF PASS, with the stretch row on time walk printed as unmet, and the three planted faults were caught. The datasheet, `doc/datasheet.md`, holds the same rows with the model's figures, the main curves and the baseline after a hit, and says which run made each figure. Jitter is an estimate: the rms noise at `out` from `.noise` (1 kHz to 10 GHz) over the slope of the transient at the threshold crossing.

| Row | Limit | Typical | Slow | Fast | Netlist | Status |
|---|---|---|---|---|---|---|
| jitter at 2 fC | ≤ 100 ps | 69.9 | 59.8 | 85.5 | extracted core | met |
| charge gain at 2 fC | ≥ 50 mV/fC | 92.4 | 79.7 | 105.1 | extracted core | met |
| CSA phase margin, 50 / 150 fF | ≥ 60° | 80.3 / 78.0 | 81.8 / 79.9 | 78.8 / 76.3 | extracted core | met |
| baseline shift, 0 to 15 nA | ≤ 5 mV | 0.30 | 0.23 | 0.37 | extracted core | met |
| return after 2 fC with 15 nA | ≤ 400 ns | 139.2 | 153.3 | 127.8 | extracted core | met |
| dispersion before trim, 30 samples | ≤ 300 e- rms | 250.1 |  |  | extracted core | met |
| power | ≤ 40 µW | 37.6 |  |  | extracted core | met |
| trim step | 120 to 150 e- | 138.5 to 141.1 |  |  | extracted core | met |
| trim span, each direction | ≥ 900 e- | 1047, 1048 |  |  | extracted core | met |
| linearity to 10 fC | ≤ 2 % |  | 0.35 |  | extracted core | met |
| channel with hit and test charge | 2 edges | 2 |  |  | extracted core | met |
| channel with one 2 fC hit | 1 edge | 1 | 1 | 1 | extracted core | met |
| channel at 1, 2 and 10 fC (own row) | 1 edge each | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | extracted core | met |
| no edge after the injector's falling edge at 10 fC (own row) | 0 edges | 0 | 0 | 0 | extracted core | met |
| leakage loop phase margin, 0 / 15 nA | ≥ 60° | 86.8 / 86.7 | 87.1 / 86.8 | 86.8 / 86.8 | extracted core | met |
| start-up with 15 nA | ≤ 100 µs | 64.2 | 67.1 | 60.2 | extracted core | met |
| model agreement, jitter at 2 fC | ≤ 20 % | 6.18 | 8.32 | 7.46 | model against extracted core | met |
| time walk 1 to 10 fC (stretch) | ≤ 2 ns | 35.2 | 47.2 | 25.1 | model | not met, pending |
| dispersion after trim, 30 samples (stretch) | ≤ 80 e- rms | 40.3 |  |  | extracted core, codes from the model | met |

The jitter bench also prints where the noise at `out` comes from. At fast, of 2.43 mV in all (over 28.5 mV/ns), ML gives 1.63 mV, the rest of the Krummenacher network 1.14 mV, the input device 1.09 mV, the 39 CSA load copies 0.70 mV and the cascodes with their bias 0.49 mV. On the schematic (`make corners` at 12612b1) jitter at fast was 83.2 ps, from 2.61 mV over 31.3 mV/ns.

The rows before the layout, on the schematic, are in `doc/corners.md` (`make corners JOBS=6` at commit 12612b1, with the wire estimates of that time). It also holds the crossing corners (ss at -20 °C and ff at 70 °C, each at 1.62 V, with the passives crossed), which were not run again on the extracted core. There, every row was met but two. The 10 fC linearity at ss, -20 °C, 1.62 V with low passives was 1.13 %, inside the 2 % row but above the 1 % that we aim for, so it is listed in `signoff/pending`. The trim steps follow the charge gain, from 110 to 161 e-, while the specification sets them at typical alone.

## Model

The noise-and-error model (`azul/model.py`, described in `doc/model.md`) predicts the channel's noise, jitter and edge times from simulations of its blocks alone, at the same corner and on the same extracted netlists. Its jitter at 2 fC reads 6 to 8 % above the transistor estimate, well inside the 20 % of `model_agreement`, and its noise agrees within 3 %. In the same run it gives these figures.

| Model figure | Typical | Slow | Fast |
|---|---|---|---|
| ENC (e- rms) | 136 | 133 | 142 |
| charge gain (mV/fC) | 94.1 | 80.9 | 108.7 |
| jitter at 2 fC, estimate (ps) | 74.2 | 64.8 | 91.8 |
| time walk 1 to 10 fC (ns) | 35.2 | 47.2 | 25.1 |
| depth below the baseline after 10 fC (mV) | 9.2 | 9.5 | 8.8 |
| time more than 1 mV low after 10 fC (µs) | 8.7 | 8.6 | 8.7 |

The time walk misses its 2 ns stretch row by far. A 1 fC hit crosses the threshold slowly and leaves the discriminator little overdrive, and the discriminator needs 34 to 49 ns on its own to answer 30 mV of overdrive (its block row), and about 59 ns at typical with the trim DAC on its load, so the edge of a 1 fC hit comes 47.6 ns after the hit at typical and that of a 10 fC hit after 12.4 ns (`make model` in the clean clone of the run above). A constant-fraction or time-over-threshold correction is later work. After a 10 fC hit the output sits about 9 mV low for 8 to 9 µs (the transistor figures are in the datasheet), because the leakage loop's integrating node has to recover, so a second hit at the bottom of that dip needs about 600 e- more to fire.

The `trim` bench chooses each mismatch sample's code with the model. It measures the sample's offset at code 8, takes the code that the model's table of the DAC (from the `trim_dac` deck on the nominal blocks) says cancels it, and measures again, in at most three trials. The planted fault `double_feedback_capacitor` draws Cf twice as large in the schematic and the layout alike, and the slow corner's gain then falls below 50 mV/fC. The model bench predicts it from the feedback block alone (44.4 mV/fC at slow against 45.1 mV/fC from the transistors, in a run of the patched tree by `signoff sim`).

What is still open is listed in `signoff/pending`, which the test command prints. The design failures met so far are in `doc/failures.md`, and the design review is in `doc/design_review.rst`.

## Layout

`make layout` draws the four core blocks, each from its own Magic script in `layout/` (sharing the helpers in `layout/draw.tcl`), into `build/layout/`. Each block has its own configuration, `signoff/BLOCK.toml`, with the specification's three corners, Magic's and the kit's KLayout DRC, LVS against the block's schematic, extraction, and one row of its own on the block alone. The test command runs all four before the channel. Every figure in this table is from the extracted layout, from the same CI run as above.

| Block | Area | Wiring | Own row | Typical | Slow | Fast |
|---|---|---|---|---|---|---|
| `csa_amp` | 1829 µm² | 270 fF | open-loop unity-gain frequency, 80 fF on out (MHz) | 509.8 | 539.4 | 463.5 |
| `csa_feedback` | 2400 µm² | 324 fF | return current after a large hit (nA) | 27.7 | 26.9 | 28.4 |
| `discriminator` | 1054 µm² | 130 fF | delay at 30 mV of overdrive (ns) | 41.9 | 49.3 | 34.4 |
| `injector` | 1211 µm² | 171 fF | test charge at vinj = 0.2 V (fC) | 2.13 | 2.56 | 1.77 |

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
make datasheet JOBS=8       # doc/datasheet.md and its plots, from the runs of make test
make model CORNER=typical   # the block simulations and the model at one corner, and the trim search of the 30 samples
```

```
make corners JOBS=6   # every bench at the three corners, the 30 mismatch samples and the crossing corners, into doc/corners.md
```

Each makes a Python virtual environment in `.venv` first (numpy, scipy, matplotlib and pytest). The layout needs Magic, Netgen and KLayout, and `make pictures` the Python that carries KLayout's module (`PYTHON_EXE`, by default `/opt/eda/bin/python3`). `make corners` runs outside CI and took about 25 minutes with six jobs before the layout. `make datasheet` writes `doc/datasheet.md` and its plots in `doc/datasheet/` from the runs in `build/signoff`, and runs `make test` first when there is none. It adds short `signoff sim` runs of the response bench, which `signoff run` skips because no row uses it, and of the jitter bench at 1, 5 and 10 fC. `make model` prints the model's parameters, its ENC and noise by group, jitter and edge time against charge, the baseline after 10 fC and the trim search of every sample. Both run outside CI, which keeps under its 30 minutes without them. In the clean clone of the CI run at f71471c, `make model` took 10 min 17 s on eight cores and `make datasheet JOBS=8` 7 min 13 s, and `doc/datasheet.md` is the page that it wrote there. While designing, one bench runs at one corner with `signoff sim signoff/azul.toml BENCH --corner typical`.

The test charge comes from `inj`: its rising edge puts `Cinj·vinj` (2 fC at 0.2 V) of electron polarity on `in`, and its falling edge takes the charge back slowly, as a few nA over about 2 µs. `inj` must therefore stay low for at least 4 µs before the next test charge.

## Files

| Path | Contents |
|---|---|
| `analog/` | one subcircuit per block, and `channel.spice`, which only wires them |
| `benches/` | one ngspice deck per row, the shared bench sources, and `post.py` for the figures computed in Python |
| `azul/measure.py` | waveform and noise measurements, tested in `tests/` |
| `azul/model.py`, `azul/blocks.py` | the model, and the block simulations that give it its parameters |
| `benches/blocks/` | one deck per block for the model |
| `benches/model.py`, `benches/trim.py`, `benches/trim.sp` | the `model` and `trim` command benches |
| `tools/model_report.py` | what `make model` prints |
| `doc/model.md` | the model's equations and how well it agrees |
| `signoff/` | the channel's configuration, one configuration for each drawn block, their corners, the locked limits (an exact copy) and the pending list |
| `tools/make_trim_dac.py` | writes `analog/trim_dac.spice`, whose devices are repeated cells |
| `tools/make_corners.py`, `corners/crossings.toml` | `make corners` and its crossing corners, which write `doc/corners.md` |
| `layout/` | one Magic script per drawn block, and `draw.tcl`, the helpers they share |
| `tools/layout_png.py` | `make pictures`, which draws `doc/layout.png` from the built layout |
| `tools/datasheet.py` | `make datasheet`, which writes `doc/datasheet.md` and its plots from finished runs |
| `tests/faults/` | planted faults, each a patch applied to a copy |
| `tests/cases/` | small input files that the tests read |
