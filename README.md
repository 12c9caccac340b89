# azul-tock

azul-tock is the timing front-end channel of a 3D-sensor tracking pixel on SKY130 at 1.8 V. A single-stage telescopic charge-sensitive amplifier (CSA) with a Krummenacher feedback integrates the electron charge of a sensor hit on a 10 fF MIM capacitor, a two-stage discriminator turns its output into a rising edge on `hit`, a 4-bit current DAC trims the threshold, and a test-charge injector on a 10 fF MIM capacitor lets the channel be calibrated without a sensor. The Krummenacher network returns the output at a constant current and sinks up to 15 nA of sensor leakage through an integrating loop, so the baseline stays at `vbl`. Every block is hand-written SPICE on nfet_01v8, nfet_01v8_lvt, pfet_01v8 and cap_mim_m3_1.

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

All figures are from the schematic (no layout is drawn yet), from `make corners JOBS=6` at commit 12612b1, whose runs are listed in `doc/corners.md`, at the corners typical (tt, 1.8 V, 27 °C), slow (ss, 1.62 V, -20 °C, high R and C) and fast (ff, 1.98 V, 70 °C, low R and C). The whole `signoff run signoff/azul.toml` of the test command, run by `.ci/run` in a clean clone at commit eb553ae, gave the same 48 figures and ended SIGNOFF OPEN, with only `model_agreement` failing. Jitter is an estimate: the rms noise at `out` from `.noise` (1 kHz to 10 GHz) over the slope of the transient at the threshold crossing.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| jitter at 2 fC | ≤ 100 ps | 65.1 | 56.4 | 83.2 | met |
| charge gain at 2 fC | ≥ 50 mV/fC | 97.0 | 81.9 | 111.2 | met |
| CSA phase margin, 50 / 150 fF | ≥ 60° | 79.4 / 76.2 | 81.6 / 79.1 | 77.0 / 73.7 | met |
| baseline shift, 0 to 15 nA | ≤ 5 mV | 0.26 | 0.22 | 0.30 | met |
| return after 2 fC with 15 nA | ≤ 400 ns | 133.2 | 146.7 | 123.8 | met |
| dispersion before trim, 30 samples | ≤ 300 e- rms | 269.2 | | | met |
| power | ≤ 40 µW | 37.4 | | | met |
| trim step | 120 to 150 e- | 131.9 to 133.9 | | | met |
| trim span, each direction | ≥ 900 e- | 995, 996 | | | met |
| linearity to 10 fC | ≤ 2 % | | 0.32 | | met |
| channel with hit and test charge | 2 edges | 2 | | | met |
| channel with one 2 fC hit | 1 edge | 1 | 1 | 1 | met |
| channel at 1, 2 and 10 fC (own row) | 1 edge each | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | met |
| no edge after the injector's falling edge at 10 fC (own row) | 0 edges | 0 | 0 | 0 | met |
| leakage loop phase margin, 0 / 15 nA | ≥ 60° | 86.6 / 86.6 | 87.0 / 86.8 | 86.7 / 86.6 | met |
| start-up with 15 nA | ≤ 100 µs | 59.4 | 62.2 | 55.8 | met |
| model agreement | ≤ 20 % | | | | not built, pending |
| time walk 1 to 10 fC (stretch) | ≤ 2 ns | | | | not built |
| dispersion after trim (stretch) | ≤ 80 e- rms | | | | not built |

The jitter bench also prints where the noise at `out` comes from. At fast, of 2.61 mV in all, ML gives 1.67 mV, the rest of the Krummenacher network 1.25 mV, the input device 1.21 mV, the CSA load 0.79 mV and the cascodes with their bias 0.54 mV.

`doc/corners.md` also holds the crossing corners (ss at -20 °C and ff at 70 °C, each at 1.62 V, with the passives crossed). Every row is met there but two. The 10 fC linearity at ss, -20 °C, 1.62 V with low passives is 1.13 %, inside the 2 % row but above the 1 % that we aim for, so it is listed in `signoff/pending`. The trim steps follow the charge gain, from 110 to 161 e-, while the specification sets them at typical alone. Jitter, gain and phase margin bind on the extracted core, which is not drawn yet, so they are met on the schematic only.

What is still open is listed in `signoff/pending`, which the test command prints. The design failures met so far are in `doc/failures.md`, and the design review is in `doc/design_review.rst`.

## Setting up and running

The sign-off command `signoff` is a tool that this project needs; it is installed on the design machines and is not part of the repository, and neither are ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make typical    # whole channel at typical: a 2 fC hit at 2 us, a 2 fC test charge at 3 us
make test       # measurement tests, then signoff run signoff/azul.toml, then signoff/pending
```

```
make corners JOBS=6   # every bench at the three corners, the 30 mismatch samples and the crossing corners, into doc/corners.md
```

Each makes a Python virtual environment in `.venv` first (numpy and pytest). `make corners` runs outside CI and takes about 25 minutes with six jobs. `make layout`, `make model` and `make datasheet` are not built yet. While designing, one bench runs at one corner with `signoff sim signoff/azul.toml BENCH --corner typical`.

The test charge comes from `inj`: its rising edge puts `Cinj·vinj` (2 fC at 0.2 V) of electron polarity on `in`, and its falling edge takes the charge back slowly, as a few nA over about 2 µs. `inj` must therefore stay low for at least 4 µs before the next test charge.

## Files

| Path | Contents |
|---|---|
| `analog/` | one subcircuit per block, and `channel.spice`, which only wires them |
| `benches/` | one ngspice deck per row, the shared bench sources, and `post.py` for the figures computed in Python |
| `azul/measure.py` | waveform and noise measurements, tested in `tests/` |
| `signoff/` | the configuration, the locked limits (an exact copy) and the pending list |
| `tools/make_trim_dac.py` | writes `analog/trim_dac.spice`, whose devices are repeated cells |
| `tools/make_corners.py`, `corners/crossings.toml` | `make corners` and its crossing corners, which write `doc/corners.md` |
| `tests/faults/` | planted faults, each a patch applied to a copy |
