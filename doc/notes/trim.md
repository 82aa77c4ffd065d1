# Trim bench and master curve

## Design

The trim bench is a command bench (`python3 benches/trim.py`) on the cells fe_pair, fe_core and fe_amp. For each corner and mismatch sample it writes one ngspice deck in its run folder, which includes the corner's header, the cells' netlist and `ip/frontend.sp`. The deck loads iota with the same pfet_01v8 diode as the supply bench, in place of the integrator OTA's bias input. It runs three DC temperature sweeps from -20 to 80 C in 5 C steps, one at each of 1.62, 1.8 and 1.98 V, on one thread. The 5 C grid holds the 10 C steps and both trim temperatures (25 and 70 C). The supply is changed with `alterparam` and `reset`, which keep the sample's mismatch draw (the 1.8 V sweep of a sample gives the same values before and after a 1.62 V sweep).

Every point is checked to be running before anything is computed from it. A point is running when vs is above 0.8 (kT/q) ln 8 and v2 - v1 is within 20 mV, so the loop is closed. A point that is not running is printed with its vs and v2 - v1 and fails the run, as does an ngspice error, a missing sweep file or a line that does not parse. The sweeps are written to `sweep.csv` in the run folder, with vs, vref, v1, v2, μ and the converted μ for every point.

The same run then simulates the sampler's arrays, the comparator's trip point, the integrator OTA's gain, offset and input noise at 25 and 70 °C, and the front end's noise at 25 and 70 °C at 1.8 V, each from the corner's header under the same mismatch sample (model notes). The readings come from the model:

1. ΔVGS and VGS1 are fitted by a cubic in temperature at each supply.
2. Every point is converted by the model for 8192 cycles from a reset integrator, without noise, with the arrays' capacitances, the OTA's finite gain and chopped offset and the comparator's trip point. The reading is the count of ones over 8192.
3. At each trim temperature, 25 and 70 °C at 1.8 V, the trim reading is the average of 32 back-to-back noisy conversions, seeded by the sample and the temperature, with 1/f noise down to one over an hour between the two insertions.
4. A gain and an offset on the reading are chosen so that the two trim readings land exactly on the master curve's bit densities at those temperatures. A reading at 70 °C that is not above the one at 25 °C fails the run, since it means swapped trim points or a dead sensor.
5. The trimmed reading of every point goes through the master curve to give a temperature, and `trimmed.csv` in the run folder holds the error of every point before and after the trim.

| figure | definition |
|---|---|
| error_c | trimmed temperature less the simulated one, the value of largest magnitude with its sign, over every temperature and supply |
| untrimmed_c | the same for the master curve applied to the untrimmed reading |
| supply_shift_c | trimmed temperature at 1.62 or 1.98 V less the one at 1.8 V and the same temperature, largest magnitude with its sign |
| error_1v8_c | error_c over the 1.8 V points alone |
| error_noiseless_c | error_c with the trim taken from noiseless readings |
| trim_gain, trim_offset | the trim on the reading |
| fit_residual_uv, ota_offset_mv, comparator_trip_mv, feedback_error_pct | the cubic fit's worst residual, the OTA's offset at 25 °C, the comparator's trip point, and the net feedback capacitance against a third of the input array's |

## Master curve

The master curve is T = c0 + c1 x + c2 x², with x = μ/(1 + μ), which is 3 ΔVGS/(VGS1 + 3 ΔVGS). It is fitted by least squares to the model's noiseless readings at 1.8 V of the trim bench at tt without mismatch, and every corner reads the same coefficients. `make master-curve` runs `signoff sim signoff/guardtherm.toml trim --corner tt --samples 0 --out build/master_curve` (with `--samples 0` the run folder is `tt` and its header sets MC_MM_SWITCH=0) and then `python3 -m model.fit_master_curve`, which writes `model/master_curve.py`. The fit needs only the 1.8 V points, so the target goes on to the fit when the bench fails elsewhere, and prints that it did. The fit itself fails on a missing table, a missing 1.8 V temperature or a 1.8 V point that is not running.

Coefficients from `make master-curve` at commit 9695464, with fe_pair, fe_core and fe_amp extracted and the converter's blocks on their schematics:

| c0 | c1 | c2 | worst residual at tt, 1.8 V |
|---|---|---|---|
| -283.461 | 1173.73 | -466.775 | 0.044 C |

The fit before the front end was drawn, at commit f9f3dcb with fe_pair alone extracted, gave −284.836, 1177.22 and −472.744 with a worst residual of 0.029 C. The results below are from that commit and its coefficients.

A quadratic in μ itself, fitted to the same points, left a worst residual of 0.231 C, against the 0.2 C budget line for the master curve. One count of 8192 is about 0.06 C, so the quadratic in x sits near the quantisation of the readings.

## Results

From `signoff sim signoff/guardtherm.toml trim -j 2 --out build/final_trim` at commit f9f3dcb, 100 mismatch samples at each corner, with the extracted fe_pair and the other cells as schematics. The figures are the model's.

| corner | error_c | error_1v8_c | untrimmed_c, 3σ about the mean | supply_shift_c | ota_offset_mv | comparator_trip_mv |
|---|---|---|---|---|---|---|
| tt | −0.16 to 0.24 | −0.16 to 0.24 | −7.78 to 7.74 | ±0.065 | −10.8 to 11.1 (σ 4.6) | −9.4 to 12.4 (σ 4.9) |
| ss | −0.29 to 0.13 | −0.29 to 0.10 | −11.70 to 0.16 | ±0.067 | −11.0 to 11.4 (σ 4.7) | −9.4 to 14.4 (σ 4.9) |
| ff | 0.21 to 1.02 | 0.16 to 1.02 | 0.06 to 11.61 | ±0.063 | −10.7 to 11.0 (σ 4.6) | −9.4 to 12.4 (σ 4.7) |

The master curve from `make master-curve` at the same commit has c0 = −284.836, c1 = 1177.22 and c2 = −472.744, with a worst residual of 0.029 °C at tt and 1.8 V. The trim-point noise moves a sample's error_c by up to 0.31 °C against its error_noiseless_c (ss, sample 47). The ff corner keeps the largest error at −20 °C, from its curvature against the typical master curve.

One run takes about 5.5 s on one core, of which the model takes about 1 s, so 300 runs cost about 28 core-minutes.

## Design failures

- The first deck seeded every sweep with the supply bench's operating point, which holds the 1.8 V values of the nodes hung from vdda (trim, tt and ff). At 1.62 V the sweep fell back on gmin stepping from 25 to 35 C, which ended in the zero-current state (vs about 45 nV). The running solution exists there: the present deck finds it at tt, 1.62 V and 25 C with vs at 63.56 mV and v2 - v1 at -0.72 mV. Seeding vgp, iamp, iota and d1 at their offset from the supply removed every gmin step at tt, ss and ff. The same cause may lie behind the supply bench's failure below 1.64 V at tt and 27 C, which was not rerun with such a seed.
- With the default reltol, vs in a sweep was scattered by 30 to 60 µV from point to point, about 0.1 to 0.2 C (trim, tt, 1.62 V). The deck sets reltol = 1e-6 and vntol = 1e-9, and a sweep at reltol = 1e-5 then agrees within 1 µV.
- The quadratic master curve in μ left 0.23 C of residual at tt (see above).

## Open points

- The end-of-phase departure of vs and vref is not simulated in the trim bench (model notes).
- The iota load is a stand-in diode, not the OTA's bias input.
