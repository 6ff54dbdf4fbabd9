.. ============================================================================
.. design_notes.rst : measured device facts, failures met and run times
.. ============================================================================

=====================
davret design notes
=====================

1. Device leakage and threshold
===============================

Every device that is off in retention was sized from the off currents below. They come from ``bench/devices.sp`` (schematic devices, W = 1 um, Vgs = 0 and abs(Vds) = VDD), run with ``signoff sim signoff/davret.toml devices --corner ff_1p32V_70C`` and ``--corner tt_1p20V_27C`` (``make devices``).

.. list-table:: Off current in nA per um of width
   :header-rows: 1

   * - L (um)
     - NMOS, ff 1.32 V 70 C
     - PMOS, ff 1.32 V 70 C
     - NMOS, tt 1.2 V 27 C
     - PMOS, tt 1.2 V 27 C
   * - 0.13
     - 1.08
     - 2.55
     - 0.026
     - 0.046
   * - 0.18
     - 2.43
     - 0.73
     - 0.058
     - 0.017
   * - 0.25
     - 4.54
     - 0.38
     - 0.116
     - 0.010
   * - 0.5
     - 7.68
     - 0.18
     - 0.243
     - 0.005
   * - 1.0
     - 7.16
     - 0.10
     - 0.276
     - 0.003

The NMOS off current rises with channel length, because the threshold falls with length on this process (constant-current VTN of 0.36 V at L = 0.13 um and 0.14 V at L = 1 um, ff 70 C). The PMOS behaves normally (VTP 0.34 V and 0.28 V). NMOS devices that are off in retention therefore stay at the minimum length, and PMOS devices that are off in retention use L = 0.18 um or more, which cuts their leakage by 3.5 times at ff 70 C.

The plan's budget assumed 0.9 to 3 nA/um for an off NMOS and 2 to 3.5 nA/um for an off PMOS at L = 0.13 um. The measured 1.08 and 2.55 nA/um lie inside those ranges, so the budget's shares stand as planned.

2. Design failures
==================

Each failure met while the first cut was built is listed below with its cause and its fix.

2.1 Hold operating point lost every cell
   With a nodeset on Q alone, gmin stepping dropped the nodesets and all 128 cells of a mismatch sample settled on the wrong side. Nodesets on Q, QB and VVSS let the hold bench converge without gmin stepping, and the bench now checks every storage node before it prints.

2.2 Whole-macro operating point ignores nodesets
   The operating point of the whole core needs gmin stepping at every corner and state tried (RETAIN and ACTIVE), and gmin stepping releases the nodesets, so every cell of the sleep bench came out metastable at about 0.63 V with VVSS at 0.68 V. More nodesets (bitlines, wordlines, VDDP, every node at 0 V), a larger ``itl1``, ``gmin`` and ``rshunt`` changed nothing. The sleep bench now closes one bench switch from VDD to each cell's high node (``bench/pattern_force.spice``) and sweeps their control from on to off in a DC analysis, so each point starts from the last and the final point is the unforced DC retention point. All 128 cells are checked at that point.

2.3 Sleep transient stopped at 4.4 us
   The 10 ms transient from ACTIVE, started from its own operating point, stopped with "timestep too small" on a storage node at 4.4 us at ff. Started with ``uic`` from the pattern switches, it runs to the end.

2.4 Hold sample over its CPU budget
   The butterfly sweep re-solves the whole array at each point, about 17 ms a point, so 281 points took about 7 s. A 25 mV step with the sweep only 50 mV past each rail brought a sample to about 3 s, at the cost of reading the SNM up to about 8 mV low.

2.5 VVSS window at the skewed corners
   The first footer (a 10 um switch, PU at L = 0.18 um) held VVSS at 151 mV at fs and 309 mV at sf. PU at L = 0.25 um cuts the PMOS share of the retention leakage, and an 8 um switch cuts its own leakage, which at fs was as large as the diode's. VVSS at fs (154 mV) still sits close to the 0.15 V floor of the plan.

2.6 Retention voltage with VVSS raised
   Stepping the retention supply down by raising VVSS above 1 V left the pull-downs under about 1.16 V of reverse body bias, and the output went 100 mV below VVSS. The drv bench steps the cell supply down with the cell ground at 0 V.

2.7 SNM extraction missed a symmetric crossing
   An exact zero gap at a symmetric crossing was not counted as a crossing, so the SNM read 0. A zero now counts as positive, and a test covers it.

2.8 Wordline pulse from a late enable
   An ACC_EN or WE change just after CLK fall, while the delayed wordline clock was still high, pulsed a wordline (``wrong_wordlines`` = 1 at tt in the decoder bench). Two enable latches in ``phase``, open only while both clocks are low, removed it at every corner tried.

2.9 Sense trip too low
   One wide PMOS over one narrow NMOS put the sense trip at only 0.55 VDD, and a wider PMOS barely moved it. A stack of two minimum NMOS under a 1.5 um PMOS brings it to about 0.6 VDD.

2.10 Off current of wide single-finger devices
   In the kit's models the off current of a wide single-finger device does not scale with its width (a 30 um PMOS at L = 0.25 um leaked 0.66 nA instead of about 11 nA). The header is drawn as 10 fingers of 3 um so that its leakage is not underestimated, and the figures of section 1 (W = 1 um) are not scaled to wide single fingers.

2.11 Whole-macro transient too slow
   At the sign-off's reltol of 1e-4 the whole macro ran about 1.5 s of CPU per simulated nanosecond, and a bench step of 50 ps capped ngspice's time step at 50 ps, so the first macro run timed out at 10 minutes. The macro bench now lets the step grow between source edges, which are breakpoints, and runs at reltol 1e-3 with KLU, 2.5 times faster. It judges logic levels only.

2.12 Hold samples lost their pattern
   In the first whole run 14 of the 500 hold samples (all at sf) fell back to gmin stepping and lost every cell despite the nodesets. The hold bench now sets the pattern with the same bench switches as the sleep bench and opens them over a DC sweep.

2.13 Sleep transient stopped at fs
   At fs 1.08 V 70 C the 10 ms transient from ACTIVE stopped with "timestep too small" about 20 us into retention, where the phase logic's delay chain flips as VDDP collapses through about 0.3 V. Steps of 10 us or more fail there, and a 3 us step limit runs to the end (2 minutes of CPU).

2.14 Macro transient stopped at fs
   The same collapse stopped the macro bench at fs, 23 us into its long sleep, with a 1 us step limit at reltol 1e-3. A 0.3 us limit runs to the end with no bit error (16.7 minutes of CPU at fs).

2.15 Well ties drawn as tie devices
   The first tie rows of the drawn core used Magic's ptap and ntap types, which this technology keeps for the ptap1 and ntap1 tie devices. Magic then wrote nBuLay over every NWell that held an ntap, so the extraction found a pnpMPA and none of the 256 bitcell PMOS. The ties are now drawn as substrate and well diffusion (psd and nsd with their contacts).

2.16 Port labels moved off the metal
   Magic moves a label to space when its metal lies only in a subcell, so the first extraction of the core found no label for the wordlines and supplies. Each label now sits on a short piece of its line drawn again in the top cell.

2.17 First KLayout DRC of the core
   The kit's deck found the rules below broken, and each was fixed in the layout script.

   - pSD.k: a substrate tie of 0.30 by 0.45 um gives 0.18 um² of pSD. The tie is now 0.45 by 0.60 um.
   - V1.c and V1.c1: a via sat on the 0.16 um VDDP rail of the read sense, which is now 0.26 um wide.
   - Gat.a: the sense PMOS gate met its contact pad in a 0.04 um sliver of poly. Gate and pad now share their left-hand edge.
   - M2.b: the metal pieces under the bitline labels were wider than their lines.
   - M3.b: the VDD and VSS rails of the tie rows were 0.15 um apart, now 0.23 um.

