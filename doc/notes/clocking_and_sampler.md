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

The kit's model card gives C = Ca·(w + dw)·(l + dw) with no perimeter term. At the nominal corner Ca = 2.0 fF/µm² and dw = 0.15 µm, so w = l = 3.39 µm gives 25.06 fF. The high and low capacitor corners give 29.5 fF and 21.1 fF. The card carries no bottom-plate parasitic. The schematic's estimated wire loads allowed about 0.5 fF a unit for the met3 plate, and since the sampler was drawn its extraction gives the plates' own capacitance (see the layout notes of the sampler).

Every switch is a transmission gate of nfet_01v8_lvt (L = 0.15 µm) and pfet_01v8_lvt (L = 0.35 µm, the device's minimum length). Regular devices would be nearly off at mid-rail at ss.

| switch | nfet W (µm) | pfet W (µm) | reason |
|---|---|---|---|
| top plate to vcm (p1) | 0.42 | 0.42 | injection mismatch |
| top plate to summing node (p2) | 0.42 | 2 | phase-2 settling at ss |
| bottom plates, reset | 1 | 2 | settling |

The summing nodes and vcm sit near 0.95 V in the channel (0.945 V at tt and 0.946 V at ss, from a transient of the channel with the clock stopped, in plain ngspice). At ss, −20 °C and 1.62 V the nfet of a top-plate switch is nearly off at that level (about 1.5 MΩ for W = 1 µm in a DC sweep outside the testbenches), so the pfet alone carries it. The pfet of W = 2 µm measured 9.2 kΩ, and one of 0.42 µm about 50 kΩ.

| port | function |
|---|---|
| vdda, vss | switch bulks |
| vs, vref | sampled ΔVGS and reference from the front end |
| vcm | top-plate level in phase 1 |
| sump, sumn | summing nodes, int_ota's inp and inn |
| outp, outn | integrator outputs (Cint_p to outn, Cint_n to outp) |
| p1 to rstib | clock generator outputs, in the clkgen port order |

### Charge injection

Because the top plates open first, only the top-plate switches' channel charge reaches the integrator. The share that a vcm switch leaves on its top plate at the end of phase 1 is transferred in phase 2, and the share that a summing-node switch releases to its top plate at the end of phase 2 is lost from Cint. Nominally the two cancel in part and the rest is common mode. Under mismatch each device adds about half of Cox·W·L·ΔVT to its side, which is an offset of the die that the OTA's chopper does not see. With the pfet_01v8_lvt's mismatch coefficient of 10.9 mV·µm against 5.5 mV·µm for the nfet, and its larger area, a 2/0.35 µm pfet gives about four times the charge spread of a 1/0.15 µm nfet.

The vcm switches only have to settle the top plates within phase 1, so they are minimum size. The summing-node pfet sets the series resistance in phase 2 and keeps its 2 µm. Its nfet conducts only at tt and ff and is minimum size. This pfet now holds most of the remaining injection spread. The spread referred to vs is ΔQ/6C and does not depend on Cint.

## Testbenches

Both testbenches drive clkgen from a 2 MHz clk with 2 ns edges through 1 kΩ, and pd, run, rst and b through 1 kΩ each. run rises 5 ns after the clk edge at 2.6 µs. In the clocks testbench the sampler, a stand-in of four TGs a phase for the OTA's CMFB switches, a stand-in for the comparator's clock input and 150 fF for the logic's clock pins load the outputs. In the switches testbench vs (54 mV through 22 kΩ) and vref (0.5 V through 10 kΩ) stand in for the front end, and 10 pF from each summing node to a vcm source stands in for the OTA's virtual ground. The vcm source is 0.95 V at every corner, the channel's level.

The non-overlap is the smallest gap, at half supply, between the last phase-1 edge (p1, p1d falling, p1b, p1db rising) and the first phase-2 edge, and the same the other way round, over four cycles. The settling error is read on every bottom plate 1 ns before the early phase starts to fall, against its source, relative to vs for the input arrays and to vref for the feedback arrays. The charge injection is the change of sump − sumn over eight cycles with vs = vref = 0 after the reset is released, divided by eight. Because the stand-in spreads the charge over 10.2 pF, the same charge at the integrator output is also given (scaled by 10.2 pF / Cint), and referred to vs (scaled by 10.2 pF / 6C). The top-plate settling error is the largest difference between a top plate and vcm at the end of phase 1, or its summing node at the end of phase 2, read at the same instants as the bottom plates and relative to vs.

## Results

Schematic with estimated wire loads, from `signoff sim` at each corner.

| figure | bench | tt | ss | ff | target |
|---|---|---|---|---|---|
| nonoverlap_ns | clocks | 11.79 | 17.39 | 9.24 | at least 5 at ff |
| phase2_ns | clocks | 235.01 | 228.29 | 238.20 | at least 220 at ss |
| strobe_delay_ns | clocks | 13.72 | 19.17 | 11.15 | about 10 to 20 |
| early_lead_ns | clocks | 1.23 | 1.73 | 1.02 | positive |
| fb_gap_ns | clocks | 13.83 | 20.76 | 10.78 | positive |
| clkgen_vdda_ua | clocks | 2.16 | 1.82 | 2.67 | |
| clkgen_vccd_ua | clocks | 0.61 | 0.55 | 0.70 | |
| pd_na | clocks | 0.22 | 0.18 | 1.13 | |
| settle_pct | switches | 0.00026 | 0.00026 | 0.0014 | 0.01 |
| settle_top_pct | switches | 0.0000040 | 0.00072 | 0.00000075 | 0.01 |
| inject_mv | switches | 0.00058 | 0.00051 | 0.00066 | |
| inject_out_mv | switches | 0.029 | 0.026 | 0.034 | |
| inject_vs_mv | switches | 0.039 | 0.035 | 0.045 | |
| inject_cm_mv | switches | −0.071 | −0.038 | −0.109 | |

With ten fixed-seed mismatch samples at tt (`--samples 10`), inject_out_mv ranged from −0.36 to 0.32 mV (σ 0.21 mV) and inject_vs_mv from −0.48 to 0.43 mV (σ 0.28 mV, about 0.5 % of ΔVGS). The same ten seeds run with the earlier sizing (every switch 1/2 µm) in plain ngspice, with this testbench, gave a mean of 0.14 mV and σ 0.30 mV at the output, and 0.12 mV without mismatch. The pairs share the summing-node pfets' draws, and the largest sample fell from 0.76 mV to 0.32 mV. The common-mode injection rose from −0.0045 to −0.071 mV a cycle at tt, because the smaller vcm switches no longer balance the summing-node switches. At the output that is about −3.6 mV a cycle of common mode, which the CMFB has to return.

The vccd current includes the 150 fF clock-tree stand-in, which alone draws about 0.54 µA at tt. The dynamic current of clkgen at 2 MHz is therefore about 2.2 µA at tt against its 3 µA share.

The nominal injection figures lie near the numerical floor and needed reltol = 1e-5 to converge.

## Crossings

`make crossings` ran each block's shortest bench at four crossings of the specification's ranges, through the scratch configuration `crossings/crossings.toml` (schematic, commit 5939352; these blocks have not changed since): ss, −20 °C, 1.98 V (slow and cold at high supply), ff, 80 °C, 1.62 V (fast and hot at low supply), ss, −20 °C, 1.62 V with low resistors and capacitors, and ff, 80 °C, 1.98 V with high ones.

| crossing | nonoverlap_ns | phase2_ns | strobe_delay_ns | clocks pd_na | switches settle_pct | switches inject_out_mv |
|---|---|---|---|---|---|---|
| ss, −20 °C, 1.98 V | 9.7 | 237.5 | 11.5 | 0.23 | 0.0003 | 0.021 |
| ff, 80 °C, 1.62 V | 14.2 | 232.3 | 16.4 | 0.90 | 0.0015 | 0.015 |
| ss, −20 °C, 1.62 V, low R and C | 17.4 | 228.3 | 19.2 | 0.18 | 0.0003 | 0.028 |
| ff, 80 °C, 1.98 V, high R and C | 9.2 | 238.2 | 11.1 | 1.13 | 0.0014 | 0.032 |

Every crossing keeps at least 5 ns of non-overlap and a phase 2 of at least 220 ns.

## Open points

- The injection spread under mismatch is σ 0.21 mV a cycle at the integrator output (0.28 mV on vs, about 0.5 % of ΔVGS) over ten samples at tt, now set mostly by the two summing-node pfets. Shrinking them to 1 µm or 0.42 µm was tried in scratch runs and slowed the integrator's phase-2 settling at ss (see the design failures). A further cut needs a faster OTA or larger units, since the spread referred to vs scales with 1/C.
- The 10 pF summing-node stand-in makes the charge split of the summing-node switch faster than the OTA's virtual ground would. The injection has not been measured with int_ota in place.
- settle_input_pct reads the same 0.00026 % at tt and ss. That is 0.14 µV, near the read resolution of a 54 mV node, so the figure is a bound.
- The complements lag their true outputs by one inverter. That skew has not been measured.
- The leakage of the lvt switches onto the summing nodes at ff, 80 °C has not been checked against the integrator.
- run is timed in the testbenches by a fixed offset from the clk edge, not derived from clkg.

## Design failures

Mid-rail switches. A transmission gate of regular nfet_01v8 (1 µm) and pfet_01v8 (2 µm) measured 115 to 330 kΩ within 50 mV of vcm at ss, −20 °C, 1.62 V, because body effect lifts both thresholds to near half the supply. This came from a DC sweep of one gate outside the testbenches at ss. The same gate in lvt devices measured 12 kΩ at worst, so every switch is lvt.

Power-down leakage. The clocks testbench at tt gave pd_vdda_na = 7.4 nA, almost all from clkgen alone (an operating point of clkgen with pd high gave 7.3 nA). The off pfet_01v8 at L = 0.15 µm leaks about 0.3 nA a micron. At L = 0.18 µm the clocks testbench gave 0.30 nA at tt but 18 nA on vdda at ff. At L = 0.25 µm it gives 0.23 nA at tt and 1.0 nA at ff.

Settling read at the edge. The first switches testbench read the bottom plates at the half-supply crossing of the early phase and gave settle_pct = 5.5 at tt. The top-plate switch's feedthrough was kicking the bottom plates at that moment. The plates are now read 1 ns before the early phase starts to fall.

Top-plate injection under mismatch. With every switch at 1/2 µm the switches testbench at tt gave an injection spread of σ 0.28 mV a cycle at the integrator output (two samples), about 0.4 mV on vs. Runs at tt in plain ngspice with the mismatch of one switch group at a time (the other devices' draws cancelled through the model's mult term) showed that the pfets of the four top-plate switches carried nearly all of it. The vcm switches' pfets and the summing-node switches' pfets contributed alike (0.03 to 0.33 mV a group over two seeds), their nfets 0.01 to 0.06 mV, and the bottom-plate switches, reset switches and capacitors together 0.006 mV in the one seed run. The vcm switches were cut to 0.42/0.42 µm and the summing-node nfet to 0.42 µm.

Minimum summing-node switch. A summing-node pfet of 0.42 µm would have cut the spread further, but a shortened copy of the integrator's settling testbench at ss (plain ngspice, a 125 mV step) settled to 0.1 % in 221 ns against 166 ns with the 2 µm pfet, and 191 ns with a 1 µm pfet (the vcm switches at minimum size in both trials). The switch's 50 kΩ in series with the 300 fF of top plates slows the loop. The pfet stays at 2 µm, which gave 116 ns at tt against 113 ns with the old 1 µm nfet.

NMOS-only top-plate switches. At 0.95 V and ss the nfet_01v8_lvt of a top-plate switch is nearly off (1.5 MΩ at W = 1 µm, 26 MΩ for a regular nfet_01v8, DC sweep outside the testbenches), so an NMOS-only top-plate switch is not usable at that level. A regular pfet_01v8 at L = 0.15 µm has half the mismatch coefficient but measured 186 kΩ at W = 1 µm against 19 kΩ for the lvt device, which loses more than it gains.

Time step. The clocks testbench with a 1 ns print step gave a non-overlap of 10.75 ns at tt against 11.58 ns with 0.2 ns, because the default maximum step follows the print step. It runs at 0.3 ns, which agreed with 0.2 ns within 0.01 ns. The injection figure moved between 0.4 and 2 µV a cycle with the step until the tolerances were tightened.
