# azul-tock

azul-tock is the timing front-end channel of a 3D-sensor tracking pixel on SKY130 at 1.8 V. A single-stage telescopic charge-sensitive amplifier (CSA) with a Krummenacher feedback integrates the electron charge of a sensor hit on a 10 fF MIM capacitor, a two-stage discriminator turns its output into a rising edge on `hit`, a 4-bit current DAC trims the threshold, and a test-charge injector on a 10 fF MIM capacitor lets the channel be calibrated without a sensor. The Krummenacher network returns the output at a constant current and sinks up to 15 nA of sensor leakage through an integrating loop, so the baseline stays at `vbl`. Every block is hand-written SPICE on nfet_01v8, nfet_01v8_lvt, pfet_01v8 and cap_mim_m3_1. The whole channel is drawn in Magic from the kit's own device generators, its five blocks and the top level that wires them, and the rows are simulated on the flat extraction of the drawn channel.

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

The figures below come from the `signoff run signoff/azul.toml` of the test command, run by `.ci/run` in a clean clone at commit 05d78d0 with an empty HOME (13 min 27 s for the whole of CI on eight cores). The last `.ci/run`, in a clean clone at commit 86b179b, after these records and a review that left every layout unchanged under XOR, exited 0 in 14 min 28 s with every figure identical. That run simulates the whole channel from the flat extraction of its drawn top level over the five drawn blocks, and such a row is tagged "extracted channel" below. The corners are typical (tt, 1.8 V, 27 °C), slow (ss, 1.62 V, -20 °C, high R and C) and fast (ff, 1.98 V, 70 °C, low R and C). The channel's configuration ended SIGNOFF OPEN: every row is met but the project's own `hole_charge`, which is on the pending list, and the stretch row on time walk is printed as unmet. Every drawn cell's configuration ended SIGNOFF PASS, and the three planted faults were caught. The datasheet, `doc/datasheet.md`, holds the same rows with the model's figures, the main curves and the baseline after a hit, and says which run made each figure. Jitter is an estimate: the rms noise at `out` from `.noise` (1 kHz to 10 GHz) over the slope of the transient at the threshold crossing.

| Row | Limit | Typical | Slow | Fast | Netlist | Status |
|---|---|---|---|---|---|---|
| jitter at 2 fC | ≤ 100 ps | 71.2 | 57.8 | 88.0 | extracted channel | met |
| charge gain at 2 fC | ≥ 50 mV/fC | 92.5 | 79.9 | 105.3 | extracted channel | met |
| CSA phase margin, 50 / 150 fF | ≥ 60° | 79.1 / 75.6 | 81.0 / 78.1 | 77.1 / 73.1 | extracted channel | met |
| baseline shift, 0 to 15 nA | ≤ 5 mV | 0.30 | 0.23 | 0.37 | extracted channel | met |
| return after 2 fC with 15 nA | ≤ 400 ns | 139.8 | 153.8 | 128.2 | extracted channel | met |
| dispersion before trim, 30 samples | ≤ 300 e- rms | 229.6 |  |  | extracted channel | met |
| power | ≤ 40 µW | 35.3 |  |  | extracted channel | met |
| trim step | 120 to 150 e- | 123.9 to 125.9 |  |  | extracted channel | met |
| trim span, each direction | ≥ 900 e- | 936, 936 |  |  | extracted channel | met |
| linearity to 10 fC | ≤ 2 % |  | 0.30 |  | extracted channel | met |
| channel with hit and test charge | 2 edges | 2 |  |  | extracted channel | met |
| channel with one 2 fC hit | 1 edge | 1 | 1 | 1 | extracted channel | met |
| channel at 1, 2 and 10 fC (own row) | 1 edge each | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | extracted channel | met |
| no edge after the injector's falling edge at 10 fC (own row) | 0 edges | 0 | 0 | 0 | extracted channel | met |
| CSA load copy above its saturation voltage (own row) | ≥ 40 mV | 92.0 | 60.0 | 110.9 | extracted channel | met |
| no edge for a hole-polarity hit of −2 / −10 fC (own row) | 0 edges | 0 / 1 | 0 / 1 | 1 / 1 | extracted channel | not met, pending |
| leakage loop phase margin, 0 / 15 nA | ≥ 60° | 86.8 / 86.7 | 87.1 / 86.9 | 86.9 / 86.8 | extracted channel | met |
| start-up with 15 nA | ≤ 100 µs | 64.7 | 67.6 | 60.6 | extracted channel | met |
| model agreement, jitter at 2 fC | ≤ 20 % | 7.30 | 9.10 | 8.92 | model against extracted channel | met |
| time walk 1 to 10 fC (stretch) | ≤ 2 ns | 28.6 | 36.3 | 21.2 | model | not met, pending |
| dispersion after trim, 30 samples (stretch) | ≤ 80 e- rms | 33.6 |  |  | extracted channel, codes from the model | met |

