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

The loop has a valid zero-current state, so fe_core carries a start-up that acts whenever the replica is dark. A chain of two long pfet_01v8 devices with their gates on vref feeds the diode armed (150 to 420 nA with vref at 0 in the first pass). armed mirrors a kick of six times that current out of iamp, which biases the op amp, and through the diode liftg a lift of eight times that current into v1. The op amp reads the lift as v1 above v2 and pulls vgp down until the core runs. Once vref rises past the trip point, an nfet_01v8_lvt device on vref takes the whole chain current and armed falls to vss, so the kick and the lift stop. The trip point lay 67 to 108 mV below VGS1 at the corners and the supply crossings when the start-up alone was swept over vref in the first pass, with W = 0.42 um chain devices. The chain devices are now W = 0.5 um (see the design failures), and the sweep was not repeated. If the core dips, vref falls and the chain acts again. The start-up never pulls vgp directly.

A timer then removes the start-up for good. The node en is precharged to vdda while pd is high, and after the release it is discharged by xmtd, a copy of the core's bias current (about 0.1 uA at tt), into a 0.8 pF cap_mim_m3_1 unit. A PMOS mirror (rch) recharges en while armed is high and while vs overshoots above about 0.4 V (an nfet_01v8_lvt device with its gate on vs). en therefore falls only after the core has run near its operating point for several microseconds. When en crosses the inverter's threshold, the latch turns over. enb then opens the chain at a series PMOS and holds armed at vss, en holds liftg and rch at vdda, and a weak NMOS on enb holds en at vss. Every start-up path then ends at a gate on a rail, and nothing pulls up against the hold. The latch is reset only by pd, so a core that stopped after the trip would stay off until the next power-down.

The start-up's residual current (startup_na) is the sum of the drain currents of the start-up devices that connect to vdda, plus the kick's current out of iamp, averaged from 75 to 80 us in the frontend bench. trip_us is the time at which en falls through 0.9 V, counted from pd falling.

With pd high, the chain is cut by a series PMOS on pd, armed and the bias diode gate are pulled to vss, en is precharged to vdda, vgp, liftg, rch and the op amp's load gate and bias gate are pulled to vdda, the op amp's tail gate and second-stage gate are pulled to vss, and v1, v2 and vref are pulled to vss. Each block has its own pd inverter.

## Results

