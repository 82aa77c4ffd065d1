# Front end (fe_core, fe_amp)

## Design

fe_core holds the sensing pair, its mirrors, the replica that gives vref, the bias outputs and the start-up. MN1 is one nfet_01v8 unit (W/L = 220/0.5) and MN2 is eight such units in parallel, each its own instance, with their sources on vs. A res_high_po resistor (W = 1.41 um, L = 112 um, about 26 kOhm) runs from vs to vss and sets about 2.5 uA a branch at tt. The bodies of every sensing device are at vss, so vs settles near (kT/q) ln 8 plus the op amp's offset. PMOS mirrors (pfet_01v8, W/L = 12/2) feed v1, v2 and the replica diode MN1r, which sits at MN1's current density and drives vref with no decoupling capacitor. A one-eighth mirror device feeds the NMOS bias diode, whose copies sink iamp (about 0.3 uA, the op amp's bias) and iota (three units, about 0.9 uA).

fe_amp is a two-stage Miller op amp. The input pair is pfet_01v8_lvt (W/L = 125/12, 1500 um2 a device) with each well tied to the common source. The first-stage load is a long nfet_01v8 mirror (W/L = 2/20), the second stage an nfet_01v8 common source with a PMOS current source, and compensation uses three cap_mim_m3_1 units (20 x 20 um, about 2.4 pF) with a 150 kOhm res_high_po nulling resistor. v2 drives the non-inverting input and the output drives vgp.

## Ports

| block | ports, in order |
|---|---|
| fe_core | vdda vss pd vgp v1 v2 vs vref iamp iota |
| fe_amp | vdda vss pd inp inn out ibias |

## Start-up and power-down

The loop has a valid zero-current state, so fe_core carries a start-up branch. The node armed is charged to vdda while pd is high. After pd falls, armed turns on two paths: one sinks current from iamp, which biases the op amp, and one feeds current into v1, which the op amp reads as too little core current and answers by pulling vgp down. Once the replica carries current, vref discharges armed and both paths turn off, so no start-up current flows in normal operation. Both paths have series devices gated by pdb, so no current flows through them in power-down either.

With pd high, vgp is pulled to vdda, v1, v2, vref and the bias diode gate are pulled to vss, the op amp's bias gate is pulled to vdda and its second-stage gate to vss. Each block has its own pd inverter.

## Results

Schematic with estimated wire loads, from `signoff sim` at each corner. vs is loaded by 150 fF (stand-in for the sampler's input arrays), vref by 1 pF, and iota by a pfet_01v8 diode standing in for the OTA's bias input.

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| dvgs_mv (v(vs)) | 65.39 | 55.45 | 116.66 (broken) | frontend |
| vgs1_v | 0.449 | 0.508 | 0.408 | frontend |
| vref_v | 0.449 | 0.508 | 0.408 | frontend |
| mu_dc | 0.437 | 0.327 | 0.859 (broken) | frontend |
| i_branch_ua | 2.51 | 1.92 | 5.06 (broken) | frontend |
| idd_ua | 10.66 | 8.41 | 20.38 | frontend |
| settle_us | 7.07 | 7.26 | 10.66 | frontend |
| pd_na | 0.51 | 0.03 | 61.3 | frontend |
| pm_deg | 77.6 | 84.5 | 83.1 (broken op) | loop |
| ugf_mhz | 0.249 | 0.218 | 0.567 (broken op) | loop |
| vos_mv sigma, 30 samples | 0.66 | | | offset |

The mean of vos_mv over those 30 samples is near 1 mV, which is the systematic offset of the first stage (its output sits about 0.15 V below the load diode to match the second stage).

MN1's inversion coefficient, estimated from gm/Id in the frontend transient and the slope factor of a deep weak-inversion sweep, is about 0.10 at tt (gm/Id = 24.9 /V) and about 0.10 at ss, -20 C (gm/Id = 29.4 /V). Each MN2 unit runs at one eighth of that density, near 0.012. An 8:1 density ratio cannot place both devices inside a 0.02 to 0.1 window, so the window is applied to MN1 here.

## Known problems

- At ff, 80 C the loop settles with v2 - v1 near 50 mV. The first-stage load diode (0.68 V) sits within 30 mV of the input pair's common source (0.70 V), so the inverting-side lvt device is in triode. Every ff figure above is taken in that state.
- The offset sigma is 0.66 mV against 0.5 mV. The kit's mismatch coefficient for pfet_01v8_lvt is about 10.9 mV um, so the pair alone gives about 0.40 mV at 1500 um2 a device, and the load mirror adds the rest because its gm/Id (11.8 /V) is about 0.65 of the input pair's.
- fe_core draws about 9.4 uA at tt including iota and iamp, and fe_amp about 0.9 uA.
- At ff the crossover (0.57 MHz) exceeds 0.3 MHz, although that figure comes from the broken operating point.

## Design failures

- A start-up device that pulled vgp low directly (frontend, tt) made the core run for a moment and then die. The step on vgp coupled through the Miller capacitor and drove the op amp's second-stage gate below ground, so the PMOS current source pulled vgp back up while the first stage was still unbiased. The start-up now biases the op amp through iamp and feeds v1, and never touches vgp.
- Disarming the start-up from v1 (frontend transient, tt) let armed discharge before any core current flowed, because the large input devices coupled the rising tail node into v1. Disarming from vref, which only rises with real mirror current, fixed it.
- A 1 MOhm source degeneration on the load mirror, tried to cut the load's share of the offset and to lower the load gate for the ff headroom (frontend transient, tt and ff), made the load unable to sink the tail when the self-biased tail current grew. The first stage then saturated high and the loop latched at a high-current state at ff, and at tt the start-up did not finish in 30 us. It was removed.
- The offset deck first used a DC operating point, which found the zero-current state at ff (v(vs) = 0.15 uV). It now takes the operating point at the end of a 25 us start-up transient.
