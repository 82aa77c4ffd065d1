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
2. A gain and an offset, r' = g·r + o, are stored for each part from a two-point trim. They put the readings at 25 and 70 °C at 1.8 V exactly on the master curve. Each trim reading should be the average of 32 conversions at osr 13.
3. T = c0 + c1·x + c2·x², with x = r'/(1 + r').

The master curve is a product constant, fitted at the typical corner without mismatch by `make master-curve`.

| c0 | c1 | c2 |
|---|---|---|
| −283.4606 °C | 1173.7298 °C | −466.7752 °C |

## Characteristics

Conditions are tt at 27 °C and 1.8 V, ss at −20 °C and 1.62 V, and ff at 80 °C and 1.98 V, with the resistor and capacitor corners following the process. The drawn fe_pair is simulated as its extracted netlist (Magic, capacitance only, parallel fingers merged) in every run. The other blocks are schematics with estimated wire loads. Min and max are over the three corners unless stated, and "model" marks a figure of the Python model of error and noise, whose parameters come from block simulations at the same corner.

| parameter | conditions | min | typ (tt) | max | unit | source | run |
|---|---|---|---|---|---|---|---|
| error after two-point trim and master curve | −20 to 80 °C, 1.62 to 1.98 V, 100 mismatch samples a corner | −0.29 | −0.16 to 0.24 | 1.02 | °C | model, extracted fe_pair | T |
| error with the master curve and no trim, 3σ | as above | −11.70 | −7.78 to 7.74 | 11.61 | °C | model, extracted fe_pair | T |
| change of the trimmed reading from 1.8 V to 1.62 or 1.98 V | 100 samples a corner | −0.067 | ±0.065 | 0.067 | °C | model, extracted fe_pair | T |
| resolution, rms of one conversion | osr 13, at each corner's temperature | 0.061 | 0.066 | 0.073 | °C | model, noise from .noise | N |
| bit density μ = 3·ΔVGS/VGS1 | −20 and 80 °C, 1.62 and 1.98 V | 0.326 | 0.335 to 0.572 | 0.589 | | schematic with extracted fe_pair | D |
| count less 64·μ, whole channel | osr 6, μ from the operating point | 0.22 | 0.39 | 0.46 | counts | schematic with extracted fe_pair | C |
| model's count less the transistors' count | osr 6 | 0 | 0 | 0 | counts | model against schematic | C |
| start-up, ΔVGS within 25 µV of final | ss, −20 °C, 1.62 V | | | 38.65 | µs | schematic with extracted fe_pair | S |
| change of ΔVGS from 1.62 to 1.98 V | −20, 27 and 80 °C | 0.002 | 0.005 to 0.022 | 0.024 | mV | schematic with extracted fe_pair | P |
| front-end loop phase margin | | 61.8 | 64.2 | 65.4 | ° | schematic with extracted fe_pair | L |
| front-end op amp offset, σ | 100 mismatch samples | | 0.396 | | mV | schematic with extracted fe_pair | O |
| integrator OTA phase margin, differential and common mode | | 80.9 and 86.4 | 81.4 and 89.2 | 81.4 and 89.6 | ° | schematic | A |
| integrator OTA gain | | 77.2 | 78.0 | 78.0 | dB | schematic | N |
| active power, pd release to done | osr 6 | | 64.6 | | µW | schematic with extracted fe_pair, logic on cell SPICE | C |
| analog part of it | osr 6 | 32.7 | 62.9 | 111.9 | µW | schematic with extracted fe_pair | C |
| energy per conversion | osr 6 | | 6.3 | | nJ | schematic with extracted fe_pair, logic on cell SPICE | C |
| energy per conversion, estimate | osr 13 | | 201 | | nJ | from the settle and counting powers of C | C |
| resolution figure of merit, energy × resolution² | osr 13 | | 0.87 | | nJ·K² | estimate from C and N | C, N |
| power-down current, every supply | tt, 27 °C, 1.8 V | | 7.3 | | nA | schematic with extracted fe_pair, logic on cell SPICE | I |
| power-down current, for information | ff, 80 °C, 1.98 V | | | 230 | nA | as above | I |
| area of the drawn front end (fe_pair, fe_core and fe_amp) | | | 14,936 | | µm² | layout | F |
| area of the logic, routed core | | | 3,943 | | µm² | stock flow | R |
| area of the converter's blocks, estimate | | | 3,027 | | µm² | twice their devices' own area, from the schematics | E |

The limits that the specification sets are ±2.5 °C on the trimmed error (±2.0 °C as a stretch), 0.15 to 0.85 on μ, 50 µs on start-up, 45° on each phase margin, 0.5 mV on the op amp's offset σ, 0.2 °C on the resolution, ±2 counts on the channel's count and on the model's agreement, 100 µW of active power and 50 nA of power-down current at tt. The ±0.2 mV on the change of ΔVGS with the supply is the project's own limit, from the trim's budget.