Schematic with estimated wire loads, from `signoff sim` at each corner. vs is loaded by 150 fF (stand-in for the sampler's input arrays), vref by 1 pF, and iota by a pfet_01v8 diode standing in for the OTA's bias input. The frontend bench reads its final values 75 to 80 us after the start of the run (70 us after pd falls), and settle_us is the last time v(vs) leaves a 25 uV band around that value, counted from pd falling. The offset bench takes v2 - v1 45 to 50 us after the release. The loop bench's operating point is seeded with the latch turned over (en at vss).

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| dvgs_mv | 64.96 | 53.64 | 77.29 | frontend |
| vgs1_v | 0.449 | 0.507 | 0.388 | frontend |
| vref_v | 0.449 | 0.507 | 0.388 | frontend |
| mu_dc | 0.434 | 0.317 | 0.597 | frontend |
| i_branch_ua | 2.49 | 1.86 | 3.35 | frontend |
| idd_ua (whole bench) | 10.63 | 8.23 | 13.90 | frontend |
| iamp_ua | 0.446 | 0.370 | 0.548 | frontend |
| iota_ua | 1.34 | 1.11 | 1.64 | frontend |
| settle_us | 20.0 | 26.4 | 16.5 | frontend |
| trip_us | 15.3 | 20.4 | 12.3 | frontend |
| startup_na | 0.025 | 0.007 | 3.90 | frontend |
| pd_na | 0.56 | 0.04 | 65.7 | frontend |
| pm_deg | 79.5 | 82.3 | 76.6 | loop |
| ugf_mhz | 0.189 | 0.174 | 0.211 | loop |
| v2_pole_mhz | 0.656 | 0.563 | 0.781 | loop |
| rhp_zero_mhz | 1.93 | 1.58 | 2.38 | loop |
| dc_gain_db (loop gain at 100 Hz) | 67.6 | 66.6 | 68.6 | loop |
| pair_vds_mv | 373 | 214 | 312 | loop |
| tail_vds_mv | 49.3 | 57.4 | 38.7 | loop |
| vos_mv sigma, 30 samples | 0.374 | | | offset |

The mean of vos_mv over the same 30 samples is 0.46 mV, and every sample started (v1 between 0.446 and 0.452 V at 45 to 50 us). In the previous pass, with the same op amp, the 30-sample sigma was 0.383 mV at ss and 0.418 mV at ff, and the mean was -1.53 mV at ss and 2.01 mV at ff. The mean is the systematic offset of the first stage, whose output must sit at the second stage's VGS while the load diode sits at vdda less the load's VSG. It moves with corner and temperature.

The crossings were run on the loop and frontend benches with `--at`.

| case | pm_deg | ugf_mhz | v2_pole_mhz | dvgs_mv | settle_us | trip_us | startup_na | pd_na |
|---|---|---|---|---|---|---|---|---|
| ff, 1.62 V, 80 C | 76.9 | 0.203 | 0.776 | 75.45 | 22.8 | 17.8 | 2.82 | 35.5 |
| ss, 1.98 V, -20 C | 81.9 | 0.185 | 0.569 | 55.66 | 27.8 | 23.5 | 0.008 | 0.08 |
| tt, 1.8 V, -20 C | 79.4 | 0.216 | 0.665 | 54.98 | 26.2 | 21.8 | 0.007 | 0.07 |
| tt, 1.8 V, 80 C | 79.8 | 0.167 | 0.637 | 76.21 | 22.5 | 17.4 | 0.54 | 8.6 |

At both cold crossings the core overshoots on its first rise (vs reaches 17 to 20 times its final value) and then dips to 2 to 4 % of its current before the chain brings it back. In that interval en falls to 1.24 V at tt, 1.8 V and -20 C, 0.34 V above the inverter's threshold, and then recharges (scratch copy of the frontend bench with en and vs written out).

### Op amp headroom

The loop bench prints the op amp's headroom at its operating point as the drain-source voltage in excess of BSIM4's saturation voltage: pair_vds_mv for the smaller of the two input devices, tail_vds_mv for the tail. At ss, -20 C and 1.62 V:

| device | vds (V) | vdsat (V) | margin (mV) |
|---|---|---|---|
| xm1 (input on v1, diode side) | 0.247 | 0.033 | 214 |
| xm2 (input on v2) | 0.466 | 0.033 | 433 |
| xmt (tail) | 0.100 | 0.043 | 57 |

Over every case in the two tables above, the pair's margin is 214 to 430 mV and the tail's is 37 to 60 mV, with the tail at 0.096 to 0.104 V. BSIM4's vdsat in weak inversion is 33 to 62 mV here, while a weakly inverted device's current flattens only after about 4 kT/q (90 to 120 mV over the temperature range), so the tail works at the edge of saturation.

At tt, the whole frontend bench draws 10.63 uA, 70 nA less than in the previous pass, because the chain no longer carries its residual current. The per-block split at tt (fe_core 7.99 uA, fe_amp 1.37 uA including the 0.45 uA it sends into iamp, the iota stand-in 1.34 uA) was taken in the previous pass from a scratch operating point with separate supplies, and was not rerun.

MN1's inversion coefficient, estimated in the first cut from gm/Id and the slope factor of a deep weak-inversion sweep, is about 0.10 at tt and at ss, -20 C. Each MN2 unit runs at one eighth of that density. The sensing devices are unchanged since.

## Open points

- The latch is reset only by pd. A core that stopped after the trip, for example on a supply glitch, would stay off until the next power-down. A supply ramp with pd held low was not run, so the latch's state at power-on is not known, and pd must be high while vdda comes up.
- The timer's margin is smallest at tt, 1.8 V and -20 C, where en falls to 1.24 V during the overshoot. The trip time (12 to 24 us) and the margin follow the 0.8 pF capacitor and the 0.1 uA copy. Mismatch was run on the offset bench only (30 samples at tt, all started).
- The op amp's tail has 37 to 60 mV of margin over BSIM4's vdsat, below the usual 4 kT/q for a weakly inverted device.
- The op amp's systematic offset spans -1.5 to 2.0 mV over the corners and about 1.4 mV from -20 to 80 C at tt (previous pass). The trim takes its linear part, and the model should carry the rest.
- fe_amp draws 1.37 uA at tt against the plan's 1 uA, and iota is 1.34 uA against about 1 uA.
- The input pair is nfet_01v8_lvt, which the front end's layout must follow.
- Power-down leakage at ff and 80 C is 65.7 nA, and the start-up's leakage there is 3.9 nA. The specification's power-down limit applies at tt only.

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
- A latch tripped directly by vref (an nfet_01v8_lvt device against a weak PMOS keeper), with the kick and the lift from long devices gated by the latch (frontend, tt, and tt at -20 C): the op amp wound up while the lift held v1, the core overshot to 15 to 20 times its current, and once the latch had cut the start-up the core fell to 2 to 4 % and crept back. settle_us was 37.8 at tt, 47 at tt and -20 C and 59 at ss and 1.98 V. The chain that acts again on a dip was kept, and a timer now cuts it off after the core has settled.
- The same latch at ss (frontend): the transient aborted at 5.1 us with a time step too small, and en had been pulled from 1.62 to 1.34 V by the gate of a W = 0.42, L = 20 um kick device. Both the pfet_01v8 and the nfet_01v8 of that size fail BSIM4's parameter check at ss (negative Pclm), which signoff's start-up file turns off. With W = 0.5 um the run completed. The chain's two long PMOS devices are now W = 0.5 um as well.
- A start-up that sinks current from vgp directly, with or without a kick (frontend, tt): the core no longer overshot, but with the op amp biased only by the core it hung near 5 % of its current for tens of microseconds, and settle_us was 55 to 72 at tt.
- The timer without the overshoot sense (frontend, tt at -20 C and ss at 1.98 V): the copy of the overshooting core current emptied en within a microsecond or two, the latch cut the start-up before the dip, and settle_us was 48 and 59. The vs sense now recharges en during an overshoot. A 0.4 pF timer capacitor tripped in the dip at tt and -20 C (settle_us 48.5), so the capacitor is 0.8 pF.
- Half the kick (frontend, all seven cases): the overshoot at tt and -20 C fell from 17 to 4 times, but settle_us at ss rose from 27.9 to 39.1. The kick stays at six times the chain current.

## Op amp second stage and supply rejection

This section replaces the description of fe_amp's second stage, bias, start-up kick and power-down given above, which belongs to the previous pass. The input pair and the load are unchanged.

### Design

The systematic offset no longer follows the supply because both drains of the input pair now follow vdda. The second stage is a pfet_01v8 common source (xm5, W/L = 4.4/8) whose gate is n1 and whose source is vdda. It runs at the load's VSG, so n1 sits within 1 to 23 mV of d1 at tt, ss and ff, and the pair and the two sides of the load see equal drain voltages whatever the supply. xm5 is not a copy of the stacked load. A copy made of the load's L = 20 units has a gate capacitance near 2.7 pF at 0.4 uA, which puts a pole at the load's own transit frequency of about 0.2 MHz, at the loop's crossover.

The NMOS sink of the second stage must not rise with the core current. Every current in the op amp follows the core, so a sink biased from the op amp's own bias pulls vgp down when the core current rises. At vgp this acts as a negative conductance of several uS against an output conductance near 0.01 uS, which is positive feedback inside the loop. The sink (xm6, nfet_01v8_lvt, W/L = 16/1) is therefore degenerated by a 200 kOhm res_high_po and biased from the tail diode. It carries 0.49 uA at tt and by estimate rises by only about a quarter of the core current's relative change. xm7, a pfet_01v8 copy of ibias (W/L = 6/4, 0.17 uA at tt), carries the rest of the pull-up and follows the core in full. The net current into vgp thus rises with the core current, so a surge of core current pulls vgp up, as in the previous pass. xm7's share (0.35 of the sink) must stay above the sink's relative sensitivity (about 0.25), and it sets how far the sink can drift before xm5 runs dry.

A Miller capacitor of three cap_mim_m3_1 units (about 2.4 pF) with a 450 kOhm res_high_po nulling resistor compensates the loop. The nulling resistor must exceed 1/gm of xm5 (about 250 kOhm), and its product with the pair's gm sets a floor on the op amp's gain at high frequency. The tail carries 0.18 uA at tt. A smaller tail moves the mirror pole at d1 (about 2.6 pF of load gate) into the crossover.

The core's iamp output is half its previous size (0.22 uA at tt). The op amp mirrors half of it into its NMOS bias diode (nbias), which biases the tail and the sink, and xm7 copies it.

### Start-up and power-down

The start-up's kick no longer sinks from iamp. It is now a pfet_01v8 copy of liftg (W/L = 1.5/2, six times the chain current) that sources into the op amp's NMOS bias diode through the net ikick, which frontend wires between fe_core and fe_amp. A kick into iamp would raise xm7's current with the rest of the bias and hold vgp up against the degenerated sink. The latch cuts the kick with the lift, since both hang on liftg.

In power-down, n1 is pulled to vdda (xm5 off), nbias and the tail gate to vss, and ibias to vdda. d1 is left free and sits near vdda less a PMOS threshold, because a load diode precharged to vdda kept the load dark for about 20 us after the release while the small tail current discharged its gate.

### Ports

| block | ports, in order |
|---|---|
| fe_core | vdda vss pd vgp v1 v2 vs vref iamp iota ikick |
| fe_amp | vdda vss pd d1 n1 tail out ibias nbias |
| frontend | vdda vss pd vgp v1 v2 vs vref iamp iota (ikick is internal) |

### Supply bench

The supply bench starts from the running state at the corner's supply (operating point seeded by a nodeset), ramps vdda to 1.98 V and then to 1.62 V at 2 mV/us, and averages v(vs) over the last 5 us of a 30 us hold at each end. shift_mv is the value at 1.98 V less the value at 1.62 V, and the run fails if v(vs) falls below 30 mV anywhere on the ramp. A DC sweep cannot be used under the HSPICE compatibility mode that signoff's start-up file selects, because ngspice then solves every sweep point from the nodeset instead of from the previous point, and some points fall into the zero-current state (below 1.64 V at tt with the previous op amp, at 1.72 V with this one). The ramp's own error was about 2 uV against a DC sweep run without that mode at tt, 27 C (scratch copy of the bench, with an earlier sizing of this pass).

### Results

Schematic with estimated wire loads, from `signoff sim signoff/guardtherm.toml BENCH --corner X` on the commit that adds this section. The loop bench's ss corner is ss, -20 C, 1.62 V, and its headroom figures there are the ones asked for at that crossing.

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| pm_deg | 65.9 | 68.1 | 62.2 | loop |
| ugf_mhz | 0.158 | 0.144 | 0.177 | loop |
| amp_gain_db | 83.4 | 82.5 | 82.6 | loop |
| dc_gain_db (loop gain at 100 Hz) | 64.8 | 63.2 | 66.4 | loop |
| pair_vds_mv | 490 | 254 | 730 | loop |
| tail_vds_mv | 71.4 | 81.3 | 60.2 | loop |
| v2_pole_mhz | 0.693 | 0.602 | 0.820 | loop |
| n1 - d1 (mV) | 9.8 | 0.9 | 22.7 | loop (operating point) |
| v2 - v1 (mV) | -0.06 | -0.01 | 0.32 | loop (operating point) |
| settle_us | 24.5 | 29.8 | 20.1 | frontend |
| trip_us | 11.0 | 10.9 | 8.8 | frontend |
| startup_na | 0.025 | 0.007 | 3.89 | frontend |
| pd_na | 0.57 | 0.04 | 65.9 | frontend |
| idd_ua (whole bench) | 10.18 | 8.02 | 13.25 | frontend |
| iamp_ua | 0.219 | 0.169 | 0.284 | frontend |
| settle_us | | 27.65 | | startup |

amp_gain_db is the op amp's output over its differential input (v2 - v1) at 0.1 Hz in the loop bench's voltage-injection run. That run also moves the core's bias branch, but with that branch's gate held at its DC value (scratch copy of the loop bench at tt, an earlier sizing) the gain changed by 0.05 dB.

shift_mv from the supply bench, in mV:

| corner | -20 C | 27 C | 80 C |
|---|---|---|---|
| tt | 0.0158 | 0.0187 | 0.0219 |
| ss | 0.0126 | 0.0163 | 0.0204 |
| ff | 0.0191 | 0.0212 | 0.0229 |

The offset bench over 100 samples at tt gives a vos_mv sigma of 0.343 mV and a mean of -0.027 mV, and every sample started (v1 between 0.445 and 0.452 V at 45 to 50 us). With 20 samples of the previous sizing of this pass the sigma was 0.32 mV.

fe_amp draws 0.98 uA at tt, including the 0.22 uA it sends into iamp, from the sum of the drain currents of its devices on vdda at the loop bench's operating point (scratch copy of the loop bench). The whole frontend bench draws 0.45 uA less than in the previous pass at tt.

The crossings were run on the frontend and loop benches with `--at`.

| case | pm_deg | ugf_mhz | amp_gain_db | settle_us | trip_us | startup_na | pd_na |
|---|---|---|---|---|---|---|---|
| ff, 1.62 V, 80 C | 61.0 | 0.173 | 80.8 | 23.5 | 5.1 | 2.81 | 35.7 |
| ss, 1.98 V, -20 C | 69.6 | 0.148 | 85.1 | 17.9 | 11.8 | 0.008 | 0.08 |
| tt, 1.8 V, -20 C | 66.5 | 0.189 | 83.8 | 22.0 | 10.3 | 0.007 | 0.07 |
| tt, 1.8 V, 80 C | 64.2 | 0.137 | 82.5 | 24.2 | 10.7 | 0.53 | 8.7 |

The density bench (power-down low throughout, operating point from DC without a seed) gives mu between 0.33 and 0.59 at ss and ff at both supplies and both temperatures, except at ff, 80 C, 1.98 V, where its operating point is the zero-current state (mu = 0.0013). The same deck with the previous pass's fe_amp and fe_core also finds the zero-current state there (operating point only, scratch copy). A seed on the front end's nodes, as in the loop and supply benches, puts that operating point in the running state (vs = 75.9 mV, scratch copy). The density bench was not changed in this pass.

### Open points of this pass

- amp_gain_db is 80.8 dB at ff, 1.62 V, 80 C and 82.5 to 85.1 dB elsewhere, so the 80 dB budget has little margin. shift_mv, which the gain serves, is below 0.023 mV in every case.
- The density bench's operating point at ff, 80 C, 1.98 V is the zero-current state (see Results).
- The sink's drift against xm7 was checked only at the corners and crossings above. A sink that falls below xm7's current leaves xm5 without current and vgp at vdda.
- The offset was run with 100 samples at tt only.

### Design failures of this pass

- A second stage built from the load's own L = 20 units, with its sink fed from a copy of the diode-side current (loop and supply, tt): n1 sat 21 mV from d1 and shift_mv was 0.0095 mV at 80 C, but the phase margin was -29 degrees at 0.35 MHz. The copy's 2.7 pF gate put a pole near 0.2 MHz, and the diode-side path into the sink was as strong as the Miller path at the crossover. xm5 is now a short device at the load's VSG.
- A sink biased from the op amp's tail diode, cascoded by an lvt device on the diode-side copy (loop and frontend, tt): the phase margin was -46 to -55 degrees at 0.54 to 0.81 MHz, and the front end relaxed between surges to 1 V on vs and spells near 0.3 % of its current until the latch cut the start-up. The sink followed the core, which is positive feedback at vgp (see Design above), and the 450 kOhm nulling resistor of that cut lifted the gain floor above 0 dB. The sink is now degenerated and xm7 follows the core.
- The degenerated sink with the kick still sunk from iamp (frontend, tt): the kick raised xm7 with the rest of the bias, vgp stayed at 1.6 V and the core never started. The kick now goes into the op amp's NMOS bias.
- d1 precharged to vdda in power-down (frontend, tt): the load stayed dark for about 20 us after the release while xm5 held vgp up, and the core reached its final value only about 45 us after the release (scratch copy of the frontend bench). d1 is now left free.
- The supply bench as a DC sweep (supply, tt): it fell into the zero-current state at 1.72 V with this op amp (see Supply bench). It is now a slow ramp.
- Half of iamp with a 0.12 uA tail (loop, tt): the phase margin fell to 50 degrees at 0.10 MHz, because the mirror pole at d1 (about 50 kHz, with its zero at twice that) reached the crossover. The tail is now 0.18 uA and the nulling resistor 450 kOhm.
