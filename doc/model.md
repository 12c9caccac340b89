# Channel model

The model in `azul/model.py` predicts the channel's noise, jitter, edge times and trim codes from simulations of its blocks alone. We use it where a transistor run would be too long or too many (jitter and time walk against charge, the trim search of every mismatch sample, the baseline after a large hit), and we check it against the transistors on one figure, the jitter at 2 fC, at every corner.

Its parameters come from the decks in `benches/blocks/`, which `azul/blocks.py` runs on the models and cells that signoff hands a command bench (`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`). The four core blocks are therefore read from their extracted netlists, and `trim_dac` from its schematic. No parameter is fitted to a figure of the whole channel.

## Block simulations

Each port of a block is held by a voltage source at its operating point, so a port's current is what the block takes from the node. Each port is then driven in turn with an AC source, which gives the block's admittance matrix from 1 kHz to 10 GHz, and `.noise` gives the short-circuit noise current at each port, device by device.

| Deck | Operating point | What the model takes from it |
|---|---|---|
| `csa_amp.sp` | `out` at `vbl`, `in` swept until the amplifier takes no current at `out` | gm at 1 kHz, the second pole of gm (50 to 300 MHz), output conductance, capacitance at `in` and `out`, the load current with the input device off, noise at `out` grouped by gate net (input device, load, cascodes and bias) |
| `csa_feedback.sp` | `in` at the amplifier's input voltage, `out` at `vbl`, `x` and `xg` tied and swept until ML sinks what MB sources | Cf, gK at 1 kHz and past the pair's tail pole, that pole, gm of ML, gm of MA into `x`, CX, the return current with `out` 0.3 V up, noise at `in` (ML, the rest) and at `x` |
| `discriminator.sp` | with `trim_dac` at code 8, threshold 30 mV above `out` | input capacitance, the delay of a step to ten overdrives from 10 to 600 mV, and the part of each delay after `load_b` reaches the second stage's trip |
| `trim_dac.sp` | on the discriminator, `out` at `vbl` | static trip at code 8 and with each bit flipped from it |
| `injector.sp` | `inj` low | capacitance and noise at `in` |

Capacitances are read at 100 MHz, near the speed of the CSA's rise. Below a few MHz the Krummenacher pair's tail node makes part of gK lag, and that lag shows as less capacitance from `in` to `out` than Cf. The model keeps this as a pole on that part of gK (about 4 MHz). On the same block simulations at typical, a trial of the model with one flat gK gave 1.77 mV of noise at `out` and 63.8 ps, and the pole brings it to 2.05 mV, against 2.02 mV from the transistors.

CT adds the 100 fF sensor and the top level's wiring on `in` to the blocks' capacitances at `in`, and CL adds the top level's wiring on `out`. The wiring is what the channel's extraction carries on each net less what the blocks' own extractions carry on their ports there (7.4 and 4.4 fF in the CI run at 5da3f50), all counted to ground. About 0.3 fF of it lies between `in` and `out` and so belongs to Cf, which the model leaves out, and in that run its charge gain reads 4 % above the transistors'.

## Equations

The CSA is three nodes, `in`, `out` and the Krummenacher's integrating node `x`. For small signals:

```
in:   (g_in + s(CT + Cf)) v_in  - (gK(s) + s Cf) v_out + gm_ML v_x = i_in
out:  (gm(s) - s Cf) v_in       + (go + s(CL + Cf)) v_out          = i_out
x:                                gA v_out + (gx + s CX) v_x       = i_x

gm(s) = gm / (1 + s/wp)        gK(s) = gK_fast + (gK - gK_fast) / (1 + s/wK)
```

The noise at `out` is the sum over the noise currents of `|Z_out,k|² S_k`, integrated from 1 kHz to 10 GHz as in the transistor estimate. ENC is that noise over the gain, in electrons.

For the transient, the same nodes take the sensor's triangular 1 ns pulse. The input device follows its weak-inversion law, `I_L (exp(gm v_in / I_L) - 1)` with `I_L` the load current, so a large hit turns it off and `out` slews. The pair gives `I_R tanh(gK v_out / I_R)` into `in`, with `I_R` the measured return current, and MA the same form into `x`. The gain is the peak at 2 fC over 2 fC, the threshold is 0.3204 fC times that gain, and jitter is the noise over the slope where `out` crosses the threshold.

The discriminator's first stage is taken as an integrator that needs a fixed charge to reach the second stage's trip. A step of overdrive `v` gets there after `d(v) - s(v)`, the measured delay less its second-stage part, so for any waveform the first stage trips when the integral of `1/(d(v) - s(v))` over time reaches 1, and the edge follows by `s(v)`. Time walk is the edge time at 1 fC less that at 10 fC.

After a large hit, MA is off while the pair returns the charge, so the IK/2 sink pulls `x` down by `Q/CX` (times `I_x/I_R`). ML then sinks that much less, and the fast loop holds `out` low by `gm_ML Q/(CX gK)` until MA restores `x` with the time constant `gK CX/(gA gm_ML)`.

The trim DAC's bits add, so the trip of every code follows from code 8 and the four codes one bit away. A channel's code is the one whose shift from mid-scale best cancels its measured offset in electrons.

## How well it agrees

From the `model` bench of the `signoff run signoff/azul.toml` that `.ci/run` made in a clean clone at commit f71471c (extracted core, `trim_dac` schematic):

| Corner | Model noise | Model slope | Model jitter | Transistor jitter | Agreement |
|---|---|---|---|---|---|
| typical | 2.05 mV | 27.7 mV/ns | 74.2 ps | 69.9 ps (2.02 mV, 28.9 mV/ns) | 6.2 % |
| slow | 1.72 mV | 26.6 mV/ns | 64.8 ps | 59.8 ps (1.66 mV, 27.8 mV/ns) | 8.3 % |
| fast | 2.47 mV | 26.9 mV/ns | 91.8 ps | 85.4 ps (2.43 mV, 28.5 mV/ns) | 7.5 % |

The noise agrees within 3 % and group by group within about 5 %. The slope is 4 to 6 % under the transistors', so the model reads high.

The baseline after 10 fC at typical was also compared with a 20 µs transistor transient of the channel (`response` bench, `signoff sim signoff/azul.toml response --corner typical --at qhit=10f`). The transistors sit 8.7 mV low and stay more than 1 mV low for 8.5 µs, and the model gives 9.2 mV and 8.7 µs.

## Known limits

- The large-signal transient delays the slow part of gK as a whole, so after a 10 fC return it dips about 27 mV under the baseline for some 100 ns, which the transistors do not show. The baseline after a hit is therefore taken from the closed form above, not from the transient.
- The noise currents of one block at two ports (the feedback at `in` and `x`) are taken as uncorrelated.
- The discriminator's input capacitance is read at 100 MHz (about 40 fF at typical). At low frequency its common source follows the input and the capacitance falls to about 31 fF.
- Time walk rests on the integrator picture of the first stage and on delays measured with the discriminator's threshold 30 mV above its rest, while the channel's threshold sits 25 to 34 mV above its baseline over the corners.
