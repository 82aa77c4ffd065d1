# Converter amplifiers

## Integrator OTA (int_ota)

The integrator OTA is a fully differential folded cascode with an nfet_01v8_lvt input pair. The lvt pair keeps about 0.3 V across the tail at the slow corner with the input common mode at vcm. The folding sources, the tail and the common-mode controlled sinks are built from units of the bias diodes' own geometry, so the sink current (source current less half the tail) follows the bias current without a width-ratio error. Chopper transmission gates sit at both the inputs and the outputs. With chop low the path is straight, and with chop high both inputs and both outputs are swapped. The complement of chop is made by an inverter inside the block.

The bias current of about 1 µA is pulled out of ibias by the front end's NMOS sink and received in a PMOS diode. Every bias voltage is mirrored from it: vbn (tail and the common-mode bias level), and the cascode biases vbnc and vbpc, each from a replica of its cascode above a triode device that sets the headroom of the device below. The common-mode reference vcm is the gate-source voltage of an NMOS diode plus the drop of a 130 kΩ res_high_po, both fed by one 1 µA mirror output, and it is decoupled by a 0.9 pF cap_mim_m3_1.

The common-mode feedback is switched-capacitor. One 25 fF unit per side (Cc) is tied permanently from each output to the control node vc, which drives the sinks. A second unit per side (Cs) is charged to vcm minus vbn on p1 and placed between its output and vc on p2. Over the refreshes the output common mode settles where vc equals the gate voltage that the sinks need, so its offset from vcm equals the difference between that voltage and vbn.

With pd high the ibias and vbpc nodes are clamped to vdda, and vbn, vbnc, vc and the vcm diode gate are clamped to vss, so no bias path stays on. An operating point in plain ngspice at tt with pd high drew 0.38 nA.

| port | function |
|---|---|
| vdda, vss | supply |
| pd | power-down, high turns every bias off |
| ibias | bias input, about 1 µA sunk by the front end |
| inp, inn | inputs (summing nodes sump, sumn) |
| outp, outn | outputs, outp rises with inp |
| vcm | common-mode reference output |
| chop | chopper control, high swaps inputs and outputs |
| p1, p1b, p2, p2b | common-mode feedback phases and complements |

### Testbench

The ota testbench holds the integrating phase with p2 high. Each summing node carries the 3C, 5C and 4C arrays (12 cap_mim_m3_1 units of 25 fF) to a bottom-plate node at vss, and Cint (8 units) to the opposite output. The comparator loads the outputs, and the bias comes from a kit NMOS mirror whose diode is fed from vdd through 1.15 MΩ.

The differential loop is broken at the outputs by a pair of Tian probes driven in differential mode. The common-mode loop closes inside the block, so no probe at a port breaks it. Its return ratio is taken at the sinks instead: their transconductance, read from the operating point, is cancelled for ac by two controlled sources in the testbench, test currents are injected at the sink drains, and the loop gain is gm times the returned voltage at vc. The summing nodes and vc have no dc path in the integrating phase, so high resistances (1 TΩ and 1 GΩ) set their operating levels where the switching would leave them.

| figure | tt | ss | ff |
|---|---|---|---|
| dc_gain_db | 78.0 | 77.2 | 77.4 |
| ugf_mhz | 10.1 | 7.8 | 12.2 |
| pm_deg | 81.4 | 81.0 | 80.9 |
| cmfb_pm_deg | 89.2 | 86.4 | 89.6 |
| cmfb_ugf_mhz | 13.1 | 11.5 | 14.2 |
| cmfb_dc_db | 36.1 | 36.1 | 36.2 |
| ota_ua (with CMFB and vcm) | 11.0 | 8.6 | 13.4 |

The supply current includes the bias diode and follows the testbench's resistor-fed reference, which gives more current at higher supply.

The output swing was not swept in this testbench. The operating point leaves the sink and source devices about 0.13 V to 0.2 V of headroom, and the cascodes' limits sit well beyond ±0.15 V around vcm at all three corners. vcm itself was 0.874 V at tt and 0.866 V at ff. It does not track vdda/2, so the slow corner at 1.62 V leaves the least headroom above the outputs.

The operating point of this testbench does not give the output common mode. Its 1 GΩ path at vc competes with picoampere leakage at that node (see Design failures), so the common mode is taken from the settling testbench instead.

### Settling testbench

The settling testbench runs int_ota with clkgen and the sampler at 2 MHz, so the capacitors, switches and phases are the channel's own and the CMFB is clocked as in a conversion. The comparator loads the outputs and is strobed by clkgen, and the bias comes from the same kit NMOS mirror as in the ota testbench. b is held high from a source, vs sits at 0 V behind 22 kΩ and vref is driven through 10 kΩ. With vs at zero each transfer moves the differential output by 2C·vref/Cint, or vref/4.

