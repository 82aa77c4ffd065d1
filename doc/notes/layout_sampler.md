# Layout of the sampler

## Design

The sampler is drawn by the Magic Tcl script layout/sampler.tcl in the manner of the front-end blocks. The MIM units and the switch devices come from the kit's generators and are placed as subcells, and the script paints the wiring, taps, ring and shield in the top cell without a router. The block is 73.4 µm wide and 58.1 µm tall. The capacitor matrix fills the upper part, the 18 transmission gates sit in two rows below it, and one p+ ring at vss surrounds both.

The 40 units (cap_mim_m3_1, W = L = 3.39 µm, 25.06 fF each) form a matrix of 8 columns and 5 rows inside a ring of 30 dummy units. The left four columns hold the p side and the right four its mirror image, the n side, with every n-side unit flipped left to right. Within each half the arrays are placed as follows, rows from the bottom and columns from the outer edge (i input, f 5C, r 4C, c Cint):

| row | columns 1 to 4 |
|---|---|
| 1 | r c f i |
| 2 | f c c c |
| 3 | c r f r |
| 4 | i f c i |
| 5 | c r f c |

A linear gradient of the unit capacitance cancels from input/(5C − 4C) when the input array's centroid equals five times the 5C centroid less four times the 4C centroid. With three and five units in a half of 20 places the input array cannot share the half's centre, so the placement meets that condition exactly instead. Relative to the half's centre, the input centroid is 0.5 pitch toward the middle of the block, the 5C centroid 0.1 pitch and the 4C centroid 0.25 pitch toward the outer edge, and Cint is centred. Every centroid lies on the middle row. No two units of one array among the input, 5C and 4C arrays are neighbours in a row or a column, and the 5C and 4C units are interleaved.

The unit pitch is 6.4 µm across and 5.3 µm up. Metal3 of another net must keep 1.34 µm from a MIM, which sets the column pitch, and the gap between rows holds two metal4 trunks. The inner columns of the two halves are 12 µm apart, centre to centre.

The top plates are wired on metal4 alone from the unit to the via stack at its switch. Each unit's top plate reaches the trunk in the gap below its row (top_p, top_n) or above it (sump, sumn) through a stub of the same length, so every row gap holds a sump trunk over a top_p trunk on the p side. Every trunk spans its whole half, and a trunk of each kind also runs along the dummy rows, so every active unit has the same two trunks along its edges. The sump and sumn trunks join spines outside the dummy columns, and the top_p and top_n trunks join spines in the middle of the block. The spines run down past the bottom dummy row, where top_p and top_n follow a metal4 bus to their switches. Metal3 drops then reach the switch channel.

The bottom plates (input_p, five_p, four_p and outn on the p side) are the driven nodes. Each unit's plate reaches a metal2 track under its row through a via2 beside the MIM, one track level a net, and metal1 trunks under the matrix join the rows and run down to the switches. The dummies' plates are joined by the generator's metal4 strap of the bottom plate and a metal4 link to the top plate, and reach the ring sides on metal2.

The transmission gates are sampler_tg cells of the schematic, an nfet_01v8_lvt (L = 0.15 µm) and a pfet_01v8_lvt (L = 0.35 µm), each drawn as one finger. The pMOS row lies in one n-well under the matrix with its gate contacts on top, and the nMOS row lies below with its gate contacts at the bottom. Between the rows, each gate's two source and drain terminals run as metal1 bars from one device to the other across a channel of metal2 tracks, which are packed by the left-edge rule at a 0.6 µm pitch. The gate nets (p1, p2, p1d, p2d, fb1, fb2, rsti) run on metal2 tracks under the nMOS row and their complements above the pMOS row. Each half's gates are placed at a 3 µm pitch from the outer edge in the order reset, top-plate to summing node, top-plate to vcm, the two input switches, the two 5C switches and the two 4C switches, and the n half mirrors the p half. The bottom-plate trunks pass between the gates.