The return figures are measured with the threshold out of reach, where the discriminator does not fire; at the working threshold its kick deepens the undershoot after the return, and at slow the output then settles within 5 mV later than the figure given.

The jitter bench also prints where the noise at `out` comes from. At fast, of 2.46 mV in all (over 27.9 mV/ns), ML gives 1.63 mV, the rest of the Krummenacher network 1.13 mV, the input device 1.11 mV, the CSA load copies 0.80 mV and the cascodes with their bias 0.43 mV. The load's share was 0.69 mV while its copies sat in triode, because a copy in triode sends part of its noise current back to vdd, and saturating them raised it. The devices are grouped by the nets on their terminals, because the flat extraction numbers them.

The same rows at the three corners, and at four crossing corners (ss at -20 °C and ff at 70 °C, each at 1.62 or 1.98 V, with the passives crossed), are in `doc/corners.md`, from `make corners JOBS=4` in the clean clone of the CI run at 05d78d0 (54 runs in 29.6 min, none failed). Every locked row holds at the crossings where it binds, the stretch row on time walk and the project's `hole_charge` aside. The 10 fC linearity is 1.40 % at ss, -20 °C, 1.62 V with low passives and 1.62 % at ff, 70 °C, 1.62 V with low passives, above the 1 % that we aim for at the crossings (it was 0.62 % and is on the pending list): the load, now saturated, keeps more across itself (V_SD 193 mV at slow, against 78 mV in triode) and takes that from the output's headroom. The trim steps follow the charge gain, from 101 to 152 e- over the crossings, while the specification sets them at typical alone.

## Model

The noise-and-error model (`azul/model.py`, described in `doc/model.md`) predicts the channel's noise, jitter and edge times from simulations of its blocks alone, at the same corner and on the same extracted netlists. Its jitter at 2 fC reads 7 to 9 % above the transistor estimate, inside the 20 % of `model_agreement`. It takes the top level's wiring on `in` and `out` from the channel's extraction, less what the blocks' own extractions carry (8.2 and 4.4 fF in this run), and counts all of it as capacitance to ground. The 0.3 fF of that wiring between `in` and `out` belongs to Cf, though, and its charge gain reads 3 to 5 % above the transistors', against 2 % before the top level was drawn. In the same run it gives these figures.

| Model figure | Typical | Slow | Fast |
|---|---|---|---|
| ENC (e- rms) | 138 | 134 | 143 |
| charge gain (mV/fC) | 95.5 | 82.4 | 110.8 |
| jitter at 2 fC, estimate (ps) | 76.4 | 63.1 | 95.9 |
| time walk 1 to 10 fC (ns) | 28.6 | 36.3 | 21.2 |
| depth below the baseline after 10 fC (mV) | 9.2 | 9.5 | 8.8 |
| time more than 1 mV low after 10 fC (µs) | 8.7 | 8.6 | 8.7 |

The time walk misses its 2 ns stretch row by far. A 1 fC hit crosses the threshold slowly and leaves the discriminator little overdrive, and with the drawn trim DAC on its load the discriminator needs 41 to 59 ns to answer 30 mV of overdrive (its block row), so the model puts the edge of a 1 fC hit 21 to 37 ns after that of a 10 fC hit, and its edge times are not compared with the transistors. A constant-fraction or time-over-threshold correction is later work. After a 10 fC hit the output sits about 9 mV low for 8 to 9 µs (the transistor figures are in the datasheet), because the leakage loop's integrating node has to recover, so a second hit at the bottom of that dip needs about 600 e- more to fire.

