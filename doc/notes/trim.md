# Trim bench and master curve

## Design

The trim bench is a command bench (`python3 benches/trim.py`) on the cells fe_pair, fe_core and fe_amp. For each corner and mismatch sample it writes one ngspice deck in its run folder, which includes the corner's header, the cells' netlist and `ip/frontend.sp`. The deck loads iota with the same pfet_01v8 diode as the supply bench, in place of the integrator OTA's bias input. It runs three DC temperature sweeps from -20 to 80 C in 5 C steps, one at each of 1.62, 1.8 and 1.98 V, on one thread. Each sweep draws the input arrays' charge from the v2 branch as a current, the model's estimate of the end-of-phase departure of vs and vref (model notes, End-of-phase departure), with the arrays' capacitance as vs charges them from the sample's own arrays deck. The 5 C grid holds the 10 C steps and both trim temperatures (25 and 70 C). The supply is changed with `alterparam` and `reset`, which keep the sample's mismatch draw (the 1.8 V sweep of a sample gives the same values before and after a 1.62 V sweep).

Every point is checked to be running before anything is computed from it. A point is running when vs is above 0.8 (kT/q) ln 8 and v2 - v1 is within 20 mV, so the loop is closed. A point that is not running is printed with its vs and v2 - v1 and fails the run, as does an ngspice error, a missing sweep file or a line that does not parse. The sweeps are written to `sweep.csv` in the run folder, with vs, vref, v1, v2, μ and the converted μ for every point.

The same run then simulates the sampler's arrays, the comparator's trip point, the integrator OTA's gain, offset and input noise at 25 and 70 °C, and the front end's noise at 25 and 70 °C at 1.8 V, each from the corner's header under the same mismatch sample (model notes). The readings come from the model:

1. ΔVGS and VGS1 are fitted by a cubic in temperature at each supply.
2. Every point is converted by the model for 8192 cycles from a reset integrator, without noise, with the arrays' capacitances, the OTA's finite gain and chopped offset and the comparator's trip point. The reading is the count of ones over 8192.
3. At each trim temperature, 25 and 70 °C at 1.8 V, the trim reading is the average of 32 back-to-back noisy conversions, seeded by the sample and the temperature, with 1/f noise down to one over an hour between the two insertions.
4. A gain and an offset on the reading are chosen so that the two trim readings land exactly on the master curve's bit densities at those temperatures. A reading at 70 °C that is not above the one at 25 °C fails the run, since it means swapped trim points or a dead sensor.
5. For the one-point trim, a gain alone puts the 25 °C trim reading on the master curve, r' = g·r. A trim reading that is not above zero fails the run.
6. The trimmed reading of every point goes through the master curve to give a temperature, and `trimmed.csv` in the run folder holds the error of every point before trim, after the two-point trim and after the one-point trim.

| figure | definition |
|---|---|
| error_c | trimmed temperature less the simulated one, the value of largest magnitude with its sign, over every temperature and supply |
| untrimmed_c | the same for the master curve applied to the untrimmed reading |
| supply_shift_c | trimmed temperature at 1.62 or 1.98 V less the one at 1.8 V and the same temperature, largest magnitude with its sign |
| error_1v8_c | error_c over the 1.8 V points alone |
| error_noiseless_c | error_c with the trim taken from noiseless readings |
| one_point_error_c | the same as error_c after the one-point trim, from the same noisy 25 °C trim reading |
| one_point_noiseless_c | one_point_error_c with the trim taken from the noiseless reading |
| one_point_gain | the one-point trim's gain g |
| trim_gain, trim_offset | the trim on the reading |
| fit_residual_uv, ota_offset_mv, comparator_trip_mv, feedback_error_pct | the cubic fit's worst residual, the OTA's offset at 25 °C, the comparator's trip point, and the net feedback capacitance against a third of the input array's |

## Master curve

The master curve is T = c0 + c1 x + c2 x², with x = μ/(1 + μ), which is 3 ΔVGS/(VGS1 + 3 ΔVGS). It is fitted by least squares to the model's noiseless readings at 1.8 V of the trim bench at tt without mismatch, and every corner reads the same coefficients. `make master-curve` runs `signoff sim signoff/guardtherm.toml trim --corner tt --samples 0 --out build/master_curve` (with `--samples 0` the run folder is `tt` and its header sets MC_MM_SWITCH=0) and then `python3 -m model.fit_master_curve`, which writes `model/master_curve.py`. The fit needs only the 1.8 V points, so the target goes on to the fit when the bench fails elsewhere, and prints that it did. The fit itself fails on a missing table, a missing 1.8 V temperature or a 1.8 V point that is not running.

Coefficients from `make master-curve` at commit f1f6aa6, with the front end, the sampler and int_ota extracted and the comparator on its schematic, and the sweeps carrying the departure's estimate:

| c0 | c1 | c2 | worst residual at tt, 1.8 V |
|---|---|---|---|
| -284.185 | 1169.84 | -460.481 | 0.039 C |

With the front end alone extracted and no departure in the sweeps (commit 9695464) the fit gave −283.461, 1173.73 and −466.775, with a worst residual of 0.044 C.

A quadratic in μ itself, fitted to the same points, left a worst residual of 0.231 C, against the 0.2 C budget line for the master curve. One count of 8192 is about 0.06 C, so the quadratic in x sits near the quantisation of the readings.

## Results

From `signoff run signoff/guardtherm.toml` at commit f1f6aa6, 100 mismatch samples at each corner, with fe_pair, fe_core, fe_amp, the sampler and int_ota extracted and the comparator on its schematic. The figures are the model's. The worst values are over every temperature and supply of a sample, and the ranges over the 100 samples.

