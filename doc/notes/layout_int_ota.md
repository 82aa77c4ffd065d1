# Layout of int_ota

## Design

int_ota is drawn by the Magic Tcl script layout/int_ota.tcl. Every device comes from the kit's generators and is placed as a subcell, and the script paints the wiring, taps, bars and shield in the top cell without a router. The cell is 70.4 um wide and 99.6 um tall. Five device rows (three nMOS, two pMOS) fill the lower part, the capacitor matrix and the vcm decoupling capacitor sit above them, and the vcm resistor stands outside the vss bar at the right.

Every MOS device is one generator cell of one finger with its gate contact on top. The rows are lists of cell, source, gate and drain, so a resized or moved device is a one-line edit. A device split in halves is listed twice in the drawing and once in the schematic, since LVS merges parallel devices.

| row | devices, left to right |
|---|---|
| n1 | dummy, xmnbn, xmnt1 to xmnt3, xmnbp, dummy (W/L = 2/2), then dummy, xmns1 and xmns2 in halves as a b b a, dummy (W/L = 1.5/`sink_length`) |
| n2 | lower quad row: dummy, xmn1, xmn2, xmn2, xmn1, dummy (nfet_01v8_lvt, W/L = 2.5/0.5), then dummy, xmnc1 and xmnc2 in halves as a b b a, dummy (W/L = 1.5/1), xmnbc2, xmnbc1, xmncm |
| n3 | upper quad row: dummy, xmn2, xmn1, xmn1, xmn2, dummy, then the nMOS chopper and refresh switches, xmndi, xmnci and the clamps xmnzn, xmnzc, xmnzv, xmnzm |
| p1 | the pMOS chopper and refresh switches, xmpdi, xmpci, the clamps xmpzd, xmpzp and xmpbp1 |
| p2 | dummy, xmpbn, xmpd, then xmp1a, xmp2a, xmp2b, xmp1b, xmp1c, xmp2c as a b b a a b, xmpbc, xmpcm, dummy (W/L = 8/2), then dummy, xmpc1 and xmpc2 in halves as a b b a, dummy and xmpbp2 in two halves (W/L = 3/1) |

The input pair is a cross-coupled quad. Each of xmn1 and xmn2 is drawn as four fingers of 2.5 um, two in each row, and the lower row reads a b b a under the upper row's b a a b, so both devices have their centroid at the middle of the quad. The sources xmp1a to xmp2c, the sinks and both cascode pairs are interleaved likewise, with a dummy at each end of their group. Dummies have every terminal on their row's supply and are dropped by LVS.

Each row is wired through the channels beside it. A source or drain runs down in metal1 from its diffusion to a via1 on its net's metal2 track in the channel below the row, and a gate runs up in metal1 from its pad to its net's track in the channel above. Sources and drains on the row's supply run on to the tap strip under the channel, and gates on the supply end on the tap strip above. The tracks of a channel are 0.38 um wide and packed by the left-edge rule at a 0.8 um pitch. A net that uses more than one channel has a vertical metal3 trunk in the free slot of a 1.2 um grid nearest the mean position of its terminals, and each of its tracks reaches from its terminals to the trunk. The vc trunk is placed first and the slots on both sides of it stay empty, because the CMFB plates switch between their levels every cycle and a coupling into vc from one side alone shifts the output common mode.

The four CMFB units xccp, xccn, xcsp and xcsn are cap_mim_m3_1 units of 3.4 x 3.4 um in a 4 x 4 matrix whose outer twelve units are dummies. xccp and xccn stand in one column over each other and xcsp and xcsn in the next. Each bottom plate leaves on a metal3 strap in the middle of a 3.2 um column gap, which keeps the 1.2 um and 1.34 um that the kit asks between unrelated metal3 and a bottom plate or a MIM, and each top plate leaves on a metal4 strap beside it. The straps end on their own via stacks below the matrix, staggered by 0.9 um, and run down in metal1 to the tracks of a channel under the matrix like any row's terminals. A dummy's top plate is painted onto its bottom plate's contact strip, the dummies are joined in metal4 along the top row and up both sides, and each bottom-row dummy has its own riser to vss. The decoupling capacitor xccm (20 x 20 um) stands beside the matrix with its top plate on vcm and its bottom plate on vss.

The vcm resistor is one res_high_po_0p35 generator cell of eight segments, each 15.39 um long and joined in series by metal1 bars alternately at its bottom and top heads. The two heads of each segment add about 0.98 um of body, so eight segments keep the 130 um of the single device. The schematic lists the same eight segments.

The nMOS channels carry p+ tap strips at vss and the pMOS channels n+ strips at vdda inside one n-well, so every diffusion lies well within the kit's 15 um latch-up distance. The p+ strips end on a metal1 vss bar at the right edge and the n+ strips on a metal1 vdda bar at the left edge. Met4 covers the device rows and channels against light, up to 1 um below the metal4 of the capacitor straps, and is tied to the vss bar through via stacks every 6 um, except where a track crosses the bar towards the resistor. Trunks keep 2.5 um from the vss bar.