2.18 Pattern switches missed the extracted storage nodes
   Signoff renames a probe xdut.x1.n to xdut.x1_n only where the drawn cell is instantiated in the deck itself. In every bench that stores a pattern the core sits one level down (xdut.xarr, inside ``davret_core`` or the hold bench's own subcircuit), and the pattern files are included, so the switches landed on new floating nodes and the checks read vectors that do not exist (126 cells "lost their state" in the hold bench at tt). The pattern generator now names the extracted node, xdut.xarr.xr0c0_q, and every check written by hand against the core must name it the same way. A schematic core (``--schematic``) is no longer reached by these files.

2.19 Read bench on the extracted core too slow
   With ngspice's default solver one run of the read bench took 10 to 11 minutes on the extracted core (1064 devices and 4474 capacitors). Under KLU its operating point failed with "timestep too small" at full supply. The bench now runs under KLU from the stored data (``uic``) and settles before the first CLK rise. At ss 1.08 V 0 C the two ways agree within 0.3 ps and 0.1 mV (1.0527 and 1.0524 ns, 473.68 and 473.58 mV, extracted), and a run takes about 1 minute.

2.20 Inputs bench stopped at ff
   At ff 1.32 V 70 C the inputs bench stopped with "timestep too small" on a node of the control buffers, 1.7 ns after a CLK fall, in the precharge that follows the fifth read. Without KLU it stopped at the same instant. reltol 1e-4 ran to the end in 352 s of CPU, and a 50 ps step limit at reltol 1e-3 ran to the end in 197 s, so the bench holds its step to 50 ps.

2.21 Scratch deck at the wrong supply
   A copy of a sign-off run deck that was cut short after its ``.tran`` line lost the supply parameter that the run appends at its end, so it ran at the deck's own 1.2 V. At ss it read correctly with a setup that failed at 1.08 V. Scratch decks are now written from the bench and run through ``signoff sim`` with a scratch configuration.

2.22 Energy bench stopped once the latches were in
   The energy bench starts from full supply, and its operating point leaves every cell near 0.57 V. With the input latches in place its transient stopped with "timestep too small" at tt, at 2.7 ns with its 1 ns step limit and at 1.3 ns with a 0.1 ns limit, before any input had moved. The same bench ran on the first cut (0.94 pJ) and on a scratch copy with the latches replaced by plain links (0.99 pJ), so the latches only changed the solver's path through the resolving cells. A 1 ns supply ramp from 0 V ran it to the end (1.02 pJ). The bench in the project ramps its supplies over 10 ns, for the same cause and for the source stepping met at ff and fs. With the input latches, the decoupling and the extracted core in place it ran to the end at tt (1.11 pJ, ``signoff sim signoff/davret.toml energy --corner tt_1p20V_27C``).

2.23 Sleep transient stopped as VDDP passed VVSS
   With the decap and the extracted core in place, the 10 ms transient of the sleep bench stopped with "timestep too small" at ff between 7.5 and 11 us, where the slowed collapse takes VDDP past VVSS. Scratch copies of the ff run deck failed there with step limits of 1 and 3 us, at reltol 1e-3, with rshunt or a larger gmin, and with the decap replaced by a linear 1.6 pF capacitor, so the MOS capacitance was not the cause. The trapezoidal rule, and also backward Euler, ran through. The transient now integrates with the trapezoidal rule at the sign-off's reltol, and ``signoff sim signoff/davret.toml sleep`` met both rows at all five corners (VVSS within 0.5 mV of its DC point at ss 1.08 V 0 C and within 0.001 mV elsewhere, extracted core).

2.24 Energy bench stopped at fs
   Started at full supply, the operating point of the energy bench fell back to source stepping at ff and fs. At ff it settled with 1.2 mA flowing from VDD and the run took 15 minutes, and at fs the transient stopped at 2.9 ns with "timestep too small" on an inner node of the CLK buffer. The supplies now ramp from 0 V over 10 ns and the first cycle starts at 20 ns, as in the macro bench, and every corner runs in about 3 minutes.

2.25 Sleep transient stopped with the decap
   With the decap on VDDP, the 10 ms transient of the sleep bench stopped with "timestep too small" on a storage node at ff (9.9 us) and fs (51 us), as the collapsing VDDP and the floating bitlines passed VVSS. A 1 us step limit stopped at 10.8 us at ff, and a 0.1 us limit passed that point, at a cost far beyond the bench's budget over 10 ms. At reltol 1e-3 with the 3 us limit the schematic core passed at ff and fs in about 2 minutes, but the extracted core did not (item 2.23). The DC retention point keeps reltol 1e-4 and gave the same figures as before to five digits at ff (79.352 nA, 227.1 mV).

2.26 No operating point at ss 1.32 V 0 C
   At the crossing of the slow corner with the highest supply, the sleep and wake benches find no operating point with the pattern switches closed. Dynamic and true gmin stepping and source stepping all fail, with KLU and with Sparse, and ngspice falls back to a transient operating point. That stopped with "timestep too small" in the wake bench, with KLU and again with Sparse in a scratch copy, and in the sleep bench it ran for 27 CPU-minutes and was stopped. The cause is not found yet, and the case stands in ``signoff/pending``. A later scratch copy of the sleep bench stepped VDD up from 1.08 V in an outer loop of the same DC sweep, with the buffers' supply tied to VDD, so that each supply would start from the last. Its first point, at 1.08 V, failed in the same way, but the sequencer drivers' bridges take their levels from the corner's ``vdd`` parameter (1.32 V there), so the run does not separate the two causes, and the attempt was not taken further. With the retention state defined and VDDP clamped both benches find their operating point there (section 10.6).

2.27 Macro power-up stopped at ss and fs
   In the first clean-clone run with the input latches, the decap and the extracted core together, the macro bench stopped with "timestep too small" during the supply ramp, at 8.0 ns at ss 1.08 V 0 C and at 6.8 ns at fs 1.08 V 70 C. On a copy of the ss deck run to 40 ns, the trapezoidal rule, a supply ramp of 20 ns and the default solver in place of KLU all stopped at the same point, and reltol 1e-4 or a 50 ps step limit ran through. A source whose edges are breakpoints every 50 ps for the first 20 ns now holds the step there only, and copies of both decks ran through the power-up with it.

2.28 Hold samples moved their footer's mismatch
   The first hold bench with a schematic array placed the two butterfly cells ahead of the footer in the deck. Mismatch is drawn in instance order, so the footer's diode, which sets most of the spread of VVSS, drew new values in every sample. The ten-sample VVSS mean of the model at ff 1.32 V 70 C fell from 216.2 to 205.6 mV and ``bank_fail_nines`` rose from 352 to 379. The footer and its buffer come first again, as they did with the extracted array, and the mean is 216.7 mV.

2.29 RBL capacitance run at a 10 ps step
   Letting the capacitance run's step grow to 10 ps left only about 12 samples of RBL between VDDP and the trip, close to the 10 that the model's capacitance fit requires. The step is held to 5 ps, which keeps over 20 samples and moved C_RBL from 22.051 to 22.044 fF at ff 1.32 V 70 C.

2.30 Plain deck ran through where the inputs bench stopped
   The plain deck of the core (``bench/plain.sp``, inputs moved 0.3 ns after CLK rise, no step limit and no option of its own) ran through at every sign-off corner and at ff 1.32 V 0 C, with the sign-off's options and again at reltol 1e-3 with KLU. The stop depends on the exact sequence of time steps. It was reproduced with the inputs bench without its 50 ps step limit, which stopped at ff 1.32 V 0 C at 71.44 ns, 1.44 ns after a CLK fall in the precharge that follows the fifth write, and ran through at the five sign-off corners.

2.31 Trouble node of a stopped run
   ngspice names as the trouble node the first node of its node list that failed the convergence test. In the stopped inputs run that is ``xdut.xctl.acc_b``, the first node not held by a source. Moving ``xctl`` to the end of ``davret_core`` in a scratch copy gave the same stop at the same instant, now naming ``xdut.vddp``, and the macro's power-up stop at ss names ``sleep``. The name says nothing about the cause.

2.32 Stop at the precharge start at ff 1.32 V 0 C
   Every node of the stopped inputs run was saved up to the stop. The input latches opened at about 70.8 ns and had settled by the stop. The last accepted step was 97 ps long, and the failed step covers the start of the precharge, where the enable latches of ``phase`` open and PRE_N falls. With ``set ngdebug`` all 14 retries, from about 0.1 ns down to 1.25e-22 s, met a singular matrix at their first factorization, which a step that short from the last good point cannot give, since the capacitor terms dominate every node. After the stop the devices had last been evaluated with VDDP near -1e7 V and INLAT_N near 2e4 V, and the median terminal voltage was 1.6 MV. The kit's PSP model has no voltage limiting of its Newton steps, ngspice evaluates its OSDI devices at the last iterate, and a rejected step is retried from that iterate rather than from the last accepted point, so once one Newton attempt diverges every retry fails until the step reaches its floor. The default solver in place of KLU and an iteration limit of 100 gave the identical stop. Fixed 100 ps steps stopped earlier at the same precharge event, and fixed 50 ps steps ran through. No node stands out: the smallest capacitance of an internal node of ``phase``, ``inlatch`` and ``inclock`` is 0.28 fF, and in both latch types the input stage and the keeper that take over from each other share one clock, so they never fight. 1 fF added to every node of those cells removed the stop in the normal run, but under fixed 100 ps steps it only moved it to input-latch openings at 80.92, 61.02 and 51.12 ns, so it was not taken. The cause lies in the simulator, and the inputs bench keeps its 50 ps step limit.

2.33 Macro power-up without its breakpoints
   A copy of the macro bench cut after 90 ns and run without its power-up breakpoints stopped at 8.02 ns at ss 1.08 V 0 C and at 6.79 ns at fs 1.08 V 70 C, with the signature of item 2.32 (11 retries that met a singular matrix and a diverged final state at fs). The breakpoints stay.

2.34 Sleep transient under gear
   A scratch copy of the sleep bench integrating with gear stopped at 9.79 us at ff 1.32 V 70 C, naming node 1 of the deck, with no singular-matrix warning. The cause is not traced, and the transient keeps the trapezoidal rule of item 2.23.

2.35 Whole-macro steps held short by d_cosim
   The macro bench's log reads "Reducing trtol to 1 for xspice 'A' devices". ngspice lowers trtol for the whole circuit once it holds XSPICE devices, although the bridges and ``d_cosim`` hold no analog state. That doubled the time points of a cycle (about 200 against 95) and caused most of its 6,110 rejected steps at tt. The bench now sets ``xtrtol`` back to 7, ngspice's default.

2.36 Macro stopped after a CLK fall at a larger trtol
   With trtol at 7 and no other change the macro bench stopped with "timestep too small" at ff at 401.7 ns, 1.7 ns after a CLK fall in the read of word 2, and trtol 2 and 3 stopped at 381.7 and 81.6 ns, 1.6 to 1.7 ns after a CLK fall. A run that saved every node showed the delay chain of ``phase`` (``clk_e1`` to ``clk_e3`` and ``clkd2``) switching across steps of 145 to 220 ps, with ``clk_e3`` dipping to -0.12 V before Newton failed at every smaller step. This is the precharge start of item 2.32, which steps of 110 to 118 ps had passed at trtol 1. The bench's step source now has corners every 200 ps from 1.0 to 3.4 ns after each CLK fall, which keeps the steps there at or under about 105 ps, and every corner runs through. trtol 20 stopped at ss at 622.8 ns, 2.8 ns after a CLK fall, reltol 2e-3 stopped at tt at 416 ns, and the trapezoidal rule put the falls of Q about 100 ps late against gear, so none of them was taken.

2.37 Power-up breakpoints too close
   The power-up source of item 2.27 had corners 10 to 15 ps apart. ngspice cuts the step after a breakpoint to a tenth of the gap to the next one, so the step sat near 1.5 ps and the first 25 ns took 7,200 points and 14,885 iterations at tt, a quarter of the run. Corners 90 ps apart hold the step under 50 ps in 764 points.

2.38 Wake bench with longer steps
   The wake bench's step limit of 0.1 ns came only from its print step. With a 0.3 us limit at trtol 7, and with 0.3 ns at trtol 20, it stopped at ss 1.08 V 0 C at 31.5 and 31.1 ns, on a storage node about 1 ns after FOOT_ON rose. The 0.1 ns limit is now written out, and the bench runs at trtol 20.

2.39 Energy bench under KLU and with longer steps
   Under KLU the energy bench took 44,466 iterations against 12,175 and its figure rose from 1.1109 to 1.1204 pJ, so it keeps the default solver. With the trapezoidal rule, and with trtol 20, it stopped during the supply ramp at tt (7.69 and 6.63 ns) on an inner node of the CLK pin's buffer, which passes the same ramp alone. The bench is unchanged.

3. Bench run times
==================

The time of one run of each bench is listed below, as measured on this machine with eight runs sharing its eight cores. The whole run of ``.ci/run`` on a clean clone took 28 minutes 26 seconds of wall time and 185 CPU-minutes. The macro bench's five corners start about 7.5 minutes into the run and set its end.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in sign-off
     - CPU time of one run
     - Plan's budget
   * - ``hold``
     - 500 (100 samples at 5 corners)
     - 3.3 to 5.4 s
     - 3 s
   * - ``drv``
     - 100
     - 1.2 s
     - 3 s
   * - ``read``
     - 52 (50 samples at ff, ss at 0 and 70 C)
     - 57 to 68 s on the extracted core, 8 to 9 s on the first cut's schematic
     - 20 s
   * - ``core_rbl``
     - 3 (own configuration of the core)
     - 37 s
     -
   * - ``sleep``
     - 5
     - 105 to 121 s
     - 60 s
   * - ``wake``
     - 5
     - 146 to 172 s
     - 
   * - ``energy``
     - 1
     - 88 s
     - 60 s
   * - ``macro``
     - 5
     - 19.7 to 20.9 minutes (16.5 to 17.5 with fewer runs beside it)
     - 10 minutes
   * - ``sequencer``
     - 1
     - under 1 s
     -
   * - ``sequencer_flow``
     - 1
     - 45 to 50 s (two cores)
     -
   * - ``inputs``
     - 5
     - 190 to 205 s (242 s at ff with more runs beside it)
     -
   * - ``decoder``
     - none (block bench)
     - about 100 s
     - 60 s
   * - ``devices``
     - none (``make devices``)
     - 1 s
     -

The macro bench misses the plan's 10 minute budget by up to a factor of 2.1, so its ``minutes`` key is 30 and not 10. On a machine of two cores the whole run would take over 90 minutes. It sets the wall time of the whole run, since its five corners start together.

The table above is from the clean-clone run of the first cut. After the repairs of section 7, single runs on this machine, shared with about ten other simulations, took the times below. The hold bench still takes 1.3 s a sample on an idle core, as the typed half-cell did. The energy bench took 170 to 200 s at each corner, since its run is now 115 ns long. The sleep bench took 130 to 175 s and the wake bench about 180 s. The macro bench, with the 2 us sleep only, took 20.3 CPU-minutes at ss 1.08 V 0 C, and its version with the 1 ms sleep (``make long-sleep``) 25.6 CPU-minutes at the same corner. Moving the 1 ms sleep out of CI therefore saves about 5 minutes a corner, and the active cycles set most of the macro bench's time.

The clean-clone run of ``.ci/run`` on commit 53d7de8, with the drawn core extracted in every bench that contains it, took 44 minutes 58 seconds of wall time and 283 CPU-minutes on eight cores, against the 30 minutes that CI aims at. Its run times are given in the table below, from the files of each run (median and range of one run).

.. list-table:: Run times with the extracted core, clean-clone run of commit 53d7de8
   :header-rows: 1

   * - Bench
     - Runs
     - One run, median (range)
     - CPU-minutes in all
   * - ``hold``
     - 500
     - 8.1 s (4.6 to 46 s)
     - 69
   * - ``drv``
     - 100
     - 5.0 s (3.9 to 7.8 s)
     - 8.5
   * - ``read``
     - 52
     - 67 s (60 to 108 s)
     - 63
   * - ``sleep``
     - 5
     - 176 s (160 to 184 s)
     - 14.5
   * - ``wake``
     - 5
     - 193 s (173 to 195 s)
     - 15.5
   * - ``inputs``
     - 5
     - 189 s (158 to 205 s)
     - 15.5
   * - ``energy``
     - 1
     - 233 s
     - 3.9
   * - ``macro``
     - 5
     - 24.9 minutes (24.5 to 26.5)
     - 126

Two causes put the run over 30 minutes. First, the extracted core (1064 devices and 4474 capacitors) is in every bench that contains the array, so a read run takes about 67 s instead of 8 to 9 s on the first cut's schematic column, a hold sample about 8 s instead of 3 to 5 s, and a macro corner about 25 minutes instead of 17 to 21. Second, signoff starts the benches in the order of the locked rows, so the read and hold runs (about 130 CPU-minutes) go first and the five macro corners start only 17 minutes into the run, and then set its end. The macro bench's ``minutes`` key is 45, above the 26.5 minutes that its slowest corner took here. On a machine of two cores the whole run would take well over two hours, beyond CI's limit.

The clean-clone run of ``.ci/run`` on commit 2efaba5, with the model bench and the keeper fault added, took 44 minutes 16 seconds of wall time and 305 CPU-minutes, and both configurations ended SIGNOFF PASS. Its timeline, read from the files of each run, is given in the table below, in minutes from the start of the read runs.

.. list-table:: Timeline of the run on commit 2efaba5
   :header-rows: 1

   * - Runs
     - Start
     - End
   * - ``macro``, five corners
     - 8
     - 30 to 33 (22 to 25 minutes a corner)
   * - ``wake`` and ``inputs``
     - 18 to 26
     - 21 to 29
   * - ``model``, five corners
     - 8 (ff), 27 to 30 (the others)
     - 12 (ff), 30 to 34 (3.6 to 3.9 minutes a corner)
   * - planted faults, after every row
     - 
     - 3.7 minutes in all, set by ``keeper_swapped`` (the model bench at ff)

The model bench adds about 19 CPU-minutes to the run, and its fault about 3.7 minutes of wall time after the rows, since sign-off plants the faults once every row is done. The run's CPU time alone, spread over eight cores, takes 38 minutes, so no order of the benches brings it under the 30 minutes that CI aims at. Summed over the runs of each bench in the same files, the macro bench took 117 minutes, the hold bench's 500 samples 60 and the read bench's 52 runs 47, which is most of the total. The aim is not met, and it was not met before the model joined either.

3.1 Where a run's time goes
---------------------------

Every bench now writes ngspice's ``rusage all`` after each analysis into ``rusage_*.txt`` beside its log, and ``make run-times`` tabulates a run's folders bench by bench. One run of each bench was measured before any change, with four to eight runs sharing the eight cores (commit 44f182d, ``signoff sim`` at one corner each), and again in the clean-clone run of section 3.3. The split of one run is given in the table below. Time points include the rejected ones, and the matrix time is factoring and solving together. The figures after are the means over the runs of the clean-clone run.

.. list-table:: One run, before and after
   :header-rows: 1
   :widths: 14 14 14 14 12 10 10 12

   * - Bench
     - Run measured
     - Time points (rejected)
     - Newton iterations
     - Device load
     - Matrix
     - Setup
     - Run
   * - ``macro``
     - tt, before
     - 30,049 (6,110)
     - 100,573
     - 992 s
     - 114 s
     - 6 s
     - 1,162 s
   * - ``macro``
     - 5 corners, after
     - 14,679 (1,682)
     - 57,380
     - 582 s
     - 66 s
     - 6 s
     - 670 s
   * - ``read``
     - ss 1.08 V 0 C, before
     - 1,220 (260)
     - 5,453
     - 33.1 s
     - 2.7 s
     - 3.6 s
     - 39.8 s
   * - ``read``
     - 52 runs, after
     - 798 (217)
     - 3,764
     - 24.2 s
     - 2.1 s
     - 3.8 s
     - 29.8 s
   * - ``hold``
     - sf samples, before
     - DC only
     - 611
     - 3.0 s
     - 0.5 s
     - 3.1 s
     - 6.1 s
   * - ``hold``
     - 500 runs, after
     - DC only
     - 677
     - 0.5 s
     - 0.0 s
     - 3.4 s
     - 3.3 s
   * - ``drv``
     - tt samples, before
     - DC only
     - 49,500
     - 3.0 s
     - 0.1 s
     - 0.0 s
     - 3.4 s
   * - ``drv``
     - 100 runs, after
     - DC only
     - 25,073
     - 1.5 s
     - 0.0 s
     - 0.0 s
     - 1.8 s
   * - ``sleep``
     - ff, before
     - 3,694 (80)
     - 8,489
     - 90 s
     - 43 s
     - 6 s
     - 141 s
   * - ``sleep``
     - 5 corners, after
     - 3,680 (75)
     - 8,258
     - 85 s
     - 10 s
     - 6 s
     - 105 s
   * - ``wake``
     - ss 1.08 V 0 C, before
     - 3,215 (386)
     - 12,365
     - 120 s
     - 14 s
     - 5 s
     - 142 s
   * - ``wake``
     - 5 corners, after
     - 2,639 (73)
     - 10,121
     - 106 s
     - 12 s
     - 6 s
     - 124 s
   * - ``inputs``
     - ff, before
     - 3,937 (257)
     - 13,441
     - 137 s
     - 16 s
     - 5 s
     - 163 s
   * - ``inputs``
     - 5 corners, after
     - 3,379 (3)
     - 11,852
     - 122 s
     - 14 s
     - 6 s
     - 142 s
   * - ``energy``
     - tt, before and after
     - 3,140 (843)
     - 12,175
     - 129 to 142 s
     - 61 to 67 s
     - 5 s
     - 198 to 218 s
   * - ``model``
     - ff, before, without its SNM deck
     - 5,268 (292)
     - 23,067
     - 116 s
     - 11 s
     - 50 s
     - 169 s
   * - ``model``
     - 5 corners, after
     - 2,998 (217)
     - 14,197
     - 68 s
     - 4 s
     - 54 s
     - 113 s
   * - ``core_rbl``
     - tt, before
     - 522 (17)
     - 2,441
     - 16.3 s
     - 1.4 s
     - 4.0 s
     - 20.8 s
   * - ``core_rbl``
     - 3 corners, after
     - 149 (24)
     - 1,168
     - 7.2 s
     - 0.6 s
     - 3.6 s
     - 10.5 s

Device evaluation sets the cost of every bench, not the matrix. The kit's PSP model costs about 10 ms an iteration for the whole core (about 6,900 equations) and about 6 ms for the read bench's extracted core, against well under 1 ms for factoring and solving under KLU. Setup (parsing and the expansion of the kit's MOS wrapper, about 1.7 ms an instance) is a fixed cost of about 3 s for the array and 6 s for the whole core. Before the changes the macro bench spent a quarter of its points in the first 25 ns (item 2.37) and doubled its points in every cycle at the trtol that ngspice sets under XSPICE (item 2.35). A step limit that the print step set silently (ngspice takes the smaller of TSTEP and the span over 50 when no TMAX is given) held the read bench to 50 ps, the model's capacitance run to 1 ps, its access deck to 10 ps and the core's own bench to 20 ps. The hold bench re-solved the whole array at each of its butterfly points.

3.2 Levers taken
----------------

The levers taken are listed below with the figures that moved. Every other figure of the benches was the same before and after to the digits printed, and the runs named are ``signoff sim`` runs at one corner, before on commit 44f182d and after on the changed bench.

- ``macro``: trtol back to 7 (item 2.35), power-up breakpoints 90 ps apart in place of 10 to 15 ps (item 2.37), and breakpoints every 200 ps from 1.0 to 3.4 ns after each CLK fall (item 2.36). The bit, entry and edge errors stayed 0 at every corner. ``t_wake_ns`` moved by 0 to 28 ps (18.345 to 18.373 ns at ss 1.08 V 0 C), because the sequencer's input bridge sees CLK only at accepted time points and READY's buffers take longer steps.
- ``read``: the trapezoidal rule and a 1 ns step limit in the transient at reltol 1e-4, and a trip sweep of 5 mV steps over 0.45 to 0.75 VDD in place of 2 mV over 0.3 to 0.9 VDD. Access moved by 1 to 2 ps (1.0524 to 1.0544 ns at ss 1.08 V 0 C) and the margin by at most 0.11 mV, against 4.6 ps and 0.04 mV between reltol 1e-4 and 1e-5 at the same corner. chgtol 1e-13 (37 ps) and trtol 14 (5 ps) moved access more and were not taken.
- ``hold``: an array of 128 schematic ``bitcell`` instances, typed out by ``scripts/gen_pattern.py`` with its own pattern switches and checks, in place of the extracted core; nodesets beside the pattern switches; the butterfly in a second circuit after ``alterparam`` and ``reset``, which holds the two cells alone, at a 5 mV step in place of 25 mV. The footer comes first in the deck (item 2.28) and the butterfly cells before the array, so their mismatch is the same in both circuits. VVSS moved by 0.2 to 3.6 mV at nominal corners and 1 to 5 mV a sample. The SNM rose by up to 6.5 mV (312.06 to 318.52 mV at sf nominal, 312.02 mV when read on the old 25 mV grid) because the finer step removes most of the interpolation error. The sign-off minimum moved from 261.7 to 268.3 mV, with the sample values redrawn.
- ``drv``: butterflies of 50 points in 50 mV steps above 400 mV, where every cell holds with over 140 mV of SNM, and of 200 points in 10 mV steps below as before. The figure was the same in every sample compared (nominal and ten samples at tt).
- ``model``: the eleven runs of the hold deck that give it VVSS skip the butterfly, the capacitance run holds its step to 5 ps (item 2.29) and the access deck to 25 ps. C_RBL moved from 22.051 to 22.044 fF and the mean access by 1.1 ps at ff 1.32 V 70 C. ``bank_fail_nines`` moved from 93.3 to 90.3 at sf and from 352.4 to 336.8 at ff, since the VVSS spread of ten samples now comes from the schematic array.
- ``core_rbl``: the trapezoidal rule, a 0.5 ns step limit and a 5 mV trip step. The margins moved by at most 0.03 mV.
- ``sleep``: KLU, which cuts the factor time of the 10 ms transient from about 42 s to 9 s and the DC point from 291 to 94 iterations. The figures were the same to every digit printed but ``vddp_mv`` and ``vvss_settle_mv`` at ss (67.294 to 67.296 mV, 0.5011 to 0.5012 mV).
- ``wake`` and ``inputs``: trtol 20, and the wake bench's 0.1 ns step limit written out. The errors stayed 0. ``t_wake_ns`` moved by at most 15 ps, and the inputs bench's latest Q settling by 3 to 16 ps, since the crossing is interpolated across longer steps.
- ``energy``: unchanged, because KLU, the trapezoidal rule and trtol 20 each failed (item 2.39).

3.3 Clean-clone run of commit 43bcfe4
-------------------------------------

``.ci/run`` ran on a clean clone of commit 43bcfe4 on 2026-12-26 with an empty HOME and no other work on the machine. It took 23 minutes 14 seconds of wall time and 166 CPU-minutes (user and system time of the run and all its children), and both configurations ended SIGNOFF PASS with every planted fault caught. The time of each bench's runs, summed from ngspice's elapsed time (``make run-times``), is given in the table below against the budget of the plan.

.. list-table:: CPU-minutes by bench
   :header-rows: 1

   * - Runs
     - Run of commit 2efaba5
     - Run of commit 43bcfe4
     - Budget
   * - ``macro``, five corners
     - 117
     - 56.4
     - 65
   * - ``hold``, 500 samples
     - 60
     - 29.1
     - 15
   * - ``read``, 52 runs
     - 47
     - 25.9
     - 20
   * - ``model``, five corners
     - 19
     - 9.4
     - 12
   * - ``sleep``, ``wake``, ``inputs``, ``energy``, ``drv``, ``core_rbl``
     - 
     - 38.5
     - 28, with the rest
   * - the rest (build, tests, DRC, LVS, extraction, the sequencer's flow, sign-off itself)
     - 
     - 6.5
     - 
   * - davret and array_core in all
     - 305
     - 166
     - 140
   * - wall time on 8 cores
     - 44 min 16 s
     - 23 min 14 s
     - 25 min

The wall time meets its budget and the CPU time misses its budget by 26 minutes. The macro and model benches meet theirs. The hold bench misses by 14 minutes because each of its 500 runs spends about 3 s parsing and expanding the kit's MOS wrapper for the 1,046 devices of the array and footer, and the ``reset`` of the butterfly circuit adds about 0.6 s, against a budget of 1.8 s a run. The read bench misses by 6 minutes because each run still takes about 3,800 iterations of the extracted core at 6 ms, with the steps set by truncation error at reltol 1e-4. The inputs and wake benches are held to step limits of 50 and 100 ps by the stops of items 2.32 and 2.38, and the energy bench could take no lever (item 2.39). The levers that remain would change what a bench judges (fewer devices in the hold bench's array, looser tolerances where a figure is judged), so none was taken.

The run's timeline, in minutes from the start of ``.ci/run``, is given in the table below. The whole-macro runs start first, as the locked rows now come first, and their five corners end at 12.5 minutes, before half the run is over.

.. list-table:: Timeline of the run on commit 43bcfe4
   :header-rows: 1

   * - Runs
     - Start
     - End
   * - build, tests and ``signoff/array_core.toml``
     - 0
     - 0.5
   * - ``macro``, five corners
     - 0.6
     - 12.5
   * - ``sleep``, five corners
     - 0.6
     - 4.0
   * - ``model``, five corners
     - 2.7
     - 21.3
   * - ``read``, 52 runs
     - 3.9
     - 12.4
   * - ``hold``, 500 runs
     - 12.0
     - 16.2
   * - ``energy``, ``drv``, ``wake``, ``inputs`` and the sequencer's flow
     - 16.1
     - 21.2
   * - planted faults, after every row
     - 21.3
     - 23.2

3.4 Clean-clone run of commit c5f5c1c
-------------------------------------

``.ci/run`` ran on a clean clone of commit c5f5c1c on 2026-12-26 with an empty HOME and no other work on the machine, after the defined retention state, the clamp string and the keeper bench had joined the macro. Both configurations ended SIGNOFF PASS with every planted fault caught. It took 37 minutes 0 seconds of wall time and 266 CPU-minutes (user and system time of the run and all its children). The time of each bench's runs (``make run-times``) is given in the table below against the run of commit 43bcfe4, with the Newton iterations of one run, which do not depend on the machine.

.. list-table:: CPU-minutes and iterations by bench, runs of commits 43bcfe4 and c5f5c1c
   :header-rows: 1

   * - Runs
     - Minutes, 43bcfe4
     - Minutes, c5f5c1c
     - Iterations a run, 43bcfe4
     - Iterations a run, c5f5c1c
   * - ``macro``, five corners
     - 56.4
     - 90.4
     - 57,380
     - 58,888
   * - ``hold``, 500 samples
     - 29.1
     - 40.8
     - 677
     - 712
   * - ``read``, 52 runs
     - 25.9
     - 41.8
     - 3,764
     - 3,849
   * - ``model``, five corners
     - 9.4
     - 17.1
     - 14,197
     - 14,624
   * - ``sleep``, five corners
     - 
     - 16.3
     - 8,258
     - 8,680
   * - ``wake``, five corners
     - 
     - 19.9
     - 10,121
     - 10,274
   * - ``inputs``, five corners
     - 
     - 20.1
     - 11,852
     - 11,899
   * - ``energy``, one run
     - 
     - 5.9
     - 12,175
     - 12,604
   * - ``drv``, 100 samples
     - 
     - 4.4
     - 25,073
     - 25,073
   * - ``keeper``, one run
     - none
     - 0.2
     - none
     - 382
   * - ngspice in all, with ``core_rbl``
     - 
     - 257.6
     - 
     - 

The iterations of a run grew by at most 5% (hold and sleep), while the time of every bench grew by 1.45 to 1.8 times. The unchanged ``drv`` bench took the same 25,073 iterations a run in 2.6 s against 1.8 s, and the device load of the macro bench rose from 10 to 16 ms an iteration, so this machine evaluates the kit's devices about 1.5 times slower than that of the earlier run, as tool notes record of two other machines. The sleep bench's second retention point adds about 5% to its iterations, the keeper bench 0.2 CPU-minutes, the keeper deck inside the model bench about 7 s a corner, and the fault ``keeper_removed`` reruns the keeper bench alone. At the earlier machine's speed the run would take about 170 CPU-minutes. On this machine it misses both the plan's 140 CPU-minutes for the macro and the 200 CPU-minutes within which CI would finish on two cores, and at 86% packing on two such cores it would take about 155 minutes, over CI's 120. The wall time on eight cores, 37 minutes, is within CI's 120.

A second clean-clone run, on commit 52328a0, whose changes since c5f5c1c are documents and plots only, also ended SIGNOFF PASS in both configurations with every fault caught. It took 44 minutes 7 seconds and 320 CPU-minutes on the same machine with no other work, with every bench's iterations equal to the first run's and 309 ngspice-minutes against 258, so the speed of this machine itself varies by about a fifth between runs.

4. Open observations
====================

The points below were seen in scratch decks that are not part of the project, and no row judges them yet.

- With the decap, the sleep bench's DC retention point at ss 1.08 V 0 C lies at VVSS 137 mV and VDDP 31 mV (0.80 nA), and its 10 ms transient from ACTIVE ends within 0.13 mV of it. Without the decap the same bench gives 261 mV and 91 mV (0.19 nA), and so does the wake bench's operating point with the decap. The decap draws only 25 fA at 90 mV there (scratch DC sweep of its gate at ss 0 C), which suggests that the retention point at ss 0 C is not unique, for example with latches on VDDP that settle in states of different leakage. The cause was not traced further. 137 mV lies below the 0.15 V floor of the plan's VVSS window. The hold SNM rises as VVSS falls, and the ff sleep current does not change, so no row fails. In the merged design, with the extracted core and the input latches as well, the same bench at the same corner lands at VVSS 257 mV and VDDP 67 mV (0.19 nA, ``signoff sim signoff/davret.toml sleep --corner ss_1p08V_0C``), close to the first cut again. With the write bitlines held at VDD and VDDP clamped, the point is the same from opposite states of every VDDP-domain latch, at 257.5 mV (section 10.3).
- The hold bench solves VVSS for the footer and the array alone, with every wordline and bitline at 0 V, and lands below the sleep bench's DC point of the whole macro at every corner: 209.6 against 216.4 mV at tt, 256.5 against 257.2 at ss, 214.2 against 226.7 at ff, 297.0 against 298.0 at sf and 153.7 against 190.3 at fs (nominal ``signoff sim`` runs of both benches on commit 0efc9eb). The hold row and the model's retention figures therefore take the cell at up to 37 mV more supply than the whole macro gives it. At about 0.5 mV of SNM per mV of supply that flatters the SNM by up to about 19 mV, against 180 mV of room above the row's 80 mV at fs. The hold bench was kept as it is, since the whole macro's DC point would need every cell of the macro and the sequencer's co-simulation in each of its 500 samples. The hold bench now solves VVSS on an array of schematic cells (section 3.2), which lands at 211.6, 260.1, 214.7, 297.2 and 154.2 mV at the same corners (the nominal runs of the hold deck inside the model bench of the clean-clone run of commit 43bcfe4), still up to 36 mV below the whole macro's point at fs and 2.9 mV above it at ss.
- The hold SNM of the hold bench spreads wider under mismatch than the cell alone does, because VVSS moves with the mismatch of the footer and the array. At sf 1.08 V 70 C, 20 samples (``signoff sim signoff/davret.toml hold --corner sf_1p08V_70C --samples 20``, commit 78171c4) gave VVSS from 262 to 348 mV (sigma 22.8 mV) and SNM from 275 to 335 mV (sigma 16 mV), against a sigma of 7.5 mV for the cells alone at a fixed supply in the model. The model therefore takes the VVSS spread from ten mismatch runs of the hold bench's retention point and draws it once for every bit of an array.
- The header of 10 fingers of 3 um at L = 0.25 um brought VDDP above 0.95 VDD 1.32 ns after FOOT_ON rose at ss 1.08 V 0 C, against the plan's 4 ns, with 300 fF of VDDP and 24 bitlines of 30 fF as load.

5. Drawn core
=============


The drawn core ``array_core`` holds the 128 bitcells, a tie row above and below the array and one read sense at the foot of each column. It is drawn by ``layout/array_core.tcl`` under the kit's ordinary logic rules and built into ``build/layout`` by ``make layout``. Its area is 1434.7 um² (figure ``array_core.area_um2`` of ``signoff run signoff/array_core.toml``), or 11.2 um² per bit. A picture of it is ``doc/array_core.png`` (``make png``).

.. image:: array_core.png

5.1 Bitcell
-----------

The bitcell is 4.92 um wide and 1.70 um tall (8.36 um²). Its diffusion runs in five vertical columns, which are the read stack, the left access and pull-down, the two pull-ups in the column's NWell and the right pull-down and access. The two halves of the latch are turned half a turn against each other, and the rows alternate in orientation, so every contact on a row edge (VSS, VVSS, VDD and the three bitlines) is shared by the rows on either side. The metal layers are used as given in the table below.

.. list-table::
   :header-rows: 1

   * - Layer
     - Direction
     - Nets
   * - Metal1
     - local
     - Q, QB, contact pads
   * - Metal2
     - vertical
     - RBL, VSS, WBL, VDD, WBLB, and short stubs up to Metal3
   * - Metal3
     - horizontal
     - WWL, RWL, VVSS straps

5.2 Straps and ties
-------------------

A VVSS strap on Metal3 runs along every row boundary and serves the pull-downs of the two rows beside it. The 17 straps are joined by a 0.4 um Metal2 strap along the right-hand edge, where the footer connects, and VVSS touches no substrate tie. The row drivers sit on the left-hand edge, where the wordlines are labelled, and the write columns above the top edge, where the bitlines end.

The tie rows hold a substrate tie under each column's VSS line and a well tie in each column's NWell under its VDD line. No N+ area of the array therefore lies more than about 15 um from a substrate tie (LU.b), and no P+ area in an NWell more than about 15 um from a well tie (LU.a). The read sense has its own NWell on VDDP, 1.81 um from the array's NWell on VDD (NW.b1 asks for 1.80 um), with an N+ tie strip along its foot. Its NMOS stack lies 0.4 um from the lower tie row.

5.3 Read sense
--------------

The read sense is drawn at the bitcell pitch in five bands. From the top they hold the NMOS stack of the sense inverter, its 1.5 um PMOS, the keeper (W 0.15 um, L 1 um), the 1 um precharge PMOS and the NWell tie strip. RBL takes every connection on the left-hand side of the band, SO and VDDP those on the right, and PRE_N runs on Metal3 across the eight columns.

5.4 Checks and extracted figures
--------------------------------

``signoff run signoff/array_core.toml`` passed whole with the kit's KLayout DRC at zero violations, an LVS match, the extraction and the core's own row. That row, the RBL margin of the core alone 4.5 ns after RWL15 rises, was 474.95 mV at its worst corner (ss 1.08 V 0 C, extracted). The planted fault ``vvss_strap_gap`` cuts the lower VVSS strap of every bitcell at the column boundaries, and LVS catches it (112 pull-down sources lost from VVSS). LU.b and the wide-line spacing rules of Metal1 to Metal5 and TopMetal2 are measured on the drawn core by the project's own script, ``scripts/layout_rules.py`` (KLayout's Python module), as the ``rules`` bench and its own row ``layout_rules``, with 0 violations. Its tests build small layouts with known answers (ties at 19.9 and 20.1 um, along an axis and on a diagonal, and gaps just under and over each spacing rule with the wide line on either side). LU.a is taken from the drawing alone.

The read bench takes column 7 (farthest from the row drivers) and row 15 (farthest from the read sense) from the extracted core, with the rest of the array as load. Its figures are compared in the table below with those of the first cut's schematic, whose array carried estimated wire loads. The extracted figures come from ``signoff sim signoff/davret.toml read`` at ``--corner ss_1p08V_0C --samples 0`` and at ``--corner ff_1p32V_70C --samples 5``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic, estimated wire loads
     - Extracted core
   * - ``t_access_ns``
     - ss 1.08 V 0 C
     - 0.804
     - 1.052
   * - ``t_access_ns``
     - ss 1.08 V 70 C
     - 0.788
     - 1.022
   * - ``margin_mv``
     - ss 1.08 V 0 C
     - 471.6
     - 473.6
   * - ``margin_mv``, mismatch minimum
     - ff 1.32 V 70 C
     - 478 (50 samples)
     - 489.9 (5 samples)
   * - ``margin_mv``, no mismatch
     - ff 1.32 V 70 C
     -
     - 495.0

The access time rises by 0.25 ns, inside the 0.3 ns that the plan allowed for extraction. The extracted wiring is far heavier than the estimates, with 16.5 fF on RBL7 (6.4 fF estimated), 21.5 fF on WWL15 and 13.6 fF on RWL15 (4.8 fF each estimated), coupling included. The read-1 margin barely moves, since the keeper holds RBL7 at VDDP through the read phase.

6. Input capture
================

A, D, WE and RE pass through fourteen latches (``inlatch``) on VDDP. Each latch is a clocked inverter into an inverter, with a minimum clocked inverter as keeper. One enable pair, INLAT and INLAT_N from ``inclock``, drives all fourteen. INLAT is the NOR of CLK, WCLK and RCLK, so the latches close at CLK rise and open only once both wordline clocks are low again. A new address therefore reaches the row gates only after WCLK and RCLK have shut them, and new data reaches the write drivers only after WCLK has turned off their stacks. No latch device sits on VDD, so in retention the latches collapse with VDDP and add nothing to the sleep current. They lose their contents there, which is harmless because the wordline clamps hold every wordline low until ACTIVE.

The setup is set by the enable latches in ``phase``, which close at CLK rise like the input latches and must see the new WE and RE through the input latch, the write-enable inverter and the enable NAND before they do. The hold is the delay from CLK to INLAT_N rising, less the latch's own input delay. Both were found by scratch runs of the inputs bench with four writes and four reads, in which the valid window of every input was narrowed from one side and the other edge kept at its port-table value. The figures below are schematic, from ``signoff sim`` with a scratch configuration that includes the project's, and each is bracketed by the last passing and the first failing run. The ss runs used the bench's first step limit of 100 ps and the ff runs its present 50 ps (item 2.20).

.. list-table:: Setup and hold of A, D, WE and RE, schematic
   :header-rows: 1

   * - Corner
     - Setup before CLK rise
     - Hold after CLK rise
     - Target
   * - ss 1.08 V 0 C
     - 0.62 to 0.68 ns
     - 0.04 to 0.08 ns
     - 1.0 ns and 0.3 ns
   * - ff 1.32 V 70 C
     - 0.22 to 0.30 ns
     - 0.04 to 0.08 ns
     - 1.0 ns and 0.3 ns

Edges are measured at the start of each source ramp, before the bench's input and clock buffers, which are alike. In a run with 0.5 ns of setup at ss and 1.2 V, the read enable came through the enable latch in ``phase`` only 0.07 ns before that latch closed, and at 1.08 V every read of that run came back wrong. The setup therefore has about 0.3 ns of margin at ss 1.08 V 0 C, and the hold about 0.2 ns at both corners.

The inputs bench itself holds every input at its valid value only from 1.0 ns before to 0.3 ns after CLK rise, and drives the complement outside that window, so every input moves at both edges. It writes three pairs of complementary rows with words that are neither complements nor copies of their partners, then reads them back across rows, with Q checked 0.2 ns before the next CLK rise. The results of its runs are given below (``signoff sim signoff/davret.toml inputs --corner C``, schematic).

.. list-table:: Inputs bench, schematic
   :header-rows: 1

   * - Corner
     - ``input_errors``
     - Latest Q settling after CLK rise (``q_settle_ns``)
   * - tt 1.2 V 27 C
     - 0
     - 1.23 ns
   * - ss 1.08 V 0 C
     - 0
     - 1.91 ns
   * - ff 1.32 V 70 C
     - 0
     - 0.92 ns
   * - sf 1.08 V 70 C
     - 0
     - 1.58 ns
   * - fs 1.08 V 70 C
     - 0
     - 1.55 ns

The runs below, all on the schematic with the latches in place, show that the other benches still hold.

.. list-table:: Other benches with the input latches
   :header-rows: 1

   * - Bench and corner
     - Result
   * - ``wake``, ss 1.08 V 0 C
     - no bit error, ``t_wake_ns`` 18.38
   * - ``wake``, tt 1.2 V 27 C
     - no bit error, ``t_wake_ns`` 18.29
   * - ``decoder``, ff 1.32 V 70 C
     - ``wrong_wordlines`` 0, ``t_nonoverlap_fall_ns`` 1.03
   * - ``sleep``, ff 1.32 V 70 C
     - ``i_sleep_na`` 79.4, as before the latches
   * - ``energy``, tt 1.2 V 27 C
     - ``e_read_pj`` 1.02, against 0.94 on the first cut
   * - ``macro``, tt 1.2 V 27 C
     - no bit error, READY edges and retention entry correct, ``t_wake_ns`` 18.27 (25 minutes of CPU beside other runs)

A scratch copy of the inputs bench on a netlist with every input latch replaced by a plain link, the first cut's behaviour, gave 39 input errors at tt, so the bench catches the fault it was written for.

7. Repairs after the review of the first cut
============================================

The figures in this section are schematic figures with estimated wire loads, each from a single ``signoff sim`` run of the bench named, with the corner given.

7.1 Cell butterflies
--------------------

The hold and drv benches now sweep two ``bitcell`` instances. Q is forced in one of them and QB in the other, so each curve comes from the cell's own devices and follows any change in ``cells/bitcell.sch``. With the cell unchanged, the new hold bench gives the same SNM as the typed half-cell it replaced, and one sample still takes about 1.3 s on an idle core. A scratch run (not committed) halved both pull-downs to 0.15 um. The results are given in the table below (``signoff sim signoff/davret.toml hold --samples 0``, no mismatch).

.. list-table:: Hold SNM with the pull-downs halved, in mV
   :header-rows: 1

   * - Corner
     - Cell as drawn, either bench
     - Pull-downs halved, bitcell instances
     - Pull-downs halved, typed half-cell
   * - tt 1.2 V 27 C
     - 420.33
     - 431.60
     - 426.05
   * - sf 1.08 V 70 C
     - 312.02
     - 310.82
     - 312.28

In hold both wordlines are off, so the SNM depends on the inverters' own ratio and moves only a few mV with the pull-down width. The typed half-cell moved only through VVSS, which the array sets (211.6 mV falling to 193.2 mV at tt), while the new bench also follows the cell's inverters. The retention voltage stayed at 60 mV in both benches with the pull-downs halved, at its 10 mV step. With the cell as drawn, 20 hold samples at sf 1.08 V 70 C gave a minimum of 281 mV with every storage node within 0.1 V of its rail, and 100 drv samples at tt gave 60 to 120 mV.

7.2 VDDP decoupling
-------------------

The ``decap`` cell is one NMOS of 64 um by 2 um in 16 fingers, with its gate on VDDP and its source, drain and body on VSS. A scratch bench that ramped the gate of a 10 um by 1 um device measured about 12.5 fF/um2 at 1.08 to 1.32 V (tt), so the cell gives about 1.6 pF. The dip is the energy bench's ``vddp_dip_mv``, VDD minus the lowest VDDP from the first write to the end of the run. It is listed below at each corner (``signoff sim signoff/davret.toml energy --corner NAME``). The figures without decap at tt, ss and ff come from the same bench before its supplies ramped from 0 V (item 2.24), and those at sf and fs from a copy of the netlists without the decap.

.. list-table:: VDDP dip at a precharge, in mV and in percent of VDD
   :header-rows: 1

   * - Corner
     - Without decap
     - With decap
   * - tt 1.2 V 27 C
     - 135.1 (11.3%)
     - 85.7 (7.1%)
   * - ss 1.08 V 0 C
     - 68.3 (6.3%)
     - 46.3 (4.3%)
   * - ff 1.32 V 70 C
     - 117.2 (8.9%)
     - 70.7 (5.4%)
   * - sf 1.08 V 70 C
     - 83.3 (7.7%)
     - 52.9 (4.9%)
   * - fs 1.08 V 70 C
     - 78.7 (7.3%)
     - 51.4 (4.8%)

The decap's gate current, from a scratch DC sweep of its gate with source, drain and body at 0 V, is 6.7 nA at ss 1.08 V 0 C, 31 to 102 nA at tt 27 C from 1.08 to 1.32 V, and 494 nA at ff 1.32 V 70 C. It flows only while VDDP is up, so it adds to the active current and not to the sleep current, and below 0.3 V it falls under 0.5 nA at every corner swept. It also drains VDDP faster at the start of a sleep. The whole macro dips less than the 220 mV that a scratch run of the decoder block showed in the first cut. Without decap only the tt corner missed the 10% target. With the decap, the wake bench gives ``t_wake_ns`` of 18.38 ns at ss 1.08 V 0 C (18.4 ns before), and 18.29, 18.25, 18.34 and 18.34 ns at tt, ff, sf and fs, every read correct. The sleep bench's DC retention point is unchanged at four corners: 79.35 nA at ff 1.32 V 70 C, 2.72 nA at tt, 15.7 nA at sf and 12.4 nA at fs. At ss 1.08 V 0 C it moved, as described in section 4.

7.3 Read energy
---------------

The energy bench now reads word 5 (00000000) four times, then words 10 (11111111) and 5 in turn. ``e_read_zero_pj`` is the mean of the last three repeated reads, and ``e_read_toggle_pj`` the mean of two toggling reads, each read and its precharge counted once. ``e_read_pj`` is the worse of the two. The figures with the decap are given in the table below.

.. list-table:: Read energy per access, in pJ
   :header-rows: 1

   * - Corner
     - ``e_read_zero_pj``
     - ``e_read_toggle_pj``
     - ``e_read_pj``
   * - tt 1.2 V 27 C
     - 0.935
     - 0.759
     - 0.935
   * - ss 1.08 V 0 C
     - 0.744
     - 0.602
     - 0.744
   * - ff 1.32 V 70 C
     - 1.193
     - 0.977
     - 1.193
   * - sf 1.08 V 70 C
     - 0.765
     - 0.621
     - 0.765
   * - fs 1.08 V 70 C
     - 0.756
     - 0.617
     - 0.756

The repeated all-zero read stays the worse case. A toggling read discharges four RBLs on average, and the output stage costs less than the four RBLs and their sense nodes that it saves.

7.4 Long sleep
--------------

The macro bench in CI keeps the 2 us sleep, the SLEEP pulse with the write that DRAIN ignores, and the withdrawals of SLEEP in ISOLATE and GATE. At ss 1.08 V 0 C (``signoff sim signoff/davret.toml macro --corner ss_1p08V_0C``) it gave ``bit_errors`` 0, ``ignored_write_errors`` 0, ``retain_entry_errors`` 0, ``ready_edge_errors`` 0 and ``t_wake_ns`` 18.335 ns.

``make long-sleep`` runs the same sequence with a second sleep of 1 ms (``bench/macro_long.sp`` through ``runs/long_sleep.toml``), at ss 1.08 V 0 C unless ``LONG_CORNER`` names another corner. Its one run so far, at ss 1.08 V 0 C, is summarised in the table below.

.. list-table:: Long-sleep run at ss 1.08 V 0 C
   :header-rows: 1

   * - Figure
     - Value
   * - ``bit_errors``
     - 0
   * - ``ignored_write_errors``
     - 0
   * - ``retain_entry_errors``
     - 0
   * - ``ready_edge_errors``
     - 0
   * - ``t_wake_ns``, the longer wake
     - 18.335
   * - VVSS and VDDP at the wake after 2 us
     - -12.0 mV and 1075 mV
   * - VVSS and VDDP at the wake after 1 ms
     - 188.8 mV and 583.8 mV

After 1 ms VDDP is still far above its DC retention point, so this run does not wake from retention at its own corner. The first cut ended the same sleep with VDDP at 749 mV, and the decap's gate current now drains VDDP faster. The wake bench covers that case from the DC point at every corner, and its ``t_wake_ns`` is now the own row ``settled_wake_time`` (18.25 to 18.38 ns, section 7.2).

7.5 Crossings of the ranges
---------------------------

``make crossings`` runs the read, hold, sleep and wake benches once at four corners that the ranges allow but sign-off does not run: ff at 1.08 V and 70 C, ss at 1.32 V and 0 C, and the wire-load ends against the transistor corners (ff 1.32 V 70 C with res and cap wcs, ss 1.08 V 0 C with res and cap bcs). The corners are defined in ``runs/crossings.toml``, which includes the project's configuration. The hold bench runs 20 samples, the others one nominal run. The read bench also runs at 0 C and 70 C at every corner, since its row sets both temperatures. The results of the one run so far are given in the table below.

.. list-table:: Results at the crossings (schematic)
   :header-rows: 1

   * - Figure
     - ff 1.08 V 70 C
     - ss 1.32 V 0 C
     - ff 1.32 V 70 C, wcs
     - ss 1.08 V 0 C, bcs
   * - ``t_access_ns`` at 0 and 70 C
     - 0.464, 0.463
     - 0.458, 0.475
     - 0.303, 0.314
     - 0.804, 0.788
   * - ``margin_mv`` at 0 and 70 C, no mismatch
     - 442, 418
     - 556, 536
     - 517, 492
     - 472, 452
   * - ``snm_mv``, minimum of 20 samples
     - 320.5
     - 432.4
     - 388.4
     - 338.6
   * - ``i_sleep_na``
     - 65.8
     - see below
     - 79.35
     - 0.80
   * - ``vvss_mv`` and ``vvss_settle_mv``
     - 221.3, 0.0
     - see below
     - 227.1, 0.0005
     - 137.3, 0.13
   * - ``t_wake_ns``, every read correct
     - 18.30
     - see below
     - 18.25
     - 18.38

Every row met its limit wherever a figure was printed. The wire-load corners give the same figures as ff 1.32 V 70 C and ss 1.08 V 0 C to every printed digit, because the schematic's wire loads are plain capacitors and no kit resistor or capacitor is used, so the res and cap corners change nothing until a drawn block brings kit passives.

At ss 1.32 V 0 C the sleep and wake benches gave no figure, because neither found its operating point (item 2.26). The case stood in ``signoff/pending`` until the retention state was defined (section 10.6). The whole ``make crossings`` took 31 minutes of wall time and 54 CPU-minutes, 27 of them in the stopped sleep run.

The run above used the design from before the drawn core and the input latches joined the benches. ``make crossings CROSS_JOBS=1`` was started once more on commit 3effb6b, with the extracted core, the latches and the decap, and stopped by hand after its first six benches so that it would not slow the clean-clone sign-off run beside it. Its results are given in the table below. The sleep bench at ss 1.32 V 0 C again found no DC point (gmin and source stepping failed, and all 256 storage nodes were wrong), and its transient was stopped after 18 minutes. The wake bench at that corner and the wire-load corners were not run again.

.. list-table:: Results at the crossings with the extracted core
   :header-rows: 1

   * - Figure
     - ff 1.08 V 70 C
     - ss 1.32 V 0 C
   * - ``t_access_ns`` at 0 and 70 C
     - 0.596, 0.589
     - 0.592, 0.612
   * - ``margin_mv`` at 0 and 70 C, no mismatch
     - 443.9, 421.0
     - 558.0, 538.1
   * - ``snm_mv``, minimum of 20 samples
     - 320.6
     - 428.0
   * - ``i_sleep_na``, ``vvss_mv``, ``vvss_settle_mv``
     - 65.7, 221.1, 0.0002
     - no DC point
   * - ``t_wake_ns``, every read correct
     - 18.30
     - not run


8. Error and noise model
========================

The Python package ``model`` takes its parameters from short decks of the leaf blocks and of the drawn core, which its command bench (``python3 -m model.bench``, bench ``model`` of ``signoff/davret.toml``) runs at the corner that sign-off gives it. Each deck includes the corner's header and netlist from sign-off, and nothing passes from one bench to another. The decks are listed in the table below.

.. list-table:: Decks of the model bench
   :header-rows: 1

   * - Deck
     - Blocks
     - Gives
   * - ``bench/model/read_timing.sp``
     - ``phase`` and ``rowdriver``, loaded by eight bitcells, eight read senses, a write column, an output latch and the drawn wire capacitance of RWL15, WWL15 and PRE_N
     - precharge release to sense instant (read 1), RWL rise to sense instant (read 0)
   * - ``bench/model/rbl_dc.sp``
     - ``bitcell`` and ``rsense``
     - RBL current of the selected stack holding 0 and 1, of an unselected stack, of the read sense with the precharge off, and the sense trip
   * - ``bench/model/rbl_cap.sp``
     - drawn core, extracted
     - C_RBL, from a 100 uA pull between VDDP - 20 mV and the trip, with the keeper held off
   * - ``bench/read.sp``
     - drawn core, extracted, as in the read row
     - the transistors' margin and access time that the model is compared with
   * - ``bench/hold.sp``
     - drawn core, extracted, with the footer, once without mismatch and ten times with the kit's mismatch models (seeds 1 to 10)
     - VVSS at the DC retention point and its spread
   * - ``bench/model/snm_mc.sp``
     - 100 pairs of ``bitcell`` with the kit's mismatch models
     - hold SNM mean and sigma at the active supply, the retention point and fixed supplies down to 0.2 V
   * - ``bench/model/access.sp``
     - 20 columns of 16 ``bitcell``, ``rsense`` and ``rout`` with the kit's mismatch models, and the drawn wire of RBL and SO
     - access time mean and sigma
   * - ``bench/model/noise.sp``
     - one such column, no mismatch
     - RBL noise of a read 1, integrated from 1 / t_read1 to 100 GHz

The read-1 level is VDDP - (I_leak - I_keep) t_read1 / C_RBL, clamped at the keeper's hold point, and the read-0 level follows C_RBL dV/dt = -(I_on + 15 I_off - I_keep) from RWL rise to the sense instant. The margin is the smaller gap to the trip. The mismatch decks switch the header's low-voltage MOS library to its mismatch section, so that every device draws its own deviation, with the header's fixed seed. A bit fails when its SNM, taken as normal with the measured mean and sigma, lies below zero, and an array of N bits fails when any bit does (1 - (1 - p)^N). The access miss is the normal tail beyond the 5 ns limit.

The figures below come from ``make model-sweep`` on commit 7fe4c78, which ran the model bench at every corner through ``signoff sim``. The margin is met with the model error well inside the specification's 15% at every corner, because both levels sit near the rails at the sense instant and the trip sets the margin. The model's access time is 5 to 6% above the extracted read bench, since the column deck is built from schematic blocks.

.. list-table:: Model figures by corner (model, against the extracted core where named)
   :header-rows: 1

   * - Corner
     - RBL margin, model
     - RBL margin, extracted
     - Error
     - C_RBL
     - Access, model mean and sigma
     - Access, extracted
     - Retention supply
     - SNM mean and sigma there
     - 64-word bank fail, log10, VVSS fixed
   * - tt 1.2 V 27 C
     - 493.5 mV
     - 492.0 mV
     - 0.30%
     - 22.1 fF
     - 0.626 ns, 14.8 ps
     - 0.593 ns
     - 990 mV
     - 414.1 mV, 7.1 mV
     - -735
   * - ss 1.08 V 0 C
     - 474.1 mV
     - 473.6 mV
     - 0.11%
     - 22.1 fF
     - 1.113 ns, 38.4 ps
     - 1.052 ns
     - 824 mV
     - 361.4 mV, 6.5 mV
     - -672
   * - ff 1.32 V 70 C
     - 496.4 mV
     - 495.0 mV
     - 0.29%
     - 22.1 fF
     - 0.419 ns, 7.9 ps
     - 0.398 ns
     - 1106 mV
     - 407.5 mV, 9.0 mV
     - -442
   * - sf 1.08 V 70 C
     - 400.3 mV
     - 399.5 mV
     - 0.22%
     - 22.1 fF
     - 0.840 ns, 24.5 ps
     - 0.796 ns
     - 783 mV
     - 309.8 mV, 7.5 mV
     - -367
   * - fs 1.08 V 70 C
     - 477.6 mV
     - 476.7 mV
     - 0.18%
     - 22.1 fF
     - 0.787 ns, 19.8 ps
     - 0.747 ns
     - 926 mV
     - 364.4 mV, 8.7 mV
     - -380

The own row ``retention_bank_fail`` asks for a fail probability of at most 1e-9 for a 64-word bank (512 bits) at the DC retention point of each corner, printed as -log10 (at least 9). At that limit a 64 kbit memory of 128 banks loses at most 1.3e-7 of its parts to retention at the same point. After the 20-sample run of section 4 showed VVSS moving with mismatch, the row takes VVSS from ten mismatch runs of the hold bench's retention point and draws it once for the whole bank. With that spread, ``make model-sweep`` on commit c807f32 gave 285, 158, 352, 93 and 378 for tt, ss, ff, sf and fs, against 735, 672, 442, 367 and 380 with VVSS fixed, so a VVSS far up its tail sets the bank's fail at most corners. Such tails are far beyond what 100 cells or ten VVSS samples can show, so the figures say that the retention point is not where a bank fails, and the sweep below it shows where it does. At tt the bank fail passes 1e-9 between 300 and 250 mV of cell supply.

The read noise at the sense instant is an estimate from ngspice's ``.noise`` on RBL, since the devices are silent in transient and ngspice has no periodic noise analysis. The storage nodes are held by sources in that deck, so the cells' own inverters add no noise. It came to 94 to 100 uV rms at tt, ss and ff, and 290 to 300 uV at sf and fs, at least 1300 times below the margin.

8.1 Capacitance run started above VDDP
--------------------------------------

The first capacitance run started from the stored data with every other node at 0 V, and the start-up coupling lifted RBL7 to 1.58 V before the test current began. The precharge now holds RBL7 at VDDP for the first 0.8 ns, and the pull starts 0.2 ns after its release.

8.2 Negative capacitance under the keeper fault
-----------------------------------------------

The capacitance was first taken from the drawn core's discharge less the model's own keeper current. With the keeper fault, that current came from the faulty schematic while the drawn core kept its weak keeper, and C_RBL came out at -0.76 fF. SO7 is now held high in the capacitance run, so the keeper is off there and only the stacks' leakage is subtracted, and a C_RBL outside 1 fF to 1 pF stops the bench.

8.3 Noise run with no input and no start frequency
--------------------------------------------------

``.noise`` needs an input source with an AC value, and a ``{param}`` inside ``.control`` is not expanded. The precharge source now has ``ac 1``, and the start frequency is set as a control variable by the bench.

8.4 Read bench refused for a warning
------------------------------------

The model's runner first failed the extracted read bench for the line ``Warning: singular matrix`` from a floating stack node in the trip sweep, which sign-off accepts. The runner now fails on error lines, a time step too small and an aborted analysis, and every figure that the model needs must be printed.

8.5 Access deck too slow
------------------------

The 20-column access deck took 140 s with the default solver and a 2 ps step. With KLU and a 10 ps step it takes 40 s, and the access times moved by less than 2 ps.

9. Simulator workarounds
========================

The benches keep the workarounds below against stops and failed operating points of ngspice. Each is listed with the cause that was found for it, or with the plain statement that none was. The stops at a precharge start and at power-up come from the simulator (item 2.32): the kit's PSP model has no voltage limiting, ngspice evaluates its OSDI devices at the last Newton iterate, and a rejected step is retried from that iterate, so one diverged attempt ends the run. A shorter step makes the first attempt converge. No cell was changed for them, because no node of the circuit was found to cause them.

.. list-table::
   :header-rows: 1
   :widths: 14 30 42 14

   * - Bench
     - Workaround
     - Cause
     - Items
   * - ``inputs``
     - step held to 50 ps
     - Newton divergence at the precharge start, retried from the diverged iterate (simulator); without the limit the run stops at ff 1.32 V 0 C
     - 2.20, 2.32
   * - ``macro``
     - step-source corners every 90 ps through the first 20 ns
     - the same signature during the supply ramp at ss and fs (simulator)
     - 2.27, 2.33, 2.37
   * - ``macro``
     - step-source corners every 200 ps from 1.0 to 3.4 ns after each CLK fall
     - the same divergence as the delay chain of ``phase`` starts the precharge, once trtol is back to 7 (simulator)
     - 2.36
   * - ``macro``
     - step held to 0.3 us in the sleep
     - the phase logic's delay chain flips as VDDP collapses at fs; not traced further
     - 2.14
   * - ``wake``
     - step held to 0.1 ns
     - stops on a storage node about 1 ns after FOOT_ON rises at ss with longer steps; not traced further
     - 2.38
   * - ``sleep``
     - trapezoidal rule and a 3 us step limit in the 10 ms transient
     - stops under gear as VDDP passes VVSS at ff, and with longer steps as the delay chain flips at fs; not traced further
     - 2.13, 2.23, 2.25, 2.34
   * - ``sleep``, ``wake``, ``hold``
     - pattern set by bench switches opened over a DC sweep
     - gmin stepping releases nodesets, and the cells then settle metastable or on the wrong side
     - 2.1, 2.2, 2.12
   * - ``sleep``
     - 10 ms transient started with ``uic``
     - its own operating point, found by gmin stepping, stopped the run at 4.4 us at ff; not traced further
     - 2.3
   * - ``read``, ``core_rbl``, model's ``rbl_cap``
     - transient started with ``uic`` from the stored data
     - the operating point of the extracted core at full supply fails under KLU; not traced further
     - 2.19
   * - ``energy``, ``macro``, ``inputs``, ``plain``
     - supplies ramped from 0 V
     - an operating point at full supply leaves every cell near 0.57 V and falls back to source stepping at ff and fs
     - 2.22, 2.24

10. Retention state
===================

In the first design the write bitlines floated in RETAIN behind the collapsed VDDP, and the DC retention point depended on states that the solver picked (design review V2; section 4). This section records the change that defines that state (architecture section 10.1), its timing, the sleep bench's second retention point, the crossing at ss 1.32 V 0 C, and the failures met on the way. Every figure is a schematic figure from a ``signoff sim`` run of the bench named (extracted core), unless it is called a scratch run; scratch runs are copies of a sign-off run deck with only their ``.control`` block or the line named changed.

10.1 Write precharge on VDD
---------------------------

The write precharge PMOS of ``wcol`` (MPL, MPR, 0.6 um) moved to VDD, source and NWell, so a precharge that is held on holds WBL and WBLB at VDD and never feeds VDDP (design review B1). Their gate WPRE_N comes from one new leaf cell, ``wpre``, on VDD in the periphery beside the eight columns: a NAND of PRE_N and FOOT_ON and an inverter, so WPRE_N = PRE_N AND FOOT_ON. It follows PRE_N while FOOT_ON is high and holds the precharge on while FOOT_ON is low, which is RETAIN alone. Its sizes and their reasons stand beside each device in ``cells/wpre.sch``:

- MIP, the WPRE_N pull-up, 3 um at L = 0.18 um: it ends the precharge of 16 gates of 0.6 um and eight column pitches of wire (about 21 fF) before WCLK rises, and it is the cell's one single device that is off in retention.
- MIN, the pull-down, 1 um: it starts the precharge within the low phase and holds it on in retention.
- MNPN and MNFN, the NAND's series NMOS, 1 um each at the minimum length: PRE_N's device sits at the output, as it switches; both are off in retention, in series.
- MNPP 0.6 um and MNFP 0.3 um, the NAND's pull-ups: on in retention; the precharge start that MNPP drives has the whole low phase, and FOOT_ON moves only at mode changes.

``wcol`` gained the port VDD and its precharge gate is now WPRE_N; ``periphery`` gained FOOT_ON and holds ``wpre``; the header gained VSS for its clamp (section 10.4). The read bench and the model's read-timing deck hold ``wpre`` as well, with the seven other columns' precharge gates moved from PRE_N to WPRE_N, and the decoder bench holds it with its loads (16 gates and wire on WPRE_N; eight read precharge gates and the NAND input on PRE_N). The planted fault ``write_data_phase`` patches ``cells/wcol.sch`` one line lower than before, and its patch was rebased. The read precharge in ``rsense`` is unchanged: the read bitlines sit on VDDP and discharge through the unselected stacks.

10.2 Write precharge against the wordlines
------------------------------------------

The gate delays both edges of the write precharge. The decoder bench measures them at every corner (``signoff sim signoff/davret.toml decoder``), each gap from 10% of the wordline or WCLK to 90% of WPRE_N, the least over every selected line of every cycle. The end of the precharge is timed against WCLK in the write cycles, since WCLK is the gate of the write stacks and rises before any write wordline. The figures are given in the table below, in ns, with the PRE_N gaps of the datasheet run before the change in brackets; the PRE_N gaps grew because PRE_N no longer drives the 16 write precharge gates.

.. list-table:: Write precharge against the wordlines and WCLK (decoder bench), ns
   :header-rows: 1

   * - Figure
     - tt 1.2 V 27 C
     - ss 1.08 V 0 C
     - ff 1.32 V 70 C
     - sf 1.08 V 70 C
     - fs 1.08 V 70 C
   * - WPRE_N end before WCLK rise (``t_wpre_end_before_wclk_ns``)
     - 0.174
     - 0.201
     - 0.169
     - 0.230
     - 0.214
   * - WPRE_N end before WWL or RWL rise (``t_wpre_nonoverlap_rise_ns``)
     - 0.305
     - 0.414
     - 0.261
     - 0.393
     - 0.385
   * - PRE_N end before WWL or RWL rise (``t_nonoverlap_rise_ns``)
     - 0.446 (0.421)
     - 0.618 (0.582)
     - 0.369 (0.352)
     - 0.568 (0.541)
     - 0.567 (0.533)
   * - WWL or RWL low before WPRE_N start (``t_wpre_nonoverlap_fall_ns``)
     - 1.249
     - 1.610
     - 1.127
     - 1.602
     - 1.699
   * - WCLK low before WPRE_N start (``t_wclk_fall_before_wpre_ns``)
     - 1.359
     - 1.801
     - 1.194
     - 1.730
     - 1.846
   * - PRE_N start after WWL or RWL low (``t_nonoverlap_fall_ns``)
     - 1.108 (1.113)
     - 1.389 (1.396)
     - 1.027 (1.031)
     - 1.432 (1.438)
     - 1.516 (1.522)

At every corner the write precharge ends at least 0.169 ns (ff) before WCLK rises and 0.261 ns before any wordline rises, and starts at least 1.127 ns after the wordlines and 1.194 ns after WCLK are low. ``wrong_wordlines`` stayed 0 at every corner.

10.3 One retention point
------------------------

``scripts/gen_latch_force.py`` types out ``bench/latch_force.spice``: two sets of bench switches on every storage loop of the VDDP domain, 32 loops in all (the 14 input latches, the two enable latches of ``phase``, the eight output latches of ``rout`` and the eight keeper loops of ``rsense``, RBL against SO). Set a takes the first node of each loop to VDDP and the second to VSS, and set b the opposite. Its tests check that each loop is forced both ways and that every forced node names a net of the netlist, since a misspelt node would force a new floating net and leave the latch alone (item 2.18).

The sleep bench solves the DC retention point twice. The first sweep opens the pattern switches with set a closed beside them, as before. The second is a nested sweep whose outer step repeats that point and then, starting from it, closes set b with the pattern switches and opens them again; its last point is the point from set b. The bench checks every storage node of the pattern at both points and prints ``retention_spread_mv``, the larger of the gaps in VVSS and in VDDP between the last point and the point of set a within the nested sweep, for the own row ``retention_unique`` (at most 1 mV), and ``vddp_mv`` serves the own row ``retention_vddp`` (at most 100 mV). A scratch copy that wrote every node at both points found no node of the 6,918 saved that differed by 1 uV or more between them, at ss 1.08 V 0 C, ff 1.32 V 70 C and ss 1.32 V 0 C. The second analysis adds 6 to 10 s of ngspice's elapsed time to a sleep run, which took 160 to 200 s at the five corners against 174 to 181 s before (other runs shared the machine).

The retention points before and after the change are given in the table below (``signoff sim signoff/davret.toml sleep --corner NAME -j 1``; before: the same run on commit 02deeb7).

.. list-table:: DC retention point before and after the change
   :header-rows: 1

   * - Corner
     - Sleep current (nA), before, after
     - VVSS (mV), before, after
     - VDDP (mV), before, after
     - ``retention_spread_mv`` (mV)
   * - tt 1.2 V 27 C
     - 2.663, 2.892
     - 216.4, 219.3
     - 13.42, 0.0010
     - 1.4e-6
   * - ss 1.08 V 0 C
     - 0.1885, 0.2309
     - 257.3, 257.5
     - 67.30, 0.0001
     - 3.8e-5
   * - ff 1.32 V 70 C
     - 78.99, 76.15
     - 226.7, 231.5
     - 11.88, 0.028
     - 2.8e-9
   * - sf 1.08 V 70 C
     - 15.70, 16.40
     - 298.0, 299.5
     - 9.94, 0.017
     - 9.2e-8
   * - fs 1.08 V 70 C
     - 12.32, 12.63
     - 190.3, 195.3
     - 15.70, 0.0036
     - 2.1e-7
   * - ss 1.32 V 0 C (crossing)
     - no DC point, 0.7187
     - no DC point, 290.9
     - no DC point, 0.0001
     - 1.4e-5

``vvss_settle_mv`` stayed under 0.003 mV at every corner (0.50 mV at ss 1.08 V 0 C before). Scratch copies of the ff and tt decks with 0 V sources in the supply of the array, the header, the write precharge and ``wpre`` split the sleep current as in the table below, in nA. The holders' share is the write precharge's current into the bitlines and the gate's own leakage; against it the array draws less, as the access device on each cell's high side now has no drain-source voltage (architecture section 10.1), where before it leaked into bitlines that floated at 40 mV, below VVSS (scratch DC point at ff).

.. list-table:: Sleep current by supply branch, nA (scratch)
   :header-rows: 1

   * - Branch
     - ff 1.32 V 70 C, before
     - ff 1.32 V 70 C, after
     - tt 1.2 V 27 C, before
     - tt 1.2 V 27 C, after
   * - array (VDD of ``array_core``)
     - 51.77
     - 41.73
     - 1.284
     - 1.131
   * - header (VDD to VDDP)
     - 8.93
     - 8.96
     - 0.225
     - 0.226
   * - write precharge into WBL and WBLB (16 PMOS)
     - none
     - 4.89
     - none
     - 0.287
   * - ``wpre``
     - none
     - 2.32
     - none
     - 0.091
   * - the rest (control buffers and Q drivers on VDD)
     - 18.28
     - 18.25
     - 1.154
     - 1.157
   * - total
     - 78.99
     - 76.15
     - 2.663
     - 2.892

At ff the holders draw 7.2 nA and the array 10.0 nA less, 2.8 nA less in all; at tt the holders draw 0.38 nA and the array 0.15 nA less, 0.23 nA more in all. Of the gate's 2.3 nA at ff almost all is MIP's off current (0.73 nA/um at L = 0.18 um, section 1); L = 0.25 um would halve it and slow the end of the precharge, whose least gap to WCLK is 0.169 ns at ff.

Every node of the retention point was also read for floating ones. WBL and WBLB sit at VDD, WWL and RWL at VSS, WPRE_N within 2 uV of VSS. The write stacks' inner nodes (between the WCLK device and the data device) sit at 58 mV at ff and at 78 to 99 mV at ss, held by the two off devices under the bitline. WCLK rises to 49 mV (ss 1.08 V) and 70 mV (ss 1.32 V) through the gate leakage of the stacks' upper device, whose drain is at VDD, and PRE_N (31 to 48 mV) and the ``rout`` latch's data node (up to 98 mV at ss) through the gates of the VDD-side devices that they drive. The input latches' outputs, RBL and SO, LAT and INLAT lie within 1.5 mV of VSS. Each of these is the same at both retention points to within 1 uV.

10.4 VDDP clamp
---------------

The header cell gained MCL, an NMOS of 0.15 um at L = 0.13 um from VDDP to VSS gated by HDR_N, so it is on exactly while the header is off (RETAIN) and holds VDDP within 0.04 mV of VSS against the header's off current. It was added for the crossing below, where the VDDP-domain storage made the DC point ill-conditioned. The header's off current flows whatever VDDP does, and nothing feeds VDDP in RETAIN now that the write precharge is on VDD, so no crowbar forms (design review B1); the sleep current even fell a little, from 76.50 to 76.15 nA at ff 1.32 V 70 C and from 2.907 to 2.892 nA at tt against the same design without the clamp. While off in ACTIVE it leaks about 0.16 nA at ff 1.32 V 70 C (1.08 nA/um, section 1). The wake bench reads every word correctly at all five corners with it, ``t_wake_ns`` 18.30, 18.39, 18.24, 18.34 and 18.34 ns at tt, ss, ff, sf and fs (18.25 to 18.38 ns before).

10.5 Benches run on the change
------------------------------

Every bench that the change touches was run again at the corners below, each with ``signoff sim`` on the changed design, and every row that it serves was met.

.. list-table:: Benches run on the change
   :header-rows: 1

   * - Bench and corners
     - Figures
   * - ``sleep``, five sign-off corners; ss 1.32 V 0 C, ff 1.08 V 70 C and the two wire-load crossings (``runs/crossings.toml``)
     - section 10.3; ``retention_errors`` and ``settle_errors`` 0 everywhere; 62.29 nA, VVSS 226.7 mV at ff 1.08 V 70 C (65.7 nA and 221.1 mV before); the wire-load crossings equal their transistor corners to every digit printed
   * - ``wake``, the same eight corners
     - every word read, ``t_wake_ns`` 18.24 to 18.39 ns (18.295 ns at ss 1.32 V 0 C)
   * - ``decoder``, five corners
     - section 10.2; ``wrong_wordlines`` 0
   * - ``inputs``, five corners
     - ``input_errors`` 0; ``q_settle_ns`` 1.347, 2.117, 0.995, 1.728 and 1.698 at tt, ss, ff, sf and fs (1.339, 2.113, 0.979, 1.726 and 1.694 before)
   * - ``macro``, five corners
     - ``bit_errors``, ``ignored_write_errors``, ``retain_entry_errors`` and ``ready_edge_errors`` 0; ``t_wake_ns`` 18.296, 18.373, 18.235, 18.320 and 18.331 at tt, ss, ff, sf and fs. The clamp now takes VDDP to within 0.03 mV of VSS during the bench's 2 us sleep at every corner, where before the wake came with VDDP at 1.075 V at ss (design review V4).
   * - ``read``, ss 1.08 V and ff 1.32 V at 0 and 70 C, no mismatch
     - ``t_access_ns`` 1.048 and 1.022 at ss (1.054 and 1.021 in the sign-off run), ``margin_mv`` 494.96 at ff 70 C (494.9 before)
   * - ``model``, ff 1.32 V 70 C
     - ``rbl_margin_error_pct`` 0.29, ``bank_fail_nines`` 336.8

The planted fault ``write_data_phase``, applied with its rebased patch to a copy of the project, still leaves the read bench without a falling Q at ss 1.08 V 0 C, so ``read_access`` fails there as it must.

``make check`` then ran on a clean clone of commit 0edf752, with other runs sharing the machine: the tests passed, ``signoff/array_core.toml`` and ``signoff/davret.toml`` both ended SIGNOFF PASS, every one of davret's 24 rows met its limit (``retention_vddp`` at most 0.028 mV and ``retention_unique`` at most 3.8e-5 mV at the five corners) and all three planted faults were caught. Against the clean-clone run of commit 43bcfe4 the read energy at tt rose from 1.11 to 1.147 pJ with the added gate, which switches in every cycle, while the RBL margin stayed at 473.5 mV and the hold SNM at 268.3 mV. It took 35 minutes 54 seconds and 251 CPU-minutes, which are not comparable with section 3.3, since the machine was shared.

10.5.1 The crossing with the clamp string
   With the clamp string of section 11 merged beside the defined state, ``signoff sim runs/crossings.toml sleep --corner ss_1p32V_0C`` and the same for ``wake`` (commit 56cce44) met every row at ss 1.32 V 0 C: 0.6876 nA, VVSS 368.3 mV, VDDP 0.0001 mV, ``retention_spread_mv`` 3.2e-5, and every word read after the wake with ``t_wake_ns`` 18.295. The other crossings were not run again on the merged design.

10.6 Failures met
-----------------

10.6.1 Second retention point solved from scratch
   A second DC sweep forced to set b from the start found no operating point at ss 1.08 V 0 C: dynamic and true gmin stepping and source stepping failed and the transient operating point did not end. Set a passed there and at tt and ff. The second sweep is now nested, so it starts set b from the point of set a (section 10.3), and it passes at every corner and at ss 1.32 V 0 C.

10.6.2 Crossing ss 1.32 V 0 C, attempt 1: the write bitlines held
   With the write precharge on VDD and nothing else changed, the sleep and wake benches still found no operating point at ss 1.32 V 0 C (``signoff sim runs/crossings.toml sleep --corner ss_1p32V_0C -j 1`` and the same for wake). Gmin and source stepping failed, the wake bench's transient operating point stopped with "timestep too small", and the sleep bench's ran for about five minutes and was stopped. The singular-matrix warnings named SO0. At the five sign-off corners the same design met both new rows, with VDDP from 5.1 mV (ff 1.32 V 70 C) to 81.9 mV (ss 1.08 V 0 C) and the two points within 0.007 mV.

10.6.3 Crossing ss 1.32 V 0 C, attempt 2: where the solve fails
   Scratch copies of the sleep deck at that corner showed where the solve fails. The forced first point (pattern and set a closed) converged with the default solver in place of KLU, and with KLU at gmin 1e-15, but the next point, with the switches open, failed in both. rshunt of 1e13 and 1e15 and gmin 1e-10 failed at the first point; rshunt 1e14 ended through the transient operating point with all 128 cells lost. A DC sweep of VDD from 1.08 V, forced throughout, with the bench buffers' supply following, failed at 1.165 V with 5 mV steps. A transient of the same forced circuit with VDD ramped from 1.08 to 1.32 V over 180 us ran through in 2.5 minutes, and no node jumped: VDDP moved smoothly from 33 to 55 mV and VVSS from 257 to 327 mV. So the circuit moves continuously and the DC solve itself fails. VDDP sat at 33 to 82 mV at ss 0 C, where kT/q is 23.5 mV. That points to the VDDP-domain latches and keeper loops, whose loop gain is near one at such a supply, so that their Jacobian is near singular; at the other corners VDDP lay well below (5 to 16 mV at 70 C and 27 C) or well above (82 mV at ss 1.08 V). Attempt 3 tested that.

10.6.4 Crossing ss 1.32 V 0 C, attempt 3: VDDP clamped
   A scratch NMOS of 0.3 um from VDDP to VSS gated by HDR_N, added to the same deck under KLU, found both retention points at once (VVSS 290.92 mV at both, VDDP 0.1 uV, 0.720 nA, no cell lost). The clamp went into the header (section 10.4, at 0.15 um), and the sleep and wake benches met every row there: ``i_sleep_na`` 0.7187, ``vvss_mv`` 290.92, ``vddp_mv`` 0.0001, ``retention_spread_mv`` 1.4e-5, ``vvss_settle_mv`` 0.0011, ``bit_errors`` 0 and ``t_wake_ns`` 18.295. The crossing's row left ``signoff/pending``.

10.6.5 Current split with 0 V sources under KLU
   The scratch decks of the current split in section 10.3, with 0 V sources added in four supply branches, found no operating point under KLU at ff after the change and at tt before it (gmin and source stepping failed), where the unchanged decks converge. Under the default solver both converged, and their totals equal the bench's to every digit printed. The whole macro's DC point still depends on the matrix order that the solver meets, and a change of the netlist can lose it.

11. Retention clamp
===================

In retention the footer's switch MSW opens and VVSS rises until the clamp carries the array's leakage. The clamp is a string of 16 NMOS devices of 0.15/0.13 um in series, with every gate on VVSS, in place of the single diode-connected device of the same size. The string acts as one long, weak device. A single longer device would be stronger, since the NMOS threshold falls with length on this process (section 1). The string has 16 times the gate area of the old diode. MSW is unchanged (8 um in 4 fingers). The hold bench and the model's butterflies now hold the write bitlines at VDD, as the write precharge will hold them in RETAIN, with the read bitlines and wordlines at 0 V.

11.1 Array current against VVSS
-------------------------------

The levers were measured in a scratch deck of the footer and 128 schematic bitcells, storing the macro's pattern, with the write bitlines at VDD and VVSS set by a swept source. A nested sweep (``dc vpattern 1 0 -1 vvss 0 0.6 0.01``) opens the pattern switches at each VVSS, and every device's terminal currents are saved (``@n.xr0c0.xmpdl.nsg13_lv_nmos[ide]``). The clamp candidates stand beside the array, each on a copy of VVSS, so one run gives every curve. The deck was written from the hold bench's array and run with ``signoff sim`` from a scratch configuration at each corner (schematic, not committed). The table below gives the split at ff 1.32 V 70 C, in nA. The off pull-down is the device whose drain is the high node, the off pull-up feeds the low node, and the low-side access device feeds the low node from its write bitline. The rest, mostly gate current, was not split further. The switch is MSW with FOOT_ON low.

.. list-table:: Array current into VVSS and footer currents at ff 1.32 V 70 C, nA (block run, schematic)
   :header-rows: 1

   * - VVSS (mV)
     - Into VVSS
     - Off pull-down
     - Off pull-up
     - Low-side access
     - Rest
     - Switch
     - Old diode
     - 16-device string
   * - 200
     - 41.44
     - 15.83
     - 22.84
     - 0.35
     - 2.43
     - 3.13
     - 16.07
     - 0.91
   * - 250
     - 37.63
     - 12.85
     - 22.71
     - 0.27
     - 1.79
     - 3.46
     - 55.77
     - 2.97
   * - 300
     - 34.61
     - 10.47
     - 22.58
     - 0.25
     - 1.30
     - 3.79
     - 182.3
     - 9.30
   * - 350
     - 32.19
     - 8.56
     - 22.45
     - 0.25
     - 0.92
     - 4.12
     - 526.6
     - 26.14
   * - 400
     - 30.22
     - 7.02
     - 22.33
     - 0.25
     - 0.63
     - 4.44
     - 1291
     - 63.39
   * - 500
     - 27.28
     - 4.73
     - 22.07
     - 0.25
     - 0.23
     - 5.10
     - 4926
     - 244.4

The off pull-ups, not the off pull-downs, carry most of the array's current at ff. Their 22.3 to 22.8 nA barely moves with VVSS, so the clamp voltage acts only on the off pull-downs and the rest, about 7 nA per 100 mV near 300 mV. The old diode held VVSS at 231.6 mV with 38.9 nA into VVSS, of which the switch carried 3.3 nA. The read stacks draw a further 3.05 nA of gate current from their high storage nodes into VSS, which bypasses VVSS. At tt 1.2 V 27 C the same deck gives 0.74 nA into VVSS at 250 mV (0.22 off pull-down, 0.29 off pull-up) and 0.55 nA at 350 mV, with 0.34 nA of read-stack gate current beside it.

11.2 Clamp sizing
-----------------

VVSS is set where the clamp and the switch together carry the array's current. The table below gives that point for some clamp groups of 0.15/0.13 um devices, from the curves of section 11.1 at each corner, in mV. A tied string has every gate on VVSS, and in a diode stack each device has its gate on its own drain.

.. list-table:: VVSS of the clamp candidates, mV (block run, schematic, no mismatch)
   :header-rows: 1

   * - Clamp
     - Gate area
     - tt
     - ss
     - ff
     - sf
     - fs
     - Into VVSS at ff (nA)
   * - one device (old)
     - 1
     - 220.7
     - 260.9
     - 231.6
     - 299.6
     - 195.3
     - 38.92
   * - tied string of 4
     - 4
     - 267.5
     - 301.0
     - 291.0
     - 360.2
     - 243.4
     - 35.10
   * - tied string of 8
     - 8
     - 289.9
     - 319.4
     - 321.2
     - 388.4
     - 266.3
     - 33.52
   * - tied string of 16
     - 16
     - 311.7
     - 337.3
     - 353.2
     - 417.2
     - 289.1
     - 32.05
   * - 4 parallel stacks of 2 diodes
     - 8
     - 340.8
     - 417.8
     - 361.1
     - 527.4
     - 269.3
     - 31.71
   * - 2 parallel stacks of 2 diodes
     - 4
     - 380.6
     - 449.4
     - 412.2
     - 580.7
     - 305.5
     - 29.80

A diode stack raises VVSS most at ff, but it raises it far more at sf, where the slow NMOS clamp must carry the fast PMOS leakage of the pull-ups, and the hold SNM falls by about 0.55 mV per mV of VVSS there. Its VVSS is also the sum of two gate voltages, so its mismatch spread falls only with the square root of the area over the number of levels. The tied string of 16 gives nearly the same current at ff as the stack of 2 diodes in 4 strings, with VVSS 110 mV lower at sf, and it averages the mismatch of all 16 devices. More devices in series add only about 30 mV per doubling.

11.3 Results
------------

The figures below are schematic, from ``signoff sim signoff/davret.toml BENCH --corner NAME -j 1`` on commit 54fba9b, with the old clamp's figures from the same runs on commit 02deeb7. The hold figures use 20 mismatch samples (seeds 1 to 20) unless marked nominal.

.. list-table:: Hold bench, VVSS and SNM in mV (schematic)
   :header-rows: 1

   * - Corner
     - VVSS nominal
     - VVSS mean, 20 samples
     - VVSS range, 20 samples
     - VVSS sigma
     - SNM nominal
     - SNM minimum, 20 samples
     - Old clamp, VVSS range and SNM minimum
   * - tt 1.2 V 27 C
     - 311.9
     - 324.2
     - 310.3 to 342.6
     - 9.35
     - 386.5
     - 361.1
     - not run
   * - ss 1.08 V 0 C
     - 337.5
     - 348.9
     - 336.3 to 367.9
     - 9.19
     - 327.9
     - 303.3
     - not run
   * - ff 1.32 V 70 C
     - 353.4
     - 365.3
     - 352.1 to 383.6
     - 9.47
     - 381.3
     - 355.4
     - not run
   * - sf 1.08 V 70 C
     - 417.4
     - 429.3
     - 415.1 to 449.4
     - 10.29
     - 252.8
     - 228.3
     - 261.2 to 348.5 (sigma 23.12), 283.7
   * - fs 1.08 V 70 C
     - 289.2
     - 302.4
     - 287.2 to 318.1
     - 8.41
     - 330.6
     - 304.6
     - 131.7 to 180.1 (sigma 13.34), 345.0

The mismatch sigma of VVSS fell to 0.45 of the old clamp's at sf and to 0.63 at fs, where the off pull-downs of the array, not the clamp, set more of the spread. The lowest SNM, 228.3 mV at sf, leaves 148 mV above the hold row's 80 mV.

The sleep bench still has the write bitlines floating, as the holders are not in this design yet. It gives 72.08 nA at ff 1.32 V 70 C with VVSS at 344.1 mV (78.99 nA and 226.7 mV with the old clamp) and 2.466 nA at tt 1.2 V 27 C with VVSS at 305.3 mV (2.663 nA and 216.4 mV). At ss 1.08 V 0 C it gives VVSS at 126.7 mV and 0.798 nA, with ``vvss_settle_mv`` at 0.23 mV. There the floating write bitlines sit near 0 V, so the 128 low-side access devices drain VVSS into them and hold it below the clamp's level, as the plan describes for the first design. The model bench gives ``bank_fail_nines`` of 489.1 at ff 1.32 V 70 C (VVSS mean 366.4 mV and sigma 8.61 mV over its ten seeds) and 116.7 at sf 1.08 V 70 C (430.6 mV, 9.53 mV), against the row's 9. The drv bench has no footer and was not rerun. MSW is unchanged. The wake bench, which starts from its own DC retention point, read every word with no error and gave ``t_wake_ns`` of 18.39 ns at ss 1.08 V 0 C (VVSS 333.0 mV at the start) and 18.34 ns at sf 1.08 V 70 C (415.3 mV). Its VVSS at ss differs from the sleep bench's 126.7 mV, another case of the retention point that the floating write bitlines leave open.

The hold bench's time per run did not rise. ``python3 scripts/run_times.py`` over the 20-sample runs of each clamp, run two at a time on the same shared machine, gives 1.6 CPU-minutes per 20 runs and a median of 4.8 s at fs and 4.7 s at sf for both, with 12653 against 13329 Newton iterations at fs and 10776 against 11941 at sf. The retention solve takes 20 to 26 iterations at every corner, where the old clamp fell back to gmin stepping in some samples at sf (up to 270 iterations).

Over the 100 samples of the hold row at each corner, VVSS had a sigma of 8.4, 8.3, 8.4, 9.1 and 7.8 mV at tt, ss, ff, sf and fs in the clean-clone run of commit c5f5c1c (clamp string), against 24.9, 25.8, 25.6, 29.6 and 16.2 mV in the clean-clone ``make check`` of commit 0edf752 (single device, with the write bitlines already held). The spread is therefore cut to between a third (tt, ss, ff, sf) and a half (fs) of what it was, at least the halving that the plan aimed at. The hold SNM minimum of the same run is 222.7 mV, at sf 1.08 V 70 C.

11.4 Retention current by block
-------------------------------

``make sleep-split`` writes a deck from the sleep bench's circuit (``scripts/sleep_split.py deck``), solves its DC retention point as the sleep bench does, and prints the current that each block draws from VDD, at ff 1.32 V 70 C and tt 1.2 V 27 C (``SPLIT_CORNERS``). The probes are the kit PSP devices' terminal currents (``@n.xdut.xhdr.xmh.nsg13_lv_pmos[ise]``), found by walking the netlists from ``davret_core``. Schematic cells keep their device names in a sign-off run, and only the drawn core's extraction is renumbered, so the array is taken as what VDD feeds beyond the other blocks. With ``--schematic`` and ``scripts/sleep_split.py deck --schematic`` the array is probed too. That run at ff on commit 02deeb7 left 0.17 pA unassigned, and its total (79.43 nA) lies 0.45 nA above the extracted core's. The footer figure is the current into the footer from VVSS, which is the array's current through the footer. The write-bitline holders are the write-column devices on VDD, and until they exist the run prints the other figures and fails with "no figure i_holders_na". The VDD-side control is the control buffers (``ctlbuf``, whose WL_HOLD driver feeds the wordline clamps' gates) and the output stages of ``rout`` on VDD.