The `trim` bench chooses each mismatch sample's code with the model. It measures the sample's offset at code 8, takes the code that the model's table of the DAC (from the `trim_dac` deck on the nominal blocks) says cancels it, and measures again, in at most three trials. The planted fault `double_feedback_capacitor` draws Cf twice as large in the schematic and the layout alike, and the slow corner's gain then falls below 50 mV/fC. The model bench predicts it from the feedback block alone (44.4 mV/fC at slow against 45.1 mV/fC from the transistors, in a run of the patched tree by `signoff sim`).

What is still open is listed in `signoff/pending`, which the test command prints. The design failures met so far are in `doc/failures.md`, and the design review is in `doc/design_review.rst`.

## Layout

`make layout` draws the five blocks, each from its own Magic script in `layout/` (sharing the helpers in `layout/draw.tcl`), and then the channel's top level, `layout/channel.tcl`, which places the five and wires the nets between them with explicit rectangles, paths and vias. Each drawn cell has its own configuration, `signoff/CELL.toml`, with the specification's three corners, Magic's and the kit's KLayout DRC, LVS against the cell's schematic (for the channel, `analog/channel.spice` over the blocks' subcircuits), extraction, and one row of its own. The test command runs all six before the channel's rows. Every figure in this table is from the extracted layout, in the same CI run as above.

| Cell | Area | Wiring | Own row | Typical | Slow | Fast |
|---|---|---|---|---|---|---|
| `csa_amp` | 2085 µm² | 295 fF | open-loop unity-gain frequency, 80 fF on out (MHz) | 511.8 | 574.9 | 458.2 |
| `csa_feedback` | 2400 µm² | 324 fF | return current after a large hit (nA) | 27.7 | 26.9 | 28.4 |
| `discriminator` | 1049 µm² | 134 fF | delay at 30 mV of overdrive, the drawn DAC at code 8 on its load (ns) | 51.0 | 58.7 | 40.8 |
| `injector` | 1211 µm² | 171 fF | test charge at vinj = 0.2 V (fC) | 2.13 | 2.56 | 1.77 |
| `trim_dac` | 7675 µm² | 1018 fF | worst code off the line through codes 0 and 15 (LSB) | 0.0010 | 0.0018 | 0.0002 |
| `channel` | 23806 µm² | 2054 fF | edges for a 2 fC hit and a 2 fC test charge | 2 | 2 | 2 |

The channel's outline is 200.2 by 118.9 µm. The floorplan is set by `in` and `out`. The feedback sits at the bottom left with Cf at its top edge, and the amplifier stands mirrored above it, so that its input lands over Cf's top plate across a 3 µm gap. That gap carries `in` as one metal4 trunk from the channel's left edge, past Cf and the amplifier's input, to Cinj in the injector, which stands turned beside the feedback. The amplifier's `out` leaves by its side at the height of its cascodes, and one metal3 run in the corridor beside the amplifier joins it to the feedback's bottom-plate line below and to the discriminator's input, which faces it across the corridor. The trim DAC stands beside the injector under the discriminator, so that `load_a` and `load_b` climb 24 µm to the load nodes on metal4, side by side and of equal length. `x` joins `xg` over the feedback on metal4, and the trim bits, `ibias_trim`, `inj`, `vinj`, `vbl` and `ibias_disc` leave at the bottom edge, never across `in`, `out` or `x`. vss runs along the bottom edge and vdd along the top, with a vdd spine in the corridor. Beyond what the blocks' own extractions carry, the top level adds 8.2 fF on `in`, whose trunk runs 49 µm from the amplifier's input to the port at the left edge and 30 µm on to Cinj, and 4.4 fF on `out` (from the channel's extraction in the same run, as the model reads it), against the 5 fF estimates that stood in for it. The DAC's array of 0.5/20 stacks takes a third of the area and sets the channel's height, so the channel holds 7.9 times the 3,025 µm² of a 55 µm pixel, and compaction is later work.

