Design review
=============

The plan of the channel was reviewed before any circuit existed, and reviewed again from the
specification and the plan alone. Each fault found is kept here with its failing case, its
severity, the fix carried by the design and the run that covers it. A result is entered only
where that run was made. Every result in the first two tables comes from `signoff run` in a fresh
clone of commit 287f62a, on the schematic with estimated wire loads, unless the entry names
another run. The third and fourth tables give their own runs.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - D1
     - tt, 27 °C, 1.8 V, power-down high with the clock running at 2 MHz. A clocked
       flip-flop draws about 50 nA even in reset, so two synchroniser stages alone exceed the
       50 nA limit, and about 50 flip-flops draw 2 to 2.8 µA.
     - blocker
     - A static gate of clk and pd in clkgen clocks both the logic and the phases. Both power
       rows count the logic on transistors once its gate netlist exists.
     - idle bench, power-down entered from a finished conversion: pd_na from every supply without the logic 3.5 nA, clkg swing 0.01 mV over 10 µs (schematic, tt). With the logic's gate netlist on the kit's cell SPICE simulated by the post script from the deck's waveforms, pd_na is 7.32 nA, of which the logic 2.41 nA, and the chain's active power 64.60 µW, of which the logic 1.74 µW (tt, logic power notes).
   * - D2
     - Each phase the input array draws 3C·vs from vs, which recovers through the slow v2
       node. With 50 fF units and a 1 µA core the end-of-phase ΔVGS sat 3.5 % above DC.
     - major
     - Core at 2.5 µA a branch, 25 fF units, vref from a replica branch with at most 1 pF and
       no decoupling. The chain takes μ from the DC operating point, and the density bench
       prints the sampled-to-DC error.
     - density bench at every corner: sampled μ above μ at DC by 0.37 to 0.53 % over every corner, temperature end and supply, ΔVGS by 0.44 to 0.69 %, vref by 0.06 to 0.17 %, vref dependence on b under 0.007 % (schematic). The 0.1 % budget on vref is missed at 80 °C by up to 0.07 %.
   * - D3
     - Phases gated by run, which rose only after the settle, left the CMFB and the comparator
       unclocked until the first counted cycle, so the output common mode started far from vcm
       at ss.
     - major
     - run rises at the synchronised release. Phases, CMFB and comparator are clocked through
       the whole settle with Cint shorted, and rst_int is released at the start of a phase 1.
     - chain bench, output common mode at the first counted edge: 1.7, 2.5 and 4.9 mV from vcm at tt, ss and ff, against 5 mV (schematic).
   * - D4
     - The OTA offset enters as μ = 3·(ΔVGS + 2·Vos)/VGS1, about 1.7 counts of 64 at 1σ.
     - major
     - The OTA is chopped once a conversion, at its half. The model carries the OTA offset and
       its 1/f noise.
     - chain bench, chop toggled at the half: chop rises at counted cycle 32 of 64 at tt, ss and ff (schematic). The run with mismatch on int_ota alone is not made, because the sign-off command draws mismatch for every device, and the model does not exist yet.
   * - D5
     - Front-end loop at ss, −20 °C: the v2 pole near 1 MHz and a right-half-plane zero near
       4 MHz leave about 20° at a 1 MHz crossover.
     - major
     - Crossover held at 0.3 MHz or less with the v2 pole and the zero at least three times
       higher.
     - loop bench at every corner: phase margin 79.5°, 82.3° and 76.6°, crossover 0.19, 0.17 and 0.21 MHz, v2 pole 0.66, 0.56 and 0.78 MHz, right-half-plane zero 1.9, 1.6 and 2.4 MHz at tt, ss and ff (schematic).
   * - D6
     - With a weakly inverted pair and k = 4, μ reaches 0.83 to 0.90 at ff, 80 °C.
     - minor
     - k = 3, VGS1 taken from the kit, an inversion window of 0.02 to 0.1.
     - density bench at ff with 1.62 and 1.98 V: μ 0.587 at 1.62 V and 0.600 at 1.98 V, ff, 80 °C (schematic).
   * - D7
     - A regular pfet_01v8 input pair needs 1.16 V of VSG at ss, −20 °C, leaving the tail under
       0.1 V at 1.62 V.
     - minor
     - pfet_01v8_lvt input pair in a source-tied well, replaced by an nfet_01v8_lvt pair
       once the channel was simulated.
     - loop bench operating point at ss: the pair is now nfet_01v8_lvt (the PMOS pair ran out of headroom at ff). At ss, −20 °C, 1.62 V the pair keeps 214 mV and the tail 57 mV above saturation (schematic).
   * - D8
     - Budget lines off by a factor (OTA leakage per cycle, trim noise, µV to °C).
     - minor
     - Budgets restated; the trimmed-error sum is 2.25 °C against 2.5 °C.
     - trim and resolution rows through the model, not built yet

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - R1
     - The drawn front end is held to no DRC or LVS check. A spacing error does not change the
       extracted netlist, and a small mirror ratio error is absorbed by the trim, so a faulty
       layout would pass every bench.
     - major
     - The drawn front end gets a sign-off configuration of kind analog of its own, with DRC,
       LVS and one row on the front end alone. The startup and trim benches run on its
       extracted netlist.
     - guardtherm_fe sign-off (`signoff run signoff/guardtherm_fe.toml` at commit 8e34f51): DRC with
       no violation in KLayout's deck and Magic's rules, LVS match of 24 devices and 10 ports, pair row
       0.325 to 0.587. The planted layout fault (two MN2 units left floating) is refused by the match that `make layout` runs before it merges the netlist's fingers.

