# davret

davret is a 128-bit retention SRAM hard macro for the IHP SG13G2 process, built from the 1.2 V sg13_lv devices. It holds 16 words of 8 bits beside the microcontroller of a wearable patch and keeps them through a sleep mode whose current is limited to 200 nA at the fast hot corner. The array uses 8T cells with a decoupled read port, so a read never loads the storage nodes. A SystemVerilog sequencer takes the macro into and out of retention.

The whole macro runs at transistor level in ngspice. The leaf cells are xschem schematics, the levels above them are SPICE, and the sequencer runs in ngspice's `d_cosim` under Icarus in the whole-macro bench. Nothing is drawn yet, so every figure below comes from schematic transistors with estimated wire loads.

## 1. Block diagram

```
          A[3:0] WE RE CLK                         SLEEP RST_N
               | input latches                        |
   +-----------v-----------+  ACC_EN PRE_EN   +-------v---------+
   | decoder + phase       |<-----------------| sequencer (SV,  |
   | WWL[15:0] RWL[15:0]   |  WL_HOLD         | d_cosim)        |--> READY
   | on VDDP, clamps on VDD|<-----------------| ctlbuf, header  |
   +-----------+-----------+                  +--------+--------+
               | WWL, RWL        ISO_N FOOT_ON         |
   +-----------v-----------+    +-------------+        |
   | array 16 x 8, 8T      |----| footer      |<-------+
   +--+-----------------+--+    +-------------+  VVSS: switch + diode NMOS
      | WBL, WBLB       | RBL
   +--v-----------+  +--v-------------------------------------+
   | wcol x 8     |  | rcol x 8 (VDDP): precharge, keeper,     |
   | (VDDP)       |  | skewed inverter, latch; isolation (VDD) |--> Q[7:0]
   +--^-----------+  +-----------------------------------------+
      D[7:0], input latches
```

## 2. Retention technique

In retention the sleep footer opens its NMOS switch, and the array's virtual ground VVSS rises until a diode-connected NMOS beside the switch carries the array's leakage. The rise reverse-biases the off pull-downs and cuts the cell leakage, and because the clamp is set by a device of the same process as the leaking ones, VVSS tracks process and temperature with no reference and no trim (from 0.19 V at fs to 0.30 V at sf). The periphery (decoder, phase logic, write and read columns) runs from VDDP behind one header PMOS that opens in retention, so it leaks only through that one off device. Only the control buffers, the wordline clamps, the footer and the output isolation stay on VDD.

## 3. Results

The table below gives each row of the specification with its limit and the value reached. Every value comes from schematic transistors with estimated wire loads, in the whole sign-off run `signoff run signoff/davret.toml` that `.ci/run` made on a clean clone on 2026-12-25. The rows that the specification judges on extracted transistors stay open until the core is drawn, and the open items are listed in `signoff/pending`.

| Row | Condition | Limit | Value (schematic) |
|---|---|---|---|
| Read access, RWL rise to Q | ss 1.08 V, 0 and 70 C | at most 5 ns | 0.804 ns at 0 C, 0.788 ns at 70 C |
| RBL margin, mismatch minimum | ff 1.32 V 70 C, 50 samples | at least 200 mV | 478 mV |
| Hold SNM, mismatch minimum | 100 samples at each corner | at least 80 mV | 264 mV (sf 1.08 V 70 C) |
| Sleep current | ff 1.32 V 70 C | at most 200 nA | 79.4 nA |
| Wake time | ss 1.08 V 0 C | at most 40 ns | 18.3 ns |
| Read energy per 8-bit access | tt 1.2 V 27 C | at most 2 pJ | 0.94 pJ |
| Whole-macro pattern, bit errors | tt 1.2 V 27 C | 0 | 0 |
| Whole-macro pattern, bit errors | every corner | 0 | 0 |
| VVSS start-up, 10 ms from ACTIVE | every corner | within 20 mV | within 0.06 mV |
| Reads after a wake from the DC retention point (own row) | every corner | 0 | 0 |
| Reads with inputs valid only from 1.0 ns before to 0.3 ns after CLK rise (own row) | every corner | 0 | 0, see below |
| Model against extracted RBL margin | ff 70 C | within 15% | not built |
| Data retention voltage (stretch) | tt, 100 samples | at most 0.55 V | 120 mV |
| Wake time (stretch) | ss 1.08 V 0 C | at most 20 ns | 18.3 ns |

