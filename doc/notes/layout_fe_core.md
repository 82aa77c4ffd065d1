# Layout of fe_core

## Design

fe_core is drawn by the Magic Tcl script layout/fe_core.tcl in the manner of fe_pair. Every device comes from the kit's generators and is placed as a subcell, and the script paints the wiring, taps, rings and shield in the top cell without a router. From the bottom, the cell holds the degeneration resistor and the timer capacitor side by side, three nMOS rows inside a p+ ring, and two pMOS rows inside an n+ ring in their own n-well.

The degeneration resistor is one res_high_po_1p41 generator cell of eight strips, each W/L = 1.41/17.66 µm. The six inner strips are joined in series by metal1 bars, alternately at their bottom and top heads, and the two outer strips are dummies with both heads on vss. vs enters at the first segment's top head through a via stack to its trunk, and the last segment's top head runs up to the tap strip above. The schematic lists the same six segments and two dummies (see the front-end notes), since R's absolute value sets the core current and only clean ends are needed, not a common centroid.

The timer capacitor is one cap_mim_m3_1 unit whose size is the script's `timer` variable (W/L = 20/20 µm). Its bottom plate is on vss, and the generator's metal4 strap of the bottom plate merges with the shield. The top plate (en) is left as an island in the shield and is reached from the en trunk by a via3 1.5 µm above the bottom plate and a metal4 tab.

The MOS devices are listed in the script, one line each, with the row, name, model, W, L, drain, gate and source. Each model and size is one generator cell (one finger, gate contact on top), and the devices of a row are spread evenly over the cell's width. A resized or added device is therefore a one-line edit of the list and of the schematic. In a test copy, a 24 × 24 µm timer, xmsm at W/L = 5/3, an added pfet and a seven-segment resistor each stayed clean in DRC and LVS without any other change.

| row | devices |
|---|---|
| n1 | bias copies xmnoa, xmnia, xmnb (diode), xmnob |
| n2 | xmnoc, timer sink xmtd, xmsn, xmra, xmlh |
| n3 | xmsd, xmsm, xmro, xmrv, xmln, xmlx and the pd switches xmni, xmd1, xmd2, xmdr, xmdb, xmda |
| p1 | chain xmsc, xmsx, xmsa, precharge xmtp, latch xmli, xmlg, xmrg and the pd switches xmpi, xmpg, xmpl, xmrp |
| p2 | chain xmsb, bias xmp4, lift and kick xmsp, xmsv, xmsk, recharge xmrd, xmtr |

Each row is a band of four parts stacked upwards: a tap strip, a channel of metal2 tracks for sources and drains, the devices and a channel of metal2 tracks for gates. Terminals on the row's supply (vss for nMOS, vdda for pMOS) drop in metal1 onto the tap strip, and every other terminal runs in metal1 to its net's track in the channel below or above. The tracks of a channel are packed by the left-edge rule onto as few lines as will hold them, at a 0.6 µm pitch. A net that appears in more than one channel, every port, vs and en get a vertical metal3 trunk of their own in a slot of a 0.8 µm grid, the free slot nearest the mean position of the net's terminals.

The nMOS bands begin with p+ tap strips at vss and the pMOS bands with n+ strips at vdda, all joined to the sides of their ring, so every diffusion lies well within the kit's 15 µm latch-up distance. Met4 covers the whole cell against light and is tied to vss through via stacks at both ends of every p+ strip.

## Ports

The labels are written in the schematic's port order, every one on metal in the top cell.

| port | layer | place |
|---|---|---|
| vdda | metal1 | top side of the n+ ring |
| vss | metal1 | bottom side of the p+ ring |
| pd, vgp, v1, v2, vs, vref, iamp, iota, ikick | metal3 | top end of the net's trunk |

## Building

`make layout` draws build/layout/fe_core.gds and then writes build/layout/fe_core_merged.spice with `signoff extract` on the front end's configuration and `layout/merge_fingers.py`, as for fe_pair. merge_fingers.py keeps the resistor segments and the MIM unit as drawn and drops the two dummy segments. Only the three iota units merge, into one device of W = 3 µm and nf = 3.

The schematic has lost its estimated wire loads, because LVS refuses ideal elements and the extraction now supplies the wiring.

## Results

| figure | value | run |
|---|---|---|
| DRC, KLayout deck and Magic full rules | no violation | `signoff run signoff/guardtherm_fe.toml --only drc,lvs,pex` |
| LVS | 48 devices and 11 ports match | same run |
| area | 2944 um2 | same run (fe_core.area_um2) |
| wiring capacitance | 372 fF | same run (fe_core.wiring_fF) |

Most of the wiring capacitance sits on the supplies. Of the signal nets, en carries 68 fF, nbias 44 fF, armed 36 fF, vref 32 fF, liftg, rch and enb 20 to 24 fF each, vs 10 fF, vgp 8 fF, v1 8 fF and v2 2 fF. Of en's load, 36 fF is an extraction artefact. Magic keeps the MIM layer on a plane of its own, so it counts the metal3 bottom plate against the metal4 that covers the top plate, although the MIM's top electrode screens the two. The timer's capacitance therefore reads about 4 % high.

Merging the three W = 1 µm iota units into one nf = 3 device raises their current at ss by about 6 % at 27 °C, because the kit's model scales its corner shift of the threshold with the total width. Three separate devices or one device with m = 3 give the schematic's current, and at tt the merged device agrees as well. iota is therefore 3.4 % high on the extracted netlist in the frontend bench at ss.

## Planted fault

tests/faults/fe_core_segment_short.patch draws the dummy ties on strips 0 and 6 instead of 0 and 7. The last active segment of R is then tied to vss at both heads and the right-hand dummy floats. `make layout` stops at the extraction, whose match refuses the layout with "res_high_po: 2 in the layout, 1 in the schematic (parallel ones as one); 24 nets in the layout, 22 in the schematic", naming the floating dummy's two ends. A segment bridged along its length alone is refused as well, with the series length of R (88.3 µm in the layout against 105.96 µm in the schematic).

## Design failures

- First extraction: en was open at the capacitor. The shield's opening over the top plate was cut after the en tab had been painted, and the cut took the tab and the via3's metal4 with it. The shield is now painted and cut before the trunks.
- KLayout capm.2b_a and Magic capm.11 in the first DRC run: the en trunk ended 0.59 µm above the bottom plate against 1.2 µm to a bottom plate and 1.34 µm to a MIM. The via3 now sits 1.5 µm above the bottom plate.
- KLayout m4.5ab and Magic met4.5b in the same run: the shield, wider than 3 µm, stood 0.35 µm from the en tab against 0.4 µm. The opening was widened to 0.5 µm.
- KLayout m2.2 and Magic met2.2 after the rows were packed closer: a via1 and a via2 side by side on one 0.3 µm track each stood 0.03 to 0.04 µm beyond it and left a notch between them. The tracks are now 0.38 µm wide, as wide as the vias' metal2.
