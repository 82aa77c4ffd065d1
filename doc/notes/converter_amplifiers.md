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

Settling was not simulated in transient. The ss loop gain crosses at 7.8 MHz with 81° of margin, which corresponds to a closed-loop time constant near 20 ns against the 30 ns needed for 0.1 % in 200 ns. The output swing was not swept either. The operating point leaves the sink and source devices about 0.13 V to 0.2 V of headroom, and the cascodes' limits sit well beyond ±0.15 V around vcm at all three corners.

The output common mode in the testbench's operating point was 1.1 mV below vcm at tt and 8.2 mV above it at ff, which is outside the 5 mV allowed at the first counted edge. vcm itself was 0.874 V at tt and 0.866 V at ff. It does not track vdda/2, so the slow corner at 1.62 V leaves the least headroom above the outputs.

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
| t_decide_ns | 1.66 | 3.23 | 1.16 |
| ok | 1 | 1 | 1 |
| vos_mv (nominal) | -0.23 | -0.23 | -0.23 |
| comparator_ua at 2 MHz | 0.13 | 0.11 | 0.31 |

The nominal vos_mv is the ramp's step, not an offset. The transient runs with a 50 ps step limit because the ±0.5 mV decisions depend on it (see below).

With 20 mismatch samples at tt, vos_mv had a standard deviation of 5.6 mV (mean 0.4 mV, largest 11 mV). No sample decided both ±0.5 mV strobes correctly, which is expected with an offset of several millivolts. In 9 of them one strobe never moved q, so the decision-time measure found nothing and signoff voided the run, although vos_mv was still printed in its log.

## Design failures

The first operating point (plain ngspice, tt, ss and ff) left the folding sources in triode at ss. The 2/2 µm PMOS units needed 1.23 V of source-gate voltage at 1 µA and had more saturation voltage than the 0.2 V left to them, so the sinks were starved and the output common mode sat 90 mV below vcm. The PMOS units were widened to 8/2 µm.

The next operating point set the mirror ratios by width (a 24/1 µm source against an 8/1 µm diode, and an 8/2 µm tail against a 2/2 µm diode). The source came out 11 % low and the tail 17 % high, so the sinks carried 0.33 µA instead of 1 µA and vc sat 56 mV below vbn. The sources and the tail were rebuilt from units of the diodes' geometry, and the sink share was raised to 1.5 µA. After that the error was 1.5 mV at tt and 8 mV at ff.

In the ota testbench at tt, a 1 TΩ dc path at vc let the operating point settle with both outputs at 33 mV. A 1 GΩ path gave the intended point.

In the ota testbench at ff, the comparator's NAND latch came out of the operating point at its metastable midpoint and drew about 100 µA from the OTA's supply. The comparator load was given its own supply source in the testbench.

In the comparator testbench at tt, with the NAND latch driven directly from the StrongARM outputs, the ramp read -7.7 mV without mismatch. A copy of the deck in plain ngspice with a 0.1 ns step showed the cause. After one negative decision the comparator kept deciding negative at +0.5 mV, which points to the latch's state loading the two outputs unequally. Two inverters per side now isolate the latch, and the tail was made weaker. The same copy then decided every ±0.5 mV strobe correctly.

In the comparator testbench at ff with a 0.2 ns time step, each ±0.5 mV strobe gave the opposite of the input (q low after +0.5 mV, high after -0.5 mV). The same deck with a 50 ps step decided both correctly. Regeneration from 1 mV takes about 1 ns, so the coarser step added an error larger than the input. The testbench now limits the step to 50 ps, and tt, ss and ff decide correctly.