Matched devices are drawn as common-centroid or interdigitated units with dummies at both ends. That covers the Krummenacher pair (dummy, MA, MB, MB, MA, dummy), the discriminator pair (dummy, A A B B B B A A, dummy) in its own n-well on its common source, the 25 CSA load copies, the half copy and the three units of their diode in a 4 by 12 array, and the DAC's 17 reference and 15 unit stacks in one column around its centre. Cf and Cinj have their bottom plates on the driven side, and each bit of the DAC has a cascode that keeps its long sink line off the discriminator's load nodes. The layout fault `open_reference_via` (a via left out in `layout/csa_feedback.tcl`) is caught by LVS in `signoff/csa_feedback.toml`.

![The drawn channel: feedback, amplifier, injector, discriminator and trim DAC](doc/layout.png)

The picture is made from the built layout by `make pictures` (`tools/layout_png.py`).

## Setting up and running

The sign-off command `signoff` is a tool that this project needs; it is installed on the design machines and is not part of the repository, and neither are ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make typical    # whole channel at typical: a 2 fC hit at 2 us, a 2 fC test charge at 3 us
make layout     # the five blocks and the channel's top level drawn in Magic, into build/layout
make test       # the layout, measurement tests, each drawn cell's signoff run, then signoff run signoff/azul.toml and signoff/pending
```

```
make datasheet JOBS=8       # doc/datasheet.md and its plots, from the runs of make test
make model CORNER=typical   # the block simulations and the model at one corner, and the trim search of the 30 samples
```

```
make corners JOBS=8   # every bench that a row uses at the three corners, the 30 mismatch samples and the crossing corners, into doc/corners.md
```

Each makes a Python virtual environment in `.venv` first (numpy, scipy, matplotlib and pytest). The layout needs Magic, Netgen and KLayout, and `make pictures` the Python that carries KLayout's module (`PYTHON_EXE`, by default `/opt/eda/bin/python3`). `make corners` runs outside CI and took 30 minutes with four jobs on the drawn channel. `make datasheet` writes `doc/datasheet.md` and its plots in `doc/datasheet/` from the runs in `build/signoff`, and runs `make test` first when there is none. It adds short `signoff sim` runs of the response bench, which `signoff run` skips because no row uses it, of the jitter bench at 1, 5 and 10 fC, and of the jitter bench on 50, 100 and 150 fF of sensor at every corner. `make model` prints the model's parameters, its ENC and noise by group, jitter and edge time against charge, the baseline after 10 fC and the trim search of every sample. Both run outside CI, which keeps under its 30 minutes without them. In the clean clone of the CI run at 05d78d0, `make datasheet JOBS=4` took 5 min 39 s while `make corners JOBS=4` shared the machine, and `doc/datasheet.md` is the page that it wrote there. `make model` was not run on the drawn channel. While designing, one bench runs at one corner with `signoff sim signoff/azul.toml BENCH --corner typical`.

The test charge comes from `inj`: its rising edge puts `Cinj·vinj` (2 fC at 0.2 V) of electron polarity on `in`, and its falling edge takes the charge back slowly, as a few nA over about 2 µs. `inj` must therefore stay low for at least 4 µs before the next test charge. While the charge returns, `out` sits below its baseline, so a sensor hit in the 4 µs after `inj` falls meets a higher threshold.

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
| `signoff/` | the channel's configuration, one configuration for each drawn cell, their corners, the locked limits (an exact copy) and the pending list |
| `tools/make_trim_dac.py` | writes `analog/trim_dac.spice`, whose devices are repeated cells |
| `tools/make_corners.py`, `corners/crossings.toml` | `make corners` and its crossing corners, which write `doc/corners.md` |
| `layout/` | one Magic script per drawn block, `channel.tcl` for the top level, and `draw.tcl`, the helpers they share |
| `tools/layout_png.py` | `make pictures`, which draws `doc/layout.png` from the built layout |
| `tools/datasheet.py` | `make datasheet`, which writes `doc/datasheet.md` and its plots from finished runs |
| `tests/faults/` | planted faults, each a patch applied to a copy |
| `tests/cases/` | small input files that the tests read |
