# Design failures

Each entry is a failure met while building the channel or its model, with its cause and the fix. Figures are from the schematic at typical unless a corner is named, from `signoff sim signoff/azul.toml BENCH` or from side runs of the same netlist with one change, as named. The entries after the jitter attempts belong to the change that traded charge gain for a lighter `out` (Cf 10 fF).

## Load mirror gave a third of its current

The CSA load was first one 24 µm pfet mirroring a 1 µm diode at 0.5 µA. It carried 3.9 µA, not 12 µA, because a 1 µm pfet carries about three times the current per micron of a wide one at the same gate voltage (narrow-width effect in the kit's bins). A single instance with `nf=24` gave 8.9 µA. The load is now 28 repeated copies of the diode device, 14 µA.

## Channels longer than 20 µm do not exist in the models

The first bias units were 40 and 50 µm long and ngspice stopped on the instance. The kit's nfet_01v8 and pfet_01v8 bins end at 20 µm, so long devices are stacks of 20 µm devices in series.

## 0.42/20 nfet fails at ss

A 0.42/20 µm nfet_01v8 stops ngspice at the ss corner with a fatal negative Pclm. Every 20 µm nfet is 0.5 µm wide.

## The opposite edge of the injector fired the discriminator

At typical the channel gave three edges: the hit, the test charge, and a third 183 ns after `inj` fell. The falling edge injects the opposite charge, the pair holds `x` high for the whole return, and `x` then moves by about Q/CX. With a single 0.5/20 µm ML (0.42 µS) and about 0.4 pF of CX the baseline rose 13 mV, enough to cross a threshold 21 mV up. ML is now a stack of four 0.5/20 µm devices and CX is 120 µm² of nfet gate (about 1 pF), and the channel gives two edges.

## Gain of 61 mV/fC in the first cut

The first CSA had 40 and 20 µm cascodes and a 25 µm² Krummenacher pair on `out`, about 200 fF in all, and peaked 25 ns after the hit. Part of the loss was the pair's gate capacitance, which kicks the common source and lets the device on `vbl` return charge to `in` during the rise (a 1 pF capacitor on the common source raised the gain to 71 mV/fC, but slows the return and adds noise). The cascodes are now 10 and 16 µm wide, the pair 15 µm² per device, and the gain is 76 mV/fC.

## Jitter, three attempts

| Attempt | Change | Noise at `out` | Slope at `vth` | Jitter |
|---|---|---|---|---|
| 1 | first cut, 12 µA | 2.44 mV | 9.3 mV/ns | 262 ps |
| 2 | cascode gates filtered, smaller cascodes | 2.04 mV | 12.0 mV/ns | 170 ps |
| 3 | 14 µA branch, 15 µm² Krummenacher pair | 1.92 mV | 15.7 mV/ns | 122 ps |

In the first cut, the gate noise of the NMOS cascode reached `out` through the low output resistance of the 0.15 µm input device, and the diode that sets `vcn` was the second largest noise source. Both cascode gates are now RC-filtered like the load gate.

What remains is dominated by the Krummenacher network. ML carries IK/2 into `in` with a noise current close to 2qI, and the kit's models give that much even for a stack of sixteen 20 µm devices (checked at 30 nA: 1.05 to 1.24 × 10⁻¹³ A/√Hz for 1 to 16 devices against 0.98 × 10⁻¹³ for 2qI). Its contribution at `out` is then set by Cf and the pair's conductance, not by IK. Three side runs at typical did not help: 200 fF on the common source (175 ps), the discriminator pair's wells on `vdd` (132 ps) and IK doubled (126 ps).

The worst corner is fast, at 155 ps (2.33 mV over 15.0 mV/ns). Side runs there, each from the signed-off netlist with the changes listed:

| Change | Gain | Jitter at fast |
|---|---|---|
| none | 85.9 mV/fC | 155 ps |
| CSA branch at 16 µA (38.5 µW at typical) | 86.3 mV/fC | 139 ps |
| Cf of 15 fF | 75.8 mV/fC | 143 ps |
| sink on `x` at three quarters of a larger IK, so ML carries IK/4 | 85.1 mV/fC | 162 ps |
| Krummenacher pair of 6 µm² per device | 85.0 mV/fC | 125 ps |
| pair of 8 µm², 16 µA | 85.4 mV/fC | 117 ps |

The pair's size sets a pole at its common source near the Krummenacher corner gK/(2πCf), about 3 MHz for both, so the feedback conductance falls just where the noise of the currents into `in` is largest, and the noise density at `out` peaks there. A smaller pair moves that pole up and lightens `out`, but the pair's offset is the largest term of the dispersion, which is already at 280 e- against 300 e-. No change within the power and dispersion budgets brings the fast corner under 100 ps, so the row stays pending with its best figure in the signed-off run.

## Trim step half the size

The unit was first set at 7.1 nA on the reading that a code step moves two units. A code step moves one unit from one side of the discriminator load to the other (the difference changes by two), so the steps came out at 61 to 83 e-. With 14 reference cells the unit is 14.3 nA and the steps are 136 to 139 e-.

## Trim steps that followed the bit pattern

With `vth` ramped at 5 mV/µs, steps that flip more bits came out larger (129 to 152 e-). The discriminator's delay grows with the capacitance that a code switches onto `load_b`, so a fast ramp adds a code-dependent error. The bench then found each trip with a 0.5 mV/µs ramp around a line through the end codes, which later proved too fast as well (see below).

## Phase margin above 360 degrees

The first loop runs printed 449 degrees, because `cph` winds by whole turns through the low-frequency doublets of the two loops. The phase lag at the crossing is now folded into 0 to 360 degrees before the margin is taken.

## .noise refused the hit source

`.noise` needs an input source with an AC value, and the triangular hit source has none, so the first jitter run had no noise plot. The jitter deck adds a zero-current reference source with `ac 1` at `in`. An AC value on the hit source itself would also drive the loop decks' AC runs.

## Discriminator pair heavier than planned

The plan counted about 31 fF for a 15 µm² discriminator input device in weak inversion. A 30/0.5 µm device at 1.2 µA has 48.7 fF of gate at fast (operating point), because the overlap along 30 µm of gate edge is a large part of it. A 15/1 µm device of the same area has more (58 fF), since it sits nearer moderate inversion. With a 20/0.5 µm pair (10 µm², 32.5 fF) the slope at fast rose from 25.0 to 28.1 mV/ns, but a 30-sample DC mismatch run then gave 4.54 mV of threshold offset, about 294 e-. The pair is 30/0.5 µm again, and the smaller input device below pays for its load.

## Input device too wide

The 60 µm input device sat deep in weak inversion, so its width bought almost no gm. At fast and 17.7 µA, gm was 332 µS at 45 µm and 340 µS at 130 µm, while its gate grew from 28 to 74 fF on `in`. Side runs at fast with 39 load copies and both pairs at 10 µm² gave a slope at `vth` of 27.7 mV/ns at 80 µm, 30.7 at 60 µm, 33.5 at 45 µm, 36.6 at 30 µm and 38.9 at 20 µm. The input device is now 20 µm wide, and the CSA's phase margin stays near 80 degrees.

## Power read with the threshold 0.3 V up

The power bench left `vth` at its fixture default, 0.3 V above `vbl`. The discriminator then sat steered to one side, and the floor clamp on `load_b` conducted from `vdd`, so the bench read 39.1 µW for a channel that draws 37.4 µW at its working threshold. The bench now sets `vth` through the same calibration as the other benches.

## Trim steps from a ramp

After the discriminator tail went to 1.5 µA and its mirror to 0.6/10 µm, the ramped trip search gave one step of 118.6 e- (code 4 to 5) among steps of 132 to 136 e-. The static trips of the same codes, found by bisection on the operating point, step by 2.05 to 2.07 mV. On a 0.5 mV/µs ramp the discriminator trips 0.22 to 0.44 mV late, by an amount that depends on which sink nodes the code puts on `load_b`. The bench now finds each code's trip by bisection on the operating point and checks that `hit` sits at its rails 1 mV either side of it. The steps are 131.9 to 133.9 e-.

## The dispersion's unexplained term

The first circuit's dispersion was larger than its itemized terms by about 2.4 mV. Side runs found where it comes from. Each of 30 fixed-seed samples at typical was run at the operating point, with the threshold found by bisection, once with every device mismatched and once for each block alone (the other blocks' kit devices given a large `mult`, which removes only their mismatch). On the netlist with a 15 µm² Krummenacher pair and a 10 µm² discriminator pair the offsets were:

