# davret

davret is a 128-bit retention SRAM hard macro for the IHP SG13G2 process, built from the 1.2 V sg13_lv devices. It holds 16 words of 8 bits beside the microcontroller of a wearable patch and keeps them through a sleep mode whose current is limited to 200 nA at the fast hot corner. The array uses 8T cells with a decoupled read port, so a read never loads the storage nodes. A SystemVerilog sequencer takes the macro into and out of retention.

The whole macro runs at transistor level in ngspice. The leaf cells are xschem schematics, the levels above them are SPICE, and the sequencer runs in ngspice's `d_cosim` under Icarus in the whole-macro bench. The core (the 16 x 8 array with the read sense of each column) is drawn in Magic by a short Tcl script, and every bench that contains it simulates its extracted netlist. The rest of the macro is simulated from its schematics.

## 1. Block diagram

```
          A[3:0] WE RE CLK                         SLEEP RST_N
               |                                      |
   +-----------v-----------+  ACC_EN PRE_EN   +-------v---------+
   | inlatch x 6, decoder, |<-----------------| sequencer (SV,  |
   | phase: WWL, RWL       |  WL_HOLD         | d_cosim)        |--> READY
   | on VDDP, clamps on VDD|<-----------------| ctlbuf, header, |
   +-----------+-----------+                  | decap on VDDP   |
               | WWL, RWL        ISO_N FOOT_ON +--------+--------+
   +-----------v-----------------------+    +-------------+    |
   | array_core (drawn)                |----| footer      |<---+
   | array 16 x 8, 8T                  |    +-------------+  VVSS: switch + NMOS clamp
   | rsense x 8: precharge, keeper,    |
   | skewed inverter (VDDP)            |
   +--+-----------------+--------------+
      | WBL, WBLB       | SO
   +--v-----------+  +--v-------------------------------------+
   | wcol x 8     |  | rout x 8: latch (VDDP), isolation and  |
   | (VDDP)       |  | Q driver (VDD)                         |--> Q[7:0]
   +--^-----------+  +-----------------------------------------+
      D[7:0] through inlatch x 8
```

## 2. Retention technique

In retention the sleep footer opens its NMOS switch, and the array's virtual ground VVSS rises until the footer's clamp carries the array's leakage. The clamp is a string of 16 minimum NMOS devices in series with every gate on VVSS, which acts as one long and weak device with the threshold of a short one. The rise reverse-biases the off pull-downs and cuts their leakage, and because the clamp is made of the same devices as the leaking ones, VVSS tracks process and temperature with no reference and no trim. The periphery (input latches, decoder, phase logic, write drivers, read sense and output latches) runs from VDDP behind one header PMOS that opens in retention, and a small NMOS then holds VDDP at VSS. The write bitlines are held at VDD by their own precharge PMOS, which sits on VDD and is held on from the VDD domain while the footer is open, so no node of the macro floats and the retention point is unique. Only the control buffers, the write precharge and its gate, the wordline clamps, the footer and the output isolation stay on VDD.

## 3. Drawn core

The drawn block `array_core` holds the 128 bitcells, a tie row above and below the array and one read sense (`rsense`) at the foot of each column. `layout/array_core.tcl` draws it under the kit's ordinary logic rules, with no SRAM rule relief, and `make layout` writes it to `build/layout/array_core.gds`. The bitcell is 4.92 um by 1.70 um, and the rows are mirrored so that every contact on a row edge is shared. WWL, RWL and the VVSS straps run on Metal3, and RBL, WBL, WBLB, VDD and VSS on Metal2. The row drivers sit on the left-hand edge and the write columns above the top edge, so column 7 and row 15 form the critical read path that the read bench takes.

![array_core](doc/array_core.png)

The block's figures and checks are given in the table below, from the clean-clone run described in section 4.

| Item | Result |
|---|---|
| Area of `array_core` | 1434.7 um2 (`array_core.area_um2`) |
| Area per bit | 11.2 um2, of which the bitcell pitch is 8.36 um2 |
| DRC, the kit's KLayout deck | 0 violations |
| LVS against `spice/array_core.spice` | match |
| LU.b and wide-line spacing, own script (`scripts/layout_rules.py`) | 0 violations |
| Planted fault `vvss_strap_gap` (VVSS strap cut at the column boundaries) | caught by LVS |

