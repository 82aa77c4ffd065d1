# Logic power

## Design

The chain and idle decks cosimulate tsense_ctrl in Icarus through d_cosim, so the logic draws nothing from vccd there. Each deck therefore writes what the logic sees, and a post script simulates the logic's gate netlist on the kit's cell SPICE with those waveforms and adds its vccd current to the deck's analog figure.

| step | where | what |
|---|---|---|
| gate netlist | `make gates` (part of `make all`), `logic/synth.tcl`, `logic/netlist.py` | Yosys reads `rtl/tsense_ctrl.sv` with read_slang and maps it to sky130_fd_sc_hd with the tt Liberty. `logic/netlist.py` writes `build/logic/tsense_ctrl_gates.spice`, one subcircuit whose instances are the kit's own cell subcircuits, with VPWR and VPB on vccd and VGND and VNB on vss. The kit's `sky130_fd_sc_hd.spice` is included by its path under `$PDK_ROOT` at run time. |
| waveforms | end of the `.control` block of `benches/chain.sp` and `benches/idle.sp` | `wrdata logic_waves.txt` of clkg, pd, b, osr[3:0] and vccd over the whole transient, and `print ... > logic_window.txt` of the deck's window and analog figure |
| logic simulation | `benches/chain_post.py`, `benches/idle_post.py`, code in `logic/power.py` | ngspice decks in the run folder at the deck's corner, each run on one thread: `logic.sp` for idle, and `logic_settle.sp`, `logic_entry.sp` and `logic_counting.sp` for the chain (see Short window); figures printed as `name = value` |

The netlist holds 212 cells: 35 dfrtp_1 and 6 dfstp_1 flip-flops, one conb_1 and 170 combinational cells, 2,414 transistors in all. The lpflow cells, which need their own rails, and the probe cells are excluded from mapping. `logic/netlist.py` fails on a cell missing from the SPICE library, a pin the library does not have, or a pin tied to a constant, and it writes the count of transistors without junction areas into the netlist's second line.

The logic deck is built as follows:

- The corner lines (model includes, parameters, `.option` and `.temp`) are the ones the deck itself ran with, taken from the lines of its `run.sp` above `.include cells.spice`.
- vccd comes from a PWL of the deck's vccd. Every input (clkg, pd, b, osr[3:0]) comes from a PWL of the deck's waveform through 1 kΩ, and every output carries 5 fF.
- Each PWL keeps every sample of the deck's waveform within 20 mV (swinging-door compression), so a flat stretch becomes one segment and an edge a few.
- A run that starts from power-down starts 1 µs before the deck's pd edge, with time counted from there.
- The charge drawn from the vccd source is integrated over each window (`meas ... integ`) and divided by the window's length. `meas ... avg` is not used for the current, because it leaves out the part steps at both ends of its window, which is up to 1 % over a few cycles at the 50 ns maximum step.
- The solver is KLU. With Sparse 1.3 the 2,414 transistors took three times as long. The fault of KLU in `.noise` does not touch a transient.

| bench | simulated | averaged over | printed |
|---|---|---|---|
| chain | three runs, 47 of the 195 clock cycles and the 1 µs lead (see Short window) | pd release (pd falling through vccd/2) to done (rising through vccd/2) | `logic_uw`, `active_uw = analog_uw + logic_uw`, `logic_count`, `logic_done_ns`, `logic_minutes` |
| idle | 1 µs before pd rises to the end, 130.6 µs | 120.6 to 130.6 µs, as the deck | `logic_pd_na`, `pd_na = analog_pd_na + logic_pd_na`, `logic_minutes` |

In the chain, the gate netlist's own done must rise within 10 ns of the cosimulated done, or the post fails. `logic_count` is the gate netlist's result register 10 ns after its done, for comparison with the deck's `count`. Both come from the chain's last run. The post fails with no figure when a file is missing or does not parse, when a waveform does not cover the window, when the gate netlist is missing or has other pins, and when ngspice exits non-zero or prints an error.