| schematic device | drawn as | place |
|---|---|---|
| xcin_p1 to xcin_p3, xcin_n1 to xcin_n3 | cap_mim_m3_1 units, W = L = 3.39 µm | matrix, see the placement |
| xc5_p1 to xc5_p5, xc5_n1 to xc5_n5 | same units | matrix |
| xc4_p1 to xc4_p4, xc4_n1 to xc4_n4 | same units | matrix |
| xcint_p1 to xcint_p8, xcint_n1 to xcint_n8 | same units | matrix |
| dummies | 30 such units, both plates on vss | ring around the matrix |
| the 18 sampler_tg | nfet_01v8_lvt and pfet_01v8_lvt, one finger each, W as in the schematic | two rows below the matrix, p half left, n half right |

The ring is the only p+ tap, and it lies about 5 µm below the nMOS row. An n+ strip at vdda ties the well above the pMOS row. Its metal1 stops short of the bottom-plate trunks that cross it, so the strip is joined on local interconnect and reaches metal1 only at its two ends.

The MIM layer lies between metal3 and metal4, so the metal4 over the matrix carries the top plates and their trunks, and a metal4 shield there would short them. Met4 covers the switch area alone, from the bus down to the ring, and is tied to vss through via stacks on the ring's bottom side. The matrix is left without a shield.

## Ports

Every port is labelled on metal in the top cell, with the schematic's port names. top_p, top_n, input_p, input_n, five_p, five_n, four_p and four_n are labelled too, so the extracted netlist keeps them.

| net | layer | place |
|---|---|---|
| vdda | metal1 | left end of the n+ strip |
| vss | metal1 | bottom side of the ring |
| vs, vref, vcm | metal2 | left end of the net's track in the switch channel |
| sump, sumn, top_p, top_n | metal4 | the net's spine below the matrix |
| outp, outn, input_p, input_n, five_p, five_n, four_p, four_n | metal1 | the net's trunk, just above its track in the switch channel |
| p1, p1d, p2, p2d, fb1, fb2, rsti | metal2 | left end of the gate track under the nMOS row |
| p1b, p1db, p2b, p2db, fb1b, fb2b, rstib | metal2 | left end of the gate track above the pMOS row |

## Building

`make build/layout/sampler.gds build/layout/sampler_merged.spice` draws the block and extracts it with `signoff extract` on the converter's configuration, whose match against ip/sampler.sp comes first. merge_fingers.py keeps every MIM unit as extracted, and each switch device is a single finger already. `make layout` builds it with the other drawn blocks, and `make doc/sampler.png` draws doc/sampler.png with the metal4 hidden. The estimated wire loads have been removed from ip/sampler.sp, because the extraction now supplies them, and the rest of the schematic is unchanged. The models configuration simulates the extracted sampler in every bench, as it does the front end.

## Results

The figures come from the extracted layout at commit d111647 unless marked as schematic, and a rerun at commit 233be60, whose script differs only in its comments, gave the same. DRC, LVS, area and wiring are from `signoff run signoff/guardtherm_adc.toml --only drc,lvs` and `--only pex`, where int_ota's items failed because its layout was not yet drawn. The whole `signoff run signoff/guardtherm_adc.toml` at commit eef04ab, with int_ota drawn, gave the same DRC, LVS and area for the sampler and passed.

| figure | value |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 76 devices and 23 ports match |
| area | 4266 µm² (sampler.area_um2) |
| wiring capacitance | 596 fF (sampler.wiring_fF) |

The array capacitances were taken with the AC deck of model/blocks.py (`arrays()`), at tt, 27 °C and 1.8 V with the kit's combined tt models, on build/layout/sampler_merged.spice and on ip/sampler.sp. Each value is the charge that reaches the summing node per volt on the array's drive, through the switches in their phase.

| array | extracted, p | extracted, n | schematic |
|---|---|---|---|
| input | 81.47 fF | 81.47 fF | 75.18 fF |
| 5C | 135.54 fF | 135.54 fF | 125.30 fF |
| 4C | 108.47 fF | 108.47 fF | 100.24 fF |
| Cint | 218.46 fF | 218.46 fF | 200.51 fF |
| input/(5C − 4C) | 3.0098 | 3.0098 | 3.0000 |
| Cint/input | 2.6815 | 2.6816 | 2.6669 |