## 4. Results

The table below gives each row of the specification, and the project's own rows, with its limit and the value reached in the whole sign-off run that `.ci/run` made on a clean clone of commit c5f5c1c on 2026-12-26 (`signoff run signoff/davret.toml` and `signoff run signoff/array_core.toml`). The drawn core is extracted in every bench that contains it, and the other blocks are simulated from their schematics with estimated wire loads. The source column says whether a figure comes through the extracted core or from schematic cells alone. Both configurations ended SIGNOFF PASS, every fault below was caught, and `signoff/pending` listed no item; it now lists only the 64-word bank's rows, which are not in CI (section 4.1). The datasheet, `doc/datasheet.rst`, gives the figures at every corner, the model and its limits.

| Row | Condition | Limit | Value | Source |
|---|---|---|---|---|
| Read access, RWL rise to Q | ss 1.08 V, 0 and 70 C | at most 5 ns | 1.048 ns at 0 C, 1.022 ns at 70 C | extracted core |
| RBL margin, mismatch minimum | ff 1.32 V 70 C, 50 samples | at least 200 mV | 473.5 mV | extracted core |
| Hold SNM, mismatch minimum | 100 samples at each corner | at least 80 mV | 222.7 mV (sf 1.08 V 70 C) | schematic cells |
| Sleep current | ff 1.32 V 70 C | at most 200 nA | 69.4 nA | extracted core |
| Wake time, whole macro | ss 1.08 V 0 C, SLEEP falling 8 ns before the CLK fall that samples it | at most 40 ns | 18.37 ns | extracted core |
| Read energy per 8-bit access | tt 1.2 V 27 C | at most 2 pJ | 1.15 pJ | extracted core |
| Whole-macro pattern, bit errors | tt 1.2 V 27 C | 0 | 0 | extracted core |
| Whole-macro pattern, bit errors | every corner | 0 | 0 | extracted core |
| VVSS start-up, 10 ms from ACTIVE | every corner | within 20 mV | within 0.033 mV | extracted core |
| FOOT_ON low once CLK stops (own row) | every corner | 0 | 0 | extracted core |
| READY edge against the state left (own row) | every corner | 0 | 0 | extracted core |
| Reads after a wake from the DC retention point (own row) | every corner | 0 | 0 | extracted core |
| Wake time from the DC retention point (own row) | every corner, SLEEP 8 ns before the sampling fall | at most 40 ns | 18.39 ns (ss 1.08 V 0 C) | extracted core |
| Reads with inputs valid only from 1.0 ns before to 0.3 ns after CLK rise (own row) | every corner | 0 | 0 | extracted core |
| VDDP at the DC retention point (own row) | every corner | at most 100 mV | 0.028 mV (ff 1.32 V 70 C) | extracted core |
| Retention point solved from opposite states of the VDDP latches, larger gap of VVSS and VDDP (own row) | every corner | at most 1 mV | 0.00004 mV (ss 1.08 V 0 C) | extracted core |
| RBL held by the keeper at DC less the sense trip, RWL and CLK high, 15 stacks conducting (own row) | ff 1.32 V 70 C | at least 200 mV | 497.1 mV | extracted core |
| LU.b and wide-line spacing of the drawn core (own row) | layout | 0 violations | 0 | drawn layout |
| RBL margin of the core alone (own row of `signoff/array_core.toml`) | tt, ss 1.08 V 0 C, ff 1.32 V 70 C | at least 200 mV | 474.9 mV (ss 1.08 V 0 C) | extracted core |
| Model against extracted RBL margin | ff 1.32 V 70 C | within 15% | 0.44% (497.1 mV against 495.0 mV) | model against extracted core |
| Model against extracted keeper hold margin (own row) | ff 1.32 V 70 C | within 15% | 0.0012% (497.136 mV against 497.142 mV) | model against extracted core |
| Retention fail of a 64-word bank at the DC retention point, -log10 (own row) | every corner | at least 9 | 116.7 (sf 1.08 V 70 C) | model |
| Data retention voltage (stretch) | tt, 100 samples | at most 0.55 V | 120 mV | schematic cells |
| Wake time (stretch) | ss 1.08 V 0 C | at most 20 ns | 18.37 ns with SLEEP 8 ns before the sampling CLK fall; failing for a request just after a CLK fall | extracted core |