At osr 6 the 128-cycle settle takes two thirds of the window from pd release to done. In run C, on the schematic with the extracted fe_pair, the settle and the counting draw 71.0 and 46.3 µW at tt (analog part), 33.7 and 30.7 µW at ss, and 133.4 and 68.2 µW at ff. In a noiseless simulation the comparator rests at exactly zero input through the settle, so its outputs can sit near mid-rail and draw current that offset and noise would not leave in silicon. The logic adds 1.74 µW at tt. The osr 13 energy is the analog settle power over 64.9 µs, the analog counting power over 4.096 ms and the logic's average power over the whole window. In run I, power-down current at tt is 4.9 nA from the analog part and 2.4 nA from the logic, and at ff, 80 °C it is 212 nA and 17 nA.

The area estimate of the blocks not yet drawn is twice the active area of their MOS devices, the plate area of their MIM capacitors and the body area of their resistors (`python3 doc/area_estimate.py`). The same rule gives 7,995, 1,461 and 6,645 µm² for fe_pair, fe_core and fe_amp, which are drawn in 5,782, 2,944 and 6,210 µm², so it leans high for matched arrays and low for a block of many small devices. fe_amp's width is set by its row of six Miller units, and the n-well beside its load quad is half empty.

| block | drawn or estimated area |
|---|---|
| fe_pair | 5,782 µm², drawn |
| fe_core | 2,944 µm², drawn |
| fe_amp | 6,210 µm², drawn |
| int_ota | 1,677 µm² |
| sampler | 1,005 µm² |
| comparator | 47 µm² |
| clkgen | 298 µm² |
| tsense_ctrl | 3,943 µm², routed core |
| total | about 21,900 µm² |

### Error before and after trim

![error before and after trim](trimmed_error.png)

`make plots` draws this figure and the next from the trim bench at tt, ss and ff with 100 mismatch samples each. Each band spans every sample at 1.62, 1.8 and 1.98 V. The trim points carry the noise of 32 averaged conversions, seeded for each sample. The ff corner keeps the largest trimmed error, about 1 °C at −20 °C, because its curvature differs most from the typical master curve.

The table gives the model's figures from run T.

| corner | before trim, 3σ about the mean | after trim, every sample | at 1.8 V alone |
|---|---|---|---|
| tt | −7.78 to 7.74 °C | −0.16 to 0.24 °C | −0.16 to 0.24 °C |
| ss | −11.70 to 0.16 °C | −0.29 to 0.13 °C | −0.29 to 0.10 °C |
| ff | 0.06 to 11.61 °C | 0.21 to 1.02 °C | 0.16 to 1.02 °C |

### Bit density

![bit density against temperature](bit_density.png)

### Noise

The noise figures are estimates from `.noise` in run N, because ngspice's devices are silent in a transient. From 0.1 Hz to 1 kHz the front end puts 8.3 to 9.1 µV rms on ΔVGS and 10.9 to 12.2 µV rms on VGS1, and the integrator OTA has 40 to 44 µV rms at its input, which the chop once a conversion high-passes.

### Logic

| figure | value | run |
|---|---|---|
| self-checking testbench, failures | 0 of 96,526 checks | G |
| reset test, unknown outputs | 0 of 1,772 checks | G |
| routing, DRC and antenna violations after the stock flow | 0 | R |
| worst setup slack, slow and fast corners, 5 % derate | 292.9 ns | R |
| worst hold slack, slow and fast corners, 5 % derate | 0.115 ns | R |
| cells | 212 after Yosys for the power rows, 287 after the stock flow, 41 flip-flops | R |

## Layout

![fe_pair layout](fe_pair.png)

fe_pair holds MN1 at the centre of a 3×3 array with the eight MN2 units around it, the replica MN1r in its own row, common-centroid PMOS mirrors, a cross-coupled input-pair quad for the op amp, dummies, guard rings and a met4 light shield tied to vss. It passes DRC and LVS in its own configuration, `signoff/guardtherm_fe.toml`.

## Runs

Every run is `signoff sim signoff/guardtherm.toml BENCH` at the corners named, unless stated otherwise.

| run | bench and command | commit |
|---|---|---|
| T | trim, `--out build/final_trim -j 2`, 100 samples at tt, ss and ff | f9f3dcb |
| N | noise, `--out build/final_noise` | f9f3dcb |
| C | chain, `--corner C -j 1 --out build/final_chain_C` at tt, ss and ff | f9f3dcb |
| I | idle, `--corner C -j 1 --out build/final_idle_C` at tt and ff | f9f3dcb |
| G | logic, `--out build/final_logic` | f9f3dcb |
| R | flow, `--out build/final_flow` | f9f3dcb |
| D, S, L, O, P | density, startup, loop, offset and supply at tt, ss and ff | a7c8b59 |
| A | ota at tt, ss and ff | 287f62a |
| F | `signoff run signoff/guardtherm_fe.toml` | f9f3dcb |
| E | `python3 doc/area_estimate.py` on the schematics under `ip/` | f9f3dcb |

The circuits and benches of D, S, L, O, P and A have not changed since their commits. The trim bench leaves out the end-of-phase departure of vs and vref, which the chain's post script gives as +0.39 to +0.45 % on vs and +0.04 to +0.08 % on vref over the corners. It is a gain on the reading that the two-point trim removes apart from its change over temperature. Open items are listed in `signoff/pending`.