The chain's post simulates the logic only at corners where a row of the specification judges `chain.active_uw` (tt alone, read from `signoff/guardtherm.limits.toml`), because even the short window takes the logic about 3 minutes (see Accuracy and run time). At ss and ff it prints nothing. The idle post runs at every corner.

The clock pins of the flip-flops are charged by the PWL source, whose current is not counted. In the deck they are charged from vccd by clkgen's clock buffer, through the 100 fF stand-in on clkg, which the analog figure already holds. The Liberty gives 1.79 fF a CLK pin, 73 fF for the 41 flip-flops, so the stand-in counts about 27 fF more than the pins (0.17 µW at 2 MHz). No clock buffers are in the netlist.

## Short window

In the settle only the cycle counter moves, and in the counting the cycle counter and the result register move, the latter with b. Once a few cycles have run, the logic's current is therefore periodic within each phase, and the chain's post simulates the gate netlist over three stretches of the window only. Each stretch that is skipped is given the mean current of a 16-cycle window of the run before it, which spans whole periods of the counter's low four bits. The logic's energy from pd release to done is the charge of the three runs plus each window's mean current over its skipped stretch, all times vccd, and `logic_uw` is that energy over the window's length.

| run | deck | simulated | window | stands for |
|---|---|---|---|---|
| settle | `logic_settle.sp` | 1 µs before pd release to the 24th rising clock edge after it | edges 9 to 24 (settle counter 5 to 21) | settle counter 21 to 126 |
| entry | `logic_entry.sp` | settle counter 126 to counting cycle 4 (6 edges, with the step to CONVERT) | none | |
| counting | `logic_counting.sp` | the last 17 counting edges, to 20 ns after done | the 16 edges before the done edge | counting cycles 4 to 47 |

The three runs simulate 47 of the 195 clock cycles from pd release to done. Every run starts and ends in the middle of a low phase of the clock (halfway between the fall and the next rise, both through vccd/2).

The settle run starts from power-down like the whole window. The entry and counting runs start from the registers that the run before them read at its end. There the Q of each of the 41 flip-flops is read and must lie within 10 % of a rail, or the post fails. The next run sets each flip-flop's slave latch by `.ic` on its two storage nodes (a_1108_47# and a_1283_21# in dfrtp_1, a_1032_413# and a_1182_261# in dfstp_1), and its operating point sets the rest. The clock is low there, so the master latch follows D. Any other sequential cell in the gate netlist fails the post. The flip-flops of each register are found through the register's net names in `build/logic/tsense_ctrl.json`, named as `logic/netlist.py` names the nets.

Before a run starts, the registers that move during the skipped cycles are moved on as `rtl/tsense_ctrl.sv` moves them:

| register | moved on by |
|---|---|
| cycles | one for each rising clock edge skipped, and set to 126 for the entry run |
| count | the deck's b at each rising clock edge skipped; b must be steady for 10 ns either side of each such edge, or the post fails |
| chop | set once the counter reaches half the conversion length |

The state, osr_held, run, rst_int, done and the pd synchroniser are carried as read. The settle counter read at the end of the settle run places the entry run, and the conversion length (2 to the power osr_held, as read at the end of the entry run) places the counting run. The deck's done must lie within 20 ns of the clock edge at which the counter reaches that length, or the post fails before the counting run.

The `logic_count` and `logic_done_ns` checks are kept in the chain post and run in CI. They now check the carried registers as well as the gate netlist, since a wrong counter or result register moves done by whole cycles or changes the count. The gate netlist is not simulated over the 148 skipped cycles, so a fault of the gate netlist that shows only there (a carry into a counter bit that toggles only in those cycles, for example) is no longer caught by the chain post. The whole window, which does catch it, is kept as `make logic-window`, which is not part of CI.