Review of the first channel
---------------------------

The first channel was read as netlists and waveforms and its benches were rerun at the corners
and at crossings outside them. The revised plan was then reviewed from the specification and the
plan alone. Results in this table come from `signoff sim` runs at commit a7c8b59 with the drawn
fe_pair extracted, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - R2
     - tt, 27 °C: the front-end op amp's systematic offset is −0.69 mV at 1.62 V and +1.61 mV
       at 1.98 V, because the first stage's diode side follows vdda while its other drain sits
       at the second stage's VGS. ΔVGS moves from 63.99 to 65.89 mV, and a reading trimmed at
       1.8 V moves by −3.1 to +2.9 °C at the supply ends.
     - blocker
     - A PMOS common-source second stage at the load's VSG, so both drains of the input pair
       follow vdda, with a degenerated sink that does not rise with the core current. The op
       amp's gain is at least 80 dB. A row of the project's own configuration holds the change
       of ΔVGS from 1.62 to 1.98 V within ±0.2 mV at every corner, at −20, 27 and 80 °C.
     - supply bench: 0.002 to 0.024 mV over tt, ss and ff at the three temperatures. loop
       bench: op amp gain 82.6 to 83.6 dB, phase margin 61.8 to 65.4°. trim bench: the
       trimmed reading moves by at most 0.067 °C between 1.8 V and either supply end, over 100
       samples at each corner.
   * - R3
     - The core overshoots 17 to 20 times its current when cold and then dips, and the timer's
       margin was smallest at tt, −20 °C. Start-up had never been run under mismatch.
     - major
     - Start-up under mismatch at ss, −20 °C at both supply ends, and the crossings.
     - startup bench under mismatch (`make startup-mismatch`, commit a7c8b59 with the Makefile
       target of 8e34f51), 30 samples each: at 1.62 V 29 of 30 settle within 50 µs (32.7 to
       50.15 µs, nominal 38.7 µs), at 1.98 V all 30 (15.1 to 48.1 µs, nominal 17.1 µs). The one
       miss overshoots and then dips to a third of its final ΔVGS before a slow recovery, and
       stays listed as open. The crossings are in the front-end notes.
   * - R4
     - With pd low while the supplies ramp, the timer capacitor starts at 0 V, the start-up
       latch comes up cut, the core can stay at zero current, and the logic, which has no reset
       but pd, starts unknown.
     - major
     - pd is high while vdda and vccd ramp and for at least 2 µs after both are in range, as the
       ports tables state. Two ramp benches show both cases.
     - ramp benches at tt (`make ramp`): with pd high through a 10 µs ramp and released 2 µs
       later, the count is 28 of 64, −0.01 from 64·μ. With pd low through the ramp, the core sat
       at zero current (vs 0.01 mV) and done at an unknown level before a 2 µs pd pulse, after
       which the count is 28, −0.01 from 64·μ.
   * - R5
     - During the 128-cycle settle the channel draws about 40 µA from vdda against 27.5 µA
       while counting, because the noiseless comparator rests at zero input.
     - minor
     - Active power is averaged from pd release to done, and the chain prints the settle and the
       counting apart. The channel notes state the settle current and its cause.
     - chain at tt, analog part from pd release to done: 62.9 µW, of which the settle 71.0 µW
       (39.0 µA from vdda) and the counting 46.3 µW (25.3 µA). The post script adds the logic's
       gate netlist over the same window: 1.74 µW, so active_uw is 64.60 µW (tt, logic power
       notes).
   * - R6
     - The trimmed-error budget reached 2.45 °C only by cutting trim-point noise. About 0.07 °C
       rms of 1/f noise survives 32 averaged conversions and is multiplied by √5 at −20 °C.
     - major
     - Budget restated to 2.32 °C. The trim bench takes seeded trim-point noise from the model.
     - not built yet: the trim bench converts with the model's ideal modulator, and the noise
       terms come with the model (listed as pending under trim and model).
   * - R7
     - The sensing devices and the op-amp input pair alone hold 2,500 µm² of gate, so 5,000 µm²
       for fe_pair and fe_core could not hold.
     - minor
     - Area targets move 1,500 µm² from fe_amp: 6,500 µm² for fe_pair and fe_core together.
     - guardtherm_fe sign-off: fe_pair drawn in 5,782 µm². fe_core is not drawn, so the target
       for the two together is not judged yet.

