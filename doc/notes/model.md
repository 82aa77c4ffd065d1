# Model of error and noise

The model converts ΔVGS and VGS1 into a count cycle by cycle, as the converter does, with the error terms of the blocks and with noise from `.noise`. It is written in Python under `model/`, and it has no parameter of its own apart from the nominal unit capacitor, the clock period and the interval between trim insertions. Every other number comes from block simulations that the bench itself runs at its corner, and for the trim bench at its mismatch sample, through signoff's header and netlist. No bench reads another bench's results, and nothing is cached.

## Equations

The front end is represented by fits of its DC sweep over −20 to 80 °C in steps of 5 °C at each supply:

    ΔVGS(T) = a0 + a1·T + a2·T² + a3·T³
    VGS1(T) = b0 + b1·T + b2·T² + b3·T³

The cubic leaves at most 13 µV of residual on the extracted core under mismatch (trim bench, `fit_residual_uv`).

Each cycle the integrator output u, taken as the comparator's differential input, moves by

    u ← (1 − λ)·u + (1 − γ)·[Cin·(vs' + 2·s·Vos) − b·Cfb·vref'] / Cint
    b = 1 when u > u_trip

| symbol | meaning |
|---|---|
| vs' = ΔVGS·(1 + d_vs), vref' = VGS1·(1 + d_ref) | end-of-phase samples, departing from DC by the charge that the arrays draw |
| Cin = (C3p + C3n)/2 | input arrays |
| Cfb = ((C5p − C4p) + (C5n − C4n))/2 | net feedback, nominally C, with the 5C/4C mismatch |
| Cint, Cs | integrating capacitor, and the arrays that meet the summing node (12C nominal) |
| λ = Cs/(Cint·A), γ = (1 + Cs/Cint)/A | leak and gain error of an integrator whose OTA has gain A |
| Vos, s | OTA input offset, chop sign (+1 in the first half of the conversion, −1 in the second) |
| u_trip | comparator's trip point |

The count is the number of cycles with b = 1 over 2^osr cycles from a reset integrator, and the reading is count/2^osr.

Noise adds sequences with one value a cycle: the front end's noise on vs and on vref, the OTA's input noise (added to Vos, so it is chopped), and the sampled kT/C charge referred to vs. The front end's and the OTA's sequences are shaped in frequency by their `.noise` densities up to half the clock, with 1/f noise extended below the lowest simulated frequency. Below the record's lowest bin, the 1/f noise down to a stated frequency changes little over the record and is added as one constant. The OTA's white noise is folded into each cycle over its closed-loop noise bandwidth, π/2 times the −3 dB frequency of the integrating phase. The sampled charge counts both ends of each input array, every top plate once, and both feedback arrays when b = 1. Every noise figure is an estimate from `.noise`, because ngspice's devices are silent in a transient.

## Block simulations

| parameter | block simulation (`model/blocks.py`) |
|---|---|
| ΔVGS(T), VGS1(T) | the front end alone, DC sweep of temperature at each supply from a seeded operating point, every point checked to be running |
| d_vs, d_ref | the front end, clkgen and the sampler clocked for 6.2 µs with alternating decisions and the summing nodes held at 0.95 V, end-of-phase samples from 4 µs |
| C3, C5, C4 and Cint of each side | the sampler with its phases held by DC sources, AC current at 1 MHz into each summing node from vs, vref and the outputs |
| A, Vos, closed-loop bandwidth, input noise | int_ota with the sampler in phase 2 and the comparator's load; Vos from the operating point with the outputs tied back to the inputs, A at 10 Hz and the bandwidth from a probe in series with the positive input, `.noise` referred to that probe with the sparse solver |
| u_trip | the comparator strobed at 10 MHz under a differential ramp from −50 to +50 mV, 2 mV a strobe |
| noise of vs and vref | the front end's `.noise` from 0.1 Hz to 1 MHz with the sparse solver |

KLU gives wrong `.noise` results, so the noise decks select the sparse solver. The DC paths that hold the OTA's summing nodes and its common-mode control node are noiseless resistors, so only the circuit's own devices make noise.

## Benches that run the model

| bench | what it simulates | what it prints |
|---|---|---|
| trim (command, 100 mismatch samples at tt, ss and ff) | front-end sweeps at 1.62, 1.8 and 1.98 V, arrays, comparator, OTA and front-end noise at 25 and 70 °C | error_c, untrimmed_c, supply_shift_c and the parameters |
| noise (command, at each corner's own temperature and supply) | front-end sweep about the corner's temperature, arrays, comparator, OTA and front-end noise | resolution_c, the noise in µV, the OTA's gain and the integrator's leak |
| chain (post script, at the chain's corner) | front-end sweep about the corner's temperature, departure, arrays, comparator, OTA | model_count, model_diff and the departures |

The trim bench converts every point for 8192 cycles without noise. The trim itself is taken from the average of 32 noisy conversions at each trim point, seeded by the sample and the trim temperature, with 1/f noise down to one over the interval between the two trim insertions, taken as one hour. The trimmed error is then judged at every temperature and supply, so the trim-point noise appears in it. The OTA's gain and offset are taken at 25 and 70 °C and held beyond them. The trim bench's sweeps carry the estimate of the end-of-phase departure below.

## End-of-phase departure

With the sampler clocked, vs and vref at the end of each phase are not their DC values. A transient of the front end with the sampler and clkgen (the chain's post script, `departure`) gives that departure at the chain's corner, but it takes about a minute a run, so the trim bench cannot run it for every sample. The trim bench therefore sweeps the front end with the input arrays' charge drawn as a DC current. Each cycle the two input arrays are charged to vs, and MN2 refills vs from the v2 branch, so the sweep draws (Cvs/T)·vs from v2, where Cvs is the input arrays' whole capacitance as vs charges them (both sides, with their bottom-plate nets and switches, from the arrays deck) and T the clock period. The chain's post script prints this estimate (vs_departure_model_pct, vref_departure_model_pct) beside the transient's.

The departure's source was found on scratch copies of the departure deck at tt, on the chain's run folders of the `.ci/run` of commit 368a5ff (front end extracted, sampler on its schematic). With the feedback arrays held still (b = 0), vs departed by +0.534 %, as with both arrays switching. With the input arrays fed from an ideal source at vs's DC value, it was −0.009 %. The input arrays' own charge moves vs, and the feedback arrays' charge on vref hardly does. The loop takes about 8 µs to settle to the switching, and the deck's first window, 4 to 6 µs, read vs's departure 15 % low (0.450 against 0.527 % at tt), so the deck now reads 10 to 12 µs.

Three estimates from DC quantities were tried against that settled transient. None comes within a tenth of it, so the trim item stays open in `signoff/pending`.

| estimate | vs, tt / ss / ff (%) | vref, tt / ss / ff (%) |
|---|---|---|
| transient, 10 to 12 µs | 0.527 / 0.623 / 0.429 | 0.072 / 0.056 / 0.079 |
| switched-capacitor load on vs (2·Cin/T) and vref (18·C·0.5/T), tt only | 0.014 | −0.673 |
| charge drawn from v2, MIM capacitance only (75 fF a side at tt) | 0.388 / 0.430 / 0.340 | 0.103 / 0.086 / 0.124 |
| charge drawn from v2, whole capacitance seen from vs (83 fF a side at tt) | 0.431 / 0.554 / 0.323 | 0.114 / 0.110 / 0.118 |

The first treats the arrays as resistors to ground. vs is held by the pair's ΔVGS, so a current drawn from vs changes only the current in R, and vref recovers within each phase, so its average load does not show at the end of the phase. The other two put the charge where it comes from. They give 0.75 to 0.89 of vs's departure, and 1.5 to 2.0 times vref's, whose end-of-phase value rises less than the loop's DC response to that current. What is left is the loop's large-signal response to the 1.8 mV dip of vs at each switching, which no DC analysis holds. In μ the third estimate gives about 0.7 of the transient's departure (0.317 against 0.455 % at tt). The trim bench uses it, and the trims remove it apart from its change over temperature.

The noise bench runs 64 back-to-back conversions of 8192 cycles at the corner's own temperature (27 °C at tt) and divides their standard deviation by the reading's slope, taken from the noiseless model over ±5 °C. The departure is left out there, because it scales the reading and the slope alike.

## Results

From `signoff run signoff/guardtherm.toml` at commit f1f6aa6, with fe_pair, fe_core, fe_amp, the sampler and int_ota extracted and the comparator and clkgen on their schematics.

| figure | tt | ss | ff |
|---|---|---|---|
| model_count against the chain's count, 64 cycles | 28 against 28 | 21 against 21 | 37 against 38 |
| model_mu, with the transient's departures | 0.4334 | 0.3264 | 0.5880 |
| vs_departure_pct, transient, and vs_departure_model_pct, estimate | 0.697, 0.528 | 0.808, 0.662 | 0.584, 0.409 |
| vref_departure_pct, transient, and vref_departure_model_pct, estimate | 0.076, 0.140 | 0.050, 0.132 | 0.096, 0.149 |
| resolution_c | 0.066 | 0.073 | 0.061 |
| frontend_noise_uv, vref_noise_uv, 0.1 Hz to 1 kHz | 8.3, 11.5 | 7.8, 10.8 | 8.7, 12.1 |
| ota_noise_uv, 0.1 Hz to 1 kHz | 43.2 | 41.1 | 46.8 |
| ota_gain_db, leak_per_cycle | 75.9, 2.4e-4 | 75.7, 2.4e-4 | 75.0, 2.6e-4 |

The model's count at ff is one below the transistors', which sit 0.69 counts above 64·μ there, within the ±2 counts of the model_agreement row. The model leaves out the switches' injection, which the drawn sampler raised from 0.020 to 0.090 mV a cycle at the integrator's output at tt (layout notes of the sampler). Whether that is the count's cause was not looked into.

The trim bench's figures are in the trim notes.

The project's own row `integrator_leak` holds the leak a cycle under 5e-4, the leak of a 70 dB OTA with these arrays. The planted fault `ota_sink_length` draws the OTA's common-mode sinks at the minimum length, in the schematic and the drawing alike, and its fault entry rebuilds the layout. On a patched copy of commit 9a8d5ca (schematic) the noise bench printed an OTA gain of 64.8 dB at ff and a leak of 7.2e-4 to 8.7e-4 at the three corners, and the resolution rose to 0.16 to 0.20 °C. On the drawn int_ota it gave 64.75 dB and 8.68e-4 at tt (layout notes of int_ota).

## Not modelled

- The OTA's settling in phase 2, which the settling bench shows within 0.1 % in 168 ns at ss.
- Charge injection of the switches. Its mismatch part is a fixed offset of the integrator each cycle, which the trim removes.
- The comparator's noise.
- The part of the departure that the trim bench's estimate misses, as above.

## Design failures

- The OTA's offset was first read with 1 TΩ resistors closing the DC loop, as in the OTA bench. Under mismatch the switches' leakage through them moved the outputs by up to 110 mV, and the model read that as the OTA's offset. The outputs are now tied back to the inputs through 1 Ω for the operating point, and the 1 TΩ paths are restored for the AC and noise analyses.
- signoff gives a post script a header path that it never writes. The chain's post script copies the lines ahead of the cells in signoff's own deck instead.
