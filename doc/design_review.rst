.. ============================================================================
.. design_review.rst : faults found in the plan and their cover
.. ============================================================================

=======================
davret plan review
=======================

1. Findings
===========

The plan was reviewed before design work by reading and hand calculation, with no simulation. A second review of the plan added the cases S1 to S3, which were run on the built design. A review of the first cut added D1 to D5, and a review of the changed plan added C1 to C5. A review of the signed-off macro and of the plan for its retention state, keeper and 64-word bank found the sign-off time budgets open (B4), a keeper that no row could see (V1), a retention point that was not unique (V2), a clamp of one minimum device (V3), a wake row that never wakes from retention at its own corner (V4), a coupling from WBLB to RBL (V5), bitline holders that would power VDDP (B1), a saving from the holders far below the plan's (B2), a VVSS window that fails at fs (B5), a keeper test that could not fail (B6) and a planted tile-select fault that no whole-bank run could catch (B3). Each finding is listed below with its failing case, its severity, the fix taken and the test or run in this project that would fail if the fault came back.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One CLK edge closes the latch, drops the wordline and starts the precharge. At ff 1.32 V a precharged RBL passes the sense trip in about 0.15 ns, so every read 0 is latched as 1, and a write is read back through its own bitlines.
     - serious
     - ``phase`` closes the latch first, then drops WCLK and RCLK, and starts the precharge at least 0.3 ns after the wordlines are low. The precharge ends before the wordlines rise.
     - ``decoder`` bench (``t_nonoverlap_fall_ns``, ``t_lat_before_rwl_ns``) at ff; ``read`` bench, which contains ``phase``; ``macro`` bench, which checks Q just before the next CLK rise (``bit_errors``).
   * - R2
     - A macro that cannot overwrite a stored value in one direction still reads the pattern back after a power-up that sets every cell alike.
     - serious
     - The macro bench writes the complement of the pattern first, then the pattern, so every cell flips both ways.
     - ``macro`` bench (``bit_errors``); ``test_committed_expectations_read`` checks the read list that the stimulus generator writes.
   * - R3
     - An ``adc_bridge`` with ``in_low`` below ``in_high`` passes an unknown, and Icarus steps the sequencer twice on one CLK fall. READY comes one cycle early and the wake time reads 10 ns short.
     - serious
     - Every bridge into ``d_cosim`` has ``in_low`` equal to ``in_high``. The macro bench counts CLK falls between the wake request and READY.
     - ``macro`` bench (``ready_edge_errors``, own row ``wake_edges``); ``test_ready_one_edge_early_is_caught``.
   * - R4
     - At ff 1.32 V 70 C a periphery with one off device in every path leaks 105 to 240 nA in retention.
     - serious
     - The periphery runs from VDDP behind one header PMOS that opens in retention. The wordlines are clamped from VDD and the Q driver has two off devices in series. Off currents were measured before sizing.
     - ``devices`` bench; ``sleep`` bench (``i_sleep_na``) at ff 1.32 V 70 C.
   * - R5
     - 100 hold samples at five corners, each re-solving the whole array at every butterfly point, take 170 to 250 core-minutes.
     - serious
     - Each sample solves VVSS once with the whole array, then sweeps the butterfly of one more cell biased at that VVSS.
     - ``hold`` bench, whose run time is recorded in the design notes.
   * - R6
     - About 265 cycles of the whole macro, 200 of them sleeping with CLK running, take about 16 minutes a corner.
     - serious
     - CLK stops in retention. The macro bench has a 10 minute budget (its ``minutes`` key).
     - ``macro`` bench time in the design notes.
   * - M1
     - The transparent latch passes the precharged RBL to Q at the start of every read, so an access time timed on any edge can read near zero.
     - moderate
     - ``t_access_ns`` is timed on the falling Q of a read 0 after a read 1. The datasheet states that Q may show 1 before the access time.
     - ``read`` bench.
   * - M2
     - A read in the cycle that samples SLEEP is lost when isolation forces Q low a few hundred ps after the latch closes.
     - moderate
     - The DRAIN state keeps Q valid for one cycle before ISOLATE.
     - ``macro`` bench, which reads word 7 in the cycle that samples a SLEEP pulse and checks it at the next CLK rise.
   * - M3
     - A one-cycle SLEEP pulse walks through every entry state before waking, 39 ns plus output delay at ss 0 C.
     - moderate
     - DRAIN and ISOLATE return to ACTIVE and GATE goes to WAKE when SLEEP is low.
     - ``rtl/sequencer.sv``; ``macro`` bench with its one-cycle SLEEP pulse during a read.
   * - M4
     - A clock running in RETAIN costs about 1.3 uA at ff.
     - moderate
     - CLK may stop low in RETAIN. The sleep current is the static one.
     - ``sleep`` bench (CLK held low); the datasheet gives the condition.
   * - M5
     - At ss 0 C a 2 us sleep never reaches the retention point, so the wake row would never wake from retention at its own corner.
     - moderate
     - The macro bench sleeps a second time for 1 ms, and ``t_wake_ns`` is the longer wake.
     - ``macro`` bench (``vvss_wake2_mv``, ``vddp_wake2_mv``).
   * - M6
     - While VDDP ramps on wake, an unpowered row gate can lift a wordline.
     - moderate
     - The wordline clamps follow WL_HOLD, the complement of ACC_EN, and stay on until ACTIVE.
     - ``rowdriver`` clamps; ``macro`` bench reads after each wake.
   * - S1
     - Only the leaf cells are drawn and checked, so a tiled array with a wrong mirror offset (a WWL touching the next RWL, a broken VVSS) passes every bench.
     - serious
     - The whole drawn core (array, RBL precharge and keepers) is listed as a drawn block with its own DRC, LVS and extraction, and the read bench takes its critical column and worst row from that extraction.
     - ``signoff/array_core.toml`` (DRC, LVS, own row ``core_rbl_margin``); planted fault ``vvss_strap_gap``, caught by LVS; ``read`` bench on the extracted core.
   * - S2
     - No pin shows RETAIN. A host that stops CLK when READY falls leaves the sequencer in DRAIN, with footer and header on, and the sleep current far above its limit.
     - serious
     - The port table states that CLK must run through the fourth falling edge that samples SLEEP high. The macro bench stops CLK straight after that edge and checks that FOOT_ON is low.
     - ``macro`` bench (``retain_entry_errors``, own row ``retain_entry``); ``test_footer_left_on_is_caught``.
   * - S3
     - At ss 0 C the 1 ms sleep may end before VDDP and the bitlines have collapsed, so a header too weak to restore VDDP from its settled level passes.
     - moderate
     - The case holds: at ss 1.08 V 0 C the macro bench ends its 1 ms sleep with VDDP at 749 mV, against 91 mV at the DC retention point. A wake bench now starts from that DC point (VDDP, VVSS and the bitlines where their leakages settle, the pattern held by bench switches that open at 1 ns), steps the sequencer's outputs at the CLK falls of WAKE and ACTIVE, and reads every word. At ss 0 C it wakes from VDDP at 91 mV with no bit error, in 18.4 ns.
     - ``wake`` bench, own row ``settled_wake`` at every corner.
   * - D1
     - A, D, WE and RE feed the row gates and write drivers directly, so they must hold until the wordlines fall, about 1 ns after CLK fall at ss 1.08 V 0 C. A host that launches them from flip-flops on the same CLK rise changes the address during the access.
     - serious
     - Fourteen input latches on VDDP capture A, D, WE and RE at CLK rise. One enable, the NOR of CLK, WCLK and RCLK, keeps them shut from CLK rise until both wordline clocks are low, so a new address never reaches a row gate while a wordline is still falling. The port table asks for 1.0 ns of setup and 0.3 ns of hold.
     - ``inputs`` bench at every corner, own row ``input_capture``: every input is valid only from 1.0 ns before to 0.3 ns after CLK rise and carries its complement outside that window.
   * - D2
     - The hold and drv benches defined their own half-cell with the bitcell's sizes typed in, so a resized pull-down in the bitcell changed the array but neither ``snm_mv`` nor ``drv_mv``.
     - serious
     - Both butterflies now come from two ``bitcell`` instances, one with Q forced by the swept source and one with QB forced. A scratch run with the pull-downs halved moved ``snm_mv`` (design notes, section 7.1).
     - ``hold`` bench (row ``hold_snm``) and ``drv`` bench (row ``drv``); the scratch run in the design notes.
   * - D3
     - VDDP dipped by 135 mV (11.3% of VDD) at tt 1.2 V 27 C when the bitlines precharge after a read that discharges every RBL, with only wiring and junction capacitance on the rail.
     - moderate
     - The ``decap`` cell adds about 1.6 pF of NMOS gate capacitance on VDDP in ``davret_core``. Its gate sits on VDDP, which collapses in retention, so it adds nothing to the sleep current.
     - ``energy`` bench (``vddp_dip_mv``) at every corner, recorded in the design notes; ``wake`` bench (rows ``settled_wake`` and ``settled_wake_time``); ``sleep`` bench (row ``sleep_current``).
   * - D4
     - Repeated reads of an all-zero word discharge every RBL but leave Q at 0 after the first read, so the output stage's energy was never counted.
     - moderate
     - The energy bench prints ``e_read_pj`` as the worse of repeated reads of that word (``e_read_zero_pj``) and alternate reads of two complementary words (``e_read_toggle_pj``), and prints both parts. Every read is checked before a figure is printed.
     - ``energy`` bench (row ``read_energy``).
   * - D5
     - Four benches repeated the pin drivers and Q loads, and the hold bench kept its own pattern and a stricter check loop beside the shared one, so a fix to one copy missed the others.
     - moderate
     - One include (``bench/pins.spice``) holds the pin drivers, the Q and READY loads and the drivers of the sequencer's outputs. One generated check holds every storage node within 0.1 V of its own rail, and a measure that fails counts as an error.
     - ``tests/test_pattern.py``, which runs the generated check in ngspice on known node voltages; ``hold`` and ``sleep`` benches (``retention_errors``, ``settle_errors``).
   * - C1
     - The macro bench's 1 ms sleep set the CI wall time, and at ss 0 C it no longer reaches the retention point, which the ``wake`` bench already covers.
     - moderate
     - The ``wake`` bench's ``t_wake_ns`` from the DC retention point is an own row at every corner. The 1 ms sleep moved to ``make long-sleep``, whose results are recorded in the design notes. The macro bench in CI keeps the 2 us sleep and the SLEEP pulse.
     - ``wake`` bench (own row ``settled_wake_time``); ``make long-sleep`` (design notes, section 7.4).
   * - C2
     - A host that launches SLEEP and the next access from the same CLK rise has that access captured in DRAIN, where it is silently not performed. READY returns at the sampling edge when the request is withdrawn in DRAIN or ISOLATE, not two edges later.
     - moderate
     - The README states both rules. The macro bench presents a write of the complement of word 8 at the rise that DRAIN ignores and reads word 8 in the next cycle. It withdraws SLEEP in DRAIN, ISOLATE, GATE and RETAIN, and checks each READY edge against the state left.
     - ``macro`` bench (``ignored_write_errors`` within ``bit_errors``, and ``ready_edge_errors``, own row ``wake_edges``); ``test_changed_word_after_ignored_write_is_caught``, ``test_drain_return_one_fall_late_is_caught``, ``test_gate_return_one_fall_early_is_caught``.
   * - C3
     - The wake bench was planned on the drawn block, while a wake needs the footer, header, decoder and output stage that the drawn block leaves out.
     - moderate
     - The drawn block is named ``array_core`` and holds the array with its read sense. The ``wake`` and ``inputs`` benches instantiate ``davret_core``, the whole transistor macro without the sequencer, which contains ``array_core``.
     - ``wake`` and ``inputs`` benches at every corner.
   * - C4
     - The sleep budget summed to 150 nA against its 120 nA target, the header's share used the leakage of the wrong length, and the energy budget left out the input latches.
     - moderate
     - The budgets of the architecture (section 5) were rebased on the first cut's measured figures.
     - ``sleep`` bench (``i_sleep_na``) at ff 1.32 V 70 C and ``energy`` bench (``e_read_pj``) at tt, with the input latches and decoupling in the circuit.
   * - C5
     - About 1 pF of decoupling would leave the precharge dip on VDDP near 11 to 12% of VDD at tt and ss.
     - moderate
     - The ``decap`` cell adds about 1.6 pF. The dip is now 85.7 mV (7.1%) at tt and at most 5.4% at the other corners (design notes, section 7.2).
     - ``energy`` bench (``vddp_dip_mv``); ``wake`` bench (own rows ``settled_wake`` and ``settled_wake_time``) for the slower VDDP ramp.
   * - B4
     - 170 CPU-minutes for ``davret`` and 90 for the bank exceed the 240 that eight cores give in 30 minutes, and at the measured packing of 86% even 170 alone take about 25 minutes. A whole-bank run of about 38 cycles on about 6,050 devices costs about 33 minutes a corner at the speed of the signed-off benches.
     - serious
     - Every bench writes ngspice's resource use and ``make run-times`` tabulates it. The macro bench restores trtol under ``d_cosim`` and spaces its breakpoints, the hold bench solves VVSS on a schematic array and sweeps its butterfly in a circuit of its own, and the read, model, drv, core, sleep, wake and inputs benches take the step limits, solvers and sweeps of design notes section 3.2. The clean-clone run of commit 43bcfe4 took 23 minutes 14 seconds and 166 CPU-minutes, which meets the 25 minutes but misses the 140 CPU-minutes by 26. The hold bench (29.1 against 15) is held by the fixed setup of its 1,046 devices, and the read bench (25.9 against 20) by device evaluation at reltol 1e-4 (design notes section 3.3). The bank's budget of 60 CPU-minutes and 30 cycles stands for its own work.
     - clean-clone ``.ci/run`` of commit 43bcfe4 (design notes section 3.3); ``make run-times`` on any sign-off run.
   * - V1
     - At 100 MHz a read 1 still sits within about 1 mV of VDDP at the sense instant, so the RBL margin is VDDP less the trip whatever the keeper does. A scratch read at ff 1.32 V 70 C with column 7's keeper deleted from the extracted core gave a larger margin (515.4 against 495.0 mV), and the model agreed within 0.1 to 0.3% by construction.
     - serious
     - The keeper is shown at DC. The ``keeper`` bench holds RWL15 and CLK high on the extracted core with the selected cell storing 1 and the 15 others conducting, and prints RBL less the sense trip. The model computes the keeper's hold point at the same condition from its block currents.
     - ``keeper`` bench, own row ``keeper_hold`` at ff 1.32 V 70 C; ``model`` bench, own row ``model_keeper``; planted fault ``keeper_removed``, which must fail ``keeper_hold``.
   * - V2
     - In RETAIN the write bitlines and VDDP float, and the latches on a collapsed VDDP settle in states that the solver picks: at ss 1.08 V 0 C the DC point lands at VVSS 137 or 257 mV, and at ss 1.32 V 0 C no operating point is found.
     - moderate
     - The write precharge moved to VDD and is held on in RETAIN by its gate ``wpre`` (PRE_N AND FOOT_ON), so WBL and WBLB sit at VDD; a clamp in the header holds VDDP at VSS. The sleep bench solves the retention point from two opposite forced states of every VDDP-domain latch and keeper loop (design notes section 10).
     - ``sleep`` bench, own rows ``retention_unique`` (the two points within 1 mV) and ``retention_vddp`` at every corner; ``make crossings`` at ss 1.32 V 0 C.
   * - V3
     - VVSS was set by one diode of 0.15 by 0.13 um, whose sigma(Vt) of about 28 mV spread VVSS from 97 to 362 mV over the hold runs.
     - moderate
     - The clamp is a string of 16 devices of 0.15 by 0.13 um in series with every gate on VVSS, 16 times the old gate area, which also raises VVSS by about 120 mV. Over the 100 hold samples of each corner the sigma of VVSS is 7.8 to 9.1 mV in the clean-clone run of commit c5f5c1c, against 16.2 to 29.6 mV with the single device in the clean-clone make check of commit 0edf752 (design notes sections 10.5 and 11.3).
     - ``hold`` bench (row ``hold_snm``, 100 samples at every corner); ``model`` bench (VVSS spread of ten samples, own row ``retention_bank_fail``); design notes section 11.
   * - V4
     - After the macro bench's 2 us sleep at ss 1.08 V 0 C, VVSS is at -12 mV and VDDP at 1.075 V when the wake request comes, so the binding wake row never wakes from retention at its own corner.
     - moderate
     - None to the row, which the specification defines on the 2 us sleep. The settled case is covered from the DC retention point, as recorded for M5.
     - ``wake`` bench, own rows ``settled_wake`` and ``settled_wake_time`` at every corner; ``make long-sleep``.
   * - V5
     - In the extracted core RBL7 has 6.6 fF of its 16.5 fF to WBLB6 on Metal2 at 0.21 um, so a write of 1 in the neighbouring column kicks RBL down by about 0.3 VDD. No read is sensed in a write cycle, so no data error follows.
     - minor
     - None now. A later drawing of the core mirrors alternate columns so that RBL sits beside a supply line.
     - none. No bench writes column 6 while RBL7 is sensed, since no read is sensed in a write cycle.
   * - B1
     - Bitline holders beside a precharge PMOS on VDDP power VDDP back up through that PMOS (VDDP 1.16 V and 757 nA at ff 1.32 V 70 C in a scratch run).
     - serious
     - The precharge device itself is the holder: MPL and MPR of ``wcol`` sit on VDD, source and NWell, with their gate from the VDD domain, and nothing feeds VDDP in RETAIN.
     - ``sleep`` bench, own row ``retention_vddp`` (VDDP at most 100 mV at every corner); ``decoder`` bench for the precharge's edges against WCLK and the wordlines (design notes section 10.2).
   * - B2
     - With the holders emulated at ff 1.32 V 70 C the sleep current fell only from 79.0 to 74.2 nA, because the current through the off pull-downs into VVSS is untouched by the holders.
     - serious
     - The clamp string raises VVSS to about 350 mV at ff, which cuts the current into VVSS by about 7 nA. With the held bitlines and the clamp together the sleep current at ff 1.32 V 70 C fell from 79.0 to 69.4 nA, against a target of 60 nA, and at tt 1.2 V 27 C it rose from 2.66 to 2.70 nA, against 1.6 nA, because the held write bitlines leak through the write stacks. Neither target is met. The off pull-ups of the bitcell carry 22.5 nA at ff, which VVSS barely moves, and the VDD-side control 18.3 nA (design notes section 11.5).
     - ``sleep`` bench (row ``sleep_current``) at ff; ``make sleep-split`` (design notes section 11).
   * - B3
     - With TSEL dropped from the local write wordline gate, every write also raises the write wordline of the same row in the three other tiles, whose bitlines stay precharged. Each of their cells is only half-selected: a 4.5 ns half-select peaks at 0.11 V (ss 1.08 V 0 C) to 0.22 V (ff 1.32 V 70 C) on the low node and recovers, so a whole-bank run reads no bit error.
     - serious
     - A short bench of the tile decoder and local drivers with their wordline loads steps every address through a write and a read and counts local wordline pulses in unselected tiles. The planted fault drops TSEL from the local write wordline gate of ``lwdrv``.
     - ``bank_decode`` bench of the bank's configuration (own rows ``bank_unselected_pulses`` and ``bank_selected_pulses``); planted fault ``tsel_dropped``, which must fail ``bank_unselected_pulses``.
   * - B5
     - A VVSS window of 0.15 to 0.35 V fails at fs even with the spread halved: the mean there was 151.8 mV with 45 of 100 samples below 150 mV.
     - moderate
     - No window is imposed as a row. VVSS's mean and range are given at every corner in the datasheet, and the hold SNM and the sleep current judge the clamp.
     - ``hold`` bench (row ``hold_snm``); ``sleep`` bench (row ``sleep_current``).
   * - B6
     - With I_leak 4.80 nA, C_RBL 22.05 fF and the trip at 822.5 mV at ff 70 C, RBL with no keeper falls only 218 mV in 1 us, so a 1 us keeper test cannot fail.
     - minor
     - The keeper is tested at DC, with a planted fault that removes it.
     - ``keeper`` bench (own row ``keeper_hold``); planted fault ``keeper_removed``.
   * - W1
     - Wake benches drop SLEEP 8 ns before the sampling CLK fall; a request just after a fall waits almost a period more.
     - minor
     - Documents state the phase; the stretch wake row fails there.
     - none; no bench requests just after a fall.