pd is released at 0.5 µs and run rises at 1.1 µs with rst high, so the CMFB is clocked for 22 cycles with Cint shorted. From 12.1 µs rst is released for one cycle in every two, so every transfer starts from the reset state. vref is changed only in the phase 2 of a reset cycle. The steps are 125, 250, 300, 350 and 172 mV. The last one bounds the largest step of a conversion, the feedback transfer at vref = 0.5 V plus an input transfer of 6C·vs/Cint at vs = 63 mV taken with the same sign.

| figure | definition |
|---|---|
| settle_ns | for the 172 mV step, time from the p2 edge to the last exit from a band of 0.1 % of the step around the output 1 ns before p2 falls |
| swing_mv | largest step that settles in 200 ns together with every smaller step (the testbench applies at most 350 mV) |
| vocm_mv | (outp + outn)/2 − vcm at the clkg edge after the last transfer, the point that corresponds to the first counted edge |
| vocm_reset_mv | the same at the clkg edge that starts the first transfer, after 22 reset cycles |
| ota_ua | int_ota supply current averaged over the transfers |

| figure | tt | ss | ff |
|---|---|---|---|
| settle_ns | 114.0 | 168.0 | 90.5 |
| settling of the 125, 250, 300, 350 mV steps (ns) | 113.0, 117.1, 119.2, 121.5 | 165.8, 172.1, 174.0, 177.0 | 90.1, 92.0, 93.5, 95.2 |
| swing_mv | 350.0 | 349.9 | 350.0 |
| vocm_mv | 2.09 | 2.48 | 2.43 |
| vocm_reset_mv | 1.69 | 1.47 | 2.29 |
| ota_ua | 11.0 | 8.6 | 13.4 |

Every step up to 350 mV settles within the 200 ns allowed at ss, with about 30 ns to spare for the conversion's largest step. The settled value is read 1 ns before p2 falls, about 230 ns after the p2 edge at ss. In a copy of the testbench at ss with the waveforms saved, the output 200 ns after the p2 edge was within 29 µV (0.017 %) of that value for the 172 mV step.

These figures are from the schematic with its estimated wire loads. On the drawn int_ota the loop's bandwidth is a little over half of it, and the largest step takes 177.3 ns at tt and 207.8 ns at ss, with the output common mode 10.4 and 11.2 mV from vcm (layout notes of int_ota). The step misses its allowance at ss and the common mode at both corners, and both are listed in `signoff/pending`.

The output common mode at the end of phase 2 stays within 2.5 mV of vcm at every corner, inside the 5 mV allowed at the first counted edge. Most of it is the difference between the gate voltage that the sinks need and vbn, which the refresh copies. In copies of the testbench with the waveforms saved, vc − vbn was 1.4 mV at tt, 0.47 mV at ss and 2.26 mV at ff. The same tt waveforms show the common mode about 12 mV above vcm in phase 1, because the refresh switches inject charge into vc as p2 opens, and back within 2 mV by the end of phase 2. Only the comparator uses the outputs in phase 1, and it reads their difference. The top plates return to vcm at every phase 1 and lift it by about 1 mV, which decays with a time constant of about 150 ns (130 kΩ and the diode against 0.9 pF), so about 0.5 mV remains when phase 1 ends.

## Comparator

The comparator is a StrongARM latch with an nfet_01v8 input pair (4/0.5 µm) and a weak clocked tail (0.5/0.5 µm), so the pair integrates for longer before the latch regenerates. clk low resets every internal node to vdda and draws no static current. Each latch output is buffered by two inverters ahead of a NAND SR latch, which sets q when the inp side falls and holds the decision while clk is low.

| port | function |
|---|---|
| vdda, vss | supply |
| inp, inn | inputs, q goes high when inp is above inn |
| clk | strobe, high decides |
| q, qb | held decision |

The comparator testbench clocks it at 2 MHz through 1 kΩ, drives the inputs through 10 kΩ into 150 fF, and loads q and qb with kit inverters. It strobes -20 mV to set q low, then +0.5 mV and -0.5 mV, and then ramps the input from -15 mV to +15 mV over 40 cycles. vos_mv is the negated input at which q first goes high, to within the 0.75 mV step of the ramp.

| figure | tt | ss | ff |
|---|---|---|---|
| t_decide_ns | 1.65 | 3.22 | 1.14 |
| ok | 1 | 1 | 1 |
| vos_mv (nominal) | −0.23 | −0.23 | −0.23 |
| comparator_ua at 2 MHz | 0.13 | 0.11 | 0.31 |

The figures are from runs with gear integration. The nominal vos_mv is the ramp's step, not an offset. The transient runs with a 50 ps step limit because the ±0.5 mV decisions depend on it (see below).

