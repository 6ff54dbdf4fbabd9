.. ============================================================================
.. datasheet.rst : davret retention SRAM macro datasheet
.. ============================================================================

=================================================
davret 128-bit retention SRAM macro, datasheet
=================================================

1. Description
==============

davret is a 16-word by 8-bit static RAM hard macro for the IHP SG13G2 process, built from the 1.2 V sg13_lv devices. It runs from a single supply of 1.08 V to 1.32 V, from 0 C to 70 C, with a 100 MHz clock. Each word is one row of the array, so the macro has no column multiplexer and every write drives a whole row. A sleep mode keeps the stored data at a current that the specification limits to 200 nA at ff 1.32 V 70 C.

The array uses an 8T bitcell with a decoupled read port. The read stack (RA gated by the read wordline RWL, RD gated by the storage node QB) hangs from the read bitline RBL to VSS, so a read never loads the storage nodes and read stability does not trade against write ability. The storage inverters return to the array's virtual ground VVSS.

In retention the sleep footer opens its NMOS switch, and VVSS rises until the footer's clamp, a string of 16 minimum NMOS devices in series with their gates on VVSS, carries the leakage of the array. The rise reverse-biases the pull-downs that are off and cuts their leakage. The clamp is made of the same devices as the leaking ones, so VVSS tracks process and temperature with no reference and no trim. The periphery runs from VDDP, a rail behind one header PMOS that opens in retention, and then leaks only through that device while a small NMOS holds VDDP at VSS. The write bitlines are held at VDD by their own precharge, so no node of the macro floats in retention. Only the control buffers, the write precharge and its gate, the wordline clamps, the footer and the output isolation stay on VDD. A power-mode sequencer written in SystemVerilog steps the macro into and out of retention on the falling edge of CLK.

Every figure in this datasheet states its source, using the terms given in the table below.

.. list-table:: Sources of the figures
   :header-rows: 1

   * - Source
     - Meaning
   * - extracted core
     - The drawn block ``array_core`` (array and read sense) is simulated from its extracted netlist, which holds capacitance only. The rest of the circuit is simulated from its schematics.
   * - schematic
     - The circuit is simulated from its xschem schematics and SPICE levels, with estimated wire loads.
   * - model
     - The figure comes from the Python model of errors and noise (package ``model``), whose parameters come from block runs at the same corner (section 8).

Each figure also names the run that made it. The sign-off run is the clean-clone run of ``.ci/run`` on commit c5f5c1c (2026-12-26), which ran ``signoff run signoff/davret.toml`` and ``signoff run signoff/array_core.toml`` whole. The datasheet runs are ``signoff sim`` runs of single benches at every corner with no mismatch, listed in section 11.3.

2. Block diagram
================

The blocks of the macro and their main nets are shown below.

::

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
     | (VDDP, pre-  |  | Q driver (VDD)                         |--> Q[7:0]
     | charge VDD)  |  +-----------------------------------------+
     +--^-----------+
        D[7:0] through inlatch x 8

The blocks are listed in the table below with their supply and the form in which they are simulated.

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Function
     - Supply
     - Simulated as
   * - ``inlatch`` (14)
     - capture A, D, WE and RE at CLK rise
     - VDDP
     - schematic
   * - decoder and ``phase``
     - two 2-to-4 predecoders, 16 row gates with separate WWL and RWL drivers, edge ordering
     - VDDP, clamps on VDD
     - schematic
   * - ``array_core``
     - 128 bitcells and one read sense (``rsense``) for each column: RBL precharge, weak PMOS keeper and skewed inverter
     - VDD and VVSS (cells), VDDP (sense)
     - extracted core
   * - ``wcol`` (8), ``wpre``
     - write bitline precharge, held on in RETAIN by its gate ``wpre`` so that WBL and WBLB stay at VDD, and write drivers
     - VDDP (drivers), VDD (precharge and ``wpre``)
     - schematic
   * - ``rout`` (8)
     - output latch, isolation and Q driver
     - VDDP (latch), VDD (driver)
     - schematic
   * - ``footer``
     - NMOS switch and a clamp of 16 series NMOS with their gates on VVSS, from VVSS to VSS
     - gate from VDD
     - schematic
   * - ``ctlbuf``, ``header``, ``decap``
     - buffers of the sequencer's outputs, the VDDP header PMOS with a clamp that holds VDDP at VSS in RETAIN, about 1.6 pF of MOS capacitance on VDDP
     - VDD (decap on VDDP)
     - schematic
   * - sequencer
     - power-mode state machine on CLK fall
     - VDD
     - SystemVerilog in ``d_cosim`` under Icarus

3. Pins
=======

The pins of the macro are listed in the table below.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - CLK
     - input
     - 100 MHz clock, 50% duty. Access while high, precharge while low.
   * - A[3:0]
     - input
     - Word address, captured at CLK rise.
   * - D[7:0]
     - input
     - Write data, captured at CLK rise.
   * - WE
     - input
     - Write enable, captured at CLK rise. A write takes priority over a read.
   * - RE
     - input
     - Read enable, captured at CLK rise.
   * - Q[7:0]
     - output
     - Read data, valid from the access time after CLK rise until the next read. Q may show 1 before the access time, and is 0 while isolated.
   * - SLEEP
     - input
     - Retention request, sampled at CLK fall.
   * - RST_N
     - input
     - Sequencer reset, active low, asserted asynchronously. Reset enters WAKE.
   * - READY
     - output
     - High while the macro accepts accesses.
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V. VSS is the substrate.

4. Timing
=========

4.1 Access cycle
----------------

A, D, WE and RE are captured at CLK rise by input latches on VDDP, so a host can launch them from flip-flops on the same rising edge. The latches stay shut from CLK rise until both wordline clocks are low again, so a new address never reaches a row gate while a wordline is still falling. While CLK is high the decoder raises one write wordline (WWL) for a write or one read wordline (RWL) for a read. While CLK is low the bitlines are precharged and every wordline is low. The output latch is transparent during the read phase and holds Q from CLK fall onwards, so the sense instant is the closing of that latch.

The timing of the access cycle is given in the table below. The required setup and hold are the edges at which the inputs bench moves every input at every corner. Each measured setup and hold lies between a passing and a failing run.

