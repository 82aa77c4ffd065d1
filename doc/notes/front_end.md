# Front end (fe_core, fe_amp)

## Design

fe_core holds the sensing pair, its mirrors, the replica that gives vref, the bias outputs and the start-up. MN1 is one nfet_01v8 unit (W/L = 220/0.5) and MN2 is eight such units in parallel, each its own instance, with their sources on vs. A res_high_po resistor (W = 1.41 um, L = 112 um, about 26 kOhm) runs from vs to vss and sets about 2.5 uA a branch at tt. The bodies of every sensing device are at vss, so vs settles near (kT/q) ln 8 plus the op amp's offset. PMOS mirrors (pfet_01v8, W/L = 12/2) feed v1, v2 and the replica diode MN1r, which sits at MN1's current density and drives vref with no decoupling capacitor. A narrow mirror device (W/L = 0.8/2) feeds the NMOS bias diode, whose copies sink iamp (0.45 uA at tt) and iota (three units, 1.34 uA at tt).

fe_amp is a two-stage Miller op amp. The input pair is nfet_01v8_lvt (W/L = 70/10, 700 um2 a device) with its bodies at vss. Its common source follows VGS1 and sits 0.10 V above vss at every corner and temperature that was run, so the pair keeps its headroom where the first cut's pfet_01v8_lvt pair did not (see the design failures). The kit's mismatch coefficient of nfet_01v8_lvt is about half that of pfet_01v8_lvt, so a quarter of the area gives the same offset. The tail is a weakly inverted nfet_01v8 (W/L = 12/4) mirrored from ibias through a PMOS-to-NMOS bias branch. The load is a pfet_01v8 mirror in which each side is two W/L = 6/20 units in series, which holds its gm/Id near 10 /V and leaves at least 0.25 V across the pair at ss and 1.62 V. The second stage is an nfet_01v8 common source (W/L = 10/2) with a pfet_01v8 current source on ibias. Compensation uses four cap_mim_m3_1 units (20 x 20 um, about 3.2 pF) with a 150 kOhm res_high_po nulling resistor. v2 drives the non-inverting input and the output drives vgp.

The second stage must keep its current source on the PMOS side. Because that source follows the core current, a surge of core current pulls vgp up and ends the surge. With the polarity reversed the bias becomes positive feedback during start-up (see the design failures).

The area of the input pair is set by the v2 pole rather than by the offset alone. The pair's gate capacitance loads v2, which sees about 50 kOhm, and the v2 pole falls from about 0.86 MHz with a 300 um2 pair to 0.53 MHz with a 1200 um2 pair (scratch copy of the loop bench with a pole read-out, tt).

## Ports

| block | ports, in order |
|---|---|
| fe_core | vdda vss pd vgp v1 v2 vs vref iamp iota |
| fe_amp | vdda vss pd inp inn out ibias |

## Start-up and power-down

The loop has a valid zero-current state, so fe_core carries a start-up that stays armed whenever the replica is dark. A chain of two long pfet_01v8 devices with their gates on vref feeds the diode armed (150 to 420 nA with vref at 0). armed mirrors a kick of six times that current out of iamp, which biases the op amp, and through the diode liftg a lift of eight times that current into v1. The op amp reads the lift as v1 above v2 and pulls vgp down until the core runs. Once vref rises past the trip point, an nfet_01v8_lvt device on vref takes the whole chain current and armed falls to vss, so the kick and the lift stop. With the start-up alone swept over vref (armed at a tenth of its level), the trip point is 0.36 V at tt, 0.40 V at ss and 0.32 V at ff, and between 67 and 108 mV below VGS1 at the corners and the supply crossings. The chain keeps drawing its residual current (10 to 190 nA, depending on the corner) through that device. If the core ever stops, vref falls and the start-up returns. The start-up never pulls vgp directly.

With pd high, the chain is cut by a series PMOS on pd, armed and the bias diode gate are pulled to vss, vgp, liftg and the op amp's load gate and bias gate are pulled to vdda, the op amp's tail gate and second-stage gate are pulled to vss, and v1, v2 and vref are pulled to vss. Each block has its own pd inverter.

## Results

