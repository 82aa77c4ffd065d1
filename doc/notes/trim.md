# Trim bench and master curve

## Design

The trim bench is a command bench (`python3 benches/trim.py`) on the cells fe_pair, fe_core and fe_amp. For each corner and mismatch sample it writes one ngspice deck in its run folder, which includes the corner's header, the cells' netlist and `ip/frontend.sp`. The deck loads iota with the same pfet_01v8 diode as the supply bench, in place of the integrator OTA's bias input. It runs three DC temperature sweeps from -20 to 80 C in 5 C steps, one at each of 1.62, 1.8 and 1.98 V, on one thread. The 5 C grid holds the 10 C steps and both trim temperatures (25 and 70 C). The supply is changed with `alterparam` and `reset`, which keep the sample's mismatch draw (the 1.8 V sweep of a sample gives the same values before and after a 1.62 V sweep).

Every point is checked to be running before anything is computed from it. A point is running when vs is above 0.8 (kT/q) ln 8 and v2 - v1 is within 20 mV, so the loop is closed. A point that is not running is printed with its vs and v2 - v1 and fails the run, as does an ngspice error, a missing sweep file or a line that does not parse. The sweeps are written to `sweep.csv` in the run folder, with vs, vref, v1, v2, μ and the converted μ for every point.

The model's `trim` module then works on each sample as follows:

1. μ = 3 vs / vref at every point.
2. Each μ is converted by an ideal first-order incremental modulator of 8192 cycles started from a reset integrator (`model/modulator.py`), and the reading is the count of ones over 8192.
3. A gain and an offset on the reading are chosen so that the readings at 25 and 70 C at 1.8 V land exactly on the master curve's bit densities at those temperatures. A reading at 70 C that is not above the one at 25 C fails the run, since it means swapped trim points or a dead sensor.
4. The trimmed reading goes through the master curve to give a temperature.

| figure | definition |
|---|---|
| error_c | trimmed temperature less the simulated one, the value of largest magnitude with its sign, over every temperature and supply |
| untrimmed_c | the same for the master curve applied to the untrimmed reading |
| supply_shift_c | trimmed temperature at 1.62 or 1.98 V less the one at 1.8 V and the same temperature, largest magnitude with its sign |
| error_1v8_c | error_c over the 1.8 V points alone |
| trim_gain, trim_offset | the trim on the reading |

## Master curve

The master curve is T = c0 + c1 x + c2 x², with x = μ/(1 + μ), which is 3 ΔVGS/(VGS1 + 3 ΔVGS). It is fitted by least squares to the converted readings at 1.8 V of the trim bench at tt without mismatch, and every corner reads the same coefficients. `make master-curve` runs `signoff sim signoff/guardtherm.toml trim --corner tt --samples 0 --out build/master_curve` (with `--samples 0` the run folder is `tt` and its header sets MC_MM_SWITCH=0) and then `python3 -m model.fit_master_curve`, which writes `model/master_curve.py`. The fit needs only the 1.8 V points, so the target goes on to the fit when the bench fails elsewhere, and prints that it did. The fit itself fails on a missing table, a missing 1.8 V temperature or a 1.8 V point that is not running.

Coefficients from `make master-curve` on the schematic with estimated wire loads:

| c0 | c1 | c2 | worst residual at tt, 1.8 V |
|---|---|---|---|
| -266.431 | 1075.08 | -350.178 | 0.040 C |

A quadratic in μ itself, fitted to the same points, left a worst residual of 0.231 C, against the 0.2 C budget line for the master curve. One count of 8192 is about 0.06 C, so the quadratic in x sits near the quantisation of the readings.

## Results

Schematic of fe_pair, fe_core and fe_amp with estimated wire loads, through the ideal modulator, from `signoff sim signoff/guardtherm.toml trim --corner C --samples 0` (nominal) and `--samples 3` (seeds 1 to 3). Nothing is extracted, and the model's error and noise terms are not in the bench yet.

| corner | run | error_c | untrimmed_c | supply_shift_c | error_1v8_c | trim_gain |
|---|---|---|---|---|---|---|
| tt | nominal | -2.93 | -2.95 | -2.99 | 0.05 | 0.9998 |
| tt | sample 1 | -3.06 | -5.65 | -3.01 | -0.07 | 1.008 |
| tt | sample 2 | -3.04 | -3.76 | -2.99 | -0.07 | 1.002 |
| tt | sample 3 | -2.95 | -3.70 | -2.99 | -0.05 | 0.998 |
| ss | nominal | -3.09 | -7.76 | -3.08 | -0.07 | 1.031 |
| ss | sample 1 | -3.10 | -10.40 | -2.98 | -0.12 | 1.039 |
| ss | sample 2 | -3.08 | -8.52 | -3.02 | -0.07 | 1.032 |
| ss | sample 3 | -2.97 | -8.45 | -3.01 | 0.05 | 1.029 |
| ff | nominal | -3.21 | 7.54 | -3.05 | -0.17 | 0.979 |
| ff | sample 1 | -3.55 | 4.88 | -3.04 | -0.51 | 0.993 |
| ff | sample 2 | -3.37 | 6.70 | -3.01 | -0.36 | 0.983 |
| ff | sample 3 | -3.23 | 6.82 | -3.05 | -0.18 | 0.977 |

The trimmed error is set by the supply. The op amp's systematic offset follows the supply, so at 25 C ΔVGS moves by about 1.9 mV from 1.62 to 1.98 V at every corner, and in the nominal runs the trimmed reading moves by -2.0 to -3.1 C at 1.62 V and by +2.0 to +2.8 C at 1.98 V over the temperature range. At 1.8 V alone the trimmed error stays within 0.12 C at tt and ss and reaches -0.51 C at ff (sample 1).

One run takes about 3.2 s on one core, of which ngspice takes about 2.2 s, so 300 runs cost about 16 core-minutes.

## Design failures

- The first deck seeded every sweep with the supply bench's operating point, which holds the 1.8 V values of the nodes hung from vdda (trim, tt and ff). At 1.62 V the sweep fell back on gmin stepping from 25 to 35 C, which ended in the zero-current state (vs about 45 nV). The running solution exists there: the present deck finds it at tt, 1.62 V and 25 C with vs at 63.56 mV and v2 - v1 at -0.72 mV. Seeding vgp, iamp, iota and d1 at their offset from the supply removed every gmin step at tt, ss and ff. The same cause may lie behind the supply bench's failure below 1.64 V at tt and 27 C, which was not rerun with such a seed.
- With the default reltol, vs in a sweep was scattered by 30 to 60 µV from point to point, about 0.1 to 0.2 C (trim, tt, 1.62 V). The deck sets reltol = 1e-6 and vntol = 1e-9, and a sweep at reltol = 1e-5 then agrees within 1 µV.
- The quadratic master curve in μ left 0.23 C of residual at tt (see above).

## Open points

- The bench runs the schematic front end. The trimmed-error row asks for the extracted one.
- The OTA's offset under the same mismatch draw, the model's error terms and seeded trim-point noise are not in the bench yet. The modulator is the ideal core that they will extend.
- The iota load is a stand-in diode, not the OTA's bias input.