| Source | σ over the 30 samples |
|---|---|
| Krummenacher loop | 3.18 mV |
| of which the pair | 2.94 mV |
| of which the tail and sink mirrors | 1.21 mV |
| discriminator | 2.96 mV |
| of which the pair | 2.74 mV |
| of which the mirror load and second stage | 1.12 mV |
| trim DAC at code 8 | 0.03 mV |
| CSA amplifier and injector | none at `out` |
| all devices at once | 4.54 mV |

The blocks add to 4.35 mV in quadrature. The rest is the correlation of the two offsets within these 30 draws, not another source. The Krummenacher pair's 2.94 mV is also well above the 2.14 mV that the kit's mismatch coefficient (5.856 mV·µm for pfet_01v8) gives for 15 µm², so this seed set is an unfavourable one. The discriminator pair went back to 15 µm² and its mirror to 0.6/10 µm, and the `dispersion` bench gives 269 e- over the 30 samples.

## The opposite edge fired at 10 fC

With `vinj` = 1.0 V the channel gave a false edge after `inj` fell: 503 ns later at typical, 572 ns at slow and 383 ns at fast (`signoff sim signoff/azul.toml opposite`, schematic, first circuit). The falling edge closed the switch to `vinj` within nanoseconds, so the whole opposite charge reached `in` in one step. That is 10 fC nominal and 12.2 fC with the slow corner's MIM. At slow it drove `out` from 0.40 V down to 0.05 V and switched the Krummenacher pair fully, and the recovery overshot the baseline by 34 mV against a threshold 19 mV above it. Smaller steps were not safe either: at slow, 5 fC in one step still fired, and 3 fC peaked past the threshold without firing.