.. list-table:: Access timing
   :header-rows: 1

   * - Parameter
     - Required
     - Measured
     - Source and run
   * - Setup of A, D, WE, RE before CLK rise
     - 1.0 ns
     - 0.62 to 0.68 ns at ss 1.08 V 0 C, 0.22 to 0.30 ns at ff 1.32 V 70 C
     - schematic, scratch runs of the inputs bench (davret design notes, section 6)
   * - Hold of A, D, WE, RE after CLK rise
     - 0.3 ns
     - 0.04 to 0.08 ns at ss 1.08 V 0 C and at ff 1.32 V 70 C
     - schematic, as above
   * - Read access, RWL rise to Q
     - section 6.2
     - sections 6.2 and 6.3
     - extracted core
   * - Latest Q settling after CLK rise
     - none
     - section 6.3
     - extracted core

The access time is timed on the falling Q of a read 0 that follows a read 1 in the same column, because the transparent latch passes the precharged RBL to Q at the start of every read. The read bench takes column 7, the farthest from the row drivers, and row 15, the farthest from the read sense, from the extracted core, with the rest of the array as load. Its waveforms at the corner of the access row are shown below.

.. figure:: read_waveforms.png

   RWL15, LAT, RBL and Q of the read bench: read 1 at the CLK rise at 2 ns, write 0 at 12 ns and read 0 at 22 ns (dotted lines). Extracted core, ss 1.08 V 0 C, no mismatch, datasheet run 3 (``signoff sim`` on commit c5f5c1c, 2026-12-26, section 11.3). The run starts from the stored data and settles before the first CLK rise.

The macro has no lowest clock frequency. CLK may stay high for any time, because the keeper holds a read 1 on RBL at DC with the 15 other stacks of the column conducting (section 8.5), and it may stop low in ACTIVE or in RETAIN.

4.2 Sleep entry and wake
------------------------

SLEEP is sampled at every CLK fall. CLK must keep running through the fourth falling edge that samples SLEEP high, which is the edge that enters RETAIN. READY falls at the first of those edges, so a host must not take READY low as the signal to stop CLK. CLK can then stop low, and restarts with the wake request.

An access is performed only in ACTIVE. The access captured at the first CLK rise after SLEEP is sampled high is ignored and changes no word, so a host must present no access for that rise. DRAIN keeps Q valid for one cycle, so a read in the cycle that samples SLEEP is not lost.

When SLEEP is sampled low again, the edge at which READY rises depends on the state that the request leaves. It is given in the table below, where the sampling edge counts as the first falling edge.

.. list-table:: READY after a wake request
   :header-rows: 1

   * - State when SLEEP is sampled low
     - READY rises at
   * - DRAIN or ISOLATE
     - the first falling edge
   * - GATE
     - the second falling edge, through WAKE
   * - RETAIN
     - the second falling edge, through WAKE

The wake time from RETAIN is therefore set by two falling edges of the 100 MHz clock. It also depends on where SLEEP falls in the cycle. The figures of sections 6.2 and 6.3 are for SLEEP falling 8 ns before the CLK fall that samples it. A request that comes just after a CLK fall waits almost one more period, so the wake then takes up to two clock periods plus the READY delay and fails the stretch row of 20 ns. The wake time's limits and values are given in sections 6.2 and 6.3.

Q is not restored by a wake. The output latches sit on VDDP, which collapses in RETAIN, and from the end of isolation until the first read Q shows whatever each latch holds. After a short sleep that can still be the last word read, but after a settled RETAIN it is the state that each latch took as VDDP came back. A host must therefore not use Q after a wake until the access time of the first read.

5. Power modes
==============

The macro has two modes. In ACTIVE the footer switch and the VDDP header are on, and the macro accepts reads and writes. In RETAIN both are off, VVSS rises to the level of the footer's clamp, VDDP is clamped to VSS, the write bitlines are held at VDD by their precharge, the wordlines are held low by their clamps from VDD and Q is held at 0 by the isolation. The sleep current is specified with CLK stopped low.

The sequencer steps on the falling edge of CLK, so each mode output changes during the precharge phase and never cuts a wordline pulse. Its states and outputs are given in the table below. WL_HOLD is the complement of ACC_EN, and the VDDP header is on whenever FOOT_ON is high.

.. list-table:: Sequencer states
   :header-rows: 1

   * - State
     - ACC_EN
     - ISO_N
     - PRE_EN
     - FOOT_ON
     - READY
     - Next state
   * - ACTIVE
     - 1
     - 1
     - 1
     - 1
     - 1
     - DRAIN if SLEEP is high
   * - DRAIN
     - 0
     - 1
     - 1
     - 1
     - 0
     - ACTIVE if SLEEP is low, else ISOLATE
   * - ISOLATE
     - 0
     - 0
     - 1
     - 1
     - 0
     - ACTIVE if SLEEP is low, else GATE
   * - GATE
     - 0
     - 0
     - 0
     - 1
     - 0
     - WAKE if SLEEP is low, else RETAIN
   * - RETAIN
     - 0
     - 0
     - 0
     - 0
     - 0
     - WAKE if SLEEP is low
   * - WAKE
     - 0
     - 0
     - 1
     - 1
     - 0
     - ACTIVE at the next edge

In WAKE the footer closes, the header opens and the precharge runs in the same low phase. The wordline clamps stay on until ACTIVE, so no wordline can rise while VDDP ramps up. The sequencer's self-checking bench and its reset test in Icarus report no failure and no unknown output. The kit's OpenROAD flow routes it with no violation, with 1.909 ns of setup slack and 0.173 ns of hold slack over its slow and fast corners with a 5% derate (sign-off run).

6. Electrical characteristics
=============================

6.1 Conditions
--------------

The corners at which the macro is characterised are listed in the table below. The read bench also runs at 0 C and at 70 C at every corner, because its row names both temperatures.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors, capacitors, HBT
   * - tt_1p20V_27C
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_1p08V_0C
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - ff_1p32V_70C
     - ff
     - 1.32 V
     - 70 C
     - bcs
   * - sf_1p08V_70C
     - sf
     - 1.08 V
     - 70 C
     - typical
   * - fs_1p08V_70C
     - fs
     - 1.08 V
     - 70 C
     - typical

Every bench drives the macro's inputs through a kit buffer (``sg13g2_buf_2``) from sources with 100 ps edges, and loads each Q with a kit buffer's input and 10 fF of wire. Mismatch runs use fixed seeds.

6.2 Specification rows
----------------------

The rows of the specification and the project's own rows are given in the table below with their limits and the values of the sign-off run.

