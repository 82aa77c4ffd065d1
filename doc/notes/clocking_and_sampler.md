# Clock generator and sampler

## Clock generator

The clock generator (clkgen) is static CMOS written from sky130_fd_pr__nfet_01v8 and __pfet_01v8 devices. No kit standard cell is used.

The clock gate is a NAND of clk and the inverted pd followed by an inverter, so clkg is held low while pd is high. The gate, its pd inverter and the clkg buffer run on vccd. clk drives the NMOS at the vss end of the NAND stack, so in power-down a running clk only toggles a grounded inner node and no supply charge flows. Everything after the gate runs on vdda.

Phase 2 is requested while clkg is low and run is high, and phase 1 otherwise. The requests feed a NOR latch with one chain a phase. Each chain gives an early node (p1, p2), a delayed node two inverters (L = 0.8 µm) later (p1d, p2d) and a hold node two long-channel stages (L = 4 µm) after the delayed one. The hold node of one phase releases the NOR of the other, so the other phase rises only after the delayed signal has fallen and the hold delay has passed. Each early and delayed node drives a true and complement driver. The complement comes one inverter later than the true output.

The feedback drives are fb2 = p2d AND b and fb1 = p1d OR (p2d AND NOT b), taken from the delayed nodes. They share the non-overlap of the phases, so fb1 and fb2 never overlap. The comparator strobe stb is the AND of the phase-1 request, run and the hold node of phase 1 delayed by two more stages. It rises after the non-overlap delay and falls as soon as the phase-1 request ends, ahead of p1. While run is low the generator rests in phase 1 with stb low. When run rises, phase 1 is already running, so that first strobe follows run by a few gate delays instead of p1. The reset drive gives rsti and rstib from rst.

Every PMOS in the logic is drawn at L = 0.25 µm. At L = 0.15 µm a pfet_01v8 leaks about 0.3 nA a micron at tt, and at 0.18 µm still about 0.9 nA a micron at ff, 80 °C.

| port | direction | domain | function |
|---|---|---|---|
| vdda | supply | | phase generator and drivers |
| vccd | supply | | clock gate and clkg buffer |
| vss | ground | | |
| clk | in | vccd | 2 MHz clock |
| pd | in | vccd | power-down, high stops clkg |
| run | in | vccd | enables phase 2, changes a few ns after clkg rises |
| rst | in | vccd | integrator reset |
| b | in | vdda | comparator decision, stable through phase 2 |
| clkg | out | vccd | gated clock for the logic |
| p1, p1b, p1d, p1db | out | vdda | phase 1, early and delayed, with complements |
| p2, p2b, p2d, p2db | out | vdda | phase 2, early and delayed, with complements |
| fb1, fb1b, fb2, fb2b | out | vdda | feedback array drives |
| rsti, rstib | out | vdda | reset switch drive |
| stb | out | vdda | comparator strobe |

The final drivers are sized for about 20 switch gates on p1 and p2 (2/4 µm) and about 12 on the others (1.5/3 µm).

## Sampler

The sampler contains the input arrays (3C a side), the feedback arrays (5C and 4C a side) and the integrating capacitors (Cint = 8C a side), with the switch positions of the channel interface. Every unit is its own sky130_fd_pr__cap_mim_m3_1 instance with its top plate (c0) on the summing-node side. Each side's arrays share one top-plate net, which is switched to vcm on p1 and to the summing node on p2. A reset switch on rsti lies across each Cint.

The kit's model card gives C = Ca·(w + dw)·(l + dw) with no perimeter term. At the nominal corner Ca = 2.0 fF/µm² and dw = 0.15 µm, so w = l = 3.39 µm gives 25.06 fF. The high and low capacitor corners give 29.5 fF and 21.1 fF. The card carries no bottom-plate parasitic, so the bottom-plate wire loads include about 0.5 fF a unit for the met3 plate.