The plate now returns slowly. The switch to `vinj` is an lvt follower whose gate is charged from 0 to `vdd` by a 30 nA source onto 40 fF of MIM. The plate follows at 0.5 to 0.85 V/µs, which returns 4.8 to 8.4 nA into `in` from slow to fast, well inside IK/2. The source is mirrored from `ibias_krum`, so it tracks IK, and the ratio of the two MIM capacitors holds the plate current over corners. A timer runs out 5.7 to 7.9 µs after `inj` falls, then holds the follower's gate at `vdd` and turns the bias off, so nothing is drawn at rest. The rising edge is unchanged, and the test charge is Cinj·vinj within 0.1 % at 0.2 and 1.0 V. The pfet of the old transmission gate is gone, because the follower reaches 1.0 V on its own at 1.62 V, ss and -20 °C. The cost is time: the plate settles to 0.1 % 3.6 µs after the fall at slow, so `inj` must stay low at least 4 µs before the next test charge. The own row `opposite_edge` holds this case at every corner.

## Linearity at the cold crossing with low passives

At ss, -20 °C and 1.62 V with low passives, Cf is about 8.7 fF, and a 10 fC hit peaks at 1.45 V. The peak at 10 fC is then 14 % below ten times the 1 fC peak, and the INL is 1.13 % (`make corners`, crossing `slow_cold_low_passives`). That is inside the 2 % row, but above the 1 % that we aim for at the crossings. The compression comes from the PMOS cascode leaving saturation near the peak. Its gate `vcp` sets the ceiling, and the load copies below it already work at the edge of saturation at fast. Three side runs at that crossing, each from the netlist of the results table with one change:

