# guardtherm

guardtherm is a temperature-sensor IP for SKY130 that uses no bipolar junction, so it can sit beside the photodiodes of an optical heart-rate and SpO2 chip without injecting minority carriers. A self-biased subthreshold nMOS pair at an 8:1 current density gives a PTAT voltage ΔVGS and, from a replica of its first device, the reference VGS1. A first-order incremental delta-sigma converter balances 3C·ΔVGS against C·VGS1 (the difference of a 5C and a 4C array), so its bit density is μ = 3·ΔVGS/VGS1 and no external reference is needed. It converts once after each release of the power-down pin, for 2^osr cycles of a 2 MHz clock.

```
              vdda                                              vccd
               |                                                  |
  pd ----+--> frontend: fe_pair + fe_core + fe_amp (drawn)    tsense_ctrl (SystemVerilog, on clkg)
         |    |  |  +-- iota --> int_ota                         |  ^    |
         |    vs  vref (replica VGS1)                            |  b    +--> count[13:0], done
         |    |   |                                         run, rst, chop
         |    v   v                                              v  |
  clk ---+-> clkgen --phases--> sampler <--> int_ota --> comparator --b--+
                               (MIM arrays, Cint)  (chopped, SC CMFB, vcm)
```

## Results

The datasheet, `doc/datasheet.md`, gives every figure with its conditions, source and run. The rows of the specification stand as follows, from `signoff run` on `signoff/guardtherm.toml` at commit f1f6aa6 and on `signoff/guardtherm_adc.toml` and `signoff/guardtherm_fe.toml` at commit eef04ab, whose circuits, benches and model are the same. Each printed SIGNOFF PASS. The front end (fe_pair, fe_core and fe_amp), the sampler and int_ota are drawn, and their extracted netlists (Magic's, with the parallel fingers merged) are simulated in every bench, with estimated wires between the front end's three blocks. The comparator and clkgen are schematics with estimated wire loads, and the logic is its gate netlist on the kit's cell SPICE in both power rows.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| conversion_typical and conversion, count less 64·μ | ±2 counts | 0.52 | 0.33 | 0.69 | chain |
| model_agreement, the model's count less the transistors' | ±2 counts | 0 | 0 | −1 | model against chain |
| trimmed_error, worst error of a sample (largest magnitude, with its sign), lowest and highest of 100 samples | ±2.5 °C | −0.24 to 0.27 | −0.40 to 0.15 | −0.14 to 0.75 | model, trim |
| trimmed_error_stretch | ±2.0 °C | met | met | met | same |
| one_point_error, the project's own row, worst error of a sample as above | ±2.5 °C | −1.20 to 1.04 | −1.47 to −0.12 | −0.16 to 1.71 | same |
| untrimmed_spread, 3σ about the mean | printed | −7.79 to 7.51 °C | −11.52 to 0.08 °C | −0.38 to 11.11 °C | same |
| resolution, rms of an 8192-cycle conversion | 0.2 °C | 0.066 °C | 0.073 °C | 0.061 °C | model with noise from .noise |
| bit_density μ, −20 and 80 °C, 1.62 and 1.98 V | 0.15 to 0.85 | 0.333 to 0.570 | 0.325 to 0.554 | 0.342 to 0.586 | density |
| startup, ΔVGS within 25 µV, sampled by the clocked converter, for the decisions b in that run, which the bench does not record | 50 µs | | 18.65 µs; missed when b toggles through the settle, listed in `signoff/pending` | | startup, clocked converter |
| loop_phase_margin | 45° | 86.5° | 85.6° | 88.2° | loop |
| opamp_offset_sigma, 100 samples | 0.5 mV | 0.384 mV | | | offset |
| ota_phase_margin and cmfb_phase_margin | 45° | 84.8° and 91.6° | 89.3° and 91.0° | 84.1° and 91.7° | ota |
| active_power, pd release to done | 100 µW | 63.7 µW | | | chain |
| power_down_current | 50 nA | 7.5 nA | | | idle |
| logic_bench and logic_reset | 0 and 0 | 0 and 0 | | | logic, Icarus |
| flow_violations, flow_setup_slack and flow_hold_slack, worst of the slow and fast views | 0, 0 ns, 0 ns | 0, 292.9 ns, 0.115 ns | | | flow, routed logic |
| dvgs_supply_shift, the project's own row | ±0.2 mV | 0.039 to 0.044 mV | 0.033 to 0.041 mV | 0.047 to 0.049 mV | supply |
| integrator_leak, the project's own row | 5e-4 a cycle | 2.4e-4 | 2.4e-4 | 2.6e-4 | model, noise |
| pair_density, drawn pair alone (guardtherm_fe) | 0.15 to 0.85 | 0.332 to 0.567 | 0.323 to 0.550 | 0.340 to 0.583 | pair |
| core_startup, front end alone (guardtherm_fe) | 50 µs | | 19.42 µs | | frontend |
| amp_loop_phase_margin (guardtherm_fe) | 45° | 86.5° | 85.6° | 88.2° | loop |
| sampler_density, drawn arrays (guardtherm_adc) | 0.15 to 0.85 | 0.333 to 0.570 | 0.325 to 0.554 | 0.342 to 0.586 | density |
| ota_loop_phase_margin and ota_cmfb_phase_margin (guardtherm_adc) | 45° | 84.8° and 91.6° | 89.3° and 91.0° | 84.1° and 91.7° | ota, with the drawn sampler |

A sample's errors of the other sign are smaller in magnitude than its worst error and are not in the trim rows' figures; the datasheet's plot of the error before and after trim shows every error.

guardtherm_fe and guardtherm_adc also pass DRC (KLayout's deck and Magic's full rules) and LVS on the drawn blocks: fe_pair 5,782, fe_core 2,944, fe_amp 6,210, sampler 4,266 and int_ota 7,013 µm². The drawn sampler's input array stands 3.010 times the difference of its 5C and 4C arrays on both sides, against 3 in the schematic. The trim bench's estimate of the end-of-phase departure of vs and vref is not yet within a tenth of the chain's transient, and the drawn int_ota settles more slowly than its allowance at ss. Both are listed in `signoff/pending` with the other open items: the start-up, which misses whenever b toggles through the settle and not only under mismatch, and vs's dependence on the converter's decision, set out in the front-end notes. The locked limits also set rows on the drawn comparator and clkgen in guardtherm_adc and rows on the whole channel's extraction in `signoff/guardtherm_top.limits.toml`. Neither the two blocks nor the analog top is drawn yet, so those rows stand in `signoff/pending` as not built, and guardtherm_adc prints SIGNOFF OPEN, which is not signed off. `make test` prints that list.

Six planted faults are [[fault]] entries, each a patch applied to a copy: `miller_to_ground` (the Miller capacitor's plate on vss in the schematic and the drawing alike, so that LVS still matches, caught by loop_phase_margin on the rebuilt extraction), `ota_sink_length` (int_ota's sinks at the minimum length in the schematic and the drawing alike, so the OTA's gain falls on the rebuilt extraction, caught by integrator_leak), `chop_late` (caught by logic_bench), in the front end's configuration `floating_mn2` and `fe_core_segment_short`, and in the converter's configuration `sampler_unit_slip` (a 5C unit wired into the 4C array). The last three are refused by the extraction match of `make layout`.

## Set-up

The sign-off command `signoff` is a required tool; it is installed on the machines that build this IP, and only a run whose last line reads SIGNOFF PASS is signed off. ngspice with its XSPICE d_cosim bridge to Icarus Verilog, Yosys with read_slang, Magic, Netgen, KLayout, Python 3 with NumPy, the sky130A PDK under `$PDK_ROOT`, and OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD must also be present. `make plots` also needs Matplotlib.

```
make
make test
```

`make` compiles the logic for cosimulation, maps it with Yosys to a gate netlist on the kit's sky130_fd_sc_hd cells for the power benches' post scripts (`make gates`), draws fe_pair, fe_core, fe_amp, the sampler and int_ota with Magic into `build/layout/`, and writes their extracted netlists with the parallel fingers merged, which the sign-off configurations simulate. `make test` runs the unit tests of the model and the layout scripts, prints the list of open items, `signoff/pending`, and runs `signoff run` on every configuration in `signoff/`: `guardtherm.toml` for the channel (kind models), `guardtherm_fe.toml` for the drawn front end and `guardtherm_adc.toml` for the converter's drawn blocks (both kind analog, with DRC, LVS and rows on the drawn blocks).

| target | what it does |
|---|---|
| `make sim BENCH=chain CORNER=ss` | one bench at one corner |
| `make master-curve` | refits the master curve at tt without mismatch and writes `model/master_curve.py` |
| `make layout-png` | draws the pictures of the five drawn blocks, `doc/<block>.png`, from the GDS |
| `make crossings` | each block's shortest bench at the crossings of the ranges |
| `make startup-mismatch` | the startup bench with 100 mismatch samples at ss, −20 °C, 1.62 and 1.98 V |
| `make ramp` | power-on with pd high, and with pd low followed by a pd pulse |
| `make flow` | the logic through the stock OpenROAD flow, timed at the slow and fast corners, in `build/flow` |
| `make gates` | the logic's gate netlist on the kit's cell SPICE, in `build/logic`, for the power rows |
| `make plots` | the trim bench at tt, ss and ff with its samples, then `doc/trimmed_error.png` and `doc/bit_density.png` |
| `make attribution` | the untrimmed spread of the last `make test` split into the sensing pair, the mirrors, the op amp and the replica |
| `make logic-window` | the chain's logic power over the whole window beside the post script's short window, on saved waveforms |

![fe_pair layout](doc/fe_pair.png) ![fe_core layout](doc/fe_core.png)

![fe_amp layout](doc/fe_amp.png)

![sampler layout](doc/sampler.png) ![int_ota layout](doc/int_ota.png)

## Blocks

| block | file | contents |
|---|---|---|
| fe_pair | ip/fe_pair.sp, layout/fe_pair.tcl | the drawn matched core: sensing pair MN1 (1 unit) and MN2 (8 units), replica diode for vref, PMOS mirrors, the op amp's nfet_01v8_lvt input pair |
| fe_core | ip/fe_core.sp, layout/fe_core.tcl | res_high_po degeneration, bias outputs iamp and iota, start-up with its timer, power-down switches |
| fe_amp | ip/fe_amp.sp, layout/fe_amp.tcl | the rest of the two-stage Miller op amp: load, tail, PMOS second stage with a degenerated sink, compensation |
| frontend | ip/frontend.sp | wiring of fe_pair, fe_core and fe_amp, with the estimated wires between them |
| int_ota | ip/int_ota.sp, layout/int_ota.tcl | fully differential folded cascode with an NMOS pair, input and output choppers, switched-capacitor CMFB, vcm reference |
| comparator | ip/comparator.sp | StrongARM latch with a NAND SR latch |
| sampler | ip/sampler.sp, layout/sampler.tcl | transmission-gate switches, cap_mim_m3_1 units of 25 fF in one common-centroid matrix with a dummy ring: input arrays 3C, feedback arrays 5C and 4C, Cint = 8C a side, reset switches |
| clkgen | ip/clkgen.sp | clock gate of clk and pd, non-overlapping phases with early phases, complements, feedback gating by b, strobe, reset drive |
| tsense | ip/tsense.sp | the analog top, wiring only |
| model | model/ | the model of error and noise (front-end fits, converter with its error terms, noise from .noise), its block simulations, the two-point and one-point trims, the master curve (generated by `make master-curve`) and the attribution of the untrimmed spread |
| tsense_ctrl | rtl/tsense_ctrl.sv | power-down synchroniser, 128-cycle settle, 2^osr counted decisions with the chop at the half, result register |
| logic power | logic/ | synthesis script, gate netlist writer and the post scripts' simulation of the gate netlist on the kit's cell SPICE |

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdda | supply | 1.62 to 1.98 V | analog blocks, clock generator, switch drivers |
| vccd | supply | equal to vdda | logic and clock gate |
| vss | ground | 0 V | |
| clk | in | vccd | 2 MHz, 50 % duty, may run through power-down |
| pd | in | vccd | power-down, high turns every block off and stops the internal clock; must be high while vdda and vccd ramp and for at least 2 µs after both are in range |
| osr[3:0] | in | vccd | conversion length 2^osr cycles, clamped to 6..13 |
| count[13:0] | out | vccd | ones counted over the conversion |
| done | out | vccd | high while count is valid, cleared by pd |