With 20 mismatch samples at tt, vos_mv had a standard deviation of 5.6 mV (mean 0.4 mV, largest 11 mV). No sample decided both ±0.5 mV strobes correctly, which is expected with an offset of several millivolts. In 9 of them one strobe never moved q, so the decision-time measure found nothing and signoff voided the run, although vos_mv was still printed in its log.

In the settling testbench the integrator sits in reset at every strobe, and the netlist is exactly symmetric, so the comparator sees no difference at all. The StrongARM outputs then stay at the metastable point (about 0.92 V at tt) for the whole strobe and draw about 32 µA, while the SR latch holds its state. Any offset or noise resolves this in a real circuit. A simulation of the channel can show the same current in the reset cycles of the settle.

## Crossings

`make crossings` ran each block's shortest bench at four crossings of the specification's ranges, through the scratch configuration `crossings/crossings.toml` (schematic, commit 5939352; these blocks have not changed since): ss, −20 °C, 1.98 V (slow and cold at high supply), ff, 80 °C, 1.62 V (fast and hot at low supply), ss, −20 °C, 1.62 V with low resistors and capacitors, and ff, 80 °C, 1.98 V with high ones.

| crossing | OTA pm_deg | cmfb_pm_deg | OTA dc_gain_db | ota_ua | comparator t_decide_ns | comparator vos_mv |
|---|---|---|---|---|---|---|
| ss, −20 °C, 1.98 V | 82.0 | 88.9 | 81.0 | 12.2 | 1.44 | −0.23 |
| ff, 80 °C, 1.62 V | 81.3 | 90.1 | 73.9 | 9.7 | 1.91 | −0.23 |
| ss, −20 °C, 1.62 V, low R and C | 78.3 | 86.3 | 77.3 | 8.6 | 3.22 | −0.23 |
| ff, 80 °C, 1.98 V, high R and C | 83.0 | 89.7 | 77.5 | 13.4 | 1.14 | −0.23 |

Every crossing meets the OTA's phase-margin rows and its 70 dB gain budget. The comparator decides in well under its 20 ns budget at each.

## Design failures

The first operating point (plain ngspice, tt, ss and ff) left the folding sources in triode at ss. The 2/2 µm PMOS units needed 1.23 V of source-gate voltage at 1 µA and had more saturation voltage than the 0.2 V left to them, so the sinks were starved and the output common mode sat 90 mV below vcm. The PMOS units were widened to 8/2 µm.

The next operating point set the mirror ratios by width (a 24/1 µm source against an 8/1 µm diode, and an 8/2 µm tail against a 2/2 µm diode). The source came out 11 % low and the tail 17 % high, so the sinks carried 0.33 µA instead of 1 µA and vc sat 56 mV below vbn. The sources and the tail were rebuilt from units of the diodes' geometry, and the sink share was raised to 1.5 µA. After that the error was 1.5 mV at tt and 8 mV at ff.

In the ota testbench at tt, a 1 TΩ dc path at vc let the operating point settle with both outputs at 33 mV. A 1 GΩ path gave the intended point.

In the ota testbench at ff, the comparator's NAND latch came out of the operating point at its metastable midpoint and drew about 100 µA from the OTA's supply. The comparator load was given its own supply source in the testbench.

In the comparator testbench at tt, with the NAND latch driven directly from the StrongARM outputs, the ramp read -7.7 mV without mismatch. A copy of the deck in plain ngspice with a 0.1 ns step showed the cause. After one negative decision the comparator kept deciding negative at +0.5 mV, which points to the latch's state loading the two outputs unequally. Two inverters per side now isolate the latch, and the tail was made weaker. The same copy then decided every ±0.5 mV strobe correctly.

In the comparator testbench at ff with a 0.2 ns time step, each ±0.5 mV strobe gave the opposite of the input (q low after +0.5 mV, high after -0.5 mV). The same deck with a 50 ps step decided both correctly. Regeneration from 1 mV takes about 1 ns, so the coarser step added an error larger than the input. The testbench now limits the step to 50 ps, and tt, ss and ff decide correctly.

In the ota testbench at ff the operating point put the output common mode 8.2 mV above vcm, outside the 5 mV allowed. The error came from the testbench. The 1 GΩ path that sets vc in the operating point carried 6 pA against the leakage of the off power-down clamp at vc (80 °C), which moved vc by 6 mV. Without that clamp in a copy of the deck the same operating point gave −1.3 mV. The settling testbench, with the CMFB clocked at 2 MHz, gives 2.4 mV at ff and 2.5 mV at ss, so the circuit was not changed.

In the first version of the settling testbench (tt) vref stepped in phase 1. The arrays on vref then coupled about 9C times the step into vcm through their top plates, which lifted vcm by up to 39 mV and moved the output common mode to 10 mV above vcm over the following cycles. vref now steps in the phase 2 of a reset cycle, when the top plates sit on the summing nodes, which the OTA holds.