| Change | INL at the crossing | Other effect |
|---|---|---|
| PMOS cascode 24 µm wide, not 16 µm | 1.23 % | none measured |
| load copies and their diode 1.4 µm wide, not 1 µm | 1.17 % | none measured |
| `vcp` diode 0.42/4 µm, not 0.42/6 µm, which raises `vcp` | 0.63 % | the load leaves saturation at fast (0.085 V across it), the branch falls from 17.7 to 14.9 µA, and the side-run jitter estimate at fast rises from 82 to 94 ps |

The third change with the wider load as well gave 0.65 %, and 90.5 ps in the same estimate at fast. Both the ceiling and the load's saturation are set by one diode, so a cascode bias that follows the load's saturation voltage over corners is needed to meet both. Until then the case stays as measured.

## Cf grew by its own fringe once drawn

The core was first drawn with the schematic's 2.09 µm Cf plate, 10.3 fF by the kit's model. The extracted `csa_feedback` then had 0.55 fF between the plates beyond the model (a MIM drawn alone shows the same 0.55 fF) and 0.3 fF of wiring from `in` to `out`. The gain at typical fell from 97.0 to 86.9 mV/fC (`signoff sim signoff/azul.toml gain`, with only `csa_feedback` extracted). Because the dispersion row counts in electrons, that would have taken the 269 e- of the schematic to about 300 e-. Cf is now the kit's smallest plate, 2.0 µm square, 9.5 fF by the model and about 10.4 fF extracted, and the same run gives 94.2 mV/fC.

## Noise groups lost on the extracted netlist

The `jitter` bench grouped the noise at `out` by instance name (`xchannel.xamp.xinput`, `xload`). Magic numbers the devices of an extracted netlist (`x0` to `x72`), so the first run with a drawn block stopped with "no device in noise_ml_uv". The groups now go by block and by the net on each device's gate (`xg` for ML, `in` for the input device, `vbp` for the load copies), read from the netlist that the run simulates. The load diode, whose gate is `vbp_raw`, now counts with the cascodes and bias, not with the load.

## Contacts of abutted guard rings

Devices stacked so that their guard rings merge each put contacts along the shared side, and where two such runs met the contacts came closer than 0.19 µm (mcon.2, and licon.2 where the two devices differ in size). The long stacks of `csa_feedback` now have ring contacts on every other device, and the other blocks turn off the contacts of one side of each shared edge (`glc`, `grc`, `gtc` or `gbc 0`).

## Metal3 beside the MIM

The first route brought `out` onto the bottom plate of Cf on metal3, and Magic reported the MIM closer than 1.34 µm to unrelated metal3 (capm.11), although the metal3 was the bottom plate's own net. The bottom plate is now reached on metal4 through the via3 column that the kit's cell draws for it, and every other metal3 keeps 1.34 µm from the MIM.

## out ran beside the common bus

In the first cut of `csa_feedback`, `out` left MA's gates on a metal2 bus that ran 30 µm along the pair, 0.8 µm from the bus of the pair's common source, to a Cf at the block's edge. The block put 10.5 fF of wiring on `out`. With all four blocks drawn, the jitter estimate at fast was 85.2 ps (`signoff sim signoff/azul.toml jitter --corner fast`), against 83.2 ps on the schematic. Cf now sits over the pair, between the two MA units, `out` runs on metal3 along MA's gate line for 11 µm, and `in` climbs straight from MB's drains to the top plate. The block's wiring on `out` fell to 7.8 fF, of which 0.9 fF is to `in` and so part of Cf, and the same run gives 83.9 ps.

## Reference units that LVS merged and the models did not

