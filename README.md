# guardtherm

guardtherm is a temperature-sensor IP for SKY130 that uses no bipolar junction, so it can sit beside the photodiodes of an optical heart-rate and SpO2 chip without injecting minority carriers. A self-biased subthreshold nMOS pair at an 8:1 current density gives a PTAT voltage ΔVGS and, from a replica of its first device, the reference VGS1. A first-order incremental delta-sigma converter balances 3C·ΔVGS against C·VGS1 (the difference of a 5C and a 4C array), so its bit density is μ = 3·ΔVGS/VGS1 and no external reference is needed. It converts once after each release of the power-down pin, for 2^osr cycles of a 2 MHz clock.

```
              vdda                                        vccd
               |                                            |
  pd ----+--> fe_core <--vgp-- fe_amp (nMOS lvt pair)   tsense_ctrl (SystemVerilog, on clkg)
         |    |  |  |  v1,v2 ------^                       |  ^    |
         |    |  |  +-- iamp --> fe_amp                    |  b    +--> count[13:0], done
         |    |  +----- iota --> int_ota              run, rst, chop
         |    vs  vref (replica VGS1)                      |  |
         |    |   |                                        v  |
  clk ---+-> clkgen --phases--> sampler <--> int_ota --> comparator --b--+
                               (MIM arrays, Cint)  (chopped, SC CMFB, vcm)
```

## Blocks

| block | file | contents |
|---|---|---|
| fe_core | ip/fe_core.sp | sensing pair MN1 (1 unit) and MN2 (8 units), res_high_po degeneration, PMOS mirrors, replica diode for vref, bias outputs iamp and iota, start-up, power-down switches |
| fe_amp | ip/fe_amp.sp | two-stage Miller op amp with an nfet_01v8_lvt input pair, closing the front-end loop |
| int_ota | ip/int_ota.sp | fully differential folded cascode with an NMOS pair, input and output choppers, switched-capacitor CMFB, vcm reference |
| comparator | ip/comparator.sp | StrongARM latch with a NAND SR latch |
| sampler | ip/sampler.sp | transmission-gate switches, cap_mim_m3_1 units of 25 fF: input arrays 3C, feedback arrays 5C and 4C, Cint = 8C a side, reset switches |
| clkgen | ip/clkgen.sp | clock gate of clk and pd, non-overlapping phases with early phases, complements, feedback gating by b, strobe, reset drive |
| tsense | ip/tsense.sp | the analog top, wiring only |
| tsense_ctrl | rtl/tsense_ctrl.sv | power-down synchroniser, 128-cycle settle, 2^osr counted decisions with the chop at the half, result register |

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdda | supply | 1.62 to 1.98 V | analog blocks, clock generator, switch drivers |
| vccd | supply | equal to vdda | logic and clock gate |
| vss | ground | 0 V | |
| clk | in | vccd | 2 MHz, 50 % duty, may run through power-down |
| pd | in | vccd | power-down, high turns every block off and stops the internal clock |
| osr[3:0] | in | vccd | conversion length 2^osr cycles, clamped to 6..13 |
| count[13:0] | out | vccd | ones counted over the conversion |
| done | out | vccd | high while count is valid, cleared by pd |

## Results

RESULTS_TABLE

## Set-up

The sign-off command `signoff` is a required tool; it is installed on the machines that build this IP, and only a run whose last line reads SIGNOFF PASS is signed off. ngspice with its XSPICE d_cosim bridge to Icarus Verilog, and the sky130A PDK under `$PDK_ROOT`, must also be present.

```
make
make test
```

`make` compiles the logic for cosimulation. `make test` prints the list of open items, `signoff/pending`, and runs `signoff run` on every configuration in `signoff/`. While designing, `make sim BENCH=chain CORNER=ss` runs one bench at one corner.