.. list-table:: Sign-off rows
   :header-rows: 1

   * - Row
     - Condition
     - Limit
     - Value
     - Source
   * - Read access, RWL rise to Q
     - ss 1.08 V, 0 C and 70 C
     - at most 5 ns
     - 1.048 ns at 0 C, 1.022 ns at 70 C
     - extracted core
   * - RBL margin, minimum over mismatch
     - ff 1.32 V 70 C, 50 samples
     - at least 200 mV
     - 473.5 mV
     - extracted core
   * - Hold SNM at the DC retention point, minimum over mismatch
     - 100 samples at every corner
     - at least 80 mV
     - 222.7 mV (sf 1.08 V 70 C)
     - schematic cells
   * - Sleep current at the DC retention point, sequencer cells aside
     - ff 1.32 V 70 C
     - at most 200 nA
     - 69.4 nA
     - extracted core
   * - Wake time, whole macro
     - ss 1.08 V 0 C, SLEEP falling 8 ns before the CLK fall that samples it
     - at most 40 ns
     - 18.37 ns
     - extracted core
   * - Read energy per 8-bit access
     - tt 1.2 V 27 C
     - at most 2 pJ
     - 1.15 pJ
     - extracted core
   * - Whole-macro pattern, bit errors
     - tt 1.2 V 27 C, then every corner
     - 0
     - 0
     - extracted core
   * - VVSS 10 ms after ACTIVE, against the DC retention point
     - every corner
     - within 20 mV
     - within 0.033 mV
     - extracted core
   * - FOOT_ON low once CLK stops (own row)
     - every corner
     - 0
     - 0
     - extracted core
   * - READY edge against the state left (own row)
     - every corner
     - 0
     - 0
     - extracted core
   * - Reads after a wake from the DC retention point (own row)
     - every corner
     - 0
     - 0
     - extracted core
   * - Wake time from the DC retention point (own row)
     - every corner, SLEEP 8 ns before the sampling fall
     - at most 40 ns
     - 18.39 ns (ss 1.08 V 0 C)
     - extracted core
   * - Reads with inputs valid only from 1.0 ns before to 0.3 ns after CLK rise (own row)
     - every corner
     - 0
     - 0
     - extracted core
   * - VDDP at the DC retention point (own row)
     - every corner
     - at most 100 mV
     - 0.028 mV (ff 1.32 V 70 C)
     - extracted core
   * - Retention point solved from opposite states of the VDDP latches, larger gap of VVSS and VDDP (own row)
     - every corner
     - at most 1 mV
     - 0.00004 mV (ss 1.08 V 0 C)
     - extracted core
   * - RBL held by the keeper at DC less the sense trip, RWL and CLK high, 15 stacks conducting (own row)
     - ff 1.32 V 70 C
     - at least 200 mV
     - 497.1 mV
     - extracted core
   * - RBL margin of the core alone, 4.5 ns after RWL15 rises (own row)
     - tt, ss 1.08 V 0 C, ff 1.32 V 70 C
     - at least 200 mV
     - 474.9 mV (ss 1.08 V 0 C)
     - extracted core
   * - Model against extracted RBL margin
     - ff 1.32 V 70 C
     - within 15%
     - 0.44%
     - model against extracted core
   * - Model against extracted keeper hold margin (own row)
     - ff 1.32 V 70 C
     - within 15%
     - 0.0012%
     - model against extracted core
   * - Retention fail of a 64-word bank at the DC retention point, as -log10 (own row)
     - every corner
     - at least 9
     - 116.7 (sf 1.08 V 70 C)
     - model
   * - Data retention voltage, maximum over mismatch (stretch)
     - tt 1.2 V 27 C, 100 samples
     - at most 0.55 V
     - 120 mV
     - schematic cells
   * - Wake time (stretch)
     - ss 1.08 V 0 C
     - at most 20 ns
     - 18.37 ns with SLEEP 8 ns before the sampling CLK fall; failing for a request just after a CLK fall
     - extracted core

The RBL margin is the smaller of two gaps against the sense inverter's own trip point at the sense instant: a read 1 with the 15 unselected stacks of the column conducting, and a read 0. The read energy is the worse of repeated reads of a word that discharges every RBL and alternate reads of two complementary words, each read counted with its precharge.

6.3 Figures at every corner
---------------------------

The nominal figures of the benches at every corner are given in the table below, with no mismatch. Figures without a temperature of their own are taken at the corner's temperature. They come from datasheet run 3 and, for the inputs and wake benches, from the sign-off run (section 11.3).

.. list-table:: Nominal figures at every corner
   :header-rows: 1

   * - Figure
     - Source
     - tt 1.2 V 27 C
     - ss 1.08 V 0 C
     - ff 1.32 V 70 C
     - sf 1.08 V 70 C
     - fs 1.08 V 70 C
   * - Read access, RWL15 rise to Q, 0 C (ns)
     - extracted core
     - 0.594
     - 1.048
     - 0.385
     - 0.820
     - 0.758
   * - Read access, RWL15 rise to Q, 70 C (ns)
     - extracted core
     - 0.598
     - 1.022
     - 0.398
     - 0.798
     - 0.748
   * - RBL margin, 0 C (mV)
     - extracted core
     - 499.4
     - 473.5
     - 519.8
     - 421.7
     - 496.8
   * - RBL margin, 70 C (mV)
     - extracted core
     - 478.4
     - 450.1
     - 495.0
     - 399.4
     - 476.6
   * - Latest Q settling after CLK rise, inputs bench (ns)
     - extracted core
     - 1.347
     - 2.117
     - 0.995
     - 1.728
     - 1.698
   * - Input errors with the 1.0 ns and 0.3 ns window
     - extracted core
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Wake request to READY from the DC retention point, SLEEP 8 ns before the sampling fall (ns)
     - extracted core
     - 18.30
     - 18.39
     - 18.24
     - 18.34
     - 18.34
   * - Read energy per 8-bit access (pJ)
     - extracted core
     - 1.147
     - 0.915
     - 1.454
     - 0.937
     - 0.927
   * - VDDP dip at a precharge (mV)
     - extracted core
     - 83.4
     - 56.4
     - 71.6
     - 64.3
     - 62.1
   * - Hold SNM at the DC retention point (mV)
     - schematic cells
     - 386.5
     - 327.9
     - 381.3
     - 252.8
     - 330.6
   * - CLK rise to RWL rise, latest row (ns)
     - schematic decoder
     - 0.705
     - 1.019
     - 0.558
     - 0.891
     - 0.896
   * - CLK rise to WWL rise, latest row (ns)
     - schematic decoder
     - 0.737
     - 1.072
     - 0.579
     - 0.928
     - 0.939
   * - Wordline fall to read precharge start, least (ns)
     - schematic decoder
     - 1.108
     - 1.389
     - 1.027
     - 1.432
     - 1.516
   * - Read precharge end to wordline rise, least (ns)
     - schematic decoder
     - 0.446
     - 0.618
     - 0.369
     - 0.568
     - 0.567
   * - Wordline fall to write precharge start, least (ns)
     - schematic decoder
     - 1.249
     - 1.610
     - 1.126
     - 1.602
     - 1.699
   * - Write precharge end to WCLK rise, least (ns)
     - schematic decoder
     - 0.174
     - 0.201
     - 0.169
     - 0.230
     - 0.214
   * - Latch close before RWL fall, least (ns)
     - schematic decoder
     - 0.709
     - 1.004
     - 0.571
     - 0.905
     - 0.900
   * - Wordlines pulsed that were not selected
     - schematic decoder
     - 0
     - 0
     - 0
     - 0
     - 0