The split is given in the table below, in nA, on the extracted core with the write bitlines still floating.

.. list-table:: Retention current by block at the DC retention point, nA (make sleep-split)
   :header-rows: 1

   * - Block
     - ff 1.32 V 70 C, old clamp
     - ff 1.32 V 70 C, new clamp
     - tt 1.2 V 27 C, old clamp
     - tt 1.2 V 27 C, new clamp
   * - Footer (array through VVSS)
     - 34.69
     - 27.41
     - 0.725
     - 0.524
   * - Array straight to VSS
     - 17.09
     - 17.46
     - 0.559
     - 0.564
   * - Header
     - 8.93
     - 8.93
     - 0.225
     - 0.225
   * - VDD-side control
     - 18.28
     - 18.28
     - 1.153
     - 1.153
   * - Write-bitline holders
     - none yet
     - none yet
     - none yet
     - none yet
   * - Total
     - 78.99
     - 72.08
     - 2.663
     - 2.466

The array's current straight to VSS flows from the high storage nodes through the access devices into the floating write bitlines and through the read stacks' gates. Holding the write bitlines at VDD removes the first part.

11.5 Targets
------------

The clamp alone cannot bring the sleep current to 60 nA at ff 1.32 V 70 C or to 1.6 nA at tt 1.2 V 27 C. With the holders the plan's emulation gave 74.2 nA at ff with the old clamp. The new clamp takes 6.9 nA off the array's current at ff in the block run (38.92 to 32.05 nA) and the same in the sleep bench (78.99 to 72.08 nA), which gives an estimate of about 67 nA with both. Another 7 nA would need VVSS above 600 mV at ff, since the off pull-ups' 22 nA stays, and the clamp would then leave the cells at sf too little supply. At tt the footer carries only 0.52 nA of 2.47 nA, while the VDD-side control draws 1.15 nA. The levers that remain are outside the footer: the off pull-ups (22.5 nA at ff, a longer pull-up in the bitcell), the VDD-side control (18.3 nA at ff), and the header (8.9 nA). The off pull-downs carry only 8.6 nA at 350 mV, so a narrower pull-down would save at most about 4 nA at ff. The bitcell was not changed, since it is drawn.