The input capture row was added after that run. Its value comes from `signoff sim signoff/davret.toml inputs --corner C` at each of the five corners, on the schematic. The input latches raise the read energy at tt to 1.02 pJ (`signoff sim signoff/davret.toml energy --corner tt_1p20V_27C`, schematic), and leave the sleep current at ff 1.32 V 70 C at 79.4 nA.

The retention point itself, from the sleep bench's DC analysis in the same run, is given in the next table. VVSS stays between 0.19 V and 0.30 V at every corner, and VDDP collapses to within 0.1 V of VSS.

| Corner | Sleep current | VVSS | VDDP |
|---|---|---|---|
| tt 1.2 V 27 C | 2.72 nA | 218 mV | 14 mV |
| ss 1.08 V 0 C | 0.19 nA | 261 mV | 91 mV |
| ff 1.32 V 70 C | 79.4 nA | 227 mV | 12 mV |
| sf 1.08 V 70 C | 15.7 nA | 298 mV | 10 mV |
| fs 1.08 V 70 C | 12.4 nA | 191 mV | 17 mV |

The sequencer's self-checking bench and reset test in Icarus report no failure and no unknown output. The kit's OpenROAD flow routes it with no violation, with 1.909 ns of setup slack and 0.173 ns of hold slack over its slow and fast corners with a 5% derate.

## 4. Ports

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

## 5. Power modes

The sequencer steps on the falling edge of CLK through the states below. WL_HOLD is the complement of ACC_EN, and the VDDP header is on whenever FOOT_ON is high.

| State | ACC_EN | ISO_N | PRE_EN | FOOT_ON | READY | Next |
|---|---|---|---|---|---|---|
| ACTIVE | 1 | 1 | 1 | 1 | 1 | SLEEP high: DRAIN |
| DRAIN | 0 | 1 | 1 | 1 | 0 | SLEEP low: ACTIVE; else ISOLATE |
| ISOLATE | 0 | 0 | 1 | 1 | 0 | SLEEP low: ACTIVE; else GATE |
| GATE | 0 | 0 | 0 | 1 | 0 | SLEEP low: WAKE; else RETAIN |
| RETAIN | 0 | 0 | 0 | 0 | 0 | SLEEP low: WAKE |
| WAKE | 0 | 0 | 1 | 1 | 0 | next edge: ACTIVE |

## 6. Use

The project needs the `signoff` command, the project's sign-off tool, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. The project also needs ngspice 45 with `d_cosim`, Icarus Verilog, xschem, Yosys, OpenROAD-flow-scripts with its ihp-sg13g2 platform, and the IHP SG13G2 PDK under `$PDK_ROOT`.

From a fresh clone, two commands do all the work:

```
make macro     # netlists the cells, builds the sequencer, runs the whole-macro bench at typical
make check     # installs the Python test packages, runs the tests, then signoff run, whole
```

`make macro` prints `bit_errors` and `t_wake_ns` among the macro bench's figures. `make check` is the test command that CI runs.

Two longer runs stay outside CI, and their results are recorded in the design notes. `make long-sleep` runs the macro bench's sequence with a second sleep of 1 ms, at ss 1.08 V 0 C unless `LONG_CORNER` names another corner. `make crossings` runs the read, hold (20 samples), sleep and wake benches once at each crossing of the ranges, two runs at a time, and prints every figure.

## 7. Contents

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics |
| `spice/` | decoder, periphery, array (typed out by `scripts/gen_array.py`) and the top level |
| `rtl/` | sequencer, its `d_cosim` wrapper and its testbench |
| `bench/` | ngspice benches; the macro stimulus and the pattern files are typed out by scripts in `scripts/` |
| `flow/` | the sequencer's OpenROAD flow |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `runs/` | configurations of the runs outside CI: the long sleep and the crossings |
| `doc/` | design review and design notes |
| `tests/` | tests of the project's own measurement scripts |