The read energy is the worse of the two read patterns of section 6.2, and the VDDP dip is VDD minus the lowest VDDP from the first write to the end of the energy bench. The decoder figures come from the decoder block bench, whose edges are measured at half the supply, except the gaps between a wordline and the precharge, which run from 10% of the wordline or WCLK to 90% of PRE_N or WPRE_N.

7. Retention
============

7.1 Retention point
-------------------

The retention point is the DC operating point of the whole macro in RETAIN with CLK stopped low and the pattern stored, found by the sleep bench with every storage node checked. In RETAIN the footer's clamp, a string of 16 minimum NMOS devices in series with their gates on VVSS, sets VVSS where it carries the array's leakage. The write bitlines are held at VDD by their precharge, which the gate ``wpre`` holds on while FOOT_ON is low, and a clamp in the header holds VDDP at VSS, so no node of the macro floats. The sleep bench solves the point twice, from opposite forced states of every latch and keeper loop on VDDP, and the two points agree within the figure in the last column. The sleep current is the current drawn from VDD at that point, without the sequencer's cells. The figures of the sign-off run are given in the table below (extracted core).

.. list-table:: Retention point by corner
   :header-rows: 1

   * - Corner
     - Sleep current
     - VVSS
     - VDDP
     - Gap between the two solved points
   * - tt 1.2 V 27 C
     - 2.70 nA
     - 310.2 mV
     - 0.00099 mV
     - 3e-06 mV
   * - ss 1.08 V 0 C
     - 0.221 nA
     - 333.4 mV
     - 9e-05 mV
     - 4e-05 mV
   * - ff 1.32 V 70 C
     - 69.4 nA
     - 353.1 mV
     - 0.028 mV
     - 2e-08 mV
   * - sf 1.08 V 70 C
     - 16.1 nA
     - 417.3 mV
     - 0.017 mV
     - 4e-07 mV
   * - fs 1.08 V 70 C
     - 10.7 nA
     - 288.8 mV
     - 0.0036 mV
     - 7e-07 mV

The same figures are plotted below from the sign-off run.

.. figure:: retention_by_corner.png

   Sleep current (left, log axis) and VVSS and VDDP (right) at the DC retention point of each corner. Extracted core, no mismatch, sign-off run (section 11.1).

The sleep current splits between the blocks of the macro as given in the table below. The footer carries the array's current through VVSS, the header's off current flows into its VDDP clamp, the holders are the write precharge and its gate ``wpre``, and the VDD-side control is the sequencer's output buffers, the wordline clamps' gates and the output isolation and Q drivers. A part of the array's current (gate current of the read stacks and junction leakage) flows to VSS without passing VVSS. The split comes from ``make sleep-split``, which probes every device's terminal currents at the sleep bench's retention point (extracted core, commit d351037, whose circuit is that of the sign-off run).

.. list-table:: Sleep current by block, nA
   :header-rows: 1

   * - Block
     - ff 1.32 V 70 C
     - tt 1.2 V 27 C
   * - footer (array through VVSS)
     - 31.87
     - 0.587
   * - array straight to VSS
     - 3.12
     - 0.349
   * - header
     - 8.96
     - 0.227
   * - holders (write precharge and ``wpre``)
     - 7.17
     - 0.377
   * - VDD-side control
     - 18.25
     - 1.156
   * - total
     - 69.37
     - 2.697

The targets of the retention current, 60 nA at ff 1.32 V 70 C and 1.6 nA at tt 1.2 V 27 C, are not met. At ff the off pull-ups of the bitcells carry about 22.5 nA of the array's current, which the clamp voltage barely moves, and at tt the VDD-side control is the largest share (design notes section 11.5). The specification's limit of 200 nA at ff 1.32 V 70 C is met with the figure of section 6.2.

The sleep bench also runs a 10 ms transient from ACTIVE, and at its end VVSS lies within 0.033 mV of the DC point at every corner, which shows that the footer's clamp starts up. A clock left running in RETAIN toggles the input and phase logic, and was estimated at about 1.3 uA at ff by hand calculation (davret plan review, finding M4). It was not simulated.

7.2 Hold margin
---------------

The hold bench solves the retention point of the footer and an array of 128 schematic ``bitcell`` instances holding the pattern once, with the write bitlines at VDD, as the write precharge holds them in RETAIN, and the wordlines and read bitlines at 0 V. It then sweeps the butterfly of two more ``bitcell`` instances biased at that VVSS, with Q forced in one and QB in the other, in a second circuit that holds the two cells alone. The SNM is the side of the largest square in the smaller lobe. The 5 mV step of the sweep reads the SNM about 0.4 mV low. The butterflies at the corner of the worst sign-off minimum and at typical are shown below.

.. figure:: hold_butterfly.png

   Hold butterflies at the retention point of the hold bench, sf 1.08 V 70 C and tt 1.2 V 27 C, no mismatch. Schematic cells at the VVSS of the schematic array and the footer in retention (datasheet run 3, ``signoff sim`` on commit c5f5c1c, 2026-12-26, section 11.3).

VVSS moves with the mismatch of the footer's clamp and of the array. Its mean and range over the 100 samples of the hold row at each corner are given in the table below, with the SNM minimum of the same samples and the VVSS of the whole macro's retention point (section 7.1). No limit is set on VVSS itself, since the hold SNM and the sleep current are the figures that judge the clamp. Schematic cells, sign-off run.