11.5.1 Split with the holders and the clamp together
   Once the write precharge held the bitlines at VDD and the clamp string was in place, ``make sleep-split`` gave the split in the table below (extracted core, commit d351037, whose circuit is that of the final sign-off run). The holders are the write precharge and its gate ``wpre``.

   .. list-table:: Retention current by block with holders and clamp, nA (make sleep-split)
      :header-rows: 1

      * - Block
        - ff 1.32 V 70 C
        - tt 1.2 V 27 C
      * - Footer (array through VVSS)
        - 31.87
        - 0.587
      * - Array straight to VSS
        - 3.12
        - 0.349
      * - Header
        - 8.96
        - 0.227
      * - Holders
        - 7.17
        - 0.377
      * - VDD-side control
        - 18.25
        - 1.156
      * - Total
        - 69.37
        - 2.697

   The estimate of section 11.5 (about 67 nA at ff) came close. The steps taken against the targets, with the sleep bench's figure after each, were the defined retention state of section 10 (79.0 to 76.15 nA at ff, 2.66 to 2.89 nA at tt), the clamp string alone (79.0 to 72.08 nA, 2.66 to 2.47 nA) and both together (69.37 nA, 2.697 nA). Both targets stay missed, and the specification's row (200 nA at ff) holds. The VDD-side control and the off pull-ups remain the levers, as section 11.5 gives.