The drawn `csa_amp` split its 4/4 µm reference and load reference into two 2/4 µm units each, so that all three references share one unit size and one centroid with the 2/4 µm `vcp` reference. LVS merges parallel units, so it matched. The kit's models bin on finger width, though. The units needed 6 mV more gate voltage for 0.5 µA, the `vcp` reference then drew 0.250 µA instead of 0.221 µA, `vcp` fell by 21 mV, and the load copies, which sit at the edge of saturation, drew 5 % more. The channel took 39.0 µW instead of 37.4 µW (`signoff sim signoff/azul.toml power --corner typical`, extracted against `--schematic`). The schematic now holds the units as drawn, and the `vcp` diode is 0.42/5.3 µm instead of 0.42/6 µm, which puts `vcp` back at 0.598 V at typical. The same run now gives 37.6 µW. The jitter estimate at fast had profited from the larger load current, and is 85.5 ps in the CI run at cce53cd.

## The model's noise with one flat gK

The first model took gK at 1 kHz for every frequency. Its noise at `out` came to 1.77 mV at typical against the transistors' 2.02 mV, and its jitter read 8.7 % low, with the shortfall all in the Krummenacher groups. The feedback block's admittance shows why: gK falls from 0.28 to 0.12 µS between 1 and 30 MHz, and the part that falls lags, which makes the capacitance from `in` to `out` read 2.4 fF at low frequency against 8.8 fF above 30 MHz. The tail node of the pair sets that pole. The model now keeps the lagging part behind a pole (about 4 MHz at typical, from the same two readings), and its noise is 2.05 mV.

## The model's dip after a large hit

With that pole on the whole tanh current of the pair, the model's transient dips 27 mV below the baseline for about 100 ns after a 10 fC return, because the lagging share keeps returning charge after `out` is back. The transistors dip 8.7 mV and stay more than 1 mV low for 8.5 µs (`response` bench at typical, 10 fC), set by the leakage loop's node, not by the pair. The model's baseline after a hit is now the closed form of that loop, 9.2 mV for 8.7 µs. The transient is still used for the gain, the slope and the edge times, which come before the return.

## A trim bench too slow for CI

The first `trim` bench calibrated the gain with the 1.3 µs transient of `calibrate.control` in every trial and took all 16 codes of the nominal DAC by bisection. A sample took 2 to 4 minutes, and the 30 samples 17 minutes of a whole `signoff run` with the other benches and other work on the machine. The gain is now measured once, from a 2 fC hit 20 ns into a 300 ns transient, later trials search 4 mV around the trip that the model expects, and the DAC table is built from code 8 and the four codes one bit away. In `make model` the 30 samples took 5 minutes on eight cores, with the same σ after trim (40.3 e-).

## Discriminator delays from a 2 µs settle

The model's discriminator deck first copied `disc_delay.sp`, with the step at 2 µs and 0.1 ns steps from time 0, and took 279 s for ten overdrives and the trim codes. The block starts from its DC operating point, so the step now comes at 10 ns and the transient stops at 300 ns with 0.2 ns steps. The delay at 30 mV moved from 59.03 to 59.02 ns.

## `make typical` on a fresh clone

The README's first command stopped on a fresh clone with "there is no file build/layout/csa_amp.gds", because `typical` ran `signoff sim` on a configuration that names the drawn blocks without building them first, and `.ci/run` always called `make layout` before anything else, so CI never saw it. `typical` now depends on `layout`, and `.ci/run` runs `make typical` first from the clean clone, which draws the four blocks and simulates the channel. In the `.ci/run` of a clean clone at ec1529d it gave both edges at typical (2029 and 3028 ns, gain 92.4 mV/fC). In the working tree, with `build/` and the virtual environment removed first, it took 1 min 53 s.

## Blocks placed at twice their offsets

The first `layout/channel.tcl` gave `getcell` its offsets as integers in Magic's internal units, and Magic read them in lambda, so every block landed at twice its offset while the wires, drawn in µm, stayed where they were meant. Magic's DRC was clean, because the wires ran in empty space, and `signoff extract` stopped at the missing DAC ports before it compared any net. The instance transforms in the written GDS showed it. Offsets now go in µm with the `um` suffix.