.. list-table:: VVSS and hold SNM over 100 mismatch samples
   :header-rows: 1

   * - Corner
     - VVSS mean
     - VVSS range
     - VVSS sigma
     - SNM minimum
     - VVSS of the whole macro, no mismatch
   * - tt 1.2 V 27 C
     - 323.6 mV
     - 300.2 to 344.2 mV
     - 8.4 mV
     - 359.5 mV
     - 310.2 mV
   * - ss 1.08 V 0 C
     - 348.6 mV
     - 325.8 to 371.0 mV
     - 8.3 mV
     - 299.8 mV
     - 333.4 mV
   * - ff 1.32 V 70 C
     - 364.5 mV
     - 341.5 to 384.1 mV
     - 8.4 mV
     - 350.4 mV
     - 353.1 mV
   * - sf 1.08 V 70 C
     - 428.8 mV
     - 404.0 to 450.6 mV
     - 9.1 mV
     - 222.7 mV
     - 417.3 mV
   * - fs 1.08 V 70 C
     - 301.3 mV
     - 280.5 to 318.5 mV
     - 7.8 mV
     - 303.6 mV
     - 288.8 mV

The hold bench leaves out the rest of the macro, so its VVSS differs a little from that of the whole macro, and a lower VVSS gives a larger cell supply and a larger SNM.

7.3 Retention voltage
---------------------

The data retention voltage is the lowest cell supply at which both lobes of the butterfly exist, stepped down in 10 mV steps with the cell ground at 0 V. Its maximum over 100 samples at tt 1.2 V 27 C is a stretch row of section 6.2 (schematic cells). In retention the cell supply is VDD minus VVSS, which lies well above it at every corner (section 8.3).

7.4 Bit-fail probability
------------------------

The model takes the mean and sigma of the hold SNM of 100 mismatched cells at each of several cell supplies (VDD minus VVSS), from the corner's active supply through the retention point down to 0.2 V, and gives the bit-fail probability as the Gaussian tail below zero margin. An array of N bits fails when any of its bits does, with probability 1 - (1 - p)^N, for the 128 bits of the macro, the 512 bits of a 64-word bank and 64 kbit. The bit-fail and bank-fail probabilities against the cell supply are plotted below.

.. figure:: bitfail_vs_supply.png

   Bit-fail probability (solid) and fail probability of a 64-word bank of 512 bits (dashed) against the retention cell supply, at each corner. Model, from the model bench of the sign-off run at each corner. Probabilities below 1e-30 are drawn on the lower edge of the axis. The retention points of the corners lie between 663 and 967 mV (section 8.4), where every curve is on that edge.

At tt 1.2 V 27 C the bank's fail probability passes 1e-9 between 300 and 250 mV of cell supply, about a third of the cell supply that the retention point leaves. The fail probabilities at each corner's retention point, and the limit that the project sets on the bank's, are given in section 8.4.

8. Model
========

The Python package ``model`` reads like the equations below. Its command bench (bench ``model``, ``python3 -m model.bench``) runs at each corner that sign-off gives it, simulates its own block decks and the extracted read bench through the corner's header and netlist, and prints the figures of this section. Nothing passes to it from another bench. Every figure in this section comes from the model bench of the sign-off run. The keeper's hold margin also comes from that run, and section 8.5 names the run of its hold level and trip.

8.1 Read-bitline margin
-----------------------

At the sense instant the model takes the read-1 level as VDDP - (I_leak - I_keep) t_read1 / C_RBL, clamped at the keeper's hold point, where I_leak is the leakage of the 15 unselected stacks and of the selected stack holding 1, and t_read1 runs from the precharge release to the sense instant. The read-0 level follows C_RBL dV/dt = -(I_on + 15 I_off - I_keep) from RWL rise to the sense instant. The margin is the smaller of the two gaps to the sense trip V_trip, as in the read bench. The parameters come from the runs listed in the table below.

.. list-table:: Parameters of the read-bitline model
   :header-rows: 1

   * - Parameter
     - Run
     - Source
   * - t_read1, t_read0
     - ``phase`` and ``rowdriver`` with the loads of the read bench and the drawn wire of RWL15, WWL15 and PRE_N
     - schematic, wire capacitance read from the extracted core
   * - I_on, I_leak, I_off, I_keep, V_trip
     - DC sweep of RBL on ``bitcell`` stacks and on ``rsense`` with the precharge off
     - schematic
   * - C_RBL
     - a 100 uA pull on RBL7 of the drawn core from VDDP - 20 mV to V_trip, with the keeper held off
     - extracted core

The model is compared with the extracted read bench at the same corner, with no mismatch. The specification requires agreement within 15% at ff 1.32 V 70 C. The comparison at every corner is given in the table below.

.. list-table:: Read-bitline margin, model against extracted core
   :header-rows: 1

   * - Corner
     - C_RBL
     - V_trip
     - Margin, model
     - Margin, extracted core
     - Error
   * - tt 1.2 V 27 C
     - 22.1 fF
     - 706.5 mV
     - 493.5 mV
     - 492.0 mV
     - 0.31%
   * - ss 1.08 V 0 C
     - 22.1 fF
     - 605.9 mV
     - 474.1 mV
     - 473.5 mV
     - 0.13%
   * - ff 1.32 V 70 C
     - 22.0 fF
     - 822.5 mV
     - 497.1 mV
     - 495.0 mV
     - 0.44%
   * - sf 1.08 V 70 C
     - 22.1 fF
     - 679.6 mV
     - 400.4 mV
     - 399.4 mV
     - 0.25%
   * - fs 1.08 V 70 C
     - 22.1 fF
     - 602.1 mV
     - 477.8 mV
     - 476.6 mV
     - 0.26%

The read-1 gap sets the margin at every corner. The keeper holds RBL within 1.1 mV of VDDP through the read phase, and the selected stack takes RBL to within 0.1 mV of VSS before the sense instant, so both levels lie near the rails and the margin follows the trip. The error stays small for that reason.

8.2 Read noise
--------------

ngspice's devices are silent in transient, and ngspice has no periodic noise analysis, so the read noise is an estimate from ``.noise`` on RBL. The run takes one column of 16 ``bitcell`` and an ``rsense`` in the read-1 state, with the storage nodes held by sources, and integrates the noise from 1 / t_read1 to 100 GHz. The estimates are given in the table below.

.. list-table:: Estimated read noise on RBL (estimate from ``.noise``)
   :header-rows: 1

   * - Corner
     - Read noise, RMS
     - Margin over noise
   * - tt 1.2 V 27 C
     - 96 uV
     - 5145
   * - ss 1.08 V 0 C
     - 94 uV
     - 5046
   * - ff 1.32 V 70 C
     - 100 uV
     - 4976
   * - sf 1.08 V 70 C
     - 302 uV
     - 1327
   * - fs 1.08 V 70 C
     - 292 uV
     - 1638

8.3 Access time
---------------