11.6 Failures met
-----------------

11.6.1 Retention solve in gmin stepping at sf
   With the clamp string and a VVSS nodeset of 0.35 V, the hold bench's first point fell to gmin stepping in most samples at sf 1.08 V 70 C (144 Newton iterations on average over 20 samples, against 38 with the old diode). A nodeset of 0.42 V brought it to 34 iterations at sf, 30 at ff and 33 at fs (five samples each, scratch copy of the deck).

11.6.2 False retention point at ss 0 C
   With the 0.42 V nodeset alone, the first point at ss 1.08 V 0 C went through gmin stepping into source stepping in two of five samples, which ended at VVSS 136 mV with every cell passing its check (1814 iterations), against 343 to 352 mV in the others. Linear nodesets on the string's inner nodes did the same. Nodesets at a quarter of the linear level, since the drop sits across the string's top devices, gave 336 to 352 mV in 21 to 22 iterations in all five. The hold bench carries them.

11.6.3 Terminal currents of a PMOS
   The kit's PSP model reports a PMOS's terminal currents (``ide``, ``ise``, ``ige``, ``ibe``) with the opposite sign to the current entering the terminal (an off PMOS at ff gave ``ise`` = -2.54 nA where its source drew +2.54 nA). The split turns each PMOS probe's sign.

