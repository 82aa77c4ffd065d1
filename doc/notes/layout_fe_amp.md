# Layout of fe_amp

## Design

fe_amp is drawn by the Magic Tcl script layout/fe_amp.tcl in the manner of fe_pair. Every device comes from the kit's generators and is placed as a subcell, and the script paints the wiring, rings and shield itself with no router. The block is 139.6 um wide and 44.5 um tall, its width set by the row of six Miller units. An nMOS area at the bottom, inside a p+ ring at vss, holds the two resistor serpentines, the sink, the tail, the nbias diode and the two nMOS pd switches, and the Miller capacitor lies over it as one row of MIM units. A pMOS area above, inside an n+ ring at vdda around one n-well, holds the load quad, xm5, xm7, the ibias mirror and the pull-ups.

| schematic device | drawn as | place |
|---|---|---|
| xm3a, xm3b, xm4a, xm4b | one pfet_01v8 finger of W/L = 6/20 each, on its own diffusion | cross-coupled quad, xm3a xm4a over xm4b xm3b |
| xm5 | one finger of 4.4/8, gates vertical like the loads' | beside the quad, in its lower row |
| xm7, xmpb, xmpn | one finger each | right of the quad, xm7 over the mirror |
| xm6, xmt, xmt2, xmnb | one nfet finger each, gate contacts at the top | nMOS area, gates on one metal1 bar (nbias) |
| xrz, xrs | res_high_po_0p35 segments with the generator's guard ring | nMOS area, left |
| xcca to xccf | cap_mim_m3_1 units of 20 x 20 um | one row over the nMOS area |
| pd switches | minimum devices, top gate contact only | xmpo beside xm5, the others at the right edge |

The quad gives each side's pair of series devices its centroid at the quad's centre, and the four fingers see mirrored surroundings. The gates sit on a metal1 frame with a crossbar between the rows (d1), xm3b's drain joins the frame, and the two inner nodes cross between the rows, d1s on metal2 and n1s on metal3.

The units' bottom plates are joined on metal3 between the units and reached from the sink's drain through a via2 in one unit's contact strip, so the bottom plate is on out. The top plates are joined by metal4 necks to a bar along the row's top edge, and the nulling resistor's nz end comes up to that bar through a via stack. No via2 may lie under the capacitor layer, and other metal3 must keep 1.34 um from it.

Each resistor is a row of equal segments of at most 17 um, joined on metal1 alternately at the bottom and the top. The two heads of each segment add about 0.98 um of body, so n segments of (L + 0.98)/n − 0.98 um keep the resistance of one device of length L, within 0.2 % from −20 to 80 °C. The schematic lists the same segments. `miller_units` and `nulling_length` at the top of the script set the row of units and the nulling serpentine, and the rest of the drawing follows them. DRC and LVS were clean, each with a matching schematic, for 2 to 6 units and 300 to 900 um (31 combinations).

Met4 covers the block against light in four rectangles around the capacitor's island (its plates, its contact strips and the nz bar, with 0.5 um clear), and it is tied to vss through via stacks on the p+ ring's top side, placed clear of the metal2 wires that cross the ring. Every diffusion lies within 15 um of its ring.

## Ports

Every port is labelled on metal in the top cell, in the schematic's port order.

| port | layer | place |
|---|---|---|
| vdda | metal1 | top side of the n+ ring |
| vss | metal1 | bottom side of the p+ ring |
| pd | metal2 | its wire up the right side, between the areas |
| d1 | metal1 | left side of the load frame |
| n1 | metal2 | its wire from the nulling resistor, between the areas |
| tail | metal2 | end of the tail's wire on the p+ ring |
| out | metal2 | output track between the areas |
| ibias | metal1 | the plate between xm7 and the mirror |
| nbias | metal2 | corner of its wire from xmpn |

## Building

`make layout` draws build/layout/fe_amp.gds, extracts it with `signoff extract` on the front end's configuration and merges the fingers into build/layout/fe_amp_merged.spice, by the same rules as fe_pair and fe_core. The merge keeps every resistor and MIM unit as extracted. Magic names the resistors res_high_po_0p35, which the kit's combined models define as res_high_po at a width of 0.35 um. The estimated wire loads of fe_amp have been removed from its schematic, because LVS refuses ideal elements and the extraction replaces them.

## Results

The tail was doubled and the Miller capacitor taken from three to six units after the first drawing (see the front-end notes), and the script drew both changes with no other edit. The figures below come from `signoff run signoff/guardtherm_fe.toml --only drc,lvs,pex` at the merge of the drawn fe_amp, and the loop bench from `signoff sim signoff/guardtherm.toml loop` on the extracted front end at the same commit.

| figure | value |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 61 devices and 9 ports match |
| area | 6210 um2 |
| wiring capacitance | 880 fF |
| pm_deg, tt, ss, ff | 86.6, 85.7, 88.4 |

The wiring between nz and out is 229 fF, along the plates' metal at the capacitor's edges, which the kit's MIM model leaves out since it counts area alone. It adds about 5 % to the Miller capacitance. With the first drawing, three units and one tail device, the loop bench gave 65.5°, 63.0° and 66.8° at tt, ss and ff on the extracted fe_amp with fe_core on its schematic.

## Planted fault

tests/faults/miller_to_ground.patch puts the capacitor's bottom plate on vss in the schematic and in the drawing alike, where the plate's contact drops to the p+ ring. LVS still matches. With the first drawing (three units), on a scratch copy with the patch applied and `make layout` run, the loop bench on the extracted fe_amp gave pm_deg of −111.3° at ss, −85.9° at tt and −53.5° at ff. The fault's entry rebuilds the layout (`build = "make layout"`), because the extraction is what every bench simulates.

## Design failures

- Magic met1.2 and met1.6 at the minimum switches in the first build. The generator draws a device with no bottom gate contact 0.155 um lower than its origin, which the wiring had ignored, and the unused bottom gate pads of the minimum devices were under the metal1 minimum area. Strips are now reached at the diffusion's middle, and the minimum devices have a top gate contact alone.
- The extraction found pd and ibias shorted. The ibias plate overlapped the pull-up's gate pad, and pd and pdb crossed on metal2 at the right edge. The plate now reaches the pull-up's drain through a stub, and pd takes the inverter's top gate pad with pdb outside it.
- LVS found out on vss with 17 nulling segments, where a shield tie landed on the sink's output wire. The ties now keep 1.2 um from every wire that crosses the ring.
- With two units, the nz bar ended short of the nz via stack, so its metal4 sat 0.3 um from the shield (met4.5b). The bar now reaches the stack, and the shield's island follows the bar.
- With five units and 600 um, the plate's via2 came within 0.1 um of the sink drain's via1 (met2.2). The plate contact is now stacked on that via or kept 0.6 um from it.
- With 900 um, tail and nbias were shorted where the tail's wire met the nbias track. The tail's wire now ends on the p+ ring, where it is labelled.
- The loop bench read the tail's saturation voltage by device name, which the extracted netlist does not have. It now prints tail_mv from the tail node.