The run took 37 minutes of wall time and 266 CPU-minutes on eight cores with no other work on the machine. The same benches took 23 minutes and 166 CPU-minutes in the run of commit 43bcfe4 on another machine, and this machine is slower: the unchanged retention-voltage bench took 2.6 s a run here against 1.8 s there with the same 25,073 iterations. Counted in Newton iterations, which do not depend on the machine, the changes since that run add at most 5% to any bench. Design notes section 3.4 gives the split. Both runs miss the plan's budget of 140 CPU-minutes for the macro, and this one misses the 200 CPU-minutes within which CI would finish on two cores. A second clean-clone run on commit 52328a0, whose changes since are documents and plots only, also passed, in 44 minutes and 320 CPU-minutes on the same idle machine with the same iterations.

The sequencer's self-checking bench and reset test in Icarus report no failure and no unknown output. The kit's OpenROAD flow routes it with no violation, with 1.909 ns of setup slack and 0.173 ns of hold slack over its slow and fast corners with a 5% derate.

The retention point itself, from the sleep bench's DC analysis in the same run, is given in the next table. The write bitlines are held at VDD, VDDP is clamped to VSS, and the point solved from opposite states of every VDDP latch is the same within 0.0001 mV at every corner.

| Corner | Sleep current | VVSS | VDDP |
|---|---|---|---|
| tt 1.2 V 27 C | 2.70 nA | 310 mV | 0.001 mV |
| ss 1.08 V 0 C | 0.221 nA | 333 mV | 0.0001 mV |
| ff 1.32 V 70 C | 69.4 nA | 353 mV | 0.028 mV |
| sf 1.08 V 70 C | 16.1 nA | 417 mV | 0.017 mV |
| fs 1.08 V 70 C | 10.7 nA | 289 mV | 0.004 mV |

The sleep current met the specification's 200 nA but not its own targets of 60 nA at ff 1.32 V 70 C and 1.6 nA at tt 1.2 V 27 C. At ff it fell from 79.0 nA, and at tt it rose from 2.66 nA, because the held write bitlines leak through the write drivers. The datasheet (section 7.1) splits it between the footer, the header, the holders and the VDD-side control, and design notes section 11 gives the levers measured.

Beside the sign-off corners, the read, hold, sleep and wake benches were run at the crossings of the specification's ranges (`make crossings`, design notes section 7.5), once on the schematic design from before the drawn core and the input latches joined the benches, and again in part on the present design. Every figure that was printed met its row. At ss 1.32 V 0 C the sleep and wake benches found no operating point until the retention state was defined. On the present design both meet their rows there (0.69 nA, VVSS 368 mV, every word read after the wake in 18.30 ns, design notes item 10.5.1).

Sign-off plants each of the faults below in a copy of the project and requires the named check to fail there. `keeper_swapped` is the circuit fault that moves a figure of the model.

| Fault | Slip | Must fail | Configuration |
|---|---|---|---|
| `gate_skips_wake` | a wake request in GATE returns straight to ACTIVE | row `sequencer_bench` | `davret` |
| `write_data_phase` | the WBL write stack's data device is gated by the true data, so a write of 0 pulls neither bitline | row `read_access` | `davret` |
| `keeper_swapped` | the read sense's keeper is netlisted with its width and length swapped, so the model's read 0 stays above the trip | row `model_rbl_margin` | `davret` |
| `keeper_removed` | the read sense's keeper is left out of the drawn core and of the `rsense` schematic, so LVS still matches | row `keeper_hold` | `davret` |
| `vvss_strap_gap` | the lower VVSS strap of every bitcell is cut at the column boundaries | LVS of `array_core` | `array_core` |

### 4.1 The 64-word bank

`davret64` is a 64-word bank of the same macro in four tiles of the drawn core, with divided wordlines and a 4:1 column multiplexer on the sensed outputs (`spice/davret64.spice`, datasheet section 13). Its configuration, `signoff/davret64.toml`, is built but has not yet been signed off and is not part of CI, because its runs take far longer than CI allows (design notes section 13.4). Every row and the planted fault of that configuration stand in `signoff/pending`. The table below gives each of its own rows with the value that a single `signoff sim` run of its bench reached.

