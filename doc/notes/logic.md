# Control logic

## Sequence

tsense_ctrl runs on the gated clock clkg, which the clock gate in clkgen holds low while pd is high. pd resets the logic asynchronously and is released through two flip-flops on clkg. The table counts rising clkg edges from the fall of pd, with N = 2^osr and osr clamped to 6..13.

| edge | event |
|---|---|
| 1 and 2 | the synchroniser releases the reset |
| 3 | run rises, and osr is read and clamped |
| 131 | rst_int falls, 128 cycles after run rose, at the start of a phase 1 |
| 132 to 131 + N | b is counted, one decision an edge |
| 131 + N/2 | chop rises, after exactly N/2 counted decisions |
| 131 + N | the last decision is counted, run falls and done rises |

count and done then hold until pd. While pd is high, run, chop and done are low and rst_int is high. Changes of osr after edge 3 do not alter the conversion under way.

When pd falls while clk is high, the gate passes a rising clkg edge at once. In simulation it counts as the first synchroniser edge. In silicon it may fall inside the flip-flop's recovery time, which delays the whole sequence by one cycle and is what the two stages are there for.

## Self-checking testbench

The testbench instantiates tsense_ctrl with a 2 MHz clk, a clock gate with 0.1 ns of delay (clkg = clk and not pd), and decisions b that change 30 ns after each rising clk edge, as the comparator's latch does. Its reference model is written from the sequence above. It counts the clkg edges since pd fell and the ones sampled on the counted edges, and gives the expected run, rst_int, chop and done from that edge count alone. count is compared with the number of ones whenever done is expected, and must be known at every check. Every output is checked in the middle of each clk cycle and 1 ns after every pd edge.

| case | what is driven |
|---|---|
| every osr from 0 to 15 | a whole conversion with random b, then 64 cycles of hold with osr moved every 8 cycles |
| extreme decisions | all ones at osr 13 (count 8192) and 6, all zeros at osr 6 and 14 |
| pd in every phase, at osr 6 and 9 | pd 50 ns after its own release, and after edges 1, 2, 3, 60, 130, 131, 132, N/2 + 130, N/2 + 131, N/2 + 132, N + 130, N + 131 and N + 151, each once about 100 ns after the edge for 3 cycles and once 350 ns after it for less than a cycle |
| osr moved during the conversion | osr 4, 9 and 14 at the start, then a random osr every 37 cycles |
| release edge | pd released while clk is low and while it is high |

Every interruption is followed by a whole conversion. b comes from $random with a fixed seed (1729), so a run repeats exactly. The testbench prints one line for each failing check, beginning with FAIL and naming the case, the edge and each output that differs. It also fails when the coverage is incomplete, that is when no conversion finished at some osr or pd was never asserted in one of the seven phases (before, between and after the synchroniser edges, in the settle, before and after the chop, and in the hold). A limit of 200,000 clock cycles ends a run that hangs. The last line is the summary, `summary: checks=N failures=N`.

## Reset test

The reset test starts from power-on with every flip-flop unknown, as Icarus leaves them, and pd undriven. Two copies of tsense_ctrl are simulated, one whose clkg is gated off while pd is high and one whose clkg keeps running through power-down. pd is raised 100 ns after power-on, before the first clock edge, and held for 10 cycles, then released for a whole conversion at osr 6 with random b. pd is raised again from the hold, held for 10 cycles and released while clk is high for a second conversion at osr 0. run, rst_int, chop, count and done of both copies are sampled 1 ns after every clk edge and every pd edge from the first rise of pd. Each unknown (x or z) output is printed on a line of its own beginning with UNKNOWN. The test stops with an error if either copy does not raise done in each conversion. The last line is `summary: checks=N unknown_outputs=N`.

## Running

The command bench `logic` (`python3 benches/logic.py`) compiles each testbench with `iverilog -g2012` from the project's root, runs it with `vvp`, reads its summary line and prints `failures` and `unknown_outputs`. It exits with an error and prints no figure when a compilation fails, a testbench stops with an error, or a summary line is missing, repeated or garbled. The first 20 FAIL or UNKNOWN lines are repeated in the bench's own log, and every line stays in the testbench's log in the run folder.

    signoff sim signoff/guardtherm.toml logic --out build/sim_logic

The bench has no corners, because it simulates the RTL in Icarus, where no process, supply or temperature applies. signoff reports its rows at tt.

## Results

The figures come from the command above at commit b095bb7, a register-level simulation of rtl/tsense_ctrl.sv in Icarus 13.0 (no schematic or layout is involved).

| row | figure | limit | result | checks |
|---|---|---|---|---|
| logic_bench | logic.failures | 0 | 0 | 96,526 |
| logic_reset | logic.unknown_outputs | 0 | 0 | 1,772 |

The testbench found no bug in the RTL.

## Planted fault

The patch chop_late in tests/faults makes the chop compare the conversion counter before its increment, so chop rises after N/2 + 1 counted decisions. The fault entry of the same name expects the row logic_bench to fail. On a clone of commit b095bb7 with the patch applied, `python3 benches/logic.py` reported 95 failures, one for each conversion that reached its chop edge, at the mid-cycle check after edge 131 + N/2. `signoff run signoff/guardtherm.toml --only faults` ran the patched copy's logic_bench row, which failed with the same 95. That run was stopped before its clean pass over the whole specification had finished, so the faults group's own verdict was not seen.

The same testbench was also run by hand on other single-line changes of the RTL, none of them committed. It reported failures for an osr clamp that lets 14 through (12,412), a 127-cycle settle (1,322), a one-stage synchroniser (1,445), osr read live instead of at edge 3 (8,452), counting in the hold (1,589), run left high after the conversion (1,778) and count not cleared by pd (96,526, count stays unknown). The reset test counted 1,772 unknown outputs with count left out of the reset, 692 with chop left out and 564 with rst_int left out.

## Failures met

Icarus 13.0 returned 1 from $isunknown for a concatenation of the module's output signals although every bit was known, so the first run of the testbench failed every check. Each output is now tested on its own, which Icarus reads correctly.