The extracted arrays read about 8 % high. Of the 2.1 fF a unit that the extraction adds between the top-plate nets and an array's bottom plate, 1.30 fF is found on a lone unit from the generator as well. Magic keeps the MIM layer on a plane of its own and so counts the metal3 plate against the metal4 over the top plate (see the layout notes of fe_core). That part is the same for every unit and leaves the ratios alone. The rest comes from the trunks and spines near the units' contact strips. input/(5C − 4C) is 0.33 % above 3 because the two input units in the inner column are still loaded by the top_p and top_n spines more than the other units are by their neighbours. In an uncommitted variant of the script with the spines 4 µm from the inner column, the ratio was 3.0027, for 3 µm more width (about 175 µm²).

The switches bench at tt (`signoff sim signoff/guardtherm.toml switches --corner tt`, with clkgen on its schematic) gave the same settling on the extracted sampler as on the schematic without wire loads (`--schematic`): settle_pct 0.00026 and settle_top_pct 0.0000040 in both. The nominal injection rose from 0.020 to 0.090 mV a cycle at the integrator output (inject_out_mv), or from 0.026 to 0.120 mV referred to vs, against the mismatch spread of σ 0.21 mV at the output given in the notes on the clock generator and sampler. inject_cm_mv moved from −0.071 to −0.076 mV. These runs were made with the layout of commit d111647 and the models configuration listing the extracted sampler.

The density bench at tt (`signoff sim signoff/guardtherm.toml density --corner tt` at commit bd1fe58, the sampler and the front end extracted, int_ota, the comparator and clkgen on their schematics) gave mu from 0.33337 (−20 °C, 1.62 V) to 0.56983 (80 °C, 1.62 V), against 0.33294 to 0.56943 with every block on its schematic (`--schematic`). The bench takes mu from the sampled vs and vref, so the arrays' ratio does not enter it, and the difference also holds the front end's extraction.

Most of the wiring capacitance sits on vss (273 fF, largely the dummies and the switch area's shield) and vdda (103 fF). The top-plate nets carry 67 fF (top_p, top_n) and 60 fF (sump, sumn) each, and the bottom-plate nets 25 to 49 fF.

## Planted fault

tests/faults/sampler_unit_slip.patch draws one p-side 5C unit (third active row, third column from the outer edge) onto the 4C array's bottom-plate track. On a scratch copy of commit d111647 with the patch applied, `make -B layout` stopped at the sampler's extraction (`signoff extract -D merged= signoff/guardtherm_adc.toml sampler`, Makefile line 43, exit 2) with "FAIL sampler: the layout does not match the schematic: xc5_p1 is cap_mim_m3_1 area=57.461 in the schematic and area=45.968 in the layout; xc4_p1 is cap_mim_m3_1 area=45.968 in the schematic and area=57.461 in the layout". The converter's configuration runs it as the fault entry `sampler_unit_slip`, whose command is `make -B layout`, and `signoff run signoff/guardtherm_adc.toml` at commit eef04ab passed it.

## Design failures

- The first build stopped at the first device with "wrong # args: should be "switch name model w l"". The script's procedure for a switch half was named switch, which replaced Tcl's own switch command that the kit's generators call. It was renamed.
- Magic moved the labels of vs, vref and vcm to via1, and that of vdda to the contact layer, because they sat on a via. They now sit at the very end of the track and at the edge of the n+ strip.
- The first extraction gave input/(5C − 4C) of 3.112 on the p side and 3.082 on the n side. vs coupled 1.5 fF into the p side's top-plate nets and 0.7 fF into the n side's, along the long sump and top_p tracks of the switch channel, whose packing differed between the halves. The trunks also spanned only the units they served, so units at the ends of a row missed them. The top-plate switches now sit beside their drops with short tracks, top_p and top_n reach them on the metal4 bus, and every trunk spans its half, which gave 3.071 on both sides.
- At 3.071 the top_p and top_n spines stood 0.3 µm from the inner column's contact strips, and the inner column holds two of the three input units. Moving the spines to 1.2 µm gave 3.026. Trunks along the dummy rows and a spine distance of 1.57 µm (a neighbouring top plate's) gave 3.020, and 2.5 µm gave 3.010. Moving the bottom-plate tracks closer to the row centres made no difference (3.0198 against 3.0201).