The access time of a read 0 is taken from 20 columns of 16 ``bitcell``, an ``rsense`` and an ``rout`` each, with the kit's mismatch models and the drawn wire of RBL and SO. The chance of missing the 5 ns limit is the Gaussian tail beyond it. The figures are given in the table below. The columns, built from schematic blocks, are 5 to 6% slower than the extracted read bench.

.. list-table:: Access time, model
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Extracted core, no mismatch
     - Distance to 5 ns
   * - tt 1.2 V 27 C
     - 0.626 ns
     - 14.3 ps
     - 0.594 ns
     - 306 sigma
   * - ss 1.08 V 0 C
     - 1.116 ns
     - 37.8 ps
     - 1.048 ns
     - 103 sigma
   * - ff 1.32 V 70 C
     - 0.418 ns
     - 7.7 ps
     - 0.398 ns
     - 592 sigma
   * - sf 1.08 V 70 C
     - 0.842 ns
     - 24.0 ps
     - 0.798 ns
     - 173 sigma
   * - fs 1.08 V 70 C
     - 0.789 ns
     - 19.1 ps
     - 0.748 ns
     - 220 sigma

At 103 sigma or more the miss probability of every array is below 1e-2000, so an access miss is not a yield figure of this macro.

8.4 Retention fail at the retention point
-----------------------------------------

The model takes VVSS at each corner's DC retention point from the hold bench's retention point (the footer and an array of schematic cells, section 7.2), and its spread from ten mismatch runs of the same point with fixed seeds. Every bit of a bank shares its VVSS, so the bank fails with the mean of 1 - (1 - p_bit)^512 over the VVSS distribution, and p_bit follows the SNM mean and sigma between the supplies of the sweep. The figures are given in the table below, with probabilities as powers of ten.

.. list-table:: Retention fail at the DC retention point (model)
   :header-rows: 1

   * - Corner
     - VVSS, mean and sigma
     - Cell supply
     - SNM mean and sigma
     - Bit fail
     - Bank fail, VVSS fixed
     - Bank fail, VVSS spread
   * - tt 1.2 V 27 C
     - 325 mV, 9.0 mV
     - 888 mV
     - 377.8 mV, 6.2 mV
     - 1e-822
     - 1e-819
     - 1e-430
   * - ss 1.08 V 0 C
     - 350 mV, 9.1 mV
     - 742 mV
     - 319.0 mV, 7.0 mV
     - 1e-453
     - 1e-450
     - 1e-234
   * - ff 1.32 V 70 C
     - 366 mV, 8.6 mV
     - 967 mV
     - 372.5 mV, 7.8 mV
     - 1e-500
     - 1e-497
     - 1e-489
   * - sf 1.08 V 70 C
     - 431 mV, 9.5 mV
     - 663 mV
     - 244.1 mV, 8.3 mV
     - 1e-188
     - 1e-185
     - 1e-117
   * - fs 1.08 V 70 C
     - 303 mV, 8.0 mV
     - 791 mV
     - 322.3 mV, 7.3 mV
     - 1e-422
     - 1e-419
     - 1e-416

The project limits the bank's fail probability with the VVSS spread to 1e-9 at every corner (own row ``retention_bank_fail``, printed as -log10 and at least 9). At that limit a 64 kbit memory built of 128 such banks loses at most 1.3e-7 of its parts to retention at the same point. The cell supply at the nominal retention point is the corner's VDD less the hold bench's VVSS, and the SNM mean and sigma there are those of the sweep point at that supply.

8.5 Keeper hold point
---------------------

At 100 MHz a read 1 is sensed while RBL still lies within about 1 mV of VDDP, so the margin of section 8.1 does not depend on the keeper. The keeper sets the read-1 level once the high phase is long. The keeper bench holds the read column of the extracted core with RWL15 and CLK high, the selected cell storing 1 and the 15 other cells of column 7 conducting, and prints RBL less the sense trip at DC. The model solves I_keep(V) = I_leak(V) on its block currents for the same point. The figures are given in the table below, extracted core and model, no mismatch. The hold margins come from the model bench of the sign-off run, which runs the keeper deck on the extracted core at every corner, and the hold level and the trip from ``signoff sim signoff/davret.toml keeper --corner NAME`` on commit 7aaa002, whose core and read sense are those of the sign-off run and whose margins agree with it within 0.02 mV.

.. list-table:: RBL7 held by the keeper at DC
   :header-rows: 1

   * - Corner
     - Hold level
     - Sense trip
     - Hold margin, extracted core
     - Hold margin, model
   * - tt 1.2 V 27 C
     - 1199.99 mV
     - 706.5 mV
     - 493.5 mV
     - 493.5 mV
   * - ss 1.08 V 0 C
     - 1080.00 mV
     - 605.9 mV
     - 474.1 mV
     - 474.1 mV
   * - ff 1.32 V 70 C
     - 1319.68 mV
     - 822.5 mV
     - 497.1 mV
     - 497.1 mV
   * - sf 1.08 V 70 C
     - 1079.99 mV
     - 679.6 mV
     - 400.4 mV
     - 400.4 mV
   * - fs 1.08 V 70 C
     - 1079.85 mV
     - 602.1 mV
     - 477.8 mV
     - 477.8 mV

The keeper holds RBL within 0.32 mV of VDDP at every corner, so a read 1 holds for any length of the high phase and the macro has no lowest clock frequency. The own row ``keeper_hold`` asks for at least 200 mV at ff 1.32 V 70 C, where the stacks leak most, and the own row ``model_keeper`` holds the model's hold margin within 15% of the transistors' there. Mismatch was not run on this bench.

8.6 Limits of the model
-----------------------

- The probabilities far below 1e-9 extrapolate a Gaussian fit of 100 cells, or of 10 VVSS samples, many sigma beyond what those samples show. They say that neither retention nor access fails near the operating point, and the sweep of section 7.4 shows where retention does fail.
- The margin is nominal. The mismatch minimum of the RBL margin is a row of the specification judged on the extracted core (section 6.2).
- VVSS comes from the hold bench's retention point, which lies 0.1 to 4.1 mV above that of the whole macro at the five corners (the model bench's nominal hold deck against the sleep bench, sign-off run), so the bit-fail figures at the retention point take the cell at slightly less supply than the macro gives it.
- The read noise is an estimate from ``.noise`` with the storage nodes held by sources, not a transient result.

9. Area
=======

Only the core is drawn. Its area is given in the table below, from the figure ``array_core.area_um2`` of the sign-off run. The periphery, footer and control blocks are not drawn, so the area of the whole macro is not known.