| corner | error_c | one_point_error_c | untrimmed_c | supply_shift_c |
|---|---|---|---|---|
| tt | −0.24 to 0.27 | −1.20 to 1.04 | −5.83 to 4.69 | −0.13 to −0.07 |
| ss | −0.40 to 0.15 | −1.47 to −0.12 | −10.48 to −2.30 | −0.14 to 0.07 |
| ff | −0.14 to 0.76 | −0.16 to 1.71 | −1.07 to 9.08 | −0.13 to −0.10 |

The two-point trim keeps every sample within ±0.8 °C, and the ff corner keeps the largest error at −20 °C, from its curvature against the typical master curve. The one-point trim keeps every sample within ±1.8 °C against the ±2.5 °C of the project's own one_point_error row.

One run takes about 7 s on one core (about 4.5 s of ngspice and 2 s of the model), so 300 runs cost about 35 core-minutes.

## One-point trim

A gain alone cannot remove an offset of the reading, so what the one-point trim leaves is each part's offset in μ, spread over the range by the gain. Its budget, from the same run, in °C at the worst temperature and supply:

| term | tt | ss | ff | source |
|---|---|---|---|---|
| process shift of the mean | −0.18 | −0.58 | 0.65 | mean of one_point_noiseless_c |
| mismatch, 3σ about the mean | 1.46 | 0.91 | 1.01 | one_point_noiseless_c |
| trim-point noise, 3σ | 0.07 | 0.09 | 0.08 | one_point_error_c less one_point_noiseless_c, where both worst values have one sign |
| supply, 1.62 and 1.98 V against 1.8 V | 0.13 | 0.14 | 0.13 | supply_shift_c, which the gain trim shares |
| sum of magnitudes | 1.84 | 1.72 | 1.87 | |

Each sum lies within ±2.5 °C with at least 0.6 °C to spare. The mismatch term is the largest, and the attribution below shows that it is the sensing pair's threshold mismatch, which a gain cannot remove. The process shift is the corners' curvature against the typical master curve, largest at ff and 80 °C. The trim-point noise of 32 averaged conversions moves the one-point error by 0.02 to 0.03 °C rms, because a gain error grows only with the distance from 25 °C.

## Attribution of the untrimmed spread

`make attribution` (python3 -m model.attribution) splits each sample's departure from its corner's mean into four terms, from the sample's own operating points at 1.8 V in the trim run. The pair's threshold mismatch and the op amp's offset shift vs by a constant, and a mirror's ratio error by nVt times that ratio, so the part of vs's departure proportional to absolute temperature is read as the mirrors', and the constant part is split between the op amp, by regression on its offset v2 − v1 at 25 °C, and the pair. vref follows vs through the core's current, and what is left of vref's departure is the replica's and its mirror's own. The kit's mismatch models move only the threshold of nfet_01v8 and pfet_01v8, so the pair's current factor adds nothing to the ratio term.

From the trim samples of the same run, standard deviation at 25 °C and 1.8 V:

| corner | pair | mirrors | op amp | replica | sum of the terms | untrimmed error |
|---|---|---|---|---|---|---|
| tt | 2.05 °C | 0.14 °C | 0.71 °C | 0.38 °C | 2.13 °C | 2.18 °C |
| ss | 2.08 °C | 0.09 °C | 0.74 °C | 0.37 °C | 2.19 °C | 2.21 °C |
| ff | 2.11 °C | 0.46 °C | 0.68 °C | 0.38 °C | 2.06 °C | 2.13 °C |

As shares of the variance at 25 °C the pair holds 91 to 104 %, the op amp 11 %, the replica 3 % and the mirrors up to 5 %. The terms are not quite independent, so the shares add to a little over 100 %. The op amp's offset enters vs with a weight of 0.76 to 0.77. The untrimmed error's spread is a little larger than the sum of the terms because the converter's own offsets (the OTA's, chopped, and the comparator's) add to it.

The sensing pair's threshold mismatch is therefore the next accuracy step's target, by a larger pair or dynamic element matching of MN1 against the MN2 units. Larger or chopped mirrors would gain little, and chopping the op amp alone would take out about a tenth of the variance. The pair's term is an offset of vs, so the two-point trim removes it and the one-point trim does not.

## Design failures

- The first deck seeded every sweep with the supply bench's operating point, which holds the 1.8 V values of the nodes hung from vdda (trim, tt and ff). At 1.62 V the sweep fell back on gmin stepping from 25 to 35 C, which ended in the zero-current state (vs about 45 nV). The running solution exists there: the present deck finds it at tt, 1.62 V and 25 C with vs at 63.56 mV and v2 - v1 at -0.72 mV. Seeding vgp, iamp, iota and d1 at their offset from the supply removed every gmin step at tt, ss and ff. The same cause may lie behind the supply bench's failure below 1.64 V at tt and 27 C, which was not rerun with such a seed.
- With the default reltol, vs in a sweep was scattered by 30 to 60 µV from point to point, about 0.1 to 0.2 C (trim, tt, 1.62 V). The deck sets reltol = 1e-6 and vntol = 1e-9, and a sweep at reltol = 1e-5 then agrees within 1 µV.
- The quadratic master curve in μ left 0.23 C of residual at tt (see above).

## Open points

- The trim bench's estimate of the end-of-phase departure gives 0.70 to 0.82 of the chain's transient departure of vs and 1.5 to 2.6 times that of vref (model notes), so it is not within a tenth of it.
- The iota load is a stand-in diode, not the OTA's bias input.
