Design review
=============

The plan of alertbias was reviewed by reading, before any design work, and again
later on a second reading of the plan and the specification. The first cut was
then read as netlists, benches and waveforms and run at the sign-off corners and
the crossings (rows 11 to 13). Each finding that held is kept here with its
failing case, its severity, the fix and the test or run that covers it. A covering item that does not exist yet is listed in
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
       supply_up and mismatch_up; ``make corners`` runs every row with the
       ``sf`` and ``fs`` libraries at -40 C and 1.62 V.
   * - 2
     - The up loop's NMOS-input amplifier cannot pull its output down to the
       PMOS cascode gate at ``ss_cold``, so the loop does not regulate.
     - high
     - lvt PMOS loads, an lvt PMOS cascode in deep weak inversion with its
       n-well on its own source, and an ``nfet_01v8`` input pair. At least
       100 mV of margin at ``ss_cold`` and 50 mV at the crossings.
     - ``stab`` prints ``loop_gain_up_db`` beside ``pm_up_deg``; rows
       phase_margin_up and error_up at ``ss_cold``; ``make corners``.
   * - 3
     - The units sit in the knee, where gds/ID reaches 1 /V. A 40 dB amplifier
       whose output sits far from its diode node leaves millivolts of offset,
       which costs up to 0.12% on ``iout_up``.
     - medium
     - Every load diode matches the gate voltage its amplifier drives within
       50 mV, every amplifier has 50 dB or more, and gds/ID stays at or below
       0.5 /V.
     - error rows at every corner and the 0.05% stretch rows; ``stab`` prints
       each loop's DC gain. The 50 dB rule is not met (30.5 dB to 45.2 dB at
       the sign-off corners in ``signoff run``, 21.4 dB at worst in
       ``make corners``, schematic with the extracted ``up_core``) and stands
       in ``signoff/pending`` after three recorded attempts
       (``doc/notes/amplifier-gain.md``), while every error row is met
       because the load diodes track their gates. The model bench prints each
       loop's VDS error and its part of every output's error.
   * - 4
     - Sizes taken from typical tables give a true 3-sigma near 1.31% at
       ``ss_cold``, so a 50-sample estimate can exceed 1.5%.
     - medium
     - Matched pairs are sized for gm/ID 8 at ``ss_cold`` and each amplifier's
       offset is held to 0.10% of the output.
     - row mismatch_up (50 samples at ``ss_cold``); ``make mc-lowv`` runs 200
       samples and records them in ``doc/results/mc-lowv.md``.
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
       compliance_5u and compliance_2u5. After the fix of row 13 they read
       0.078% at ``ff_hot`` and 0.086% at worst over the crossings
       (``make corners``, schematic with the extracted ``up_core``). The
       model carries the cascode's VGS shift and prints the divided pair's
       error at 1 V with ``iout_dn`` at 0.45 V: 0.054%, 0.050% and 0.073% at
       tt, ``ss_cold`` and ``ff_hot`` (``make model``, model).
   * - 8
     - A standard-threshold PMOS input pair at ``vdn_ref`` leaves its tail no
       VSD at 1.62 V.
     - high
     - PMOS-input pairs, tails and the bias diode were made lvt. Row 14 later
       showed that an lvt pair leaves the sense device in triode at skewed
       process and 85 C. The pairs are now ``pfet_01v8`` W=100 L=1 with their
       n-well on their own tail, whose weak inversion keeps the VSG at 1.11 V
       at worst (sf, -40 C, 1.62 V), and the tails and bias diode stay lvt.
     - rows phase_margin_feed and phase_margin_dn at every corner of the
       grid; the project's rows sat_feed_pair and sat_dn_pair; ``stab``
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
     - the ``layout`` command bench of ``signoff/up_core.toml`` computes each
       group's source resistance from the drawn geometry and the kit's sheet
       and via resistances, and the project's row source_wiring holds the
       error under 0.01%. Each column of the array holds one reference and
       one mirror unit on the same point of the bus with identical straps, so
       it reads 0 ohm and 0%.
   * - 10
     - With ``iout_dn`` left open, the down loop loses its drain and drives
       ``gc_dn`` to the top of its range, so ``iout_5u`` at 1 V reads 1.4% to
       1.8% high (``compliance`` bench in ``make corners``, schematic with the
       extracted ``up_core``). Every locked row loads ``iout_dn`` and cannot
       see it.
     - medium
     - The pin table states that ``iout_dn`` must be loaded and held at 0.45 V
       or more whenever the divided pair is used. A sense leg of its own would
       cost the divided pair its match to ``iout_dn`` when the outputs sit at
       different voltages, so the architecture is kept.
     - the ``compliance`` bench prints ``open_dn_5u_pct`` and
       ``open_dn_2u5_pct``, kept as stretch rows that are printed every run.
   * - 11
     - At ``ss_cold`` the sunk outputs sat at 0.347 V to 0.372 V instead of
       0.45 V, because their ``pfet_01v8`` load diodes need 1.27 V of VSG and
       the bench supplies clamped at ``vdd``. The error, supply, wake and ramp
       rows at ``ss_cold`` were measured off the specification's point.
     - high
     - The sunk loads and their replicas are ``pfet_01v8_lvt`` diodes with the
       body on their own source, which a 1.62 V stage holds at 0.45 V. Every
       figure at ``ss_cold`` was measured again.
     - ``dc`` prints ``vc_up_v``, ``vc_dn_v``, ``vc_5u_v`` and ``vc_2u5_v``, and
       the project's rows compliance_point_up, _dn, _5u and _2u5 hold each to
       0.45 V within 5 mV in ``signoff run`` and in ``make corners`` at the
       crossings. They read 0.4493 V to 0.4498 V.
   * - 12
     - The ``stab`` bench drove each cascode gate from an ideal source through
       an inductor break, which took the array's 3.5 pF to 3.8 pF of cascode
       gates off the down amplifier's output. The down loop's crossover read
       3.64 MHz at tt where the true loop crosses at 0.87 MHz (``stab`` bench
       before and after the change, ``signoff sim`` at tt, schematic), and its
       MIM was sized on the wrong loop.
     - medium
     - Each loop is measured by Tian's method at the same ``ga``/``gc`` break,
       with both sides loaded, and the MIMs were sized again: 0.65 pF on the
       feed loop and 0.2 pF on the down loop, whose crossover the cascode
       gates set.
     - rows phase_margin_up, phase_margin_feed and phase_margin_dn (63.3 deg
       at worst over the corners and crossings, ``make corners``); the tests of
       ``alertbias.measure.tian_loop_gain`` with a loop of known margin and a
       non-unilateral break.
   * - 13
     - The divided pair's compliance error was 0.107% at ``ff_hot``, and
       0.111% and 0.123% at the 85 C crossings.
     - medium
     - The case was taken to be the cascodes' room above ``vdn_ref``. A run
       with the reference self-cascode varied showed the opposite. Lowering
       ``vdn_ref`` raised the error to 0.22% to 0.40% at ``ff_hot``
       (``compliance`` bench, ``signoff sim`` at ``ff_hot``, schematic), because the units' gds/ID
       rises faster than the cascodes' knee term falls. The self-cascode is
       now W=20 L=1, which sets ``vdn_ref`` at 0.28 V to 0.36 V and the units'
       gds/ID at 0.16 /V to 0.20 /V, and the array's cascodes are W=100 L=4,
       which give back the down amplifier's margin.
     - the project's rows compliance_5u and compliance_2u5 at every corner and
       crossing (0.078% at ``ff_hot``, 0.086% at worst, ``make corners``); the
       attempts are recorded in ``doc/notes/div_array-cascode.md``.
