# Logic through the stock flow

## Design

The control logic tsense_ctrl is taken through OpenROAD-flow-scripts on sky130hd by `flow/run.sh`, which both `make flow` and the flow bench of `signoff/guardtherm.toml` run. The script empties `build/flow` and runs the stock Makefile up to `finish` from that folder, with WORK_HOME there, so nothing is written under `$FLOW_HOME`. It then loads the final database and the flow's own SPEF in OpenROAD once for each corner, with that corner's Liberty alone, the project's SDC and `set_timing_derate -early 0.95 -late 1.05`.

`flow/reports.py` reads the detailed router's DRC report, the post-route antenna report, the router's metrics and the two timing logs. It prints `route_violations`, `setup_slack_ns` and `hold_slack_ns` (the worse of the two corners) only when every file is present, every line parses, and the DRC and antenna counts of the reports equal the router's own metrics. check_setup must print nothing at either corner, so a port without a delay or an unclocked register fails the run. Any failure names the file or step and exits non-zero with no figure.

## Constraints

The SDC is `flow/tsense_ctrl.sdc`, read by the flow and by the final timing.

| item | value |
|---|---|
| clkg | 500 ns (2 MHz) |
| clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| input delay, every input but clkg | 200 ns max (40 % of the period), 0 min |
| output delay, every output | 200 ns max, 0 min |
| driver of every input, clkg too | sky130_fd_sc_hd__buf_2 |
| load of every output | 10 fF |
| pd | hold and removal checks dropped |

Port delays count from the clock tree's mean arrival at the registers (`at_mean_arrival` of the sign-off tool's `sdc.tcl`). Before the tree that is the clock edge, and after it a register's clock pin near the mean. The SDC is therefore read again once the tree is built, with `::clock_tree_built` set, and timing is repaired then (SKIP_CTS_REPAIR_TIMING and POST_CTS_TCL). The same reading gives the final timing.

pd releases the two-stage synchroniser at any time against clkg, because the clock gate can start clkg on that same edge. Its removal check therefore means nothing and is dropped, while its recovery bound is kept by the 200 ns input delay. b changes shortly after the rising edge that strobes the comparator, so a minimum delay of 0 is on the safe side.

## Flow settings

The design's settings are in `flow/config.mk`. The rest are the stock defaults, so there is no metal fill, and filler cells only close the rows.

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, and read_slang is built into Yosys |
| CORE_UTILIZATION, CORE_ASPECT_RATIO, CORE_MARGIN | 65 %, 1, 2 µm | a square core within the logic's 4,000 µm² in the Budgets section of guardtherm architecture |
| PLACE_DENSITY | 0.75 | follows the utilisation, and the router closed in four iterations |
| CORNERS | slow fast | the stock flow repairs one corner otherwise |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60 | the kit's slow view at 1.60 V and 100 °C, beyond the specification's 1.62 V and 80 °C |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | the kit's fastest hd view, at 1.95 V against the specification's 1.98 V |
| HOLD_SLACK_MARGIN | 0.1 ns | the flow repairs without the 5 % derate of the final timing |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | repair after the SDC is read again on the built tree |
| CTRL_SDC | the SDC's path | SDC_FILE is unset by the time POST_CTS_TCL runs |
| NUM_CORES | 2 | the flow runs beside the simulations |

## Results

From `make flow` at commit f6ffb25, which runs `flow/run.sh`. The timing is that of the routed layout with the parasitics that the flow extracted from it (OpenRCX with the platform's typical rules, the same SPEF at both corners). `signoff sim signoff/guardtherm.toml flow --out build/sim_flow` at the same commit printed the same three figures and judged the three rows met.

| figure | slow | fast | printed |
|---|---|---|---|
| worst setup slack | 292.9280 ns | 297.7937 ns | `setup_slack_ns = 292.9280` |
| worst hold slack | 0.2539 ns | 0.1149 ns | `hold_slack_ns = 0.1149` |
| route DRC violations | | | 0 |
| nets with an antenna violation | | | 0 |
| sum of both | | | `route_violations = 0` |

The worst setup path runs from b, after its 200 ns budget, through the count's half-adder chain into count[12] at the slow corner. The worst hold check is the removal of the internal reset, from pd_sync[1] through its inverter to the count registers, at the fast corner.

| layout | value |
|---|---|
| die | 67.32 x 67.32 µm, 4,532 µm² |
| core area | 3,942.5 µm² |
| logic cells | 287: 41 flip-flops, 197 multi-input cells, 9 inverters, 24 port buffers, 8 repair buffers, 6 clock buffers and 2 clock inverters |
| other cells | 50 tap cells and 272 filler cells |
| standard-cell area, fillers aside | 2,992 µm², 76 % of the core |
| run time | 161 s for the stock flow (129 s by its own stage log) and 2 min 43 s for the whole script, on two threads with nothing else running |

Synthesis made the state register three flip-flops, so there are 41 against the 40 bits of the RTL. Synthesis and the flow reported no latch and no warning on the RTL.

What was not run: LVS of the logic (the stock `make lvs` fails as installed), the sign-off tool's block timing checks (the logic has no configuration of kind block), and RC corners other than the flow's typical extraction. The platform's KLayout DRC deck is not part of the script. It was run once by hand on the same design (`make drc` of the stock Makefile in `build/flow`) and reported no violation.

## Design failures

- The stock Makefile takes the synthesis clock period from the first `-period` in the SDC with sed. Written as `-period $period`, it read the variable's name, wrote an empty `clock_period.txt`, and ABC mapped with no target and no warning. The SDC now gives the period as a number and takes the port budget from the clock.
- SDC_FILE is unset by the time POST_CTS_TCL runs, so the configuration passes the path a second time as CTRL_SDC.
- The first floorplan, at 40 % utilisation and a placement density of 0.6, gave a core of 6,314 µm², over the logic's 4,000 µm² budget. It was clean as well, took 188 s by the stage log, and left 0.087 ns of hold slack at the fast corner (the same timing session, run by hand). Utilisation 65 % and density 0.75 give the results above.