Review of the drawn core, the model and the logic
-------------------------------------------------

The landed channel with fe_pair drawn was rerun in a fresh clone and at crossings and mismatch
draws outside CI, and read as netlists. The second-phase plan was then reviewed from the
specification, the plan and the locked limits alone. Results in this table come from `signoff sim`
runs at commit f6f47a1 with fe_pair, fe_core and fe_amp drawn and extracted, unless the entry names
another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - R8
     - ss, −20 °C, 1.62 V: the start-up takes 38.7 µs, and one of 30 mismatch samples took
       50.15 µs, with an overshoot to 3.2 times, a dip to a third and a slow recovery. The
       128-cycle settle leaves little reserve once the rest of the front end is extracted.
     - major
     - The op amp's tail is doubled and its Miller capacitor taken from three to six units. The
       load's diode, with about 3 pF of gate, had slewed for some 20 µs after the overshoot while
       the op amp drove vgp the wrong way. The startup bench prints the overshoot, and the
       frontend bench the start-up's share of ΔVGS from fe_core's port currents.
     - startup bench at ss: 17.15 µs (`.ci/run` of commit 11650a3). frontend bench:
       13.4 to 19.4 µs over the corners, 16.3 µs at tt and −20 °C, 16.7 to 24.0 µs at the
       crossings. The timer trips with vs at 0.79 to 1.03 of its final value, and the start-up
       moves ΔVGS by at most 0.012 µV. `make startup-mismatch` at commit d156cd2 (fe_core and
       fe_amp on their schematics), 100 samples each: 96 and 92 within 50 µs and 95 and 90
       within 45 µs at 1.62 and 1.98 V, medians 21.4 and 20.2 µs, slowest 59.7 and 60.7 µs. The
       late samples are the scatter of R11, not slow start-ups, and stay listed as open.
   * - R9
     - The loop keeps 61.8 to 65.4° at the corners but 47.5° at ss with low resistors and
       capacitors, and the Miller capacitor's and nulling resistor's parasitics were estimates.
     - major
     - The same doubled tail and six Miller units, with fe_amp drawn and extracted.
     - loop bench on the extracted front end: 86.5, 85.6 and 88.2° at tt, ss and ff, and 76.9 to
       93.0° at the four crossings, the least with slow devices and low resistors and capacitors.
   * - R10
     - The trim bench left out the end-of-phase departure of vs and vref. A transient a sample
       costs about a minute, hours over 300 samples, and runs share no results.
     - major
     - The trim bench sweeps the front end with the input arrays' charge drawn from the v2
       branch, from the sample's own capacitance as vs charges the arrays, and the chain's post
       script prints that estimate beside its transient, which now reads 10 to 12 µs, once the
       loop has settled to the switching (at 4 to 6 µs it read 15 % low). Three DC estimates were
       tried (model notes). None is within a tenth of the transient, since the rest is the loop's
       large-signal response to the dip of vs at each switching, so the item stays open.
     - chain at commit f1f6aa6 (`signoff run`), estimate against transient: vs 0.53 against
       0.70 % at tt, 0.66 against 0.81 % at ss, 0.41 against 0.58 % at ff, vref 0.14 against
       0.05 to 0.10 %. The trim bench costs about 35 core-minutes for 300 samples.
   * - R11
     - ss, 1.98 V: a settled sample's end-of-phase vs scattered by up to 20 µV and left the
       25 µV band again at 48 µs, a b-dependent converter error as well as a false start-up miss.
     - major
     - Not fixed. The density bench prints vs_b_pct. A scratch deck that fed the feedback arrays
       from an ideal copy of vref brought it from 0.092 to 0.018 %, so the path runs from the
       arrays' charge on vref through the replica's mirror into vgp. Decoupling vs, vgp or vref
       did not bring it under 0.035 %. A cascode on the replica's mirror or a separate replica
       for the feedback arrays, both in fe_pair, are the candidates. Listed in `signoff/pending`.
     - density bench at every corner and supply end, vs_b_pct: 0.011 to 0.060 % at tt, 0.022
       to 0.092 % at ss and 0.002 to 0.017 % at ff, against 0.02 %. vref_b_pct stays within
       0.011 %.
   * - R12
     - The loop bench read the tail device's vds and vdsat, the OTA bench the sink's gm and the
       frontend bench the start-up devices' drain currents by name, which an extracted block
       renumbers. A deck that builds the whole analog top stops on unknown subcircuits in a
       configuration that lists only its drawn cells.
     - major
     - Node voltages and port currents through sense sources: the tail's vds from its node,
       the sink's gm from the shift of vc when 1 nA is fed into each sink's drain, and the
       start-up's currents at fe_core's v1 and ikick ports. A row whose deck holds an undrawn
       block is met only on the schematic, so guardtherm_fe judges the start-up row with the
       frontend bench, the front end alone with the sampler's stand-in loads, and lists only
       the three drawn blocks.
     - pair, start-up and loop rows of guardtherm_fe on the three extracted blocks (19.4 µs
       and 85.6° at ss), and every bench of guardtherm on them. The OTA bench's node-based gm is 25.380 µS against the
       device's 25.371 µS at tt, and the common-mode phase margin 89.19° against 89.21°
       (schematic).
   * - R13
     - vs varies with σ 0.85 mV over 100 samples at 25 °C and 1.8 V, and the op amp's offset
       explains only a part of it, so chopping the op amp alone would hardly help.
     - minor
     - `make attribution` splits each trim sample's departure from its corner's mean into the
       pair (the constant part of vs's departure not explained by the op amp's offset), the
       mirrors (the part proportional to absolute temperature), the op amp (by regression on
       v2 − v1) and the replica (vref's departure less its response to vs). Recorded in the trim
       notes with the one-point trim's own budget.
     - trim samples of `signoff run` at commit f1f6aa6, share of the untrimmed variance at
       25 °C: pair 91 to 104 %, op amp 11 %, replica 3 %, mirrors 0 to 5 %. One-point error
       −1.47 to 1.71 °C over the corners, budget sums 1.72 to 1.87 °C.
   * - R14
     - int_ota's four CMFB units drawn in the sampler's matrix would fail LVS in both cells.
     - minor
     - The CMFB units are drawn in int_ota's own 4 × 4 matrix, whose outer twelve units are
       dummies, and the sampler's matrix holds only its own 40 units in a ring of 30 dummies.
     - guardtherm_adc at commit eef04ab: LVS matches the sampler (76 devices, 23 ports) and
       int_ota (83 devices, 14 ports), DRC clean on both.
   * - R15
     - Start-up was given as met whatever b does, and trim figures as every error's span.
     - minor
     - Start-up stated for the decisions b of the run at f1f6aa6; trim figures as each
       sample's worst error.
     - Documents only; no run made.
