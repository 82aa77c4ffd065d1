# guardtherm datasheet

guardtherm is a temperature sensor for SKY130 that contains no bipolar junction. A self-biased subthreshold nMOS pair at an 8:1 current density gives a PTAT voltage ΔVGS, and a replica of its first device gives the reference VGS1. A first-order incremental delta-sigma converter balances 3C·ΔVGS against C·VGS1, so the bit density is μ = 3·ΔVGS/VGS1 and no external reference is needed. The sensor is powered for one conversion after each release of the power-down pin and reads −20 to 80 °C from a 1.62 to 1.98 V supply, within ±2.5 °C after a two-point trim.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdda | supply | 1.62 to 1.98 V | analog blocks, clock generator and switch drivers |
| vccd | supply | equal to vdda | logic and clock gate |
| vss | ground | 0 V | |
| clk | in | vccd | 2 MHz, 50 % duty, may keep running through power-down |
| pd | in | vccd | power-down, asynchronous; high turns every block off and stops the internal clock |
| osr[3:0] | in | vccd | conversion length of 2^osr cycles, clamped to 6..13, read when the conversion starts |
| count[13:0] | out | vccd | ones counted over the conversion, valid while done is high |
| done | out | vccd | high from the end of the conversion until pd is asserted |

pd must be high while vdda and vccd ramp and for at least 2 µs after both are within range. With pd low during the ramp the core can rest at zero current and the logic can show done with any count, and a later pd pulse recovers both.

## Conversion

A conversion starts when pd falls. Times are in rising clk edges after that fall, at 2 MHz, with N = 2^osr.

| edge | time | event |
|---|---|---|
| 1, 2 | 0.5 to 1 µs | pd is released through two flip-flops |
| 3 | 1.5 µs | the converter starts to run with its integrator held at zero, and osr is read |
| 131 | 65.5 µs | the integrator is released at the start of a sampling phase |
| 131 + N/2 | | the integrator OTA is chopped |
| 131 + N | 97.5 µs at osr 6, 4.16 ms at osr 13 | done rises and count holds the result |

The 128-cycle settle covers the front end's start-up and the common-mode settling of the integrator. count and done hold until pd rises again, which also clears done. pd can be asserted at any time, and an interrupted conversion is discarded.

## Reading the temperature

The count is turned into a temperature in three steps:

1. The reading is r = count/N.
2. A trim stored for each part gives the trimmed reading r'. Each trim reading should be the average of 32 conversions at osr 13, at 1.8 V.
   - Two-point trim: a gain and an offset, r' = g·r + o, put the readings at 25 and 70 °C exactly on the master curve.
   - One-point trim: a gain alone, r' = g·r, puts the reading at 25 °C on the master curve. It saves the second tester insertion at the cost of a larger error.
3. T = c0 + c1·x + c2·x², with x = r'/(1 + r').

The master curve is a product constant, fitted at the typical corner without mismatch by `make master-curve`, and both trims use it.

| c0 | c1 | c2 |
|---|---|---|
| −284.1851 °C | 1169.8380 °C | −460.4813 °C |

| trim | worst error of a sample over −20 to 80 °C and 1.62 to 1.98 V (the value of largest magnitude, with its sign), lowest and highest of 100 samples a corner | tt | ss | ff |
|---|---|---|---|---|
| two-point, 25 and 70 °C | ±2.5 °C required | −0.24 to 0.27 °C | −0.40 to 0.15 °C | −0.14 to 0.76 °C |
| one-point, 25 °C | ±2.5 °C, the project's own limit | −1.20 to 1.04 °C | −1.47 to −0.12 °C | −0.16 to 1.71 °C |

Both rows come from run S, through the model with the extracted blocks and the trim-point noise of the same 32 conversions. A sample's errors of the other sign are smaller in magnitude than its worst error and are not in these figures, and the plot under "Error before and after trim" shows every error. The one-point trim leaves the sensing pair's threshold mismatch, which is an offset of ΔVGS and which a gain cannot remove (trim notes).

## Characteristics