## Generated cells of one name in two blocks

The kit's generators name a device cell by its type and a short random tag, and every block's Magic session draws the same tags, so `csa_amp` and `discriminator` each hold a `sky130_fd_pr__nfet_01v8_56LQEF` of a different size. Read into one session for the top level, the later block would have used the earlier cell. The top-level script reads the blocks with `gds unique true`, which renames the later copies as they are read.

## vdd strap across the feedback's PMOS devices

The strap that brings the feedback's vdd to the corridor first started at the x of the block's vdd label, which sits on the line to the left of the PMOS devices, and so ran across all of them on metal1. `signoff extract signoff/channel.toml channel` reported `in` and `vdd` shorted. The strap now starts on the vdd line to the right of the PMOS devices.

## out around the amplifier

The amplifier brought `out` to its top edge, so the first top level took `out` from the feedback's line up the amplifier's side, across its top to the output and back down to the discriminator, about 80 µm in all. The channel's extraction carried 27.1 fF on `out`, of which the blocks' own extractions account for 18.9 fF, so the top level added 8.3 fF against the 5 fF estimate. The amplifier's `out` now leaves by its side at the height of the cascodes, between its two bias capacitors, and faces the discriminator's input across the corridor. Its own wiring on `out` rose from 6.0 to 7.2 fF, the top level's fell to 4.4 fF, and the total to 24.5 fF (`signoff extract` of the channel and the blocks, capacitors summed per net).

## DAC lines side by side over the discriminator

The DAC first stood right of the discriminator, and `load_a` and `load_b` ran 58 µm each on metal4, 1 µm apart, to the discriminator's load nodes. The extraction put 33.6 fF on `load_a`, 24.1 fF on `load_b` and 8.3 fF between them, where the two blocks alone carry 25.7 fF, 16.3 fF and 3.9 fF. The DAC now stands beside the injector with its outputs just under the load nodes, the two lines are 24 µm long and cross no other signal, and the figures are 28.4, 19.1 and 5.4 fF. The channel is 24 µm taller for it.

## Noise groups on the flat channel

The jitter bench grouped devices by their block instance (`xchannel.xamp`) and the gate's net within it. The flat extraction of the drawn channel numbers its devices (`xchannel.x57`) and flattens the nets (`xamp_vbp`), so every device would have fallen into "other". Devices are now grouped by the nets on their terminals, read from the run's `cells.spice` and deck, and a group that comes out empty stops the bench. With `xg` joined to `x`, ML and CX share a gate net, so CX (drain on source) is kept out of the ML group. The first version read only `run.sp` and broke the `model` bench, whose transistor run has its own `jitter.sp`; the reader now takes whichever is there and refuses both. On today's netlist the groups are unchanged (`signoff sim signoff/azul.toml jitter --corner typical`, 2.023 mV in all, 1.382 mV from ML, before and after).

## Sink lines over the DAC's gate line

The first drawn `trim_dac` ran each bit's sink line over the array, so its metal2 stubs crossed the 20 µm gates on `ibias_trim`. sink3 carried 45 fF, mostly to the gate line, the discriminator's delay at 30 mV doubled (55 to 116 ns at typical), and the `model` bench stopped with "a hit does not fire the discriminator". The drains now leave sideways to metal3 lines beside the array, with bit 3's switches nearest, and sink3 carries 13 fF.

## disc_delay without its load

`disc_delay` left `load_a` and `load_b` open. With the DAC's schematic at code 8 on them the delay at 30 mV was 59.0, 69.6 and 47.2 ns at typical, slow and fast, against 60 ns. Most of that is capacitance: the unit stacks leave saturation while `load_b` rests low (0.30 V at slow) and then put up to 21 fF on it. The bench now loads the block with the DAC, and the first stage took 10 % more bias, a 2 µm floor clamp that lifts `load_b`'s rest level, and a 0.5/8.35 mirror with a shorter time constant, which gave 47.7, 55.4 and 38.0 ns on the DAC's schematic (`signoff sim signoff/discriminator.toml disc_delay --corner typical,slow,fast`). The channel then takes 38.1 µW at typical. A low-threshold `Xgain` or a short floor clamp would have cut the delay further, but moved the systematic offset to −5.5 mV at fast or fired at rest, and were not kept.