`make logic-window` runs the whole window and the short window side by side, one core each, on the waveforms that a chain run saved (by default `signoff sim signoff/guardtherm.toml chain --corner tt --out build/chain_tt`, with that run's start-up file), and prints both sets of figures. Its decks, logs and summary are in `build/logic_window`. The short window's logic_uw must lie within 1 % of the whole window's.

## Results

Schematic of every block but fe_pair, which is its extracted netlist with merged fingers, at tt (27 °C, 1.8 V). The gate netlist is the kit's cell SPICE without junction areas (see Junction areas).

| figure | value | run |
|---|---|---|
| analog_uw (chain) | 62.87 µW | A |
| logic_uw (chain) | 1.74 µW | B |
| active_uw (chain) | 64.60 µW, limit 100 µW | B |
| logic_count against the deck's count | 28 against 28 | B |
| gate netlist's done less the deck's done | −2.2 ns | B |
| analog_pd_na (idle) | 4.91 nA | C |
| logic_pd_na (idle) | 2.41 nA | D |
| pd_na (idle) | 7.32 nA, limit 50 nA | D |

- A: `signoff sim signoff/guardtherm.toml chain --corner tt -j 1 --out build/sim_chain`, the deck's own figures.
- B: the chain's post script run again by hand in that run's folder, with the environment signoff gives it (`SIGNOFF_DIR=build/sim_chain/spec/chain/tt SIGNOFF_CORNER=tt SPICE_USERINIT_DIR=build/sim_chain/spice python3 benches/chain_post.py`). Under signoff the post had started with a fault in its result-register measure and was stopped (Design failures).
- C: `signoff sim signoff/guardtherm.toml idle --corner tt -j 1 --out build/sim_idle`.
- D: the idle post run again by hand in that run's folder in the same way, with the final gate netlist. Under run C itself the post printed logic_pd_na = 2.65 nA and pd_na = 7.56 nA, with the first netlist of 258 cells (Design failures).

In power-down the gated clock is static and every flip-flop is held in reset, so the logic draws leakage alone. b sits at vccd from the comparator. During the 128-cycle settle b stays low, so the result register does not move until the counting starts.

### Short window against the whole window

| figure | whole window | short window |
|---|---|---|
| logic_uw | 1.73693 µW | 1.73815 µW (+0.070 %) |
| active_uw | 64.7285 µW | 64.7298 µW (+0.002 %) |
| logic_count, deck's count 28 | 28 | 28 |
| logic_done_ns | −2.231 ns | −2.226 ns |
| logic simulation on one core | 9.6 min, 78,181 iterations | 3.1 min, 19,418 iterations in three runs |

These come from `make logic-window` at commit 612447f, on the waveforms saved by `signoff sim signoff/guardtherm.toml chain --corner tt -j 1 --out build/chain_tt` at commit 69b6ab4: fe_pair, fe_core and fe_amp extracted with merged fingers, clkgen, sampler, int_ota and the comparator on their schematics, tt, and the deck's analog_uw was 62.99 µW. The two windows ran at the same time, one core each. In that signoff run, the post of commit 69b6ab4 (the whole window, with `meas ... avg`) printed logic_uw = 1.73688 µW in 11.9 minutes, with another simulation on the second core.

In the short window the settle averaged 0.916 µA over its 16 cycles and the counting 1.035 µA over its 16 cycles.

The chain run with the short window in its post, `signoff sim signoff/guardtherm.toml chain --corner tt -j 1 --out build/chain_tt_short` at commit 44d11f9, printed the same figures as the short window above, with logic_minutes = 3.25, and took 8.8 minutes from start to end on a shared machine. The same command at commit 69b6ab4 took 17.8 minutes there, with another logic simulation on the second core for most of its post. Neither was run in CI.

## Accuracy and run time

The step settings were checked on the waveforms of a stand-in deck, run through `signoff sim` from a scratch configuration outside `signoff/` (an ideal clock gated as in clkgen, pd as in the chain, b a pulse, the logic cosimulated). The logic decks were written by `logic/power.py` from those waveforms and run by hand with the sign-off start-up file, over the first 9 cycles after pd release, against a 1 mV PWL tolerance and a 1 ns maximum step:

| PWL tolerance, maximum step, options | logic current | time points | Newton iterations |
|---|---|---|---|
| 1 mV, 1 ns | 1.0380 µA | 7,238 | 16,673 |
| 20 mV, 50 ns (kept) | 1.0398 µA (+0.18 %) | 747 | 4,029 |
| 20 mV, 50 ns, reltol = 1e-2 | 1.0662 µA (+2.7 %) | 689 | 2,774 |
| 20 mV, 50 ns, trapezoidal integration | 1.0425 µA (+0.43 %) | 688 | 2,915 |

Two earlier checks were made with the first netlist of 258 cells (Design failures). A window of two clock edges was too short to judge the settings, since there the 50 ns step read 4 to 12 % above the 1 ns reference, against 0.25 % below it over the 9 cycles. A voltage source driven by the PWL expression of time (a B source), which sets no breakpoints, took a quarter of the time points but read 12.6 % low over the 9 cycles, so independent PWL sources are kept. Trapezoidal integration saved 28 % of the iterations, but the sign-off configuration sets gear for every simulation because of a latch that flipped back under it, and the flip-flops hold latches too.

Most of the time goes to the clock edges. Each edge restarts the step from a few picoseconds and takes about 25 time points at about five iterations each, and one Newton iteration costs about 16 ms over the 2,414 transistors, three quarters of it in loading the devices (the kit's models carry a body-resistance network, rbodymod = 1). Relaxing reltol to 1e-2 saved 31 % of the iterations on the stand-in for a current 2.7 % high, and was not taken.

| post | run time on one core | ngspice iterations |
|---|---|---|
| chain, tt (99 µs) | 20.1 min | 77,600 |
| chain, tt, whole window, commit 612447f | 9.6 min | 78,181 |
| chain, tt, short window, commit 612447f | 3.1 min | 19,418 |
| idle, tt (31 µs, static after pd) | 0.7 min | 2,315 |

## Junction areas

The kit's cell subcircuits give every transistor w and l alone: all 2,414 transistors of the netlist have no ad, as, pd or ps, so their drain and source junctions have neither capacitance nor leakage. To size the gap, a copy of the cell library outside the project was given ad = as = 0.29 µm · w and pd = ps = 2 (w + 0.29 µm) on every transistor, and the same runs were repeated with it. Over the 9 cycles above the logic's current rose by 13.4 % (1.040 to 1.179 µA). In the idle window it rose by 0.3 % (2.412 to 2.419 nA). Two transistors that share a diffusion both get its full area there, so the 13.4 % is a rough upper estimate. Neither moves either row near its limit.

## Design failures

- signoff 1.6c sets `$SIGNOFF_HEADER` for a deck's post script but writes no file there, so the first post found no header. The post now takes the corner lines from the deck's own `run.sp`, above `.include cells.spice`, checks that only model, parameter and option lines stand there, and uses `$SIGNOFF_HEADER` only where the file exists.
- Without the sign-off start-up file (`SPICE_USERINIT_DIR`), ngspice took 130 s to expand the cells' transistors against 7 s with it, and ran BSIM4 on two threads. The post inherits the variable from signoff, and a post run again by hand must set it.
- Yosys's flip-flop mapping put one inverter on the reset of each of the 41 flip-flops (258 cells in all). An `opt` after `dfflibmap`, as in the stock flow's synthesis script, merges them into one (212 cells).
- The first chain post read the result register at the last time point of the transient, where ngspice's `meas ... at=` fell outside the interval. The register is now read 10 ns after the deck's done, 10 ns before the end. A failed post voids the whole chain run, the conversion rows included.