11.6.4 Split deck lost its storage nodes
   The first split deck saved only its probes, so the pattern check found no storage node and counted 256 errors. Under ``--schematic`` the pattern switches, named for the extraction (``xdut.xarr.xr0c0_q``), also missed the schematic core's nodes. The deck now includes the save file, and under ``--schematic`` writes its own force, check and save files with the dotted names.

11.6.5 Holders emulated with sources
   Holding every write bitline at VDD with a source in a scratch copy of the split deck drew 684 nA at ff through the write precharge PMOS, whose drain junction powered VDDP, as the plan warns. The figures with holders are therefore estimates from the block run, not from the macro.

12. Keeper at DC
================

At 100 MHz a read 1 is sensed while RBL still sits within a few mV of VDDP, so the RBL margin row and the model's agreement on it do not depend on the keeper. The keeper sets the read-1 level only once the high phase is long, and is therefore shown at DC. The keeper bench (``bench/keeper.sp``, bench ``keeper``) holds the read column of the drawn core in the high phase of a read of row 15 with CLK stopped high, so sign-off simulates the extracted core. Kit buffers drive PRE_N and RWL15 high and every other wordline low. The phase logic is left out, because its enable latches are closed while CLK is high and have no defined state at DC. Every column stores 1 in row 15 and 0 in rows 0 to 14, so RBL7 carries the leakage of fifteen conducting stacks with RA off and of the selected stack with RD off.

Bench switches set the stored data and hold the RBLs at VDDP, and a DC sweep of their control opens them in turn, so each point starts from the last. The bench checks the 32 storage nodes of column 7 at the last point, and finds the sense trip in a second sweep that forces RBL7 through a 10 mohm probe while the cells and the other RBLs stay held. ngspice's fallback to a transient operating point is deselected (``optran`` with a zero step), so an operating point that fails ends the run with an error instead of a drifting transient end state. The bench prints ``hold_level_mv``, ``trip_mv`` and ``hold_margin_mv``, the hold level less the trip.

The figures at every corner are listed below (extracted core, ``signoff sim signoff/davret.toml keeper --corner NAME`` on commit 7aaa002). The own row ``keeper_hold`` asks for at least 200 mV at ff 1.32 V 70 C.

.. list-table:: RBL7 held by the keeper at DC, in mV
   :header-rows: 1

   * - Corner
     - Hold level
     - Sense trip
     - Hold margin
   * - tt 1.2 V 27 C
     - 1199.99
     - 706.51
     - 493.49
   * - ss 1.08 V 0 C
     - 1080.00
     - 605.86
     - 474.14
   * - ff 1.32 V 70 C
     - 1319.68
     - 822.54
     - 497.14
   * - sf 1.08 V 70 C
     - 1079.99
     - 679.63
     - 400.35
   * - fs 1.08 V 70 C
     - 1079.85
     - 602.05
     - 477.80

The keeper holds RBL7 within 0.32 mV of VDDP at ff, so the margin is set by the trip alone, and a read needs no lowest clock frequency at these corners. Mismatch was not run.

The model solves I_keep(V) = I_leak(V) on the currents of the schematic blocks (``bench/model/rbl_dc.sp``) and interpolates between the two grid points that bracket the solution. Its command bench runs the keeper deck on the extracted core itself and prints ``keeper_margin_mv``, ``keeper_margin_extracted_mv`` and ``keeper_error_pct``, which the own row ``model_keeper`` holds to at most 15% at ff 1.32 V 70 C. At that corner the model gives 497.136 mV against 497.142 mV extracted, an error of 0.001% (``signoff sim signoff/davret.toml model --corner ff_1p32V_70C`` on commit 544fc6b). The read-1 level of the model is clamped at the same hold point, which now lies above the level that the initial droop would reach at the sense instant (1319.68 against 1318.92 mV). The model's RBL margin therefore moved from 496.38 to 497.14 mV, and its error against the extracted read bench (494.93 mV) from 0.29 to 0.45%.

The planted fault ``keeper_removed`` (``tests/faults/keeper_removed.patch``) removes the keeper from the layout script and from the ``rsense`` schematic, so the copy still passes LVS. In a scratch copy of commit 7aaa002 with the patch applied, the keeper bench at ff 1.32 V 70 C gave a hold level of 277.6 mV and a hold margin of -544.9 mV, so ``keeper_hold`` fails. The model follows the same schematic, and gave -542.4 mV against the transistors' -544.9 mV (0.45%), so ``model_keeper`` still passes under the fault. The RBL margin rose to 515.3 mV in the same copy, as finding V1 of the design review describes, and the model's error on it to 3.7%.

One run of the keeper bench took 6.7 to 9.7 s of ngspice time (ff to tt), of which about 5 s is reading and expanding the extracted netlist. At ff the hold sweep took 63 Newton iterations and the trip sweep 319, most of them at its first point. The keeper run inside the model bench took 6.6 s of the 3.0 CPU-minutes that the model bench took in that run.

12.1 Trip sweep with the other bitlines free
--------------------------------------------

The first version of the bench opened every RBL switch before the trip sweep. At ss 1.08 V 0 C the sweep's first point then found no operating point (dynamic and true gmin stepping and source stepping failed), and with the fallback deselected the run ended with an error and no figure. With the switches of RBL0 to RBL6 kept closed during the trip sweep, the first point converges by dynamic gmin stepping at every corner. The trip at ss, 605.86 mV, agrees with the read bench's 605.89 mV.

12.2 Model hold point on the current grid
-----------------------------------------

The model first took as its hold point the highest grid point of the block currents (5 mV steps) at which the keeper carried the leakage. At ff 1.32 V 70 C that was 1315 mV, against 1319.68 mV between the grid points, and the model's keeper margin would have been 492.46 mV, 0.94% below the extracted 497.14 mV. The hold point is now interpolated between the bracketing grid points, and tests hold the solution to 1e-7 V where the keeper's current is linear.

13. The 64-word bank
====================

``davret64`` holds 64 words of 8 bits in four tiles, each the drawn ``array_core``, with divided wordlines and a 4:1 column multiplexer on the sensed outputs (davret architecture, section 11). Word (A[5:4], A[3:0]) sits in row A[3:0] of tile A[5:4]. The tiles sit left to right from tile 0 to tile 3, each with its column of local drivers on its left, and the global decoder and the output stage at the bank's left edge, so tile 3 is the farthest from both. The bank has its own configuration, ``signoff/davret64.toml``, at tt 1.2 V 27 C, ss 1.08 V 0 C and ff 1.32 V 70 C.

13.1 Tile decoder and local drivers
-----------------------------------

The bank keeps the global decoder of ``davret`` unchanged. Its row drivers now produce the global selects GWWL0 to GWWL15 and GRWL0 to GRWL15, which run across the four tiles, and a column of local drivers beside each tile gates them with the tile select. The netlist ``spice/bank_rows.spice`` is typed out by ``scripts/gen_bank_rows.py`` and holds the A4 and A5 input latches (``inlatch``, clocked by INLAT and INLAT_N with the other address latches), the tile decode (one ``predecoder``, whose outputs are TSEL0 to TSEL3), the 64 ``lwdrv`` cells and the estimated wire loads. The driver of tile t and row r takes GWWLr, GRWLr and TSELt and drives Tt_WWLr and Tt_RWLr (for example T3_RWL15 from GRWL15 and TSEL3).

13.1.1 Local driver
~~~~~~~~~~~~~~~~~~~

Each half of ``lwdrv`` is a NAND2 and an inverter on VDDP with a clamp NMOS to VSS on its output, gated by WL_HOLD, as in ``rowdriver``. A local wordline carries one tile row, eight cells and 40 um of wire, which is the load of today's wordline, so the inverter and the clamp keep the sizes of ``rowdriver``. The cell is drawn with wires, and the netlist that ``make cells`` writes was checked device by device against the circuit. The device sizes are listed below.

.. list-table:: Devices of ``lwdrv``, each half alike
   :header-rows: 1

   * - Devices
     - W/L (um)
     - Reason
   * - NAND PMOS, GWWL and TSEL
     - 0.6/0.13
     - as in ``rowdriver``, since only one input falls at a time
   * - NAND NMOS in series, GWWL at the output
     - 0.8/0.13
     - two in series pull the NAND output down a little faster than the three of 0.9 um in ``rowdriver``. TSEL settles half a cycle before GWWL rises, so the GWWL device sits at the output.
   * - Inverter PMOS and NMOS
     - 2/0.13 and 1/0.13
     - the same load as ``rowdriver``'s outputs
   * - Clamp (MCW, MCR)
     - 0.5/0.13
     - holds the wordline at VSS while VDDP ramps in a wake, as in ``rowdriver``

The estimated wire loads of ``bank_rows`` take 0.2 fF per um and a driver column 15 um wide, and are given in the next table. A global select runs from the decoder across the four tiles and their driver columns. TSEL t runs from the decode beside the global decoder to the column of tile t and then along its 16 rows of 1.70 um.

.. list-table:: Estimated wire loads of ``bank_rows``
   :header-rows: 1

   * - Net
     - Length (um)
     - Load (fF)
   * - GWWLr, GRWLr
     - 221.2
     - 44.2
   * - TSEL0
     - 32.2
     - 6.4
   * - TSEL1
     - 87.5
     - 17.5
   * - TSEL2
     - 142.8
     - 28.6
   * - TSEL3
     - 198.1
     - 39.6
   * - INLAT, INLAT_N (the two tile address latches)
     - 5
     - 1.0

13.1.2 Bitcell drawn with wires
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``cells/bitcell.sch`` is now drawn with wires, so that it reads as the 8T cell: the cross-coupled pair with the storage nodes Q and QB, the two access devices on WWL, and the read stack MRA and MRD on RBL. Its devices, names, sizes and nets are unchanged. The netlist that ``make cells`` wrote afterwards is identical line for line to the one before, and ``signoff extract signoff/array_core.toml array_core`` then reported that the drawn core and its schematic match uniquely.

13.1.3 Decode bench
~~~~~~~~~~~~~~~~~~~

The bench ``bank_decode`` (``bench/bank_decode.sp``) runs the global ``decoder`` and ``bank_rows`` from their schematics. Every input passes a kit buffer (``sg13g2_buf_2``), ACC_EN and PRE_EN are high and WL_HOLD is low. Each of the 64 words is written and read once at 100 MHz, 128 cycles in all, with the address taken from ``bench/bank_decode_stimulus.spice``, which ``scripts/gen_bank_decode.py`` writes. Each tile is visited once per row in each of four passes, and the tile step from one row to the next is chosen so that every one of the 12 ordered tile changes follows both a write and a read, and 11 of the 127 changes keep the tile and move only the row. The address moves 1 ns after each CLK rise, while the input latches are shut, so the tile select changes as soon as they open after CLK falls.

Every local wordline is loaded by the extracted tile's wordline. A scratch ngspice run with the kit's models drove WWL0 and RWL0 of ``build/extracted/array_core.spice`` with a 0.2 ns ramp and integrated the charge. It gave 24.3 to 24.6 fF for WWL0 and 15.1 to 15.5 fF for RWL0 over tt 1.2 V 27 C, ss 1.08 V 0 C and ff 1.32 V 70 C. The extracted wire of an inner row is 0.3 fF larger than that of row 0 (21.9 against 21.5 fF for WWL), so every WWL carries 25 fF and every RWL 15.5 fF. The loads on WCLK (40 fF) and PRE_N (90 fF) are estimates for the wire across the four tiles' columns and the 32 read precharge gates.

The bench samples the ideal address and WE sources at each CLK rise, and counts the following.

.. list-table:: Counts of the decode bench
   :header-rows: 1

   * - Figure
     - Counted in each cycle
   * - ``unselected_pulses``
     - each tile other than the addressed one whose highest local WWL or RWL rises above 0.2 VDD between this CLK rise and the next, or whose measure fails
   * - ``missed_pulses``
     - the addressed tile's wanted WWL or RWL that stays under 0.9 VDD within 6 ns of CLK rise, and every failed measure of an address, a delay or the race

The threshold of 0.2 VDD (240 mV at tt) lies about 100 mV below the access device's VTN (0.36 V at ff 70 C, section 1), where its current is about a decade below the threshold current, so a glitch counts well before it opens the access devices, while the held-low lines stay far below it (``unselected_peak_mv`` below). The window runs to the next CLK rise, so it takes in the old global select falling against the next tile's select. The bench also prints the largest delay from a global select to its local wordline (both at VDD/2), the smallest race margin and the highest level reached by a local wordline of an unselected tile.

13.1.4 Results
~~~~~~~~~~~~~~

Every figure below comes from ``signoff sim signoff/davret64.toml bank_decode --corner NAME -j 1 --out build/scratch_NAME`` on the schematic cells, at tt and ss on commit 20983f0 and at ff on commit da917f8, whose bench differs only in the names of its capacitors. Other runs shared the machine. Delays are the largest over the 64 wanted pulses of each kind, and the race margin is the smallest over the 52 tile changes.

.. list-table:: Decode bench by corner
   :header-rows: 1

   * - Figure
     - tt 1.2 V 27 C
     - ss 1.08 V 0 C
     - ff 1.32 V 70 C
   * - ``unselected_pulses``
     - 0
     - 0
     - 0
   * - ``missed_pulses``
     - 0
     - 0
     - 0
   * - Highest unselected local wordline (mV)
     - 0.170
     - 0.150
     - 0.230
   * - GWWL to local WWL (ns)
     - 0.151
     - 0.258
     - 0.101
   * - GRWL to local RWL (ns)
     - 0.134
     - 0.232
     - 0.089
   * - Tile select race margin (ns)
     - 0.192
     - 0.356
     - 0.105
   * - CPU time (s)
     - 1680
     - 1615
     - 1571

Each run took about 30,000 accepted time points and 100,000 to 113,000 Newton iterations. The three corners took 81 CPU-minutes, and the planted fault, which sign-off reruns at each corner of its row, adds about as much again, so the bench alone exceeds the bank's budget of 60 CPU-minutes (davret architecture, section 10.3).

13.1.5 Tile select race
~~~~~~~~~~~~~~~~~~~~~~~

At a cycle change, the global select of the old row falls with WCLK or RCLK after CLK falls, and the tile select of the new tile rises once the input latches open. The latches open only when CLK, WCLK and RCLK are all low (``inclock``), so the global select's fall begins before the new address reaches the decode. If the tile select still won, the old row's local wordline in the new tile would pulse. The margin is taken from the old global select falling through 0.2 VDD to the new TSEL rising through 0.2 VDD, with the address already moved while the latches are shut, the worst case that the inputs allow. It is positive at every corner (section 13.1.4).

The margin follows the gate delays, so it is smallest at ff 1.32 V 70 C (0.105 ns) and largest at ss 1.08 V 0 C (0.356 ns). No local wordline of an unselected tile rose above 0.23 mV at any corner, so not even a partial pulse was seen.

13.1.6 Planted fault
~~~~~~~~~~~~~~~~~~~~

The fault ``tsel_dropped`` (``tests/faults/tsel_dropped.patch``) ties both TSEL inputs of the write half of ``lwdrv`` to VDDP, so that the NAND passes GWWL alone and the write wordline of the addressed row rises in all four tiles. ``git apply --check`` accepted the patch on a clean clone of the branch. In that clone, with the patch applied and ``make cells`` run, ``signoff sim signoff/davret64.toml bank_decode --corner tt_1p20V_27C -j 1`` printed ``unselected_pulses`` 192, one for each of the three other tiles in each of the 64 writes, and ``missed_pulses`` 0, so ``bank_unselected_pulses`` fails. The run took 1470 s of CPU. The fault was run at tt only.

13.1.7 Failures met
~~~~~~~~~~~~~~~~~~~

13.1.7.1 First run of the decode bench at the sign-off tolerance
   The first run at tt 1.2 V 27 C, at reltol 1e-4 with a 50 ps step limit, was stopped after 21 minutes. A scratch copy cut to 40 ns took 88 s, 90% of it in loading the devices (1,297 time points, 5,108 iterations), which projects to about 45 minutes for the whole run. The bench now sets reltol 1e-3, which took a 120 ns copy from 263 to 125 s and moved the delays and the race margin by at most 5 ps.

