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