## The drawn DAC on the discriminator's load

With the drawn `trim_dac` as its load, `disc_delay` read 66.9, 76.3 and 51.9 ns (`signoff sim signoff/discriminator.toml disc_delay --corner typical,slow,fast`), against 47.7, 55.4 and 38.0 ns on the DAC's schematic. Each bit's sink line, the common drain of its units spread over the common-centroid array, carried 12 to 14 fF, and at code 8 the unit stacks of bit 3 sat out of saturation on `load_b`. Every bit now has a cascode between its sink line and its two switches (nfet_01v8_lvt, 0.42/3 per unit, gate on the `ibias_trim` line), which holds the sink lines 0.20 to 0.23 V above vss at every corner, and the reference has one too, so that the units still match it within 0.15 %. That alone gave 62.2 ns at slow. The DAC's own wiring on `load_b` then cost about 1.3 ns per fF at slow, and the coupling from `load_a` to `load_b` about 1.8 ns per fF, because the two nets move in opposite directions. The `load_a` bus now runs under the switch row, the trim lines reach their gates from below, and the `load_b` bus sits just above the switches. The same run now gives 50.3, 59.1 and 40.0 ns. The trim step rose from about 123 to 126 e- at typical with it.

## DAC rails short of the channel's vdd strap

The first cascoded DAC was 1.2 µm wider to the left, and `signoff extract signoff/channel.toml channel` then found an injector well cut off from vdd, because the top level lands the injector's vdd strap on the DAC's top rail 0.5 µm inside the DAC's left edge. The DAC's rails now run to its leftmost line.

## CSA load in triode

The 39 load copies sat in triode at every corner (V_SD 78 to 120 mV against V_DSAT 118 to 141 mV), so `vcp` and the PMOS cascode set the branch, and the copies saturated at the same gate voltage would have drawn about 43 µW. The load is now 25 copies and a half copy (two units in series) of a diode made of three 1/1 units in series at 0.2 µA, and `vcp` comes from a replica of one load unit under two long 0.42/14 units in place of the cascode, in the wide-swing manner, so a copy keeps 60 to 111 mV above its V_DSAT (`load_margin`, extracted channel). Saturating the load raised its noise at fast from 0.69 to 0.80 mV, because a copy in triode had sent part of its noise current back to vdd. Fewer copies at more current did not help on the schematic (1.0 mV at 0.65 µA a copy). Jitter at fast came to 88.0 ps on that run, within the row, and a load of lower gm (split bias, degeneration) is left open.

## Input device in triode after the vcn cut

Cutting the `vcn` branch from 0.25 to 0.08 µA with the same 0.42/6 diode lowered `vcn` by about 70 mV, and the input device's V_DS fell to 55 mV against a V_DSAT of 71 mV at fast. Jitter at fast on the schematic rose from 78 to 113 ps (slope 24.7 mV/ns). The diode keeps its current density now (0.42/19 at 0.1 µA), which holds V_DS near 0.15 V. At 0.42/20 and 0.42/19.9 the start-up transient at slow stopped on its first time point ("Timestep too small"), on the schematic and on the extracted netlist alike. The cause was not found; 0.42/19 runs.

## Discriminator tail in two model bins

The first lean bias wrote the tail as 10/2 devices and the new p-side diode as 5 µm fingers, while the layout draws every tail unit as two 5 µm fingers. The kit's models bin on finger width, so the extraction carried about 19 % more tail than the schematic, and `disc_delay` fell to 42.0, 48.1 and 33.5 ns, which would have moved the trim step. The tail is now written finger by finger as drawn, and `Xrefdiode` was retuned to 2.45/4. Moving the output inverter right with the longer tail row also took it past the end of the mirror row's guard ring, and LVS reported its ring reaching vss only through the substrate, so the inverter stayed where it was.

