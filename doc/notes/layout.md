# Layout of fe_pair

## Design

fe_pair is drawn by the Magic Tcl script layout/fe_pair.tcl. Every device comes from the kit's generators (the sky130::*_draw procedures with their defaults, called on a few parameters) and is placed as a subcell. The script paints the wiring, taps, rings and shield itself in the top cell, and no router is used. The schematic ip/fe_pair.sp is unchanged, because the dummies have every terminal on one supply and LVS drops them.

| schematic device | drawn as | place |
|---|---|---|
| MN1 | one unit, nfet_01v8, 16 fingers of W/L = 13.75/0.5 | centre of the 3 x 3 array |
| MN2 (eight units) | eight such units | around MN1 |
| MN1r | one such unit | its own row below the array, between two dummies |
| MP1, MP2, MP3 | one pfet_01v8 row of 14 fingers of W/L = 3/2 | above the nMOS area, in its own n-well |
| xm1, xm2 | two nfet_01v8_lvt rows of 4 fingers of W/L = 17.5/10 | below the replica |

The nMOS area is stacked from the bottom as follows: the input pair, the replica row, a dummy row, the three array rows and a second dummy row. Each array row ends in a two-finger dummy on either side, and the dummy rows (56 fingers of W/L = 1/0.5) span the array's width. Every dummy has its gate, drain and source on vss.

Each sensing unit is wired as a comb. A metal1 bar over the top poly contacts joins the gates and the drains, and a second bar below the diffusion joins the sources. The bars are joined by vertical metal3 trunks with stacked vias. The three MN2 columns each have a v2 trunk and a vs trunk, the centre column also carries v1 and vref, and MN1's source drops to the tap below its row. The vs trunks meet on a metal2 bus over the upper dummy row. The v2 trunks end on the mirror's v2 track, and one of them continues down to the input pair's xm2 gates. The v1 trunk joins MN1, the mirror's v1 track and the xm1 gates.

The input pair is a cross-coupled quad. The lower row reads xm2 xm1 xm1 xm2 and the upper row xm1 xm2 xm2 xm1, so both devices have their centroid at the middle of the pair. In each row the xm1 gates are reached from the top poly contacts and the xm2 gates from the bottom ones, each over a metal2 bar. Drains and the common source run on metal2 tracks across both rows, joined by metal3 trunks.

The mirror row reads dummy, MP1 MP1, MP2 MP2, MP3 MP3 MP3 MP3, MP2 MP2, MP1 MP1, dummy, so the three mirrors share one centroid. Gates of the twelve active fingers are joined on a metal1 bar (vgp), sources and the dummies run to a bar at vdda, and the drains go up to metal2 tracks for v1, v2 and vref.

A p+ ring at vss surrounds the nMOS area, and an n+ ring at vdda inside its own n-well surrounds the mirror row. p+ tap rows at vss run between every pair of device rows, so every n-diffusion lies within the kit's 15 um latch-up distance of a tap. Met4 covers the whole cell against light and is tied to vss through via stacks at both ends of every tap row.

## Ports

Every port is labelled on metal in the top cell.

| port | layer | place |
|---|---|---|
| vdda | metal1 | top side of the n-well ring |
| vss | metal1 | bottom side of the p+ ring |
| vgp | metal1 | mirror gate bar |
| v1, v2, vref | metal3 | trunk ends at the top edge |
| vs | metal2 | bus end at the right edge |
| d1, tail | metal2 | track ends at the left edge, upper pair row |
| n1 | metal2 | track end at the right edge, upper pair row |

## Building

`make layout` writes build/layout/fe_pair.gds and then the netlist that both configurations simulate. Magic's netlist (`signoff extract`) holds every finger and dummy as a device, 310 in all, which more than doubled the channel's devices and took the chain past its 30-minute limit. `layout/merge_fingers.py` therefore merges fingers that share model, length, gate, bulk and the same pair of source and drain nets into one device with its widths, areas and perimeters summed and nf set to the finger count, drops dummies with every terminal on one net, and keeps every capacitor. The result, build/layout/fe_pair_merged.spice, is given to both configurations as the extracted netlist, and the analog configuration's LVS matches it against the schematic. ngspice bins a device by its width per finger, so a merged device keeps the model of its fingers. The supply bench at tt gave dVGS 64.644 mV on the merged netlist against 64.645 mV on Magic's, with the same shift at every temperature. Merging the eight MN2 units gives them one mismatch draw of their whole area, which has the same spread as eight draws of one unit. `make layout-png` redraws doc/fe_pair.png with KLayout, with met4 hidden so that the devices show. `make test` builds the layout before it runs sign-off.

## Results

All figures come from the extracted layout unless marked as schematic.

| figure | value | run |
|---|---|---|
| DRC, KLayout deck and Magic full rules | no violation | `signoff run signoff/guardtherm_fe.toml` |
| LVS | 24 devices and 10 ports match (15 before the mirrors were split into fingers in the schematic) | same run |
| area | 5782 um2 | same run (fe_pair.area_um2) |
| wiring capacitance | 723 fF | same run (fe_pair.wiring_fF) |
| pair.mu, all corners, -20 and 80 C, 1.62 and 1.98 V | 0.318 to 0.598 | same run |
| planted fault | caught by LVS | same run |

Most of the wiring capacitance sits on v2 (417 fF) and vs (295 fF), and 248 fF of it lies between them. That is the coupling of the MN2 drain and source strips, which alternate every 0.79 um along each finger. v1 carries 134 fF and vref 65 fF.

pair.mu from `signoff sim signoff/guardtherm_fe.toml pair --corner tt`, extracted and (with `--schematic`) schematic:

| temp, supply | extracted | schematic |
|---|---|---|
| -20 C, 1.62 V | 0.32744 | 0.32658 |
| -20 C, 1.98 V | 0.33881 | 0.33805 |
| 80 C, 1.62 V | 0.57101 | 0.57052 |
| 80 C, 1.98 V | 0.58326 | 0.58277 |

The models configuration simulates the merged netlists of fe_pair, fe_core, fe_amp, the sampler and int_ota in every bench. The front end's figures on them are in the front-end notes. The estimated wire loads of fe_core and fe_amp were removed from their schematics when they were drawn (see the layout notes of fe_core and fe_amp). The short wires between the three blocks are not extracted, since the blocks are not yet assembled.

## Planted fault

tests/faults/floating_mn2.patch makes the v2 trunks of the outer columns skip the middle row. The two MN2 units beside MN1 are then left with floating gates and drains. `make layout` then stops at its extraction, whose match against the schematic refuses the layout (five nfet_01v8 groups against three, and two unmatched nets), and the fault entry runs that build as its command. The pair row alone would not catch it. On a scratch copy with the patch applied, `signoff sim signoff/guardtherm_fe.toml pair --corner tt` gave mu from 0.285 to 0.514 on the extracted layout, about 13 % below the clean layout and still inside the row's limits.

## Design failures

- Magic LU.2 (116 places) and KLayout m3.6 with Magic met3.6 (8 and 24 places) in the first build. The array's centre and the input pair, then one row of 35 um fingers, lay more than 15 um from the ring. p+ tap rows were added between every pair of device rows, and the input pair was split into two rows of 17.5 um fingers, which also made it a cross-coupled quad. The metal3 pads of the shield's via stacks were 0.16 um2 against a 0.24 um2 minimum and were grown to 0.6 x 0.6 um.
- The vss and vdda labels first sat over the rings' contacts, and Magic moved them from metal1 to its contact layer. They now sit on the rings' outer edge, which is plain metal1.