Conditions are tt at 27 °C and 1.8 V, ss at −20 °C and 1.62 V, and ff at 80 °C and 1.98 V, with the resistor and capacitor corners following the process. The drawn blocks (fe_pair, fe_core, fe_amp, the sampler and int_ota) are simulated as their extracted netlists (Magic, capacitance only, parallel fingers merged) in every run, with estimated wires between the front end's three blocks. The comparator and clkgen are schematics with estimated wire loads. Min and max are over the three corners unless stated, and "model" marks a figure of the Python model of error and noise, whose parameters come from block simulations at the same corner.

| parameter | conditions | min | typ (tt) | max | unit | source | run |
|---|---|---|---|---|---|---|---|
| worst error of a sample after two-point trim and master curve | −20 to 80 °C, 1.62 to 1.98 V, 100 mismatch samples a corner | −0.40 | −0.24 to 0.27 | 0.75 | °C | model, extracted blocks | S |
| worst error of a sample after one-point trim and master curve | as above | −1.47 | −1.20 to 1.04 | 1.71 | °C | model, extracted blocks | S |
| error with the master curve and no trim, 3σ | as above | −11.52 | −7.79 to 7.51 | 11.11 | °C | model, extracted blocks | S |
| worst change of a sample's trimmed reading from 1.8 V to 1.62 or 1.98 V | 100 samples a corner | −0.14 | −0.13 to −0.07 | 0.07 | °C | model, extracted blocks | S |
| resolution, rms of one conversion | osr 13, at each corner's temperature | 0.061 | 0.066 | 0.073 | °C | model, noise from .noise | S |
| bit density μ = 3·ΔVGS/VGS1, as the drawn arrays sample it | −20 and 80 °C, 1.62 and 1.98 V | 0.325 | 0.333 to 0.570 | 0.586 | | extracted blocks | S |
| count less 64·μ, whole channel | osr 6, μ from the operating point | 0.33 | 0.52 | 0.69 | counts | extracted blocks | S |
| model's count less the transistors' count | osr 6 | −1 | 0 | 0 | counts | model against transistors | S |
| start-up, ΔVGS within 25 µV of final, sampled by the clocked converter, for the decisions b of run S | ss, −20 °C, 1.62 V | | | 18.65 | µs | extracted blocks | S |
| start-up of the front end alone | ss, −20 °C, 1.62 V | | | 19.42 | µs | extracted front end | S |
| change of ΔVGS from 1.62 to 1.98 V | −20, 27 and 80 °C | 0.033 | 0.039 to 0.044 | 0.049 | mV | extracted front end | S |
| front-end loop phase margin | | 85.6 | 86.5 | 88.2 | ° | extracted front end | S |
| front-end op amp offset, σ | 100 mismatch samples | | 0.384 | | mV | extracted front end | S |
| integrator OTA phase margin, differential and common mode, with the sampler in phase 2 | | 84.1 and 91.0 | 84.8 and 91.6 | 89.3 and 91.7 | ° | extracted blocks | S |
| integrator OTA gain | | 75.0 | 75.9 | 75.9 | dB | extracted blocks | S |
| active power, pd release to done | osr 6 | | 63.7 | | µW | extracted blocks, logic on cell SPICE | S |
| analog part of it | osr 6 | 32.8 | 62.0 | 110.6 | µW | extracted blocks | S |
| energy per conversion | osr 6 | | 6.2 | | nJ | extracted blocks, logic on cell SPICE | S |
| energy per conversion, estimate | osr 13 | | 206 | | nJ | from the settle and counting powers | S |
| resolution figure of merit, energy × resolution² | osr 13 | | 0.90 | | nJ·K² | estimate | S |
| power-down current, every supply | tt, 27 °C, 1.8 V | | 7.5 | | nA | extracted blocks, logic on cell SPICE | S |
| power-down current, for information | ff, 80 °C, 1.98 V | | | 230 | nA | schematic with extracted fe_pair, logic on cell SPICE | I |
| area of the drawn front end (fe_pair, fe_core and fe_amp) | | | 14,936 | | µm² | layout | S |
| area of the converter's drawn blocks (sampler and int_ota) | | | 11,279 | | µm² | layout | S |
| area of the logic, routed core | | | 3,943 | | µm² | stock flow | R |
| area of the comparator and clkgen, estimate | | | 345 | | µm² | twice their devices' own area, from the schematics | E |