## Abutted guard rings of unequal cells

The first drawing of the feedback's current limit abutted the new devices' guard rings with each other and with the reference's, as the 20 µm stacks are abutted. The rings differ in size, so their tap contacts overlapped only in part, and the channel's Magic DRC counted 37 errors (contact spacing, partial overlap of subcells, metal1 spacing). Rings of cells that differ are kept 0.8 µm apart with contacts on their outer sides.

## Hole charge

A hit of hole polarity (−10 fC, and −2 fC at fast) fired `hit`. The waveform at typical shows why: `out` falls to the rail, the Krummenacher pair's common source follows it down by 240 mV, MB turns off, and ML then returns the charge at IK/2. When `out` comes back up, the common source can only be recharged by what the tail has to spare, so MB stays short of IK/2 while ML still sinks it, and `out` runs on past its baseline by 72 mV (schematic). The common source carries about 50 fF (each pair device about 17 fF of Cgs, the source junctions, the tail drains, 15 fF of wiring when drawn), against the 2 Cf that would let the tail keep up with a return at IK/2. Removing the source junctions alone halved the overshoot, and 20 fF more on the node tripled it.

Four fixes were run on the schematic (`signoff sim signoff/azul.toml hole --at qhit=-2f,-10f`):

1. A limit on MA's current (an lvt device between MA's drain and `x` that copies a diode carrying one tail unit, 1.2 units). MB then keeps 0.8 of a unit, the common source stays near rest, and −10 fC overshot by 7.5 to 7.9 mV at every corner with start-up at 70 to 76 µs. It did nothing for −2 fC (42, 36 and 60 mV at typical, slow and fast, an edge at fast), because the fast step of `out` drags the common source down through MA's gate before the limit acts. On the extracted channel one of the 30 trim samples sat with `out` at 15 mV, since the ratio of two 4 µm² lvt devices scatters by about 10 % and a ratio under one leaves MA short of IK/2 for good. Four fingers over three (1.33 units) gave 8.5 mV on the schematic but 43 to 54 mV and an edge on the extracted channel, where the fingers are read as single devices of another model bin. The window between a stuck channel and an overshoot is narrower than the device's own scatter.
2. A smaller pair (8.5 µm² a side): −2 fC 14 to 23 mV on the schematic and 24 to 34 mV extracted, and jitter at fast 75.6 ps, because MA's gate leaves `out`. But the pair is the largest term of the dispersion, which came to 277 e- over 120 samples on the schematic and 334 and 388 e- in the 30-sample row.
3. Source degeneration of both pair devices (2 MΩ each, ideal) with the limit: −2 and −10 fC at most 28 mV at every corner, but the return after 2 fC took 608 ns at slow against 400 ns.
4. A second feedback capacitor switched in by a diode for negative excursions (40 fF): −2 fC 3.5 to 15 mV, but the gain fell 7 %. Holding MB's gate on a high-value element so that it follows the common source (ideal, 100 GΩ) gave 17 and 24 mV at −2 fC, but the kit's junction leakage pulled a pseudo-resistor's node to a rail (both polarities tried), so no real hold was found.

None of these went into the channel. The `hole_charge` row and its bench stay, and the row is on the pending list with its figures.

## Linearity at the crossings after the load was saturated

With the load's copies saturated, `make corners` at 05d78d0 gave a 10 fC linearity of 1.40 % at ss, −20 °C, 1.62 V with low passives and 1.62 % at ff, 70 °C, 1.62 V with low passives, against 0.62 % before and the 1 % we aim for at the crossings. The row binds at slow alone, where it reads 0.30 %. A copy now keeps 193 to 268 mV across itself, 60 to 111 mV above its V_DSAT where 40 mV would do, and the output's swing loses that. A `vcp` set closer to the 40 mV margin was not run.