Every switch is a transmission gate of nfet_01v8_lvt (W = 1 µm, L = 0.15 µm) and pfet_01v8_lvt (W = 2 µm, L = 0.35 µm, the device's minimum length).

| port | function |
|---|---|
| vdda, vss | switch bulks |
| vs, vref | sampled ΔVGS and reference from the front end |
| vcm | top-plate level in phase 1 |
| sump, sumn | summing nodes, int_ota's inp and inn |
| outp, outn | integrator outputs (Cint_p to outn, Cint_n to outp) |
| p1 to rstib | clock generator outputs, in the clkgen port order |

## Testbenches

Both testbenches drive clkgen from a 2 MHz clk with 2 ns edges through 1 kΩ, and pd, run, rst and b through 1 kΩ each. run rises 5 ns after the clk edge at 2.6 µs. In the clocks testbench the sampler, a stand-in of four TGs a phase for the OTA's CMFB switches, a stand-in for the comparator's clock input and 150 fF for the logic's clock pins load the outputs. In the switches testbench vs (54 mV through 22 kΩ) and vref (0.5 V through 10 kΩ) stand in for the front end, and 10 pF from each summing node to a vcm source stands in for the OTA's virtual ground.

The non-overlap is the smallest gap, at half supply, between the last phase-1 edge (p1, p1d falling, p1b, p1db rising) and the first phase-2 edge, and the same the other way round, over four cycles. The settling error is read on every bottom plate 1 ns before the early phase starts to fall, against its source, relative to vs for the input arrays and to vref for the feedback arrays. The charge injection is the change of sump − sumn over eight cycles with vs = vref = 0 after the reset is released, divided by eight. Because the stand-in spreads the charge over 10.2 pF, the same charge at the integrator output is also given (scaled by 10.2 pF / Cint).

## Results

Schematic with estimated wire loads, from `signoff sim` at each corner.

| figure | bench | tt | ss | ff | target |
|---|---|---|---|---|---|
| nonoverlap_ns | clocks | 11.87 | 17.41 | 9.38 | at least 5 at ff |
| phase2_ns | clocks | 234.95 | 228.39 | 237.76 | at least 220 at ss |
| strobe_delay_ns | clocks | 13.84 | 19.17 | 11.15 | about 10 to 20 |
| early_lead_ns | clocks | 1.28 | 1.73 | 1.04 | positive |
| fb_gap_ns | clocks | 13.89 | 20.86 | 10.85 | positive |
| clkgen_vdda_ua | clocks | 2.26 | 1.88 | 2.89 | |
| clkgen_vccd_ua | clocks | 0.61 | 0.55 | 0.69 | |
| pd_na | clocks | 0.28 | 0.24 | 1.20 | |
| settle_pct | switches | 0.00026 | 0.00026 | 0.0016 | 0.01 |
| inject_mv | switches | 0.0022 | 0.00078 | 0.0033 | |
| inject_out_mv | switches | 0.11 | 0.040 | 0.17 | |

The vccd current includes the 150 fF clock-tree stand-in, which alone draws about 0.54 µA at tt. The dynamic current of clkgen at 2 MHz is therefore about 2.3 µA at tt against its 3 µA share.

With four fixed-seed mismatch samples at tt (`--samples 4`) inject_mv ranged from −0.0042 to 0.0084 (σ 0.0061), that is −0.22 to 0.43 mV a cycle at the integrator output (σ 0.31 mV). The nominal figures lie near the numerical floor and needed reltol = 1e-5 to converge.

## Open points

- The differential charge injection under mismatch (σ about 0.3 mV a cycle at the output, four samples) is equivalent to about 0.4 mV on vs, about 0.8 % of ΔVGS. The lvt PMOS of each top-plate switch holds about four times the channel charge of its NMOS (an estimate from the gate areas), so it is the likely source. A narrower PMOS, or an NMOS-only summing-node switch, should be tried against the settling margin, and a longer mismatch run is needed.
- The complements lag their true outputs by one inverter. That skew has not been measured.
- The leakage of the lvt switches onto the summing nodes at ff, 80 °C has not been checked against the integrator.
- The crossings of the specification's ranges (slow and cold at high supply, fast and hot at low supply) have not been run.
- run is timed in the testbenches by a fixed offset from the clk edge, not derived from clkg.

## Design failures

Mid-rail switches. A transmission gate of regular nfet_01v8 (1 µm) and pfet_01v8 (2 µm) measured 115 to 330 kΩ within 50 mV of vcm at ss, −20 °C, 1.62 V, because body effect lifts both thresholds to near half the supply. This came from a DC sweep of one gate outside the testbenches at ss. The same gate in lvt devices measured 12 kΩ at worst, so every switch is lvt.

Power-down leakage. The clocks testbench at tt gave pd_vdda_na = 7.4 nA, almost all from clkgen alone (an operating point of clkgen with pd high gave 7.3 nA). The off pfet_01v8 at L = 0.15 µm leaks about 0.3 nA a micron. At L = 0.18 µm the clocks testbench gave 0.30 nA at tt but 18 nA on vdda at ff. At L = 0.25 µm it gives 0.23 nA at tt and 1.0 nA at ff.

Settling read at the edge. The first switches testbench read the bottom plates at the half-supply crossing of the early phase and gave settle_pct = 5.5 at tt. The top-plate switch's feedthrough was kicking the bottom plates at that moment. The plates are now read 1 ns before the early phase starts to fall.

Time step. The clocks testbench with a 1 ns print step gave a non-overlap of 10.75 ns at tt against 11.58 ns with 0.2 ns, because the default maximum step follows the print step. It runs at 0.3 ns, which agreed with 0.2 ns within 0.01 ns. The injection figure moved between 0.4 and 2 µV a cycle with the step until the tolerances were tightened.