The rows of a sample's worst error or change give the value of largest magnitude, with its sign, over the sample's temperatures and supplies, and min and max are the lowest and highest over the samples, as in the trim table above. The start-up bench holds the integrator in reset, so b follows the comparator's offset and the solver's noise, and the bench does not record b. When b toggles through the settle, each decision moves the sampled ΔVGS by more than 25 µV, so the start-up row is not met that way (vs_b_dependence in the open items).

The limits that the specification sets are ±2.5 °C on the trimmed error (±2.0 °C as a stretch), 0.15 to 0.85 on μ, 50 µs on start-up, 45° on each phase margin, 0.5 mV on the op amp's offset σ, 0.2 °C on the resolution, ±2 counts on the channel's count and on the model's agreement, 100 µW of active power and 50 nA of power-down current at tt. The ±0.2 mV on the change of ΔVGS with the supply and the ±2.5 °C on the one-point error are the project's own limits, from the trim's budget.

At osr 6 the 128-cycle settle takes two thirds of the window from pd release to done. In run S the settle and the counting draw 69.2 and 47.4 µW at tt (analog part), 33.0 and 32.3 µW at ss, and 131.6 and 68.1 µW at ff. In a noiseless simulation the comparator rests at exactly zero input through the settle, so its outputs can sit near mid-rail and draw current that offset and noise would not leave in silicon. The logic adds 1.74 µW at tt. The osr 13 energy is the analog settle power over 64.9 µs, the analog counting power over 4.096 ms and the logic's average power over the whole window. In run S, power-down current at tt is 5.0 nA from the analog part and 2.4 nA from the logic. At ff, 80 °C it was 212 nA and 17 nA in run I, made before fe_core and fe_amp were drawn, and was not rerun.

The area estimate of the blocks not yet drawn is twice the active area of their MOS devices, the plate area of their MIM capacitors and the body area of their resistors (`python3 doc/area_estimate.py`). The same rule gives 7,995, 1,461, 6,645, 1,677 and 1,005 µm² for fe_pair, fe_core, fe_amp, int_ota and the sampler, which are drawn in 5,782, 2,944, 6,210, 7,013 and 4,266 µm². It leans high for matched arrays of large devices and far low for blocks of many small devices, dummy rings and wiring, so the comparator's and clkgen's estimates are likely low. fe_amp's width is set by its row of six Miller units, and the n-well beside its load quad is half empty. The sampler's matrix of 70 units and int_ota's routing channels set their sizes.

| block | drawn or estimated area |
|---|---|
| fe_pair | 5,782 µm², drawn |
| fe_core | 2,944 µm², drawn |
| fe_amp | 6,210 µm², drawn |
| int_ota | 7,013 µm², drawn |
| sampler | 4,266 µm², drawn |
| comparator | 47 µm² |
| clkgen | 298 µm² |
| tsense_ctrl | 3,943 µm², routed core |
| total | about 30,500 µm² |

### Error before and after trim

![error before and after trim](trimmed_error.png)

These figures and the next were drawn by `doc/plots.py`, the second step of `make plots`, from the trim bench's 100 mismatch samples at each of tt, ss and ff in run S. Each band spans every sample at 1.62, 1.8 and 1.98 V. The trim points carry the noise of 32 averaged conversions, seeded for each sample. After the two-point trim the ff corner keeps the largest error, about 0.75 °C at −20 °C, because its curvature differs most from the typical master curve. After the one-point trim every band meets at 25 °C and widens with the distance from it, mostly from the sensing pair's threshold mismatch, an offset that a gain cannot remove (trim notes).

The table gives the model's figures from run S. The worst error of a sample is the value of largest magnitude, with its sign. A sample's errors of the other sign are smaller in magnitude than its worst error and are not in these figures, and the plot shows every error.

| corner | before trim, 3σ about the mean | one-point trim, worst error of a sample, lowest and highest | two-point trim, worst error of a sample, lowest and highest | two-point trim at 1.8 V alone, worst error of a sample, lowest and highest |
|---|---|---|---|---|
| tt | −7.79 to 7.51 °C | −1.20 to 1.04 °C | −0.24 to 0.27 °C | −0.16 to 0.20 °C |
| ss | −11.52 to 0.08 °C | −1.47 to −0.12 °C | −0.40 to 0.15 °C | −0.32 to 0.10 °C |
| ff | −0.38 to 11.11 °C | −0.16 to 1.71 °C | −0.14 to 0.75 °C | 0.08 to 0.75 °C |

