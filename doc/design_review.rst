Design review
=============

The plan of alertbias was reviewed by reading, before any design work, and again
later on a second reading of the plan and the specification. Each finding that
held is kept here with its failing case, its severity, the fix and the test or
run that covers it. A covering item that does not exist yet is listed in
``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A standard-threshold PMOS turnaround needs about 1.4 V of VSG at -40 C,
       which leaves ``vgp`` near 0.2 V at 1.62 V. The feed loop then rails and
       the sourced output loses its accuracy.
     - high
     - The turnaround units are ``pfet_01v8_lvt``. An NMOS follower driving
       ``vgp`` is kept as the fallback.
     - ``dc`` prints ``vgp_v`` and ``vds_feed_cascode_v``; rows error_up,
       supply_up and mismatch_up; ``make crossings`` runs ``dc`` and ``stab``
       with the ``sf`` and ``fs`` libraries at -40 C and 1.62 V.
   * - 2
     - The up loop's NMOS-input amplifier cannot pull its output down to the
       PMOS cascode gate at ``ss_cold``, so the loop does not regulate.
     - high
     - lvt PMOS loads, an lvt PMOS cascode in deep weak inversion with its
       n-well on its own source, and an ``nfet_01v8`` input pair. At least
       100 mV of margin at ``ss_cold`` and 50 mV at the crossings.
     - ``stab`` prints ``loop_gain_up_db`` beside ``pm_up_deg``; rows
       phase_margin_up and error_up at ``ss_cold``; ``make crossings``.
   * - 3
     - The units sit in the knee, where gds/ID reaches 1 /V. A 40 dB amplifier
       whose output sits far from its diode node leaves millivolts of offset,
       which costs up to 0.12% on ``iout_up``.
     - medium
     - Every load diode matches the gate voltage its amplifier drives within
       50 mV, every amplifier has 50 dB or more, and gds/ID stays at or below
       0.5 /V.
     - error rows at every corner and the 0.05% stretch rows; ``stab`` prints
       each loop's DC gain. The 50 dB rule is not met (29 dB to 45 dB at the
       sign-off corners in ``signoff run``, schematic) and stands in ``signoff/pending``, while every error
       row is met because the load diodes track their gates.
   * - 4
     - Sizes taken from typical tables give a true 3-sigma near 1.31% at
       ``ss_cold``, so a 50-sample estimate can exceed 1.5%.
     - medium
     - Matched pairs are sized for gm/ID 8 at ``ss_cold`` and each amplifier's
       offset is held to 0.10% of the output.
     - row mismatch_up (50 samples at ``ss_cold``); ``make mc-lowv`` with 200
       samples is not built yet and is listed as pending.
   * - 5
     - A start-up leg that pulls ``vgp`` whenever it is near ``vdd`` stays on in
       sleep and costs about 15 uA.
     - high
     - The leg is a keep-alive of about 0.1 uA, on only in sleep, with under
       1 nA of leakage into ``vgp`` when awake.
     - row sleep_current at ``ff_hot``; row wake_pd at every corner; row
       error_up at ``ff_hot``.
   * - 6
     - In the ramp bench the load supplies leave the rails while ``vdd`` is low,
       and an ideal reference charges ``vgn`` before the ramp.
     - medium
     - Load bodies on their own sources, load supplies clamped between ``vss``
       and ``vdd``, and a reference current that rises with the supply.
     - row wake_ramp at every corner.
   * - 7
     - The divided pair has no loop of its own. With ``iout_5u`` at 0.9 V and
       ``iout_dn`` at 0.45 V its cascode VGS falls and the current rises by up
       to 0.45%, which no locked row sees.
     - medium
     - The divided pair's cascodes are long enough to hold the error under
       0.1% from 0.45 V to 1 V.
     - the ``compliance`` bench, both orders, with the project's rows
       compliance_5u and compliance_2u5. They read 0.107% at ``ff_hot`` in ``signoff run``
       (schematic), which stands in ``signoff/pending``.
   * - 8
     - A standard-threshold PMOS input pair at ``vdn_ref`` leaves its tail no
       VSD at 1.62 V.
     - high
     - PMOS-input pairs, tails and the bias diode are lvt.
     - rows phase_margin_feed and phase_margin_dn at ``ss_cold``; ``stab``
       prints each loop's DC gain.
   * - 9
     - The extracted ``up_core`` is simulated with capacitance only. About
       12.5 ohm of unequal source wiring between the PMOS reference and
       mirror units moves ``iout_up`` by 0.1%, which such an extraction cannot
       see, so the extracted row would pass a drawn error.
     - high
     - The drawn core must be simulated with the resistance of its ``vdd`` and
       source wiring, from Magic's resistance extraction or computed from the
       drawn geometry, and both groups are fed symmetrically in metal.
     - the drawn ``up_core`` and its ``core`` bench are not built yet; the rule
       stands in their row of ``signoff/pending``.
   * - 10
     - With ``iout_dn`` left open, the down loop loses its drain and drives
       ``gc_dn`` to the top of its range, so ``iout_5u`` at 1 V reads 2.0% to
       2.1% high (``compliance`` bench, schematic). Every locked row loads ``iout_dn`` and cannot see it.
     - medium
     - The pin table states that ``iout_dn`` must be loaded and held at 0.45 V
       or more whenever the divided pair is used. A sense leg of its own would
       cost the divided pair its match to ``iout_dn`` when the outputs sit at
       different voltages, so the architecture is kept.
     - the ``compliance`` bench prints ``open_dn_5u_pct`` and
       ``open_dn_2u5_pct``, kept as stretch rows that are printed every run.