`sink_length` at the top of the script sets the sinks' drawn length, `resistor_length`, `unit` and `decoupling` set the resistor and the capacitors, and `trackpitch` and `trunkpitch` set the wiring grid. Tracks and trunks follow the row lists, so a moved device needs no other edit.

## Ports

The labels are written in the schematic's port order, every one on metal in the top cell. The internal nets that the benches and the model probe by name (vc, vbn, vbnc, vbpc, sinkp, sinkn, foldp, foldn, tail, gp, gn, outpi, outni) are labelled in the same way, so they keep their names in the extracted netlist.

| port | layer | place |
|---|---|---|
| vdda | metal1 | top of the vdda bar at the left edge |
| vss | metal1 | bottom of the vss bar at the right edge |
| pd, ibias, inp, inn, outp, outn, vcm, chop | metal3 | the net's trunk, at its lowest track |
| p1, p1b, p2, p2b | metal2 | the net's only track, at its first terminal |

## Building

`make build/layout/int_ota.gds build/layout/int_ota_merged.spice` draws the cell, matches and extracts it with `signoff extract` on the converter's configuration and merges the fingers with layout/merge_fingers.py, by the same rules as the front end's blocks. The merge keeps each resistor segment and MIM unit as extracted, the dummy units with both plates on vss among them. The schematic has lost its estimated wire loads, because LVS refuses ideal elements and the extraction replaces them. `make doc/int_ota.png` draws the picture with KLayout, with met4 hidden.

## Results

DRC, LVS and the extraction come from `signoff run` on a copy of signoff/guardtherm_adc.toml that lists int_ota alone, with `--only drc,lvs,pex`, at commit 40676ba. `signoff run signoff/guardtherm_adc.toml --only drc,lvs` at the same commit passes int_ota and the front end's three cells and stopped only on the sampler, which was not yet drawn there. The whole `signoff run signoff/guardtherm_adc.toml` at commit eef04ab, with the sampler drawn, gave the same DRC, LVS and area for int_ota and passed.

| figure | value |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 83 devices and 14 ports match |
| area (int_ota.area_um2) | 7013 um2 |
| wiring capacitance (int_ota.wiring_fF) | 862 fF |

About 275 fF of the wiring lies between vdda and vss (tap strips, bars and shield). Of the signal nets, vcm carries 70 fF, vc 40 fF, foldp 40 fF, foldn 39 fF, outn 35 fF, outpi 32 fF, outp 30 fF, outni 29 fF, gp 19 fF, gn 18 fF, inn 14 fF and inp 13 fF. Between the two sides of a differential net the largest couplings are foldp to foldn (7.2 fF) and stp to stn (6.9 fF), and the others are under 3.5 fF. vc couples at most 2.8 fF to any other signal net.

The OTA bench ran as `signoff sim SCRATCH ota --corner CORNER`, where SCRATCH is a copy of signoff/guardtherm.toml with int_ota's layout and merged netlist added as a cell, on the extracted int_ota and, with `--schematic`, on the schematic without wire loads, at commit 40676ba. The front end does not enter this bench, and the comparator is on its schematic in both.

| figure | tt extracted | tt schematic | ss extracted | ss schematic | ff extracted | ff schematic |
|---|---|---|---|---|---|---|
| pm_deg | 81.44 | 81.48 | 80.62 | 81.27 | 81.49 | 80.97 |
| cmfb_pm_deg | 91.27 | 89.44 | 88.42 | 86.85 | 91.77 | 89.80 |
| dc_gain_db | 75.94 | 78.02 | 75.73 | 77.21 | 74.98 | 77.38 |
| ugf_mhz | 6.15 | 10.55 | 5.15 | 8.09 | 6.84 | 12.80 |
| cmfb_ugf_mhz | 7.75 | 14.17 | 6.82 | 12.38 | 8.40 | 15.57 |
| ota_ua | 11.005 | 10.996 | 8.617 | 8.587 | 13.364 | 13.373 |

The OTA bench has since been given the sampler itself, extracted, in place of bare capacitor units, so the switches' resistance is in the loop. `signoff run signoff/guardtherm.toml` at commit f1f6aa6 then gave pm_deg 84.83, 89.31 and 84.09, cmfb_pm_deg 91.55, 91.04 and 91.69, ugf_mhz 5.02, 4.36 and 5.51 and dc_gain_db 75.95, 75.72 and 75.04 at tt, ss and ff, and guardtherm_adc's two OTA rows the same. The bench now folds both margins into one turn. On the drawing of commit e7e2cee the bench printed pm_deg of about 440 at every corner, the margin plus one turn, because the loop's continuous phase started a turn higher. The drawing of commit 40676ba does not show it. The loop's bandwidth falls to a little over half of the schematic's without wire loads, and the common-mode loop's to a little over half as well. The gain is 2 dB lower than on the schematic because the kit bins each device by its width per finger and the drawn halves and quad fingers are narrower. A scratch copy of the schematic with the drawn finger counts (nf = 2 on the sinks and both cascode pairs, nf = 4 on the pair) gave 75.94 dB and the extracted sink gm at tt.

