Design review
=============

The channel architecture was reviewed before any circuit work, by reading
and hand calculation against the specification and the kit's model files.
A second review of the same architecture followed the first circuits, and its
cases (S1 to S3) were checked by simulation. The first circuit missed the
jitter row, and its review (J1 to J6) and the review of the change that
followed (C1 to C4) were made from measured noise, capacitances and operating
points. The drawn core was reviewed from its extracted netlists (L1 to L6),
with the wiring on each net summed from the extracted capacitors. A review
of that drawn core (D1 to D8) and of the plan for the top level (P1 to P5)
followed. D1, D3, D5, D6, P1, P2 and P4 are done with the drawn channel,
D2 and the bias part of D8 with the load set by its mirror and the leaner
bias, D4 has its row but no fix yet, and the rest is later work, as the
table says. Each
finding is a case that broke or threatened a row, with the change it led to
and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 30 17

   * - ID
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - A 14 fF square MIM grows about 20 % at cap high, and the pair
       discharges Cf at IK/2 over the whole 15 ns peaking time, so the gain
       at the slow corner came out at 46 to 53 mV/fC.
     - breaks a row
     - Cf of 13 fF as one square plate, CSA gm raised.
     - ``charge_gain``, every corner
   * - R2
     - The matched gates on ``out`` cannot fit in 50 fF. With 85 to 125 fF
       the slope halves and jitter reaches 93 to 133 ps at fast.
     - breaks a row
     - CL budgeted at 110 fF, CSA branch raised to 10 µA with room to 14 µA.
       The branch now runs at 14 µA.
     - ``jitter``, every corner
   * - R3
     - Threshold dispersion added up to 270 to 320 e- once the Krummenacher
       pair was counted as two devices and the current-ratio term at low
       overdrive was included.
     - breaks a row
     - Both pairs large, mirrors long and off the signal nodes, budget of
       235 e-.
     - ``dispersion``, 30 samples
   * - R4
     - The trim step left its 120 to 150 e- window when the unit came from a
       tiny reference through 100 MΩ.
     - breaks a row
     - Bias references of 0.2 µA or more through 1 GΩ, the unit mirrored down
       on chip and set from the simulated first-stage gm.
     - ``trim_step``, ``trim_span``
   * - R5
     - Neither loop could be opened in an extracted netlist, because Cf sat
       inside the amplifier and X inside the Krummenacher block.
     - puts two rows at risk
     - Cf in ``csa_feedback``, separate ports ``out``, ``x`` and ``xg``
       joined in ``channel.spice``, Tian's probe at both.
     - ``phase_margin``, ``leakage_loop``
   * - R6
     - A 10 fC hit at ss, 1.62 V, -20 °C with low MIM passes the output
       ceiling from a 0.50 V baseline.
     - breaks a crossing
     - ``vbl`` at 0.40 V, PMOS load and cascode held to 0.3 V together.
     - ``linearity`` at slow
   * - R7
     - The Krummenacher conductance across Cf costs phase where the crossover
       is lowest (150 fF, -20 °C).
     - puts a row at risk
     - Cascode poles at 200 MHz or more.
     - ``phase_margin`` at 50 and 150 fF
   * - R8
     - The pfet_01v8 needs 1.0 to 1.06 V of \|VGS\| at ss and -20 °C, which
       leaves a discriminator tail only 0.04 V at a 0.5 V input.
     - breaks the slow corner
     - ``vbl`` at 0.40 V, tails in weak inversion.
     - ``channel`` at slow
   * - M1
     - The return slews at IK/2 whatever the leakage.
     - minor
     - Text corrected.
     - ``return_time``
   * - M2
     - Start-up charges CX at IK/2 less the leakage.
     - minor
     - The start-up bench runs with 15 nA, its slower case.
     - ``startup``
   * - M3
     - After a 10 fC hit X droops by Q/CX and the baseline sits low for
       microseconds.
     - minor
     - To be stated in the datasheet and predicted by the model.
     - ``model`` bench (``baseline_low_mv``) and the datasheet's baseline
       after a hit
   * - M4
     - The PMOS load mirror multiplies the noise of its reference.
     - minor
     - RC filter on the load gate. The cascode gates are filtered too,
       because the short input device gives the NMOS cascode's gate noise
       a direct path to ``out``.
     - ``jitter``
   * - M5
     - A trim search over 16 codes for 30 samples would be the longest run.
     - minor
     - At most three trials a sample, codes from the model.
     - ``trim`` bench, ``dispersion_trimmed``
   * - S1
     - A discriminator load of 100 µm² per device has a time constant near
       110 ns, so a 1 fC hit, which stays above ``vth`` for only tens of
       nanoseconds, gives no edge, while every row (all at 2 fC or DC)
       passes.
     - breaks the function
     - The load mirror is 0.42/7 µm (about 11 ns at ``load_a``) with clamps
       on ``load_b``, and its offset is counted in the dispersion.
     - own row ``channel_charges``: one edge at 1, 2 and 10 fC, every corner
   * - S2
     - The Krummenacher pair's gate capacitance couples ``out`` into the
       pair's common source during a hit, and the device on ``vbl`` returns
       that charge to ``in`` before the peak, so the gain drops.
     - puts a row at risk
     - The pair's n-wells go to ``vdd`` and the pair is 15 µm² per device in
       weak inversion. At slow the gain is 60.5 mV/fC with the wells on
       ``vdd`` and 54.4 mV/fC with them on the common source. The
       gate-to-source part of the coupling remains and is measured in the
       gain.
     - ``charge_gain`` and ``linearity`` at slow
   * - S3
     - Jitter, gain and phase margin bind on the extracted core, but the
       configuration of kind ``models`` judges the schematic, so a stray
       2 fF between ``out`` and ``in`` could pass unseen.
     - puts three rows at risk
     - A configuration of kind ``analog`` for the drawn core, holding those
       three rows at every corner on the extracted netlist, comes with the
       layout. With the top level drawn, every channel row simulates the
       flat extraction of the whole channel, which signoff no longer calls
       the schematic, and ``signoff/channel.toml`` checks its DRC, LVS and
       extraction.
     - ``jitter``, ``charge_gain`` and ``phase_margin`` on the extracted
       channel; ``signoff/channel.toml``
   * - J1
     - The Krummenacher network put 1.9 mV of noise on ``out`` at fast, not
       the 0.8 mV budgeted as 2kT/Cf. ML and the pair's device on ``vbl``
       each carry IK/2 with noise above shot noise, and the rms at ``out`` is
       set by Cf whatever IK is. Jitter came out at 155 ps at fast.
     - breaks a row
     - Noise budgeted at 7 to 10 kT/Cf from measurement, and the row closed
       by the slope at ``vth``. The jitter bench prints the noise of ML, the
       rest of the Krummenacher network, the input device, the load and the
       cascodes with their bias.
     - ``jitter``, every corner, with its noise groups
   * - J2
     - The discriminator pair (20/1.25 µm, moderate inversion) put 104 fF of
       gate on ``out`` and the Krummenacher pair 34 fF, so the slope at
       ``vth`` was 15 mV/ns.
     - breaks a row
     - Cf of 10 fF, the discriminator pair 30/0.5 µm in weak inversion
       (48.7 fF, more than the 31 fF planned because of its gate overlap),
       and the input device cut from 60 to 20 µm, which gave more slope than
       a lighter pair would. The slope at fast is now 31 mV/ns.
     - ``jitter``, ``dispersion``, ``linearity`` at slow
   * - J3
     - ML as four 0.5/20 µm devices in series was 43 % of the noise at fast,
       because above about 1 MHz the inner nodes short the lower devices.
     - puts a row at risk
     - ML is a 1/1 µm device over three 0.5/20 µm devices (see C4).
     - ``jitter`` noise groups; ``opposite_edge``
   * - J4
     - The CSA load (low overdrive, 58 % of the input device's gm) gave 0.73
       to 0.99 mV at fast.
     - puts a row at risk
     - None. The load stays a mirror of 1/1 µm copies, because a load of
       higher overdrive costs the output headroom that 10 fC needs, and the
       row is met without split bias. The load gives 0.79 mV at fast.
     - ``jitter`` noise groups, ``linearity``
   * - J5
     - About 2.8 µA of bias overhead against a 40 µW row, while jitter is
       paid for in input-device current.
     - puts a row at risk
     - The discriminator's p-side reference is 0.25 µA, its tail 1.5 µA and
       its second stage 0.5 µA, and the CSA branch has 39 load copies,
       about 17 µA at typical. The channel draws 37.4 µW.
     - ``power``, ``jitter``
   * - J6
     - The trim unit was set in current, so the new gain would have moved
       the steps in electrons.
     - breaks a row
     - The unit is ibias_trim over 17 reference cells (11.8 nA), for 132 to
       134 e- steps at 97 mV/fC.
     - ``trim_step``, ``trim_span``
   * - C1
     - The plan's jitter budget left out 0.8 mV of measured noise, which
       gives 92 to 94 ps at the planned slope and about 102 ps once the drawn
       core adds its wiring.
     - breaks a row
     - The slope is the target. With the 20 µm input device it is 31 mV/ns
       at fast with 2.6 mV of noise, 83 ps, which leaves 17 % for the wiring.
     - ``jitter``, every corner
   * - C2
     - At cap low a 10 fF plate is about 8.7 fF, so a 10 fC hit at ss,
       -20 °C and 1.62 V swings further than the slow corner's.
     - puts a margin at risk
     - The crossing run peaks at 1.45 V with 1.13 % INL, inside the 2 % row
       but above the 1 % aimed for. Wider load copies (1.17 %) and a wider
       PMOS cascode (1.23 %) made it worse. A higher ``vcp`` gave 0.63 %, but
       starved the load at fast (jitter 94 ps), because one diode sets both
       the ceiling and the load's saturation. Open until the cascode bias
       follows the load's saturation voltage.
     - ``linearity`` at slow; crossing runs in ``doc/corners.md``
   * - C3
     - A 3:1 Krummenacher pair doubles the tail-to-sink term of the offset
       and puts the baseline 60 mV low at fast.
     - breaks a row
     - The pair stays balanced: a 60 nA tail and a 30 nA sink on ``x``.
     - ``dispersion``, ``charge_gain``, ``linearity``
   * - C4
     - One 0.5/20 µm ML has 1.7 times the gm of the stack, so the baseline
       steps further after a hit, and the injector's falling edge after a
       10 fC test charge fired the discriminator 0.4 to 0.6 µs later.
     - breaks a row
     - ML is a short-top stack, and the injector returns its plate
       slowly, so the opposite charge comes back as a few nA inside the
       CSA's linear range.
     - own row ``opposite_edge``, every corner; ``channel_typical``
   * - L1
     - The kit's MIM cell, drawn alone, extracts 0.55 fF between its plates
       beyond the model, and the route from ``in`` to ``out`` added 0.3 fF.
       With the schematic's 2.09 µm plate the gain at typical fell from 97.0
       to 86.9 mV/fC (``signoff sim signoff/azul.toml gain``, only
       ``csa_feedback`` extracted), which would have taken the dispersion to
       about 300 e-.
     - breaks a row
     - Cf is the smallest plate, 2.0 µm square: 9.5 fF by the model and
       about 10.4 fF extracted.
     - ``charge_gain``, ``dispersion``, ``linearity``
   * - L2
     - CL as drawn. The blocks put 18.9 fF of wiring on ``out``
       (``csa_amp`` 6.0, ``csa_feedback`` 7.8 of which 0.9 fF is to ``in``
       and so part of Cf, ``discriminator`` 5.1), and ``channel.spice`` keeps
       its 5 fF estimate between blocks. The gates on ``out`` are MA with
       32.4 fF and the discriminator's input device with 46.3 fF at fast
       (schematic operating point). The first ``csa_feedback`` route alone
       put 10.5 fF on ``out`` and gave 85.2 ps at fast.
     - puts a row at risk
     - Cf over the Krummenacher pair and ``out`` on metal3 along MA's gate
       line. With all four blocks extracted the jitter estimate at fast is
       85.5 ps (CI run at cce53cd), against 83.2 ps on the schematic.
     - ``jitter``, every corner
   * - L3
     - CT as drawn. The blocks put 11.5 fF of wiring on ``in``
       (``csa_amp`` 3.3, ``csa_feedback`` 7.3, ``injector`` 0.9, of which
       0.65 fF is the MIM cell's own fringe to its plate), beside the 5 fF
       estimate in ``channel.spice``, 100 fF of sensor and 13.2 fF of input
       gate at fast.
     - puts a row at risk
     - None needed: the slope at fast is 28.5 mV/ns extracted (CI run at
       cce53cd) against 31.3 mV/ns on the schematic, and the noise fell
       from 2.61 to 2.43 mV with the larger Cf.
     - ``jitter``, ``phase_margin``
   * - L4
     - The discriminator pair's own n-well, about 100 µm² on ``common``,
       puts 12.1 fF to the substrate on that node, and the interdigitated
       pair leaves 8.6 fF of wiring on ``load_b``. The first stage is about
       28 % slower than on the schematic: 41.9 against 32.6 ns at typical
       for 30 mV of overdrive.
     - puts a row at risk
     - None in the circuit. A 1 fC hit stays above the threshold for 50 to
       72 ns, and the drawn block answers 30 mV of overdrive in 34.4 to
       49.3 ns over the corners.
     - own row ``disc_delay``; ``channel_charges`` at 1 fC, every corner
   * - L5
     - The 39 load copies are a 4 by 12 array with dummies, and its
       ``drain_load`` trunks carry 40 fF of wiring (28.8 fF of it to
       ``vdd``), which lowers the PMOS cascode's source pole.
     - puts a row at risk
     - None needed: the amplifier's open-loop unity-gain frequency is 463.5
       to 539.4 MHz extracted, and the CSA loop keeps 76.3° at fast with
       150 fF (CI run at cce53cd).
     - own row ``amp_unity``; ``phase_margin``
   * - L6
     - The injector's ``rise`` node carries 12.6 fF of wiring against the
       40 fF of its ramp capacitor (2 fF was estimated), so the plate
       returns about a quarter more slowly and the timer's margin at slow
       shrinks.
     - puts a row at risk
     - None needed: no edge after ``inj`` falls at slow with the core
       extracted (``signoff sim signoff/azul.toml opposite --corner slow``).
     - own rows ``opposite_edge`` and ``test_charge``, every corner
   * - D1
     - ``disc_delay`` runs the discriminator with ``load_a`` and ``load_b``
       open. With the trim DAC at code 8 on them the delay at 30 mV of
       overdrive is 59.2, 69.7 and 47.3 ns at typical, slow and fast.
     - breaks a project row
     - The bench loads the block with the drawn DAC at code 8. The first
       stage has 10 % more bias, a wider floor clamp and a 0.5/8.35
       mirror, and each DAC bit a cascode that keeps its sink line off
       the load nodes: 50.3, 59.1 and 40.0 ns.
     - ``disc_delay`` in ``signoff/discriminator.toml``, every corner
   * - D2
     - The 39 CSA load copies sit in triode at every corner, so ``vcp``
       and the PMOS cascode set the branch current.
     - puts power and jitter at risk
     - 25 copies and a half copy of a diode of three 1/1 units at 0.2 µA,
       about 16.4 µA at typical, and ``vcp`` from a replica of one load
       unit and two long units in place of the cascode. A copy keeps 92,
       60 and 111 mV above its V_DSAT at typical, slow and fast.
     - own row ``load_margin``, every corner; ``power``, ``jitter``,
       ``linearity``
   * - D3
     - ``signoff/pending`` and ``doc/corners.md`` describe the netlist of
       the first corner runs.
     - false record
     - ``make corners`` was rerun on the drawn channel, and
       ``doc/corners.md``, ``signoff/pending`` and this table follow it.
     - ``doc/corners.md`` (``make corners``)
   * - D4
     - A hole-polarity charge of −10 fC fires ``hit`` at every corner and
       −2 fC at fast, from the overshoot of the return.
     - false hits in use
     - Open. The overshoot comes from the Krummenacher pair's common
       source, which follows ``out`` down and is recharged too slowly on
       the way back. A limit on MA's current and a smaller pair each
       cured one of the two charges but cost the channel's robustness or
       its dispersion (``doc/failures.md``, Hole charge).
     - own row ``hole_charge``, every corner, unmet and pending
   * - D5
     - ``make typical`` stopped on a fresh clone because it did not build
       the layout that its configuration names.
     - the main job fails for a new user
     - ``typical`` depends on ``layout``.
     - ``make typical`` first in ``.ci/run``, from the clean clone
   * - D6
     - Jitter at 2 fC grows with the sensor's capacitance (114.1 ps at
       fast on 150 fF, extracted core), while the row binds at 100 fF.
     - minor
     - The datasheet gives 50, 100 and 150 fF at every corner, from its
       own ``signoff sim`` run.
     - datasheet (``make datasheet``)
   * - D7
     - The width of ``hit`` carries about 2 ns rms, because its trailing
       crossing has a slope near 1 mV/ns.
     - bounds the correction
     - For the time-walk work.
     - later work
   * - D8
     - Of the 38.1 ns of walk, the discriminator gives 36.2 ns, and its
       delay follows its tail current.
     - stretch row
     - The bias part is done: 0.2 µA on ``ibias_csa`` and ``ibias_disc``
       with larger mirror ratios, an overhead of about 1.3 µA in all
       (0.61 µA in the CSA, 0.27 µA in the discriminator, 0.2 µA each on
       the Krummenacher's and the DAC's pins), and 35.3 µW at typical.
       The discriminator's tail is for the time-walk work.
     - ``power``, ``jitter`` (its cascode and bias group at 0.43 mV at
       fast), ``startup``; ``time_walk`` stays pending
   * - P1
     - Without the wire estimates in ``analog/channel.spice`` the model's
       reader stops, and the model would lose the top level's wiring.
     - breaks a row once the top level is drawn
     - The model reads the top level's capacitance on ``in`` and ``out``
       from the channel's extraction, less what the blocks' own
       extractions carry there, and its bench lists ``channel``.
     - ``model_agreement``; ``tests/test_blocks.py``
   * - P2
     - In the flat extraction of the channel the devices are numbered, so
       the jitter bench's noise groups by instance name find nothing.
     - breaks a row once the top level is drawn
     - Devices are grouped by the nets on their terminals, read from the
       netlist that the run simulated.
     - ``jitter``; ``tests/test_measure.py``
   * - P3
     - More tail current in the discriminator halves the trim step unless
       the DAC unit scales with it.
     - breaks two rows
     - For the bias work.
     - later work; ``trim_step``, ``trim_span``
   * - P4
     - ``tools/make_trim_dac.py`` writes ideal capacitors, which LVS
       refuses.
     - breaks every row once the DAC is drawn
     - The generator writes no capacitors, and the drawn DAC's wiring
       comes from its extraction.
     - ``trim_dac`` LVS in ``signoff/trim_dac.toml`` and the channel's
   * - P5
     - A limit on how far ``out`` falls cannot reduce the leakage loop's
       wind-up, since ``x`` moves by Q/CX whatever the limit.
     - minor
     - For the hole-charge work.
     - later work; ``hole_charge``