.. list-table:: Area
   :header-rows: 1

   * - Item
     - Value
   * - ``array_core`` (128 bitcells, two tie rows, eight read senses)
     - 1434.7 um²
   * - Area per bit of ``array_core``
     - 11.2 um²
   * - Bitcell, 4.92 um by 1.70 um
     - 8.36 um²

10. Layout
==========

The drawn block ``array_core`` holds the 128 bitcells, a tie row above and below the array and one read sense at the foot of each column. It is drawn by a Magic Tcl script under the kit's ordinary logic rules, with no SRAM rule relief. The rows are mirrored so that every contact on a row edge is shared. The row drivers sit on the left-hand edge and the write columns above the top edge, so column 7 and row 15 form the critical read path. The picture below is rendered by ``make png`` from the drawn layout.

.. figure:: array_core.png

   ``array_core``, drawn layout, rendered by ``make png`` on commit 146d8a9 (2026-12-25). Later commits changed only a comment in the layout script.

The metal layers are used as given in the table below.

.. list-table:: Metal use in ``array_core``
   :header-rows: 1

   * - Layer
     - Direction
     - Nets
   * - Metal1
     - local
     - Q, QB, contact pads
   * - Metal2
     - vertical
     - RBL, VSS, WBL, VDD, WBLB
   * - Metal3
     - horizontal
     - WWL, RWL, VVSS straps

A VVSS strap runs along every row boundary and serves the pull-downs of the two rows beside it. The 17 straps are joined along the right-hand edge, where the footer connects, and VVSS touches no substrate tie. The physical checks of the sign-off run are given in the table below.

.. list-table:: Layout checks
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - 0 violations
   * - LVS against the core's netlist
     - match
   * - LU.b and wide-line spacing, the project's own script
     - 0 violations
   * - LU.a
     - from the drawing only, not measured
   * - Planted fault ``vvss_strap_gap`` (lower VVSS strap cut at the column boundaries)
     - caught by LVS

11. Verification status
=======================

11.1 Sign-off
-------------

Both configurations ended SIGNOFF PASS in the sign-off run, every row met its limit as given in section 6.2, and every planted fault below was caught. The run took 37 minutes of wall time and 266 CPU-minutes on eight cores, with no other work on the machine, on a machine about 1.5 times slower than that of the earlier run of commit 43bcfe4 (23 minutes 14 seconds, 166 CPU-minutes, design notes section 3.4). ``signoff/pending`` listed no item in that run. It now lists only the rows and the fault of the 64-word bank, which are not in CI (section 13). The crossing ss 1.32 V 0 C, where the sleep and wake benches found no operating point before the retention state was defined, now meets their rows (design notes items 10.6.4 and 10.5.1).

Sign-off plants each fault below in a copy of the project and requires the named check to fail there.

.. list-table:: Planted faults
   :header-rows: 1

   * - Fault
     - Slip
     - Must fail
   * - ``gate_skips_wake``
     - a wake request in GATE returns straight to ACTIVE
     - row ``sequencer_bench``
   * - ``write_data_phase``
     - the WBL write stack's data device is gated by the true data, so a write of 0 pulls neither bitline
     - row ``read_access``
   * - ``keeper_swapped``
     - the read sense's keeper is netlisted with its width and length swapped, so it fights the selected stack in a read 0
     - row ``model_rbl_margin``
   * - ``keeper_removed``
     - the read sense's keeper is left out of the drawn core and of the ``rsense`` schematic alike, so LVS still matches
     - own row ``keeper_hold``
   * - ``vvss_strap_gap``
     - the lower VVSS strap of every bitcell is cut at the column boundaries
     - LVS of ``array_core``

The keeper fault moves the model's read-0 level from 0 to 1145 mV at ff 1.32 V 70 C and its margin to -323 mV, 165% from the extracted core, which keeps its drawn keeper and still reads correctly (``signoff sim`` of the model bench on a patched copy of commit 7fe4c78). The row fails because the model no longer agrees with the transistors. The fault ``keeper_removed`` takes the keeper hold level at ff 1.32 V 70 C from 1319.7 to 277.6 mV, a hold margin of -544.9 mV against the row's 200 mV (``signoff sim`` of the keeper bench on a patched copy of commit 7aaa002). The model reads the same patched schematic and follows it within 0.45%, so ``model_keeper`` does not catch this fault, and the RBL margin at 100 MHz rises to 515.3 mV without the keeper.

11.2 Runs outside sign-off
--------------------------

The read, hold, sleep and wake benches were also run once at the crossings of the specification's ranges (ff 1.08 V 70 C, ss 1.32 V 0 C, and the wire-load ends against ff and ss) with ``make crossings``. Every figure that was printed met its row. The first run covered every crossing on the schematic design from before the drawn core and the input latches. A second run on the extracted core was stopped after its first six benches, so the wake bench at ss 1.32 V 0 C and the wire-load corners were not run again. ``make long-sleep`` ran the whole-macro sequence with a 1 ms sleep once, at ss 1.08 V 0 C, with no bit error.

11.3 Datasheet runs
-------------------

The runs made for this datasheet beside the sign-off run are listed in the table below. Each ran every named bench once at each of the five corners with no mismatch, on the extracted core wherever a bench contains it. Run 3 is on the circuit of the sign-off run, and run 4 on the same core and read sense.

.. list-table:: Datasheet runs
   :header-rows: 1

   * - Run
     - Commit
     - Command
   * - 3
     - c5f5c1c
     - ``signoff sim signoff/davret.toml hold read decoder energy --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C,sf_1p08V_70C,fs_1p08V_70C --samples 0 -j 7``
   * - 4
     - 7aaa002
     - ``signoff sim signoff/davret.toml keeper --corner NAME``, at each corner
   * - split
     - d351037
     - ``make sleep-split``, at ff 1.32 V 70 C and tt 1.2 V 27 C

Every run printed all of its figures, with no retention, read or measure error and no wordline pulsed that was not selected. Where run 3 repeats a figure of the sign-off run (the read row at ss 1.08 V and the read energy at tt), it agrees with it to the digits given. The whole-macro bench with the sequencer, the sleep, wake and inputs benches, the mismatch runs, the model, the retention voltage bench and the core's own bench were not run for the datasheet, and their figures come from the sign-off run.

12. Limitations
===============