Schematic with estimated wire loads, from `signoff sim` at each corner. vs is loaded by 150 fF (stand-in for the sampler's input arrays), vref by 1 pF, and iota by a pfet_01v8 diode standing in for the OTA's bias input. The frontend bench reads its final values 75 to 80 us after the start of the run (70 us after pd falls), and settle_us is the last time v(vs) leaves a 25 uV band around that value, counted from pd falling. The offset bench takes v2 - v1 45 to 50 us after the release.

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| dvgs_mv | 64.96 | 53.64 | 77.29 | frontend |
| vgs1_v | 0.449 | 0.507 | 0.388 | frontend |
| vref_v | 0.449 | 0.507 | 0.388 | frontend |
| mu_dc | 0.434 | 0.317 | 0.597 | frontend |
| i_branch_ua | 2.49 | 1.86 | 3.35 | frontend |
| idd_ua (whole bench) | 10.70 | 8.24 | 14.09 | frontend |
| iamp_ua | 0.446 | 0.370 | 0.548 | frontend |
| iota_ua | 1.34 | 1.11 | 1.64 | frontend |
| settle_us | 18.7 | 23.7 | 15.8 | frontend |
| pd_na | 0.53 | 0.03 | 62.5 | frontend |
| pm_deg | 79.7 | 82.5 | 76.9 | loop |
| ugf_mhz | 0.189 | 0.174 | 0.210 | loop |
| v2_pole_mhz | 0.656 | 0.563 | 0.780 | loop |
| rhp_zero_mhz | 1.93 | 1.58 | 2.37 | loop |
| dc_gain_db (loop gain at 100 Hz) | 67.6 | 66.6 | 68.6 | loop |
| vos_mv sigma, 30 samples | 0.382 | 0.383 | 0.418 | offset |
| vos_mv sigma, 100 samples | 0.323 | | | offset |

The mean of vos_mv is -1.53 mV at ss, 0.44 mV at tt and 2.01 mV at ff (30, 100 and 30 samples). It is the systematic offset of the first stage, whose output must sit at the second stage's VGS while the load diode sits at vdda less the load's VSG. It moves with corner and temperature.

The crossings were run on the loop and frontend benches with `--at`.

| case | pm_deg | ugf_mhz | v2_pole_mhz | dvgs_mv | settle_us | pd_na |
|---|---|---|---|---|---|---|
| ff, 1.62 V, 80 C | 77.2 | 0.202 | 0.775 | 75.45 | 23.0 | 33.2 |
| ss, 1.98 V, -20 C | 82.1 | 0.184 | 0.569 | 55.66 | 23.2 | 0.06 |
| tt, 1.8 V, -20 C | 79.6 | 0.215 | 0.665 | 54.98 | 24.4 | 0.05 |
| tt, 1.8 V, 80 C | 80.0 | 0.167 | 0.636 | 76.21 | 21.8 | 8.1 |

Headroom of the op amp at its operating point (loop bench): the tail sits at 0.096 to 0.104 V in every case above, and the voltage across the pair (d1 less the tail) is smallest at ss and 1.62 V, where it is 0.247 V.

At tt, fe_core draws 7.99 uA from vdda and fe_amp 1.37 uA (including the 0.45 uA it sends into iamp), and the iota stand-in 1.34 uA (scratch operating point with separate supplies, tt, ss and ff gave 5.97, 1.17, 1.11 uA and 10.79, 1.65, 1.64 uA).

MN1's inversion coefficient, estimated in the first cut from gm/Id and the slope factor of a deep weak-inversion sweep, is about 0.10 at tt and at ss, -20 C. Each MN2 unit runs at one eighth of that density. The sensing devices are unchanged since.

## Open points

- The op amp's systematic offset spans -1.5 to 2.0 mV over the corners and about 1.4 mV from -20 to 80 C at tt. The trim takes its linear part, and the model should carry the rest.
- fe_amp draws 1.37 uA at tt against the plan's 1 uA, and iota is 1.34 uA against about 1 uA.
- The ff offset sigma over 30 samples (0.418 mV) is the closest to the 0.5 mV limit. 100 samples were run at tt only.
- The input pair is now nfet_01v8_lvt, which the front end's layout must follow.
- Power-down leakage at ff and 80 C is 62.5 nA. The specification's limit applies at tt only.

## Design failures

- First cut at ff, 1.98 V, 80 C (frontend and loop): the loop settled with v2 - v1 near 50 mV. The NMOS load diode of the pfet_01v8_lvt pair (0.68 V) sat within 30 mV of the pair's common source (0.70 V), so an input device was in triode. A device sweep at 0.15 uA showed that the lvt PMOS needs only 0.19 V of VSG at ff and 80 C, so its common source falls to 0.57 V there. An NMOS diode low enough to fit under it (nfet_01v8_lvt, W/L = 4/20, 0.43 V) has a gm/Id near 17 /V, which would put the load's share of the offset near 0.8 mV. The pair is now NMOS lvt with a PMOS load, and its common source follows VGS1.
- First cut, offset sigma 0.66 mV at tt (offset): the load's gm/Id was 0.65 of the pair's. With 240 um2 a side at a gm/Id near 10 /V, the new load adds about 0.15 mV to the pair's 0.29 mV (from the 100-sample sigma and the kit's coefficient).
- A PMOS common-source second stage with an NMOS sink biased from the core (frontend, tt): the sink followed the core current, so when the core current surged the sink pulled vgp further down. The loop overshot until the op amp cut the core off, the op amp then lost its own bias with its second-stage gate held low, and the loop stayed dead. The second stage is now an NMOS common source with a PMOS source on ibias.
- A one-shot start-up, charged in power-down and discharged by vref (frontend, tt): after the overshoot above, nothing re-armed it and the core stayed off. The chain gated by vref now re-arms the start-up whenever the replica goes dark.
- A kick sunk from iamp into v1 (frontend, ss): the op amp's bias diode and MN1 in series across 1.62 V left the kick almost no voltage, so the start-up took about 40 us. The kick now goes to vss, and v1 gets a separate lift from a PMOS mirror.
- A lift of about 0.1 uA (frontend, tt and ss): v1 rose only to 0.35 V, the NMOS pair could not carry its tail, and the start-up took 50 us at ss. The lift is now eight times the chain current.
- A 1200 um2 NMOS pair with three MIM units (loop, tt): the v2 pole fell to 0.53 MHz with the crossover at 0.32 MHz, and the phase margin was 40 degrees. The pair is now 700 um2, the Miller capacitor has four units, and the tail is smaller.
- A stacked load of W = 4 um units at about 0.5 uA a side (frontend, ss): d1 sat at 0.16 V, 0.08 V above the tail, and vos was -3.7 mV. Wider units at less current fixed it.
- The offset deck first used a DC operating point, which found the zero-current state at ff (v(vs) = 0.15 uV). It takes the operating point from a start-up transient.