13.1.7.2 Step limit of 0.5 ns
   With a 0.5 ns step limit and reltol 1e-3 the fault's run at tt stopped at 497 ns with "timestep too small" on a node of the CLK buffer (``xbclk.net1``), as the tool notes describe for the kit's PSP model. The 50 ps step limit was restored, and every later run went to the end.

13.1.7.3 Wordline names built inside a loop
   A short scratch run counted every wanted pulse as missed, because a node name that follows a variable with an escaped underscore (``t$&tile\_wwl``) is resolved outside a ``while`` loop of ngspice's control language but not inside one, so each measure named a vector that does not exist. The bench names its local wordlines ``t0wwl5`` and so on, so that every variable in a name ends at the next ``$``.

13.1.7.4 Address sampled off a whole number
   In the first whole run at tt the access code sampled at one CLK rise was not exactly whole, so the row derived from it came out as 1.4e-14 in place of 0, one measure named a vector that does not exist, and the run was void with ``missed_pulses`` 1. The sampled code is now rounded to the nearest whole number before the tile and row are taken from it.

13.2 Column multiplexer, write gating and read path
---------------------------------------------------

The bank's column block, ``bank_columns`` (``spice/bank_columns.spice``, typed out by ``scripts/gen_bank_columns.py``), holds the eight data latches, one write precharge gate ``wpre`` and one write-clock gate ``wgate`` per tile, eight ``wcol`` per tile, and for each bit a column multiplexer ``colmux`` ahead of its ``rout``. The tiles' read precharge PRE_N reaches them from ``phase`` at the top level, and the block only taps it for its four ``wpre``. Every figure in this section is from a ``signoff sim`` run of the bench named, on the extracted tiles with every other block from its schematic, unless it is called a scratch run.

13.2.1 Circuits and sizes
~~~~~~~~~~~~~~~~~~~~~~~~~

The multiplexer of bit b is a static NOR of T0_SO b to T3_SO b and an inverter on VDDP, so its output SO follows the one selected tile, whose SO alone can rise. A read 0 passes the NOR's parallel NMOS and the inverter's PMOS. The sizes are given in the table below, and the reasons stand beside each device in ``cells/colmux.sch``.

.. list-table:: Column multiplexer ``colmux``
   :header-rows: 1

   * - Device
     - W/L (um)
     - Reason
   * - MNS0 to MNS3, NOR pull-downs
     - 0.6/0.13
     - They carry the read 0. The SO wire (up to 43.6 fF) sets the edge, and a wider device only adds drain load on so_b.
   * - MPS0 to MPS3, NOR pull-ups in series
     - 1/0.13
     - They restore so_b in the precharge only. The stack of four sets a low trip, which speeds the rising SO, and tile 3's device sits at the output.
   * - MIP, MIN, output inverter
     - 1/0.13, 0.3/0.13
     - The inverter is skewed high for the rising SO into the ``rout`` pass gate, and its pull-down acts in the precharge.

The sense outputs run along the foot of the tiles to the output stage at the bank's left edge. Each tile has its 15 um column of local drivers on its left, as ``bank_rows`` assumes, so the tile pitch is 55.3 um and tile t's column b lies t x 55.3 + 15 + (b + 0.5) x 4.92 um from the edge. T3_SO7 runs 217.8 um (43.6 fF) and T0_SO0 17.5 um.

``wgate`` makes a tile's write clock, TWCLK = WCLK AND TSEL, as a NAND2 and an inverter on VDDP (table below). TSEL settles in the low phase, so WCLK's NMOS sits at the NAND's output.

.. list-table:: Tile write-clock gate ``wgate``
   :header-rows: 1

   * - Device
     - W/L (um)
     - Reason
   * - MPW, MPT, NAND pull-ups
     - 0.6/0.13
     - twclk_b rises at WCLK fall and drives only the inverter.
   * - MNW, MNT, NAND pull-downs
     - 1/0.13
     - Two in series, each at twice the minimum.
   * - MIP, TWCLK pull-up
     - 2/0.13
     - It drives 16 write-stack gates of 1 um (about 27 fF) and one tile width of wire (40.3 um, 8 fF), half the load of the 3 um WCLK driver in ``phase``.
   * - MIN, TWCLK pull-down
     - 1/0.13
     - It ends the write at WCLK fall, more than 1.1 ns before the write precharge starts.

13.2.2 Write drivers per tile
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each tile has its own eight ``wcol`` on its own TWCLK and its own ``wpre``, so a write passes exactly the devices of ``davret``: the access device of the cell, the tile's own bitline, and the write stack MWL (gated by TWCLK) and MDL (gated by the data). Shared drivers would add a column-select device in series and a shared bitline of up to 221 um, which must itself be precharged, since a select that opens onto a discharged shared line would pull down the high side of the write. ``wpre`` per tile keeps the load on each WPRE_N that of ``davret`` (16 gates and one tile width of wire), so its gaps carry over.

The write margin is defined as the WWL pulse width less the write time, where the write time runs from 50% of the local T3_WWL15 rise to 50% of the fall of the written storage node (``xt3.xr15c7.q``, 1 to 0), and the pulse width from 50% to 50% of T3_WWL15. ``bench/bank_read.sp`` measures both in its write cycle, through ``phase``, ``rowdriver``, ``lwdrv``, ``wgate``, ``wcol`` and the extracted tile 3. Corner sf_1p08V_70C is not in ``signoff/davret64.toml``. It was run from a scratch copy of that file under ``build/scratch/`` that adds the corner with the settings of ``signoff/davret.limits.toml`` (sf, 1.08 V, 70 C, default res, cap and hbt). The figures are given in the table below.

.. list-table:: Write of tile 3, row 15, bit 7 (bank_read bench)
   :header-rows: 1

   * - Corner
     - Write time (ns)
     - WWL pulse (ns)
     - Write margin (ns)
   * - sf 1.08 V 70 C
     - 0.089
     - 5.247
     - 5.158
   * - ss 1.08 V 0 C
     - 0.113
     - 5.217
     - 5.105
   * - tt 1.2 V 27 C
     - 0.065
     - 5.157
     - 5.092

The cell flips within 2.2% of the pulse at both named corners, so the write holds with a large margin through every series device. The lowest WWL level that still flips the cell was not measured.

The cost of the choice is retention current. A scratch deck (``build/scratch/cols_leak.sp``, run with ``signoff sim`` through the scratch configuration at ff 1.32 V 70 C) solved the operating point of ``bank_columns`` alone in RETAIN (VDDP, TSEL, WCLK, PRE_N, FOOT_ON and ISO_N at 0 V, VDD at 1.32 V, the bitline ports open) and summed the kit devices' source currents. The block drew 33.29 nA from VDD, of which the 32 ``wcol`` precharge devices carried 18.08 nA (0.565 nA a column, through the off write stacks) and the four ``wpre`` 9.22 nA. The remaining 5.99 nA is the VDD side of the eight ``rout``. ``davret``'s holders drew 7.17 nA at the same corner (design notes item 11.5.1). Shared drivers would keep 8 stacks in place of 32, which would save about 13.6 nA at ff of a 200 nA budget, against a third series device in every write. This saving is an estimate and was not simulated.

13.2.3 Write precharge gaps
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Tile 3's write precharge is timed in the bank read bench as in the decoder bench of ``davret``: each gap from 90% of WPRE_N to 10% of the line, over the read and write cycles of the bench. The figures are given in the table below, in ns.

.. list-table:: Write precharge of tile 3 against its wordlines and TWCLK (bank_read bench), ns
   :header-rows: 1

   * - Figure
     - tt 1.2 V 27 C
     - ss 1.08 V 0 C
     - ff 1.32 V 70 C
     - sf 1.08 V 70 C
   * - WPRE_N end before T3_WWL15 or T3_RWL15 rise (``t_wpre_nonoverlap_rise_ns``)
     - 0.408
     - 0.588
     - 0.330
     - 0.524
   * - WPRE_N end before TWCLK rise (``t_wpre_end_before_twclk_ns``)
     - 0.274
     - 0.378
     - 0.233
     - 0.354
   * - Wordlines low before WPRE_N start (``t_wpre_nonoverlap_fall_ns``)
     - 0.995
     - 1.195
     - 0.953
     - 1.266
   * - TWCLK low before WPRE_N start (``t_twclk_fall_before_wpre_ns``)
     - 1.219
     - 1.564
     - 1.107
     - 1.559

The local lines rise after the global ones through ``lwdrv``, and TWCLK after WCLK through ``wgate``, so the end gaps grew against ``davret``'s (0.174 ns before WCLK at ff). The start gap after the wordlines fell from 1.249 to 0.995 ns at tt, since the local lines fall later.

13.2.4 Read access and LAT margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bench/bank_read.sp`` (bench ``bank_read``) reads row 15, bit 7 of tile 3 with all four tiles present, each the extracted ``array_core``, following the read bench of ``davret``: read 1, write 0, read 0 at 100 MHz, supplies without header or footer, inputs through kit buffers. It holds ``bank_columns``, ``phase``, ``inclock`` for the data latches, a ``rowdriver`` for global row 15 and tile 3's ``lwdrv``. Every other local wordline is held low by one kit buffer a tile. The parts left out are estimated as loads: fifteen row drivers on WCLK and RCLK, three local drivers on GWWL15 and GRWL15, fifteen on TSEL3, eight address latches on INLAT and INLAT_N, and the wires of the global selects (221.2 um), TSEL3 (198.1 um) and PRE_N along the four tiles (221.2 um). Cell 15/7 stores 1 in every tile and every other cell 0 (``bench/bank_read_ic.spice``, typed out by ``scripts/gen_bank_read_ic.py``). The bench checks that the unselected tiles' RBL7, WBL7 and WBLB7 stay above 0.9 VDD and their SO7 below VDD/2 after the first precharge, and that their cell 15/7 keeps its 1 through the write. It prints its figures only when every check and measure passed.

``t_access_ns`` is timed from 50% of T3_RWL15 to 50% of Q7 in the read 0, and the LAT margin from 50% of the multiplexer output's rise (the input of ``rout``) to 50% of the LAT fall in the same cycle. The figures are given in the table below. The own row ``bank_read_access`` holds the access to 5 ns at ss 1.08 V, 0 and 70 C, against a target of 1.5 ns.

.. list-table:: Read of tile 3 (bank_read bench)
   :header-rows: 1

   * - Corner
     - ``t_access_ns``
     - LAT margin (ns)
     - CPU time of the run
   * - ss 1.08 V 0 C
     - 1.426
     - 2.676
     - 3 min 44 s
   * - ss 1.08 V 70 C
     - 1.401
     - 2.629
     - 3 min 25 s
   * - tt 1.2 V 27 C
     - 0.830
     - 3.547
     - 3 min 31 s
   * - ff 1.32 V 70 C
     - 0.562
     - 3.941
     - 3 min 32 s
   * - sf 1.08 V 70 C
     - 1.098
     - 3.122
     - 3 min 24 s

Each run was ``signoff sim build/scratch/davret64_scratch.toml bank_read --corner NAME -j 1``, whose scratch configuration adds the sf corner and the leakage deck to ``signoff/davret64.toml``, except ss 1.08 V 70 C, which was ``signoff sim signoff/davret64.toml bank_read --corner ss_1p08V_0C --at temp=70 -j 1``. The CPU times are ngspice user time on a machine shared with other runs. The runs at ss 1.08 V 0 C and sf 1.08 V 70 C used the bench before a change to one comment. The read data reaches ``rout`` at least 2.63 ns before LAT closes.

Against ``davret``'s read bench (1.048 ns at ss 1.08 V 0 C) the bank adds 0.38 ns at ss 0 C: the multiplexer and the sense output's wire from tile 3. The access meets the target at every corner run, with little room at ss 0 C.

13.2.5 Failures met
~~~~~~~~~~~~~~~~~~~

13.2.5.1 Netlister stopped on ``wgate``
   ``make cells`` stopped with exit code 10 on the first ``wgate.sch``, although it wrote a correct netlist. A ``lab_wire`` label had been placed where the TSEL wire crossed the middle of the twclk_b wire. With the label moved onto a wire end, xschem exits 0.

13.2.5.2 Column block without supply in its first leakage run
   The first scratch leakage deck printed 0 nA and every node at 0 V but VDD. Its top-level supply node was named VDD, and once signoff's parameter lines (``.param vdd`` and the spare parameters) followed the netlist, the VDD port of ``bank_columns`` was no longer joined to the source. The same deck converged with the expected levels when the node was renamed, or when ``bank_columns`` was placed in a wrapper subcircuit whose port is VDD. The bank read bench and the leakage deck name their top-level rail ``supply``. The subcircuits ``davret64_core`` and ``davret64`` pass VDD from a port and were not affected in these tests.

13.2.5.3 Unselected tiles before the first precharge
   The first runs of the bank read bench printed no figure, because the unselected tiles' RBL7 stood at 0.77 to 0.92 V at 1.9 ns (ss 1.08 V 0 C and tt). The run starts every node without an initial condition at 0 V, and ``phase`` gives its first precharge only from 1.89 to 2.61 ns. Tile 3 passed, as it is read only from 2 ns. The unselected checks now start at 9 ns, and RBL7 of tile 0 then stays at or above 1.067 V at ss 0 C.

13.2.5.4 Sense-output wire longer than first assumed
   The first netlist gave the sense outputs t tile widths of wire (T3_SO7 157.8 um). With the local driver columns of ``bank_rows`` the tile pitch is 55.3 um, and T3_SO7 became 217.8 um (43.6 fF). The data lines and the WCLK, PRE_N and FOOT_ON lines of the column block grew in the same way. No size had to change, and the figures above are all with the longer wires.

13.3 Top level, supplies and whole bank
---------------------------------------

``spice/davret64.spice`` joins the bank's blocks in ``davret64_core``, and ``davret64`` adds the sequencer in ``d_cosim`` with the same bridges and the same compiled model as ``davret``. Every figure in this section comes from a ``signoff sim signoff/davret64.toml BENCH --corner NAME -j 1`` run on the extracted tiles, with every other block from its schematic, unless it is called a scratch run. Scratch runs are copies of a bench deck or of the top level under ``build/scratch``, run through ``signoff sim`` with a scratch configuration that includes ``signoff/davret64.toml``.

13.3.1 Top level
~~~~~~~~~~~~~~~~

The instances of ``davret64_core`` are listed in the table below. The decoder is that of ``davret``, and its wordline outputs are the global row selects. The four tiles share PRE_N, VDD, VDDP and VVSS, and each has its own local wordlines, bitlines and sense outputs.

.. list-table:: Instances of ``davret64_core``
   :header-rows: 1

   * - Instance
     - Block
     - Supplies
     - Function
   * - ``xctl``
     - ``ctlbuf``
     - VDD
     - buffers of the sequencer's outputs, WL_HOLD and the header gate HDR_N
   * - ``xhdr``
     - ``header``
     - VDD, VDDP
     - the 30 um header of ``davret`` with its VDDP clamp, unchanged
   * - ``xdec``
     - ``decoder``
     - VDDP
     - A[3:0], WE and RE latches, ``phase``, GWWL0 to GWWL15 and GRWL0 to GRWL15
   * - ``xrows``
     - ``bank_rows``
     - VDDP
     - A4 and A5 latches, TSEL0 to TSEL3, 64 local drivers
   * - ``xt0`` to ``xt3``
     - ``array_core``, extracted
     - VDD, VDDP, VVSS
     - tiles T0 (beside the decoder) to T3
   * - ``xcols``
     - ``bank_columns``
     - VDDP, VDD
     - data latches, write columns gated by TSEL, column multiplexer, eight ``rout``
   * - ``xfoot``
     - ``bank_footer``
     - VVSS
     - four ``fswitch`` and one ``bankclamp`` (section 13.3.2)
   * - ``xdecap``
     - ``decap``
     - VDDP
     - the 1.6 pF decoupling of ``davret``

The top level carries two estimated wire loads at 0.2 fF/um. VDDP runs along the decoder and the four driver columns (5 x 35.6 um) and above and below the tiles and driver columns (2 x 221.2 um), 620 um or 124 fF. The VVSS bus joins the tiles' straps past the driver columns, 206 um or 41 fF.

The column block's VDD reaches it through a 0 V source from VDD to a net of its own, VDD_COLS. ngspice 45 turns a node name from the 100th node of an instance line on into a reference to the parameter of that name, and VDD is node 125 of ``bank_columns``, so it landed on a floating node named {vdd} (item 13.3.9.1). A deck of one resistor in a subcircuit of 101 ports showed it in plain ngspice, and 97 nodes or fewer were read correctly.

13.3.2 Footer, switch and decap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bank's footer holds one switch beside each tile and one clamp string for the four tiles together, both new leaf cells drawn with wires:

- ``fswitch`` is the switch of ``davret``'s footer alone, 8 um at L = 0.13 um in four fingers. With one beside each tile, every tile's VVSS straps see the switch that ``davret`` has, in a write and in the wake's discharge. Together they leak in retention as four of ``davret``'s switches do.
- ``bankclamp`` is a string of 32 NMOS of 0.15/0.13 um in series with every gate on VVSS, twice the length of ``davret``'s string. It carries the leakage of all four tiles at a higher VVSS than four of ``davret``'s strings would, and its gate area is twice that of one of ``davret``'s strings, so the clamp's share of the VVSS spread is about 0.7 of ``davret``'s.

Four of ``davret``'s footers in parallel hold VVSS where ``davret`` holds it (353.1 mV at ff 1.32 V 70 C against ``davret``'s 353 mV), but the bank then drew 210.1 nA at ff, over the 200 nA row. The clamp is the lever that this part owns, and the array's current through VVSS falls as VVSS rises. The attempts are listed in the table below (``bank_sleep`` at ff 1.32 V 70 C; the sf column from a scratch run with that corner added).

.. list-table:: Footer attempts against the sleep current at ff 1.32 V 70 C
   :header-rows: 1

   * - Footer
     - Sleep current (nA)
     - VVSS at ff (mV)
     - VVSS at sf 1.08 V 70 C (mV)
   * - four ``footer`` cells, four strings of 16 and four switches
     - 210.12
     - 353.1
     - not run
   * - attempt 1: one string of 16 and four switches
     - 199.18
     - 428.38
     - 479.9
   * - attempt 2: one string of 32 and four switches (taken)
     - 193.81
     - 475.61
     - not run

Attempt 1 met the row by 0.8 nA, so attempt 2 took the same lever further. The string of 32 saves 16.3 nA against four strings of 16, 8% of the bank's current. The cost is cell supply in retention. VDD less VVSS falls from 967 to 844 mV at ff, and at sf 1.08 V 70 C it is about 550 mV, an estimate from attempt 1's VVSS there and attempt 2's further rise at ff. The model's hold SNM at tt is 350.3 mV mean with a sigma of 6.1 mV at the bank's cell supply of 823 mV (section 13.3.7), far above the 80 mV hold row of ``davret``, and the bank's fail stays far below 1e-9. A third attempt was not needed. The remaining currents lie outside the footer (section 13.3.4).

The bank bench prints the four switches' hold of VVSS in the accesses as ``vvss_active_max_mv``, the highest VVSS from the first write to the entry into retention, and their discharge of VVSS in the wake as ``vvss_discharge_ns``, from FOOT_ON's rise to 10% of VVSS's retention level. No run has given them yet (section 13.3.5). Each switch sees the VVSS strap capacitance of one tile, as ``davret``'s does, and only one tile writes in a cycle.

The decap stays that of ``davret``. Only one tile's read and write bitlines discharge in a cycle, so the precharge draws about what it draws in ``davret``, and the other tiles' VDDP nodes add their own capacitance. The energy bench's VDDP dip at tt is 78.1 mV (6.5% of VDD), under the 10% target. The header stays as it is (architecture section 11.1).

13.3.3 Wake ramp
~~~~~~~~~~~~~~~~

The bank bench prints ``vddp_ramp_ns``, the time from FOOT_ON's rise in the wake to VDDP at 90% of VDD, with HDR_N following FOOT_ON_I in ``ctlbuf``. The one run that reached the wake, at tt with the column block unpowered (section 13.3.5), gave 1.96 ns, far inside the 5 ns low phase of WAKE and under the 9 ns that architecture section 11.1 estimates for four times ``davret``'s VDDP load. The load here is the 1.6 pF decap and the VDDP nodes of the four tiles and their periphery, not four times ``davret``'s.

13.3.4 Retention point
~~~~~~~~~~~~~~~~~~~~~~