| Row | Condition | Limit | Value of one bench run | Source |
|---|---|---|---|---|
| Whole-bank pattern, bit errors | tt, ss 1.08 V 0 C, ff 1.32 V 70 C | 0 | no figure yet: no run has finished on the present design | extracted tiles |
| Wake time, whole bank | ss 1.08 V 0 C | at most 40 ns | no figure yet | extracted tiles |
| Local wordline pulses in unselected tiles | tt, ss 1.08 V 0 C, ff 1.32 V 70 C | 0 | 0 | schematic cells |
| Wanted local wordline pulses missed | tt, ss 1.08 V 0 C, ff 1.32 V 70 C | 0 | 0 | schematic cells |
| Read access of tile 3, RWL rise to Q | ss 1.08 V, 0 and 70 C | at most 5 ns | 1.426 ns at 0 C, 1.401 ns at 70 C | extracted tiles |
| Sleep current | ff 1.32 V 70 C | at most 200 nA | 193.8 nA | extracted tiles |
| VDDP at the DC retention point | tt, ss 1.08 V 0 C, ff 1.32 V 70 C | at most 100 mV | 0.029 mV (ff 1.32 V 70 C) | extracted tiles |
| Read energy per 8-bit access | tt 1.2 V 27 C | at most 2 pJ | 1.984 pJ | extracted tiles |
| Retention fail of the bank at its DC retention point, -log10 | tt, ss 1.08 V 0 C, ff 1.32 V 70 C | at least 9 | 263.7 (ss 1.08 V 0 C) | model |

The planted fault `tsel_dropped` drops the tile select from the local write wordline gate, so every write also raises the write wordline of the same row in the three other tiles. It must fail the row on unselected pulses, and in one bench run at tt it gave 192 pulses.

## 5. Ports

The macro's pins are listed in the table below. A, D, WE and RE are captured at CLK rise by input latches on VDDP, so a host may launch them from flip-flops on the same rising edge. They must be valid from 1.0 ns before CLK rise until 0.3 ns after it, the edges at which the inputs bench moves them at every corner.

| Pin | Direction | Description |
|---|---|---|
| CLK | input | 100 MHz clock, 50% duty; access while high, precharge while low |
| A[3:0] | input | word address, captured at CLK rise |
| D[7:0] | input | write data, captured at CLK rise |
| WE | input | write enable, captured at CLK rise; a write takes priority over a read |
| RE | input | read enable, captured at CLK rise |
| Q[7:0] | output | read data, valid from the access time after CLK rise until the next read; may show 1 before the access time; 0 while isolated |
| SLEEP | input | retention request, sampled at CLK fall |
| RST_N | input | sequencer reset, active low, asynchronous assert |
| READY | output | high while the macro accepts accesses |
| VDD, VSS | supply | 1.08 V to 1.32 V; VSS is the substrate |

The input timing is given in the table below. The measured figures come from scratch runs of the inputs bench in which the valid window was narrowed from one side at a time, and each lies between a passing and a failing run (schematic, design notes section 6).

| Parameter | Required | Measured, ss 1.08 V 0 C | Measured, ff 1.32 V 70 C |
|---|---|---|---|
| Setup of A, D, WE, RE before CLK rise | 1.0 ns | 0.62 to 0.68 ns | 0.22 to 0.30 ns |
| Hold of A, D, WE, RE after CLK rise | 0.3 ns | 0.04 to 0.08 ns | 0.04 to 0.08 ns |

CLK must keep running through the fourth falling edge that samples SLEEP high, which is the edge that enters RETAIN. READY falls at the first of those edges, so a host must not take READY low as the signal to stop CLK. CLK may then stop low, and restarts with the wake request.

An access is performed only in ACTIVE. The access captured at the first CLK rise after SLEEP is sampled high is ignored and changes no word, so a host must present no access for that rise. When SLEEP is sampled low again, the edge at which READY rises depends on the state that the request leaves, as given in the table below. The sampling edge counts as the first falling edge.

| State when SLEEP is sampled low | READY rises at |
|---|---|
| DRAIN or ISOLATE | the first falling edge |
| GATE | the second falling edge, through WAKE |
| RETAIN | the second falling edge, through WAKE |