The integrator's leak a cycle from `signoff sim SCRATCH noise --corner tt` at commit 40676ba is 2.39e-4 with the front end and int_ota extracted (ota_gain_db 75.94) and 1.89e-4 on the schematics (78.01 dB), against the specification's 5e-4.

The settling testbench (`signoff sim SCRATCH settling --corner CORNER`, int_ota extracted, clkgen, the sampler and the comparator on their schematics, commit 40676ba) shows what the lower bandwidth costs. The schematic column comes from the same testbench with `--schematic` (no wire loads), run at commit 8717895, whose schematics are those of commit 40676ba.

| figure | tt extracted | tt schematic | ss extracted |
|---|---|---|---|
| settle_ns | 177.3 | 113.6 | 207.8 |
| swing_mv | 350.0 | 350.0 | 0 |
| vocm_mv | 10.36 | 2.76 | 11.24 |
| vocm_reset_mv | 10.35 | 2.60 | 9.68 |

The converter's amplifier notes (Integrator OTA) allow 200 ns for the largest step and 5 mV of output common mode at the first counted edge. On the extracted int_ota the common mode misses its allowance at both corners, and at ss the 172 mV step takes 207.8 ns, so no step settles within 200 ns there (swing_mv 0). Meeting both allowances on the drawn block needs more bandwidth from the OTA or less wiring on its outputs and folding nodes. On the drawing of commit e7e2cee (0.6 um tracks, 0.8 um trunks) the extracted netlist gave 176.7 ns and 18.4 mV at tt, and a copy of it without the couplings between signal nets (ground capacitance kept) gave 128.8 ns and 6.3 mV, so the couplings cost about 50 ns there and the load to ground the rest.

## Planted fault

tests/faults/ota_sink_length.patch sets `sink_length` to 0.15 um in the script and the sinks' length to 0.15 um in the schematic alike, so the extraction carries the fault. On a scratch copy of commit 40676ba with the patch applied, `make -B build/layout/int_ota.gds build/layout/int_ota_merged.spice` drew and matched the cell, DRC and LVS stayed clean, and on the extracted netlist the OTA bench gave dc_gain_db 64.75 at tt. The noise bench then gave leak_per_cycle 8.68e-4 against 2.39e-4 clean, above the 5e-4 limit. The models configuration simulates the extracted int_ota, and its fault entry rebuilds the layout (`build = "make layout"`) before the noise bench, which `signoff run signoff/guardtherm.toml` at commit f1f6aa6 passed.

## Design failures

- The first extraction found vdda and vss shorted. The rows' tap kinds were named by the rows' devices instead of by the tap, so the nMOS channels got n+ strips on the vdda bar. The list now names the tap (p+ under nMOS rows).
- LVS refused the resistor, 130 um in the schematic against 123.12 um drawn. The schematic now lists the eight drawn segments, as fe_amp's does.
- KLayout capm.2b_a and Magic capm.11 in the first DRC run. The straps in 2.8 um column gaps and their via pads 0.8 um below the matrix stood 0.5 to 1.1 um from unrelated bottom plates and MIMs. The gaps are now 3.2 um with the metal3 strap in the middle, and the pads stand 2 um below the matrix.
- KLayout m2.2 and Magic met2.2 in the same run. A via1 and a via2 0.45 um apart on a 0.2 um metal2 riser left a notch between their pads, and after the tracks moved to metal2 the same notch appeared between a via1 and a via2 side by side on a 0.3 um track. The tracks are now 0.38 um wide, as wide as the vias' metal2.
- The first drawing gave every net its own track in every channel and put all trunks in a column at the left. It took 16227 um2 and 1.7 pF of wiring, and the loop's bandwidth at tt fell from 10.5 MHz on the schematic to 4.4 MHz. Merging the rows into five, with the choppers next to the input pair, left it at 4.4 MHz, with foldp and foldn coupled by 16 fF and outpi and outni by 12 fF on neighbouring trunks and tracks, which the differential loop sees doubled. Keeping the two sides of each net apart gave 5.8 MHz, and 12067 um2 with the 4 x 4 matrix. Packing the tracks and placing each trunk near its terminals then gave 6.1 MHz, 6478 um2 and 810 fF.
- On the settling testbench the extracted common mode sat 18.9 mV above vcm at tt against 2.8 mV on the schematic. The vc trunk lay between the sbp and stn trunks, which coupled 3.9 and 4.0 fF into it against under 1.7 fF from stp and sbn. With the slots beside vc kept free it fell to 10.4 mV, and the larger pitches (0.8 um tracks, 1.2 um trunks) cost 535 um2.