- The periphery, footer, header, decoder and output stage are simulated from their schematics with estimated wire loads. Only ``array_core`` is drawn, and its extraction holds capacitance only.
- The sleep current misses its targets of 60 nA at ff 1.32 V 70 C and 1.6 nA at tt 1.2 V 27 C (section 7.1). The specification's limit of 200 nA holds.
- After the whole-macro bench's 2 us sleep VDDP has collapsed, but VVSS has not yet risen to its retention point at every corner (at ss 1.08 V 0 C it is still at -15 mV). The wake from the settled point is covered by the wake bench only, not by the whole macro with the sequencer.
- Setup and hold of A, D, WE and RE are schematic figures bracketed by scratch runs. Setup and hold of SLEEP around CLK fall were not measured.
- The sleep current holds only with CLK stopped low in RETAIN, and leaves out the sequencer's kit cells, which stay on VDD in RETAIN.
- The hold SNM is judged at the VVSS of the array and footer alone, which lies within 4.1 mV of that of the whole macro at every corner, and above it (section 7.2).
- The whole-macro bench runs at reltol 1e-3 and judges logic levels only.
- The read noise is an estimate from ``.noise`` on RBL, integrated over the read phase, because ngspice's devices make no noise in transient.
- The model's probabilities far below 1e-9 are Gaussian extrapolations (section 8.6).
- The macro has no Liberty view and no column multiplexer. The 64-word bank of section 13 has not been signed off.
- The stretch wake row of 20 ns fails for a wake request just after a CLK fall.

13. The 64-word bank davret64
=============================

``davret64`` is a 64-word by 8-bit bank of the same macro, 512 bits in four tiles of the drawn ``array_core``. Its design is built and its benches have run one by one, but its configuration has not yet been signed off, so every figure in this section comes from a single bench run named beside it and none is guaranteed.

13.1 Organization
-----------------

The array has 16 rows and 32 columns in four tiles of 8 columns. Word (A[5:4], A[3:0]) sits in row A[3:0] of tile A[5:4], with its bits side by side in the tile. The wordlines are divided: the decoder of ``davret`` drives one global write and one global read select per row, and a column of local drivers beside each tile gates them with the tile select TSEL[3:0], decoded from the captured A[5:4], so only the selected tile's write or read wordline rises. Each tile keeps its own read sense, and bit b of Q is the OR of the four tiles' sense outputs, formed by a static NOR and an inverter ahead of the output latch, so no select lies on the read data path. Each tile has its own eight write columns, whose write clock is gated by TSEL, and its own write precharge gate. The footer has one switch beside each tile and one clamp string of 32 devices for the four tiles. The header, the decap, the sequencer, the input latches and the output stage are those of ``davret``.

13.2 Pins
---------

The pins of ``davret64`` are those of ``davret`` (section 3) with two more address bits, as listed below.

.. list-table:: Pins of davret64
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - A[5:0]
     - input
     - Word address, captured at CLK rise. A[5:4] selects the tile.
   * - CLK, D[7:0], WE, RE, SLEEP, RST_N
     - input
     - As in ``davret``.
   * - Q[7:0], READY
     - output
     - As in ``davret``.
   * - VDD, VSS
     - supply
     - As in ``davret``.

13.3 Timing and power modes
---------------------------

The access cycle, the sleep entry and the wake follow sections 4 and 5 unchanged, since the bank has the same phase logic, input latches and sequencer. The local drivers add 0.09 to 0.26 ns to each wordline (``bank_decode``), and the column multiplexer with the sense-output wire from tile 3 adds about 0.38 ns to the read access at ss 1.08 V 0 C (``bank_read``, against ``davret``'s 1.048 ns).

13.4 Results
------------

The bank's figures are given in the table below. Each comes from one ``signoff sim signoff/davret64.toml`` run of the named bench on 2026-12-26, with the four tiles extracted and every other block from its schematic (design notes section 13).

.. list-table:: Results of davret64 (single bench runs, not signed off)
   :header-rows: 1

   * - Figure
     - Condition
     - Limit
     - Target
     - Value
     - Bench
   * - Local wordline pulses in unselected tiles
     - tt, ss 1.08 V 0 C, ff 1.32 V 70 C
     - 0
     - 0
     - 0 at each corner
     - ``bank_decode``
   * - Read access, RWL rise to Q, tile 3
     - ss 1.08 V, 0 and 70 C
     - 5 ns
     - 1.5 ns
     - 1.426 ns at 0 C, 1.401 ns at 70 C
     - ``bank_read``
   * - Sleep current
     - ff 1.32 V 70 C
     - 200 nA
     - 150 nA
     - 193.8 nA
     - ``bank_sleep``
   * - Retention leakage per bit
     - tt 1.2 V 27 C
     - none
     - 12 pW
     - 18.3 pW
     - ``bank_sleep``
   * - Read energy per 8-bit access
     - tt 1.2 V 27 C
     - 2 pJ
     - 1.4 pJ
     - 1.984 pJ
     - ``bank_energy``
   * - Whole-bank pattern, bit errors
     - tt, ss 1.08 V 0 C, ff 1.32 V 70 C
     - 0
     - 0
     - no figure yet: no run has finished on the present design
     - ``bank``
   * - Wake time
     - ss 1.08 V 0 C
     - 40 ns
     - 20 ns
     - no figure yet
     - ``bank``
   * - Retention fail of the bank, -log10
     - every corner
     - at least 9
     - none
     - 263.7 (ss 1.08 V 0 C), 473.5 (ff), 518.7 (tt)
     - ``bank_model``

The retention point of the bank is given in the table below (``bank_sleep``). VVSS lies higher than in ``davret`` because one clamp string of 32 devices carries the current of the four tiles.

.. list-table:: Retention point of davret64 (bank_sleep)
   :header-rows: 1

   * - Corner
     - Sleep current
     - VVSS
     - VDDP
   * - tt 1.2 V 27 C
     - 7.81 nA
     - 377 mV
     - 0.001 mV
   * - ss 1.08 V 0 C
     - 0.650 nA
     - 386 mV
     - 0.0001 mV
   * - ff 1.32 V 70 C
     - 193.8 nA
     - 476 mV
     - 0.029 mV

13.5 Area
---------

The bank's area is estimated in the table below from the four tiles' drawn area and the local drivers' columns, taken 15 um wide beside each tile as the wire estimates assume. The column periphery, the decoder and the footer are not included.

.. list-table:: Area of davret64
   :header-rows: 1

   * - Item
     - Value
   * - Four ``array_core`` tiles, drawn
     - 5738.8 um²
   * - Four local-driver columns, 15 um by 35.6 um, estimated
     - 2136 um²
   * - Total
     - 7874.8 um²
   * - Per bit
     - 15.4 um², against a target of 13 um²