``bench/bank_sleep.sp`` holds ``davret64_core`` with the sequencer's outputs driven to RETAIN, every input idle and CLK low. Bench switches force the bank's pattern into all 512 cells (``bench/bank_pattern_force.spice``, typed out by ``scripts/gen_pattern.py``) and set every storage loop of the VDDP domain as set a of ``davret``'s sleep bench does (``bench/bank_latch_force.spice``, typed out by ``scripts/gen_latch_force.py``). A third switch holds VVSS at 0.47 V. A DC sweep opens all of them, so the last point is the unforced retention point, and every storage node is checked there before a figure is printed. Nodesets on the cells, VVSS, the clamp string, the write bitlines and WL_HOLD start the first point, and its Newton limit is 500 (item 13.3.9.2). There is no start-up transient.

The retention point at each corner is given in the table below (commit 131cb5f), with ``davret``'s VVSS from its clean-clone run beside it.

.. list-table:: Bank retention point (bank_sleep)
   :header-rows: 1

   * - Corner
     - Sleep current (nA)
     - VVSS (mV)
     - VVSS of ``davret`` (mV)
     - VDDP (mV)
     - Leakage per bit (pW)
     - CPU time
   * - tt 1.2 V 27 C
     - 7.811
     - 376.65
     - 310
     - 0.00118
     - 18.31
     - 4.5 min
   * - ss 1.08 V 0 C
     - 0.6503
     - 386.19
     - 333
     - 0.00012
     - 1.37
     - 5.5 min
   * - ff 1.32 V 70 C
     - 193.81
     - 475.61
     - 353
     - 0.0288
     - 499.7
     - 1.5 min

The sleep current meets the 200 nA row at ff and misses the 150 nA target. The leakage per bit at tt, the sleep current times VDD over 512, is 18.3 pW against the 12 pW target. The split by block at ff comes from ``make bank-sleep-split`` (``scripts/sleep_split.py deck --bank`` and its run), with the same probes as ``davret``'s split. The column block's devices on VDD_COLS are probed as devices on VDD.

.. list-table:: Sleep current by block at ff 1.32 V 70 C (make bank-sleep-split)
   :header-rows: 1

   * - Block
     - nA
     - Share
   * - Footer (the tiles' current through VVSS)
     - 111.1
     - 57.3%
   * - Tiles straight to VSS
     - 12.51
     - 6.5%
   * - Header
     - 8.956
     - 4.6%
   * - Write-bitline holders (32 write precharge pairs and four ``wpre``)
     - 28.74
     - 14.8%
   * - VDD-side control (``ctlbuf`` and the eight ``rout`` output stages)
     - 32.46
     - 16.7%
   * - Total
     - 193.8
     - 100%

Against four times ``davret``'s split (127.5 nA through the footer, 12.5 nA straight to VSS, 28.7 nA of holders) the clamp of section 13.3.2 takes 16 nA off the footer. The VDD-side control draws 14 nA more than ``davret``'s 18.25 nA. In a scratch split with the column block unpowered, ``ctlbuf`` alone drew 26.5 nA, more than ``davret``'s whole VDD-side control, and its WL_HOLD driver is the one output that is high in retention. It now holds the gates of the 128 wordline clamps of the local drivers besides the decoder's 32, and their gate leakage is the likely difference. The levers that remain lie in the other blocks: one ``wpre`` for the four tiles in place of one each (about 2.3 nA each at ff in ``davret``), and the local drivers' clamps.

13.3.5 Whole-bank bench
~~~~~~~~~~~~~~~~~~~~~~~

``bench/bank.sp`` runs ``davret64`` with the sequencer in ``d_cosim``, its stimulus typed out by ``scripts/gen_bank_stimulus.py`` with the ``Stimulus`` class of ``davret``'s macro bench (``bench/bank_stimulus.spice`` and ``bench/bank_expect.txt``). It shares the macro bench's run-time settings (``bench/bank_body.spice``): reltol 1e-3 with KLU, xtrtol 7, supplies ramped from 0 V over 10 ns, breakpoints every 90 ps up to 20 ns and every 200 ps from 1.0 to 3.4 ns after each CLK fall, and a step limit of 0.3 us in the sleep. The run has 28 CLK cycles in all, in the order below.

.. list-table:: Cycles of the bank bench
   :header-rows: 1

   * - Cycles
     - Access
   * - 3
     - reset into WAKE, one cycle there and one idle cycle in ACTIVE
   * - 8
     - writes of distinct words to rows 0 and 15 of every tile (A3, 35, 96 and 2B in row 0 of T0 to T3, D1, 6C, 4E and B5 in row 15)
   * - 2
     - the word of T1 in row 0 and the word of T2 in row 15 overwritten with their complements, so the three other words of each row must hold
   * - 4
     - SLEEP high for four CLK falls into RETAIN, then CLK stopped for 2 us
   * - 2
     - the wake request and the WAKE cycle
   * - 8
     - every written word read, each in another tile than the one before, checked just before the next CLK rise
   * - 1
     - the cycle in which the last read is checked

``scripts/bank_check.py`` reads the run with ``scripts/macro_check.py``'s judge and prints ``bit_errors``, ``retain_entry_errors``, ``ready_edge_errors`` and ``t_wake_ns`` (only when every read and the READY edge are right), and adds ``vddp_ramp_ns``, ``vvss_discharge_ns`` and ``vvss_active_max_mv``. The figures by corner are given in the table below.

No run of the bank bench has given its figures on the present design. The runs are listed in the table below, each with ``signoff sim signoff/davret64.toml bank --corner NAME -j 1`` and the design of the commit named.

.. list-table:: Runs of the bank bench
   :header-rows: 1

   * - Corner and commit
     - Result
     - CPU time
   * - tt 1.2 V 27 C, commit ff2b9b1
     - ran through; every read after the wake gave 00000000 (``bit_errors`` 33), ``retain_entry_errors`` and ``ready_edge_errors`` 0, ``vddp_ramp_ns`` 1.96; the column block had no VDD (item 13.3.9.1)
     - 29.8 min
   * - tt 1.2 V 27 C, commit f18e160
     - stopped at the 60-minute time-out
     - 60 min
   * - tt 1.2 V 27 C, commit 131cb5f
     - stopped at the 90-minute time-out
     - 90 min
   * - ff 1.32 V 70 C, commit 131cb5f
     - stopped at the 90-minute time-out
     - 90 min
   * - ss 1.08 V 0 C, commit 131cb5f
     - stopped with "timestep too small" at 8.68 ns, in the supply ramp (item 13.3.9.5)
     - 6.0 min

The rows ``bank_function`` and ``bank_wake_time`` therefore stand in ``signoff/pending``. A scratch run of a shorter stimulus (two writes, to row 0 of T0 and row 15 of T3, and their reads, 100 ns in all) had not finished after 30 minutes at tt under KLU with the column block powered. The same scratch run under the default solver, still at reltol 1e-3, ended in 16.8 CPU-minutes, and Q0 and Q1, the two outputs saved, read both words correctly (1 and 1 for 10100011, 1 and 0 for 10110101), with the write bitlines precharged to VDD. The read path of the whole bank therefore works on the present design, but the bank bench has not been run under the default solver.

13.3.6 Read energy
~~~~~~~~~~~~~~~~~~

``bench/bank_energy.sp`` holds ``davret64_core`` with the sequencer's outputs held in ACTIVE and its supplies ramped from 0 V. Word 53 (row 5 of tile 3, the tile farthest from the output stage) is written with 00000000 and read four times, and ``e_read_pj`` is the mean of the last three reads, each with its precharge, the worse of the two patterns of ``davret``'s energy bench at every corner (section 7.3). Every read is checked before a figure is printed.

At tt 1.2 V 27 C the bench gave 1.985 pJ, under the 2 pJ row and over the 1.4 pJ target, with a VDDP dip of 78.1 mV, in 26.9 CPU-minutes (9,193 Newton iterations, 54% of the time in factorization and 40% in device evaluation). That run was made on commit f18e160, with four ``footer`` cells in place of the footer of section 13.3.2, and a run on commit 131cb5f, with that footer, gave the same 1.9848 pJ and 78.10 mV in 24.1 CPU-minutes. Against ``davret``'s 1.15 pJ, every PRE_N edge now reaches the 32 read precharge gates of four tiles and the four ``wpre``, and each ``wpre`` drives the 16 write precharge gates of its tile in every cycle, selected or not. A first run in which the column block had no VDD (item 13.3.9.1) gave 1.463 pJ, so the VDD side of the column block draws about 0.5 pJ of every read. Holding the unselected tiles' write precharge on, in place of pulsing it, would save much of it.

13.3.7 Retention fail of the bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The command bench ``bank_model`` (``python3 -m model.bank``) runs, at each corner and with no result from another bench:

- the ``bank_sleep`` deck itself, for the bank's own VVSS and current,
- ``bench/model/bank_hold.sp``, the bank footer with 512 schematic bitcells in retention (write bitlines at VDD, wordlines and read bitlines at 0 V), once without mismatch and ten times with the kit's mismatch models at seeds 1 to 10,
- the hold butterflies of ``davret``'s model (``model.bench.hold_points``), 100 mismatched cell pairs at the corner's VDD, at the bank's cell supply and at fixed supplies below it.

The VVSS spread is taken from the ten mismatch samples of the footer deck. Their sigma is the sigma of VVSS, and their mean less the footer deck's own nominal point is added to the bank's VVSS as a shift, since the footer deck leaves out the periphery that the bank deck holds. The bank fails with the probability that any of its 512 bits has a hold SNM below zero, averaged over that VVSS distribution as ``davret``'s model does. The bench prints ``bank_fail_nines`` for the row ``bank_retention_fail`` (at least 9). Its ``cell`` key lists every cell of the bank deck.

The figures by corner are given in the table below (``bank_model``, commit 131cb5f).

.. list-table:: Retention fail of the 512-bit bank (bank_model)
   :header-rows: 1

   * - Corner
     - VVSS of the bank (mV)
     - Footer deck, nominal (mV)
     - Shift (mV)
     - Sigma (mV)
     - Cell supply (mV)
     - SNM mean, sigma (mV)
     - ``bank_fail_nines``
     - CPU time
   * - tt 1.2 V 27 C
     - 376.65
     - 378.34
     - 11.26
     - 4.73
     - 823.35
     - 350.31, 6.06
     - 518.7
     - 9.1 min
   * - ss 1.08 V 0 C
     - 386.19
     - 390.73
     - 10.56
     - 4.75
     - 693.81
     - 292.84, 7.39
     - 263.7
     - 11.2 min
   * - ff 1.32 V 70 C
     - 475.61
     - 475.97
     - 9.75
     - 5.24
     - 844.39
     - 333.75, 6.66
     - 473.5
     - 6.5 min

The footer deck lands within 4.6 mV of the whole bank's VVSS at every corner. The sigma of about 5 mV lies near half of ``davret``'s 8.3 to 9.1 mV over the hold row's samples. The bank's fail stays below 1e-263 at every corner, against the row's 1e-9. A run spends about 4.7 minutes on the bank's retention point at tt, 20 s on each footer deck and 36 s on the butterflies.

13.3.8 Whole pattern
~~~~~~~~~~~~~~~~~~~~

``make bank-full`` runs ``bench/bank_full.sp`` through the scratch configuration ``runs/bank_full.toml`` at tt 1.2 V 27 C. Its stimulus (``bench/bank_full_stimulus.spice``, 138 CLK cycles) resets the bank, writes the specification's pattern to all 64 words (10100011 at word 0, its complement at word 63, a checkerboard elsewhere, which runs on across the tile boundaries), sleeps 2 us with CLK stopped, wakes and reads every word. ``scripts/bank_check.py bank_full`` judges it as the bank bench.

It was started once on commit 131cb5f, beside three runs of the bank bench, and stopped after 61.5 CPU-minutes, before any read, to free its core for the clean-clone CI run, since at the speed of those runs the 138 cycles would take about five hours. It gave no result and was not run again.

13.3.9 Failures met
~~~~~~~~~~~~~~~~~~~

13.3.9.1 Column block without VDD
   The first whole-bank run at tt read 0 in every bit after the wake, and the first retention point at ff gave 185.7 nA. A scratch DC deck of ``bank_columns`` alone drew no current from VDD, and ngspice's expanded netlist showed the block's VDD devices on a node named {vdd}. This is the node limit of section 13.3.1. The top level now joins the block's VDD to a net of its own through a 0 V source. The write bitlines then precharged to VDD and the reads returned data, and the sleep current at ff rose to 210.1 nA with four ``davret`` footers, which led to section 13.3.2.

13.3.9.2 No retention point at ss 1.08 V 0 C
   The first bank sleep deck had neither the latch switches nor nodesets. At ss its first point failed dynamic and true gmin stepping and source stepping, and the transient operating point stopped with "timestep too small" after 7.2 CPU-minutes. With the column block still unpowered, nodesets on VVSS and the clamp strings alone failed in the same way in 9.6 CPU-minutes, and scratch runs with the default solver in place of KLU and with the latch switches alone had failed dynamic gmin stepping when they were stopped. Once the column block had its VDD, the deck without switches and nodesets failed at ff too. The latch switches together with nodesets on all 1024 storage nodes, VVSS, the strings, the write bitlines and WL_HOLD gave the point at ff and ss in 208 and 163 Newton iterations. With the clamp of 32 the first point at ss fell back to gmin stepping again, and a switch that holds VVSS at 0.47 V for the first point brought it back. At tt the first point then went to gmin stepping, and a Newton limit of 500 in place of 100 let Newton finish the first point there.

13.3.9.3 Whole-bank run over its time-out
   The first run with the column block powered ran past the bench's 60-minute time-out at tt, with five to seven other ngspice runs on the eight cores. The run before it, with the block unpowered, took 30 minutes (5,076 time points, 20,876 Newton iterations, 71% of the time in device evaluation). The time-out is now 90 minutes, and the runs at tt and ff passed it too. The scratch run of two writes and two reads took 10 minutes with the block unpowered and had not finished after 30 minutes with it powered, so the powered column block, and not the machine's load alone, slows the run. The energy bench, under the default solver at reltol 1e-4, took about the same time both ways (24.1 and 26.9 minutes), and the short scratch run under the default solver ended in 16.8 minutes, so KLU is the likely cause of the slowdown. Its cause within KLU is not found, and the bench still runs under KLU.

13.3.9.4 Energy bench under KLU
   A scratch copy of the energy bench under KLU, made while the column block had no VDD, had not finished after 30 minutes, where the same deck under the default solver took 24.1 CPU-minutes (8,253 iterations). The bench keeps the default solver, as ``davret``'s does (item 2.39).

13.3.9.5 Power-up stop at ss 1.08 V 0 C
   The bank bench stopped with "timestep too small" at 8.68 ns at ss, in the supply ramp, naming an internal gate node of a device of T3 (``n.xdut.xcore.xt3.x302.nsg13_lv_nmos#GP``), the signature of item 2.32. ``davret``'s macro bench passes there with the same breakpoints every 90 ps (item 2.27). A scratch copy of five cycles with breakpoints every 45 ps up to 20 ns had not reached its end at 70 ns after 30 minutes. The cause is not found.

13.3.9.6 Whole-pattern run stopped
   ``make bank-full`` was stopped after 61.5 CPU-minutes (ngspice's exit code -15), to free its core for the clean-clone CI run, because it would have needed about five hours (section 13.3.8).

13.3.10 Run times
~~~~~~~~~~~~~~~~~

The CPU time of every run named in this section is listed below, from the shell's ``time`` around ``signoff sim`` on a machine shared with five to ten other ngspice runs, so the figures are not comparable with section 3.

.. list-table:: CPU time of the bank's runs
   :header-rows: 1

   * - Run
     - CPU time
   * - ``bank_sleep``, tt, ss, ff
     - 4.5, 5.5 and 1.5 min
   * - ``bank_energy``, tt, on commits f18e160 and 131cb5f
     - 26.9 and 24.1 min
   * - ``bank_model``, tt, ss, ff
     - 9.1, 11.2 and 6.5 min
   * - ``bank``, tt, ss, ff
     - over 90 min at tt and ff (time-out), 6.0 min at ss (stopped)
   * - ``bank_sleep_split``, ff
     - 1.7 min
   * - ``bank_full``, tt
     - 61.5 min (stopped)

Without the bank bench the bank's own runs take about 65 CPU-minutes, over the 60 CPU-minutes that architecture section 10.3 gives the whole bank with the bench at three corners and the other parts' benches. A bank bench that runs past 90 minutes at one corner on this machine misses that budget by itself, and only a smaller circuit or far fewer time points could bring it in.

13.4 Status and run time
------------------------

The bank's cells, netlists, benches and configuration are built, and each bench has been run on its own through ``signoff sim signoff/davret64.toml BENCH --corner NAME -j 1`` at one or more corners, with the other parts' runs sharing the machine. ``signoff run signoff/davret64.toml`` has not been run whole, and the configuration is not part of CI. It runs with ``make bank-signoff``, and every row and the fault of the configuration stand in ``signoff/pending`` with the state that their bench runs reached. The state of each bench is given in the table below.

.. list-table:: State of the bank's benches
   :header-rows: 1

   * - Bench
     - Corners run
     - Result
     - CPU time of one run
   * - ``bank_decode``
     - tt, ss, ff, and the fault at tt
     - 0 pulses in unselected tiles and 0 missed pulses at each corner, 192 pulses with the fault (section 13.1)
     - 26 to 28 minutes
   * - ``bank_read``
     - ss at 0 and 70 C, tt, ff, and sf from a scratch configuration
     - access 1.426 ns at ss 1.08 V 0 C and 1.401 ns at 70 C, against 5 ns (section 13.2)
     - 3.4 to 3.7 minutes
   * - ``bank_sleep``
     - tt, ss, ff
     - 193.8 nA at ff 1.32 V 70 C, against 200 nA, VDDP at most 0.029 mV (section 13.3)
     - 1.5 to 4.9 minutes
   * - ``bank_energy``
     - tt
     - 1.985 pJ on the footer before its last change and 1.984 pJ on the final one, against 2 pJ (section 13.3)
     - 26.9 minutes
   * - ``bank``
     - tt, ff, ss
     - no figure on the present design: runs at tt and ff had not finished after 90 minutes, and at ss the power-up stopped at 8.7 ns (section 13.3.5)
     - over 90 minutes at tt and ff on a shared machine
   * - ``bank_model``
     - tt, ss, ff
     - ``bank_fail_nines`` 518.7, 263.7 and 473.5, against at least 9 (section 13.3.7)
     - 6.5 to 11.2 minutes

The configuration's runs together would take well over 400 CPU-minutes (three whole-bank runs of more than 90 minutes each, six decode runs with the fault's three, and the rest), against the plan's 60 CPU-minutes for the bank (davret architecture, section 10.3). With the whole-bank bench over 90 minutes a corner, followed by the fault's decode runs, the configuration alone would take about two hours of wall time after ``davret``'s 40, over CI's cut-off of 120 minutes, so it was not added to CI.

The time goes to different places in the two long benches. The decode bench holds 1,436 devices and no extracted tile, and spends 90% of its time evaluating them over 108,000 Newton iterations, because its 50 ps step limit holds over 1,290 ns. The whole-bank bench holds four extracted tiles in a matrix of 22,399 equations, and in its run at ss the factorization took 396 s against 250 s of device evaluation over 5,122 iterations, so each iteration cost about 130 ms. The levers that remain to be measured are the decode bench's step limit outside the edges of each cycle, the ordering and refactorization of the bank's matrix, and fewer cycles in the energy bench.

``make bank-full`` has no result yet (section 13.3.8).

A clean-clone run of ``.ci/run`` on commit 89f04a6, which adds the bank's blocks and benches but leaves every circuit and bench of ``davret`` as it was, was made while three to four runs of the bank's benches shared the machine, eleven to twelve ngspice runs on eight cores. ``array_core`` ended SIGNOFF PASS. ``davret`` ended SIGNOFF FAIL, because the macro bench at ff 1.32 V 70 C had not finished within its time-out of 30 minutes, and the rows ``function_corners``, ``retain_entry`` and ``wake_edges`` had no value there. The four other corners of the macro bench took 1,744 to 1,762 s each (57,126 to 59,637 iterations, as in section 3.4), so every corner ran about 1.6 times slower than in the run of commit c5f5c1c. The 23 other rows passed, and the four planted faults were caught. The run took 58 minutes 48 seconds of wall time and 315 CPU-minutes. The macro bench's time-out is now 60 minutes. The macro bench at ff 1.32 V 70 C was then run alone on the same clone (``signoff sim signoff/davret.toml macro --corner ff_1p32V_70C -j 1``) with one other ngspice run on the machine. It met every row there (0 bit errors, 0 entry and READY edge errors, wake 18.24 ns) in about 20 minutes. The whole CI was not run again.
