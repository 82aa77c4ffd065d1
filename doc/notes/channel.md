# Channel integration

## Changes from the architecture

The front-end op amp has an nfet_01v8_lvt input pair, not a pfet_01v8_lvt one. At ff, 80 °C the PMOS pair's common source fell to 0.57 V, so no NMOS load diode fitted under it with a low enough gm/Id to keep the load's share of the offset small (frontend and offset benches, ff). The NMOS pair's common source follows VGS1 about 0.1 V above vss at every corner, and its mismatch coefficient is half the PMOS one.

fe_core has two bias outputs, iamp for the op amp and iota for the integrator OTA, in place of one ibias port. Each is an NMOS mirror drain that sinks the current of a PMOS diode in the block it biases, so a single port could not serve two blocks.

The inversion window of 0.02 to 0.1 holds for MN1 alone. With an 8:1 density ratio MN2's units run at one eighth of MN1's inversion coefficient, so both devices cannot sit inside one window. MN1 is at about 0.1 at tt and ss.

## Power-on

pd must be high while vdda and vccd ramp and for at least 2 µs after both are within range. With pd low during the ramp the start-up timer's capacitor starts at 0 V, so the latch comes up already cut, and the logic has no reset but pd.

The two ramp benches (`make ramp`, tt, commit a7c8b59 with the drawn fe_pair extracted) ramp both supplies from 0 V in 10 µs with the clock starting at 10 µs.

| case | state before the release | count of 64 | count less 64·μ |
|---|---|---|---|
| ramp_high: pd follows vccd up and is released 2 µs after the ramp | | 28 | −0.01 |
| ramp_low: pd low through the ramp, a 2 µs pd pulse from 20 µs | vs at 0.01 mV (the core at zero current), done at 0.9 V (unknown in the cosimulated logic) | 28 | −0.01 |

μ here is 3·vs/vref averaged over the counted cycles, sampling dips included (0.4376 in both runs, against 0.4313 at the DC operating point of the chain). The count equals the chain's at tt in both cases. With the first cut's op amp (commit 5939352) the core came up partly, with vs at 14 mV before the pulse, and both cases also counted 28.

## Active power

Active power is averaged from the release of pd to done. In the 64-cycle chain the 128-cycle settle is two thirds of that window, so the chain also prints the settle and the counting apart (chain at commit a7c8b59 with the drawn fe_pair extracted, logic not counted):

| window | analog power, tt | vdda current, tt | analog power, ss | analog power, ff |
|---|---|---|---|---|
| pd release to done | 62.9 µW | 34.5 µA | 32.7 µW | 111.9 µW |
| settle | 71.0 µW | 39.0 µA | 33.7 µW | 133.4 µW |
| counting | 46.3 µW | 25.3 µA | 30.7 µW | 68.2 µW |

The logic's gate netlist on the kit's cell SPICE adds 1.74 µW at tt over the same window, so the active power is 64.60 µW (logic power notes).

The settle draws about 14 µA more from vdda than the counting at tt, and twice the counting's power at ff. With the integrator reset and the netlist exactly symmetric, the comparator sees zero input through the whole settle and its StrongARM outputs rest near mid-rail during the strobe, so the latch conducts from vdda to vss. In the settling bench the comparator drew about 32 µA in that state. The chain does not probe the comparator's own current, so the split above is from the supplies alone. Offset and noise resolve the latch in silicon. The current is counted all the same. In an 8192-cycle conversion the settle is 1.5 % of the window.

## Design failures

