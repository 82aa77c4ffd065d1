# guardtherm

guardtherm is a temperature-sensor IP for SKY130 that uses no bipolar junction, so it can sit beside the photodiodes of an optical heart-rate and SpO2 chip without injecting minority carriers. A self-biased subthreshold nMOS pair at an 8:1 current density gives a PTAT voltage ΔVGS and, from a replica of its first device, the reference VGS1. A first-order incremental delta-sigma converter balances 3C·ΔVGS against C·VGS1 (the difference of a 5C and a 4C array), so its bit density is μ = 3·ΔVGS/VGS1 and no external reference is needed. It converts once after each release of the power-down pin, for 2^osr cycles of a 2 MHz clock.

```
              vdda                                              vccd
               |                                                  |
  pd ----+--> frontend: fe_pair (drawn) + fe_core + fe_amp    tsense_ctrl (SystemVerilog, on clkg)
         |    |  |  +-- iota --> int_ota                         |  ^    |
         |    vs  vref (replica VGS1)                            |  b    +--> count[13:0], done
         |    |   |                                         run, rst, chop
         |    v   v                                              v  |
  clk ---+-> clkgen --phases--> sampler <--> int_ota --> comparator --b--+
                               (MIM arrays, Cint)  (chopped, SC CMFB, vcm)
```

## Results