### Bit density

![bit density against temperature](bit_density.png)

### Noise

The noise figures are estimates from `.noise` in run S, because ngspice's devices are silent in a transient. From 0.1 Hz to 1 kHz the front end puts 7.8 to 8.7 µV rms on ΔVGS and 10.8 to 12.1 µV rms on VGS1, and the integrator OTA has 41 to 47 µV rms at its input, which the chop once a conversion high-passes.

### Logic

| figure | value | run |
|---|---|---|
| self-checking testbench, failures | 0 of 96,526 checks | CI |
| reset test, unknown outputs | 0 of 1,772 checks | CI |
| routing, DRC and antenna violations after the stock flow | 0 | CI |
| worst setup slack, slow and fast corners, 5 % derate | 292.9 ns | CI |
| worst hold slack, slow and fast corners, 5 % derate | 0.115 ns | CI |
| cells | 212 after Yosys for the power rows, 287 after the stock flow, 41 flip-flops | R |

## Layout

![fe_pair layout](fe_pair.png) ![fe_core layout](fe_core.png)

![fe_amp layout](fe_amp.png)

![sampler layout](sampler.png) ![int_ota layout](int_ota.png)

fe_pair holds MN1 at the centre of a 3×3 array with the eight MN2 units around it, the replica MN1r in its own row, common-centroid PMOS mirrors, a cross-coupled input-pair quad for the op amp, dummies, guard rings and a met4 light shield tied to vss. fe_core holds the degeneration resistor as six series segments between two dummies, the timer's MIM capacitor and rows of the bias, start-up, latch and power-down devices. fe_amp holds the op amp's load as a cross-coupled quad with xm5 beside it, the two resistor serpentines, the tail, sink and bias devices, and a row of six Miller MIM units with their bottom plates on the output. Met4 covers each block against light and is tied to vss. The sampler holds its 40 MIM units in one matrix inside a ring of 30 dummy units, each array spread about a common centroid with the 5C and 4C units interleaved and the P and N halves mirrored, top plates on metal4 trunks of equal length for the units of an array, and the 18 transmission gates in two rows below the matrix. int_ota holds its input pair as a cross-coupled quad, the PMOS sources, NMOS sinks and cascodes interleaved in matched groups, the chopper switches, the four CMFB units in a 4 × 4 matrix with twelve dummies, the vcm decoupling capacitor and its resistor as a serpentine. The front end's three blocks pass DRC and LVS in `signoff/guardtherm_fe.toml` and the sampler and int_ota in `signoff/guardtherm_adc.toml`. The blocks are not yet assembled.

## Runs

| run | what was run | commit |
|---|---|---|
| CI | `.ci/run` in a fresh clone with an empty HOME: the unit tests, then `signoff run` on `signoff/guardtherm.toml` and `signoff/guardtherm_fe.toml`, every bench at tt, ss and ff and the trim bench with 100 samples at each; it took 17.2 minutes on 8 cores. Only the logic's figures are quoted from it | 11650a3 |
| S | `signoff run signoff/guardtherm.toml` (every bench at tt, ss and ff, the trim bench with 100 samples at each), and `signoff run` on `signoff/guardtherm_adc.toml` and `signoff/guardtherm_fe.toml` at eef04ab, whose circuits, benches and model are those of f1f6aa6 | f1f6aa6 |
| I | `signoff sim signoff/guardtherm.toml idle --corner ff -j 1 --out build/final_idle_ff` | f9f3dcb |
| R | `signoff sim signoff/guardtherm.toml flow --out build/final_flow`, for the cell counts | f9f3dcb |
| E | `python3 doc/area_estimate.py` on the schematics under `ip/` | 11650a3 |

The logic has not changed since f9f3dcb. The end-of-phase departure of vs and vref, which the chain's post script gives in run S as +0.58 to +0.81 % on vs and +0.05 to +0.10 % on vref over the corners, enters the trim bench as an estimate from DC sweeps, which gives 0.70 to 0.82 of it on vs (model notes). It is mostly a gain on the reading, which both trims remove apart from its change over temperature. Open items are listed in `signoff/pending`.