## 6. Power modes

The sequencer steps on the falling edge of CLK through the states below. WL_HOLD is the complement of ACC_EN, and the VDDP header is on whenever FOOT_ON is high.

| State | ACC_EN | ISO_N | PRE_EN | FOOT_ON | READY | Next |
|---|---|---|---|---|---|---|
| ACTIVE | 1 | 1 | 1 | 1 | 1 | SLEEP high: DRAIN |
| DRAIN | 0 | 1 | 1 | 1 | 0 | SLEEP low: ACTIVE; else ISOLATE |
| ISOLATE | 0 | 0 | 1 | 1 | 0 | SLEEP low: ACTIVE; else GATE |
| GATE | 0 | 0 | 0 | 1 | 0 | SLEEP low: WAKE; else RETAIN |
| RETAIN | 0 | 0 | 0 | 0 | 0 | SLEEP low: WAKE |
| WAKE | 0 | 0 | 1 | 1 | 0 | next edge: ACTIVE |

## 7. Use

The project needs the `signoff` command, the project's sign-off tool, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. The project also needs ngspice 45 with `d_cosim`, Icarus Verilog, xschem, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), Yosys, OpenROAD-flow-scripts with its ihp-sg13g2 platform, and the IHP SG13G2 PDK under `$PDK_ROOT`.

The make targets are listed in the table below. `make check` is the test command that CI runs.

| Target | What it does |
|---|---|
| `make all` | netlists the cells, types out the array and the bench stimulus, draws the core into `build/layout`, builds the sequencer |
| `make check` | runs the tests, then `signoff run` whole on `signoff/array_core.toml` and `signoff/davret.toml` |
| `make macro` | runs the whole-macro bench at typical |
| `make long-sleep` | runs the whole-macro sequence with a second sleep of 1 ms (outside CI, design notes section 7.4) |
| `make crossings` | runs the short benches at the crossings of the ranges (outside CI, design notes section 7.5) |
| `make sleep-split` | splits the sleep current at the DC retention point between the footer, the header, the holders and the VDD-side control, at ff 1.32 V 70 C and tt 1.2 V 27 C (outside CI, design notes section 11.4) |
| `make plain` | runs the core with inputs moved 0.3 ns after CLK rise and no step limit or option of its own (`CORNER`, and `PLAIN_AT` for a crossing such as `temp=0`; outside CI, design notes items 2.30 and 2.32) |
| `make png` | renders `doc/array_core.png` from the drawn core |
| `make model-sweep` | runs the model bench at every corner and draws bit-fail against retention cell supply into `build/model_sweep` (outside CI) |
| `make datasheet-plots` | draws the datasheet's plots into `doc/` from a run's `spec` folder (`RUN`, `HOLD_RUN`) and the model sweep's table (`BITFAIL`) |
| `make bank-signoff` | runs `signoff run` whole on the 64-word bank's configuration, `signoff/davret64.toml` (outside CI) |
| `make bank-full` | runs the specification's whole pattern on the 64 words of the bank at tt (outside CI) |
| `make bank-sleep-split` | splits the bank's sleep current by block at ff 1.32 V 70 C (outside CI) |
| `make run-times` | tabulates where a sign-off run's simulation time went, bench by bench, from the `rusage` files that every bench writes (`RUN_TIMES`, the run folders) |

## 8. Contents

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics |
| `spice/` | decoder, periphery, the drawn core's netlist (typed out by `scripts/gen_array.py`), the top level, and the bank's tile decoder, column block and top level |
| `layout/` | the Magic Tcl script that draws `array_core` |
| `rtl/` | sequencer, its `d_cosim` wrapper and its testbench |
| `bench/` | ngspice benches, with the model's block decks in `bench/model/`; the stimulus and pattern files are typed out by scripts in `scripts/` |
| `flow/` | the sequencer's OpenROAD flow |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `runs/` | configurations of the runs outside CI (crossings, long sleep) |
| `scripts/` | generators, the benches' checks and the layout rule script |
| `model/` | the Python model of errors and noise and its command bench |
| `doc/` | datasheet and its plots, design review, design notes and the layout picture |
| `tests/` | tests of the project's own scripts, their cases and the planted faults |