The figures below come from `signoff sim signoff/guardtherm.toml BENCH --corner X` at commit a7c8b59 (the design as it stands), one bench at one corner. fe_pair is drawn, and its extracted netlist (Magic's, with the parallel fingers merged) is simulated in every bench. fe_core, fe_amp and the converter are schematics with estimated wire loads. The trim bench converts through the model's ideal incremental modulator, so its figures do not yet carry the model's error and noise terms.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| conversion_typical, count less 64·μ (chain) | ±2 counts | 0.39 | | | met |
| conversion, count less 64·μ (chain) | ±2 counts | 0.39 | 0.22 | 0.46 | met |
| trimmed_error, 100 samples (trim) | ±2.5 °C | −0.14 to 0.23 | −0.28 to 0.09 | 0.25 to 1.11 | met, ideal modulator |
| trimmed_error_stretch (trim) | ±2.0 °C | as above | | | met, ideal modulator |
| untrimmed_spread, 3σ about the mean (trim) | none | −7.84 to 7.66 °C | −11.97 to 0.35 °C | 0.34 to 11.29 °C | printed |
| bit_density μ (density, −20 and 80 °C, 1.62 and 1.98 V) | 0.15 to 0.85 | 0.335 to 0.572 | 0.326 to 0.556 | 0.343 to 0.589 | met |
| startup, settle of ΔVGS to 25 µV (startup) | 50 µs | | 38.65 µs | | met |
| loop_phase_margin (loop) | 45° | 64.2° | 61.8° | 65.4° | met |
| opamp_offset_sigma, 100 samples (offset) | 0.5 mV | 0.396 mV | | | met |
| dvgs_supply_shift, project's own row (supply, −20, 27 and 80 °C) | ±0.2 mV | 0.005 to 0.022 mV | 0.002 to 0.020 mV | 0.009 to 0.024 mV | met |
| ota_phase_margin (ota) | 45° | 81.4° | 81.0° | 80.9° | met |
| cmfb_phase_margin (ota) | 45° | 89.2° | 86.4° | 89.6° | met |
| active_power (chain) | 100 µW | 64.60 µW | | | met, logic on the kit's cell SPICE |
| power_down_current (idle) | 50 nA | 7.32 nA | | | met, logic on the kit's cell SPICE |
| model_agreement, resolution | | | | | open, the model is not built yet |
| flow_violations, flow_setup_slack, flow_hold_slack, worst of the slow and fast Liberty views (flow, `make flow` at commit f6ffb25) | 0, 0 ns, 0 ns | 0, 292.93 ns, 0.1149 ns | | | met, routed layout of the logic |
| logic_bench, logic_reset | | | | | open, not built yet |
| pair_density, drawn core alone (pair, `signoff run signoff/guardtherm_fe.toml` at commit 8e34f51) | 0.15 to 0.85 | 0.325 to 0.587 over all corners | | | met, with DRC and LVS clean |

The OTA's figures come from the ota bench at commit 287f62a, and int_ota has not changed since. The two power rows come from the chain and idle benches at tt with their post scripts, which simulate the logic's gate netlist on the kit's cell SPICE (logic power notes). Of the active power the logic draws 1.74 µW and the analog part 62.87 µW, and of the power-down current the logic draws 2.41 nA and the analog part 4.91 nA. The kit's cells carry no junction areas, which leaves the logic's active power about 13 % low.

Other figures of the same runs:

| figure | bench | tt | ss | ff |
|---|---|---|---|---|
| μ at the operating point | chain | 0.4313 | 0.3247 | 0.5866 |
| count of 64 | chain | 28 | 21 | 38 |
| analog power, pd release to done | chain | 62.9 µW | 32.7 µW | 111.9 µW |
| of which the settle, and the counting | chain | 71.0 and 46.3 µW | 33.7 and 30.7 µW | 133.4 and 68.2 µW |
| output common mode at the first counted edge, less vcm | chain | 1.8 mV | 2.5 mV | 5.2 mV |
| chop toggled at counted cycle | chain | 32 | 32 | 32 |
| sampled μ less μ at DC | density | +0.31 to +0.44 % | +0.29 to +0.52 % | +0.31 to +0.38 % |
| sampled vref less vref at DC | density | +0.09 to +0.12 % | +0.09 to +0.14 % | +0.07 to +0.09 % |
| op amp gain | loop | 83.6 dB | 82.9 dB | 82.6 dB |
| loop crossover | loop | 0.16 MHz | 0.13 MHz | 0.20 MHz |
| change of the trimmed reading from 1.8 V to 1.62 or 1.98 V, 100 samples | trim | ±0.065 °C | ±0.067 °C | ±0.063 °C |
| area of the drawn fe_pair | guardtherm_fe | 5,782 µm² | | |
| gated clock swing in power-down | idle | 0.014 mV | | |
| start-up under mismatch, 30 samples at −20 °C, 1.62 and 1.98 V (`make startup-mismatch`) | startup | | 32.7 to 50.15 µs and 15.1 to 48.1 µs, one sample over 50 µs | |

The open items, with their reasons, are listed in `signoff/pending`, which `make test` prints.

## Set-up

The sign-off command `signoff` is a required tool; it is installed on the machines that build this IP, and only a run whose last line reads SIGNOFF PASS is signed off. ngspice with its XSPICE d_cosim bridge to Icarus Verilog, Yosys with read_slang, Magic, Netgen, KLayout, Python 3 with NumPy, the sky130A PDK under `$PDK_ROOT`, and OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD must also be present. `make plots` also needs Matplotlib.

```
make
make test
```

`make` compiles the logic for cosimulation, maps it with Yosys to a gate netlist on the kit's sky130_fd_sc_hd cells for the power benches' post scripts (`make gates`), draws fe_pair with Magic into `build/layout/`, and writes its extracted netlist with the parallel fingers merged, which the sign-off configurations simulate. `make test` runs the unit tests of the model and the layout scripts, prints the list of open items, `signoff/pending`, and runs `signoff run` on every configuration in `signoff/`: `guardtherm.toml` for the channel (kind models) and `guardtherm_fe.toml` for the drawn core (kind analog, DRC, LVS and one row).

| target | what it does |
|---|---|
| `make sim BENCH=chain CORNER=ss` | one bench at one corner |
| `make master-curve` | refits the master curve at tt without mismatch and writes `model/master_curve.py` |
| `make layout-png` | draws `doc/fe_pair.png` from the GDS |
| `make crossings` | each block's shortest bench at the crossings of the ranges |
| `make startup-mismatch` | the startup bench with 30 mismatch samples at ss, −20 °C, 1.62 and 1.98 V |
| `make ramp` | power-on with pd high, and with pd low followed by a pd pulse |
| `make flow` | the logic through the stock OpenROAD flow, timed at the slow and fast corners, in `build/flow` |

![fe_pair layout](doc/fe_pair.png)

## Blocks

| block | file | contents |
|---|---|---|
| fe_pair | ip/fe_pair.sp | the drawn matched core: sensing pair MN1 (1 unit) and MN2 (8 units), replica diode for vref, PMOS mirrors, the op amp's nfet_01v8_lvt input pair |
| fe_core | ip/fe_core.sp | res_high_po degeneration, bias outputs iamp and iota, start-up with its timer, power-down switches |
| fe_amp | ip/fe_amp.sp | the rest of the two-stage Miller op amp: load, tail, PMOS second stage with a degenerated sink, compensation |
| frontend | ip/frontend.sp | wiring of fe_pair, fe_core and fe_amp |
| int_ota | ip/int_ota.sp | fully differential folded cascode with an NMOS pair, input and output choppers, switched-capacitor CMFB, vcm reference |
| comparator | ip/comparator.sp | StrongARM latch with a NAND SR latch |
| sampler | ip/sampler.sp | transmission-gate switches, cap_mim_m3_1 units of 25 fF: input arrays 3C, feedback arrays 5C and 4C, Cint = 8C a side, reset switches |
| clkgen | ip/clkgen.sp | clock gate of clk and pd, non-overlapping phases with early phases, complements, feedback gating by b, strobe, reset drive |
| tsense | ip/tsense.sp | the analog top, wiring only |
| model | model/ | ideal first-order incremental modulator, two-point trim and master curve (generated by `make master-curve`) |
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