- With the second op amp, the density bench's operating point at ff, 80 °C, 1.98 V was the zero-current state (μ = 0.0013), and the same deck with the first cut's front end also found it in a scratch operating-point run. The chain takes μ from the same kind of operating point. Both decks now include `benches/seed.inc`, a nodeset near the running state whose supply-hung nodes follow vdd, and the density bench gives μ 0.589 there.
- With int_ota drawn, the chain's operating point at ff, 80 °C, 1.98 V fell into the zero-current state again (vs 0.37 µV), so the conversion row read 37.9 counts against a count of 38 that was itself right, while the same deck with int_ota's schematic found the running state. `benches/seed.inc` now also seeds int_ota's vbn and the common mode, and the operating point at ff gives vs 75.28 mV (`signoff run signoff/guardtherm.toml` at commit f1f6aa6).
- With Magic's netlist of the drawn fe_pair (310 devices, every finger and dummy), the chain ran past its 30-minute limit at every corner and the startup bench took 22.6 minutes. The configurations now simulate that netlist with its parallel fingers merged and its dummies dropped (layout notes), and the chain took 17.6 to 18.5 minutes.
- The idle bench ran past its 20-minute limit at tt with about ten simulations sharing the machine (about 15 minutes alone). Its limit is now 40 minutes.
- The whole-channel count missed by 2.8 counts at tt (chain, tt). The comparator's latch reversed its decision about 3 ns after regenerating, with its outputs overshooting vdda, so the integrator ran to 0.25 V before a correct decision. The fault was trapezoidal integration on the latch's stiff nodes: with `method=gear`, set for every simulation in the sign-off configuration, all decisions in the density bench at tt were right, and the comparator alone decided correctly in either mode.
- The XSPICE bridges of the cosimulated logic cut ngspice's truncation tolerance to 1, which tripled the time points and took the chain over 10 minutes at tt. The bridges pass only clock-edge events, so the chain and idle benches restore the usual tolerance with `.option xtrtol=7`.
- An operating point taken after the transient, to read μ, broke the d_cosim instance (ngspice warned of mismatched input counts, and sign-off voids such a run). The chain bench now starts with power-down low, so its initial operating point gives μ, and asserts power-down at 0.1 µs before the release at 2.1 µs.
- The density bench first read vref at the crossing of the bottom-plate edge and found a 0.3 % dependence on b. That reading sat on the feedthrough of the opening switch. The charge is frozen when the top-plate switch opens, one gate delay earlier, so every end-of-phase sample is now read 5 ns before the bottom-plate edge.

## Open points

- The chain takes 17.6 to 18.5 minutes at each corner with eight simulations sharing the machine (commit a7c8b59), over the 10 minutes planned. At tt its post script then simulated the logic's gate netlist for 20.1 minutes on one core (logic power notes), and the bench's limit is 60 minutes. Before the drawn fe_pair it took 9.3 minutes at tt on an idle machine. In the `.ci/run` of commit d08d09e in a fresh clone, with the other benches sharing the machine, the chain deck took 4.3 to 4.6 minutes at each corner and the tt post script 7.8 minutes. With the whole front end extracted (`.ci/run` of commit 11650a3) they took 5.4 and 10.9 minutes, so the tt run exceeded the 10 minutes planned. The post script now simulates the gate netlist over three short windows (logic power notes), and in `signoff run signoff/guardtherm.toml` at commit f1f6aa6, with the sampler and int_ota extracted as well, the tt chain took 8.8 minutes, 5.3 for the deck and 3.5 for the post script. Magic's own netlist of fe_pair, with every finger and dummy a device, took the chain past its 30-minute limit, so the configurations simulate that netlist with its parallel fingers merged (layout notes). About 44 % of its time points are rejected and retried, mostly around the clock edges. Relaxing chgtol, or a larger reltol with a longer maximum step, halved the time but brought back wrong comparator decisions in the density bench at tt, so the default tolerances are kept.
- The output common mode at the first counted edge is 5.2 mV from vcm at ff (chain, commit a7c8b59), over the 5 mV budget, against 1.8 mV at tt and 2.5 mV at ss.
- The end-of-phase vref departs from its DC value by up to 0.17 % at ss, 80 °C (density), against the 0.1 % budget. Its dependence on b stays under 0.007 %, so the error is a gain term that the trim removes.
- The density bench also prints vs_b_pct, the sampled vs's dependence on b. Each end-of-phase sample of vs from 6 µs on is sorted by b during the phase 2 that ends there or, for a phase 1, the phase 2 just before it, and the ratio of the means for b = 1 and b = 0 is averaged over the two phases. It is 0.002 to 0.092 % over the corners and supply ends (commit f6f47a1, front end extracted), against vref's budget of 0.02 %, worst at ss and −20 °C. The cause and the attempts are in the front-end notes, and the item is listed in `signoff/pending`.
- With the integrator reset and an exactly symmetric netlist, the comparator sees zero input during the settle and its StrongARM outputs can rest near mid-rail for the whole strobe, drawing about 32 µA (settling bench). Offset and noise resolve this in silicon. The active-power window includes the settle (see Active power).
- In ngspice's control language a vector named `time` replaces the transient's time axis, and `<` and `>` act as redirections inside a condition, so the benches use `lt` and `gt`.
