Design review
=============

The plan of alertbias was reviewed by reading, before any design work, and again
later on a second reading of the plan and the specification. The first cut was
then read as netlists, benches and waveforms and run at the sign-off corners and
the crossings (rows 11 to 13). The landed design was later run at skewed process
at 85 C, and its model and datasheet code were read (rows 14 to 19). The plan's
Trim DAC section was reviewed by reading (rows 26 to 36), rows 37 and 38
cover the trim logic's flow and the DAC in the model, and row 39 the load
behind the trim settling figures. Rows 20 to 25 concern
the drawing of the blocks; their fixes are not built yet and stand in
``signoff/pending``. In rows 26 to 36 the failing case quotes the figures of
that reading; the figures in the last column come from ``signoff run
signoff/corners.toml`` (``make corners``, schematic with the extracted
``up_core``), save where a row names another run. Each finding that held is kept here with its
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
   * - 14
     - With ``fs`` at 85 C and 1.62 V the down amplifier's sense device sat
       66 mV inside triode and the feed pair's output device 11 mV, so the
       down loop kept 6 dB and the feed loop 15 dB of gain, and ``iout_up``
       read 0.0865% against the 0.05% stretch row. The sign-off corners and
       crossings did not hold that corner.
     - high
     - The corners are the full grid of 17, run whole in CI. Both
       PMOS-input pairs are ``pfet_01v8`` W=100 L=1 with their n-well on their
       own tail, whose higher threshold in weak inversion leaves the sense
       device far above saturation (``doc/notes/skewed-hot-headroom.md``).
     - ``signoff/corners.toml``; the ``dc`` bench prints ``sat_*_mv`` and the
       project's rows sat_up_pair to sat_dn_load hold them to 50 mV, and
       loop_gain_up, loop_gain_feed and loop_gain_dn to 26 dB, at every
       corner. Worst over the grid: 84.7 mV (up pair, sf, -40 C, 1.62 V),
       270 mV (down pair) and 324 mV (feed pair); loop gains 36.7 dB to
       47.6 dB; ``iout_up`` 0.0051% and the sunk outputs 0.0018% at worst
       (``signoff run signoff/corners.toml``, schematic with the extracted
       ``up_core``).
   * - 14b
     - At the same corner the divided pair's compliance rows read 0.1013%
       against 0.1%.
     - medium
     - The same repair. The down loop regulates again there, and the
       divided pair follows its drain.
     - the project's rows compliance_5u and compliance_2u5 at all 17 corners:
       0.082% at fs, 85 C, 1.62 V and 0.085% at worst (ss, 85 C, 1.98 V),
       ``signoff run signoff/corners.toml``, schematic with the extracted
       ``up_core``.
   * - 15
     - Asleep after a real ``pd`` edge, ``iout_up`` sourced 77 nA at
       ``ff_hot`` and 0.30 uA at fs, 85 C, because the sleep tie held
       ``vd_up`` only 0.21 V below ``vdd`` and the lvt output cascodes still
       conduct there. The function row passed at ``ff_hot`` only through its
       1% asleep bound and failed at fs, 85 C.
     - medium
     - The sleep tie joins ``vd_up`` to the top of the start-up leg
       (``leg_top``), which holds it 0.48 V to 0.69 V below ``vdd``, so every
       cascode is cut and the sleep current does not rise
       (``doc/notes/sleep-leak.md``). The ``macro`` bench's asleep bound is
       0.1% of each output's full scale.
     - the ``sleep`` bench releases ``pd`` from an awake start and prints
       ``leak_*_na``, and the project's rows leak_up, leak_dn, leak_5u and
       leak_2u5 hold each output under 10 nA at every corner: 0.049 nA at
       worst on ``iout_up`` and 3.44 nA on ``iout_dn`` (sf, 85 C, 1.62 V).
       Row sleep_current reads 0.131 uA at ``ff_hot`` (``signoff run
       signoff/corners.toml``, schematic with the extracted ``up_core``).
   * - 16
     - The locked model agreement bound of 0.05 pp is eight times the
       transistors' own largest ``iout_up`` error at tt, so a model that
       prints zero or a sign-flipped one passes it.
     - high
     - The model bench prints its difference over a bound of a tenth of the
       transistors' largest error magnitude, with a floor of 0.0002 pp, and
       the project's row model_tracking holds it to 1 at each sign-off
       corner. A planted slip in the model's code flips the sign of the
       feed's gds/ID term.
     - row model_tracking (0.119, 0.329 and 0.213 of the bound at tt,
       ``ss_cold`` and ``ff_hot``, ``make model``); the fault
       model_feed_gds_sign fails it at all three (18.6, 33.6 and 34.2),
       while the locked row still reads 0.0074 pp. The model and the
       transistors both move with a narrowed feed load, which the model is
       not tuned on, and agree within the bound (``doc/results/model.md``).
   * - 17
     - On the sense-node fault the model bench found no loop gain, put the
       closed loop's VDS in its place, and printed a feed gain of -165 dB and
       an offset of -1.09 V with exit 0.
     - medium
     - A block run that the model cannot read stops the bench with an error
       that names the block and the supply points, and no figure is printed.
     - the model's tests of the refusal; the sense-node fault is refused with
       "the model cannot read up_feed: no loop gain at 37 of 37 supply
       points" and caught by error_up at all 17 corners. A refusal is no catch
       for signoff, so the model's entry of that fault was removed, and a
       wide feed unit is planted instead, whose error the model predicts
       (1.386% on both at tt) and error_up catches.
   * - 18
     - The noise known-answer test expected 2.5e-12 where the function
       returns 1.803e-12, and passed through pytest.approx's default 1e-12
       absolute tolerance.
     - medium
     - Inputs where every term changes the answer, a relative tolerance and
       an absolute tolerance of zero.
     - the noise tests in ``tests/test_model.py``; every approx on a quantity
       below 1e-6 in ``tests/`` was given ``rel`` with ``abs=0``.
   * - 19
     - The datasheet's iref pin voltage was typed into its generator, and its
       model, corners and Monte Carlo records were printed without a check
       that they belong to the current design.
     - medium
     - The pin voltage comes from the ``dc`` bench's ``viref_v`` of the
       sign-off run, with the run named. Each record is compared with the
       sign-off run, and a record whose figures differ by more than 0.1%
       marks every row taken from it as stale.
     - the datasheet's tests with a current record, a stale record in both
       directions and a record that lacks a figure.
   * - 20
     - In the drawn ``up_core`` the amplifier's loads are drawn A A B B
       (centroids 16.6 um apart) and its pair as two mirrored fingers 7.3 um
       apart, with no dummies. Their offset lands on the mirror's VDS at about
       0.04% of output per mV.
     - medium
     - Not done yet: the pair and the loads are to be drawn ABBA with end
       dummies, every finger in one orientation, when the other blocks are
       drawn.
     - Not built yet; listed in ``signoff/pending`` under ``up_core_redraw``
       and ``layout_centroids``. The mismatch rows run on the drawn core as
       it is.
   * - 21
     - The layout bench takes each strap's group from the script's pattern
       letter. Swapping the drains of two top-row columns passes DRC, LVS and
       every row, while the true A centroid moves 10.7 um.
     - medium
     - Not done yet: groups and centroids are to come from the extraction's
       device positions and drain nets.
     - Not built yet; listed in ``signoff/pending`` under
       ``layout_centroids`` and, for the drain-swap fault that LVS accepts
       and the centroid row must refuse, ``n_units_drains_swapped``.
   * - 22
     - The loads' n-well merges with the main well under one mirror unit,
       which has no well edge below it for 13.2 of 20.6 um while every other
       unit has one 3 um away. One p-tap strip serves the cell, with no ring.
     - medium
     - Not done yet: every matched unit is to see the same well edge, with a
       substrate tap ring on ``vss`` and a tap strip between wells on
       different nets.
     - Not built yet; listed in ``signoff/pending`` under
       ``up_core_redraw``. DRC of the drawn core passes as it is.
   * - 23
     - The NMOS copies sit in three leaves (``ref_cell``, ``up_feed``,
       ``div_array``) that no layout can draw common-centroid; an assumed
       gradient of 1 uV/um over 200 um moves a copy by 0.16% at gm/ID 8.
     - high
     - Not done yet: every matched NMOS unit, the 14 trim units among them,
       is to move into one leaf, ``n_units``, drawn as one common-centroid
       array.
     - Not built yet; listed in ``signoff/pending`` under ``n_units`` and
       ``layout_centroids``.
   * - 24
     - With the units moved, ``ref_cell`` and ``up_feed`` cannot run alone,
       so the model bench and the block-alone rows would fail.
     - medium
     - Not done yet: every NMOS block run is to include the extracted
       ``n_units``, with bench sources holding the other groups' drains.
     - Not built yet; comes with ``n_units`` (``signoff/pending``). The
       model bench runs the blocks as they are today.
   * - 25
     - A 1 um centroid bound cannot be met by a single-unit group
       (``iout_2u5``, each trim segment).
     - high
     - Not done yet: 1 um for groups of two or more units; a single unit is
       to be held by its gradient error, under 0.02%.
     - Not built yet; listed in ``signoff/pending`` under
       ``layout_centroids``.
   * - 26
     - Trim DAC: LSBs made by halving a unit and halving one half again stack
       two split levels. At ``ff_hot`` only 0.09 V lies between ``vdn_ref``
       and the 0.45 V compliance point, so the splits work as VDS ratios and
       give DNL +0.31 LSB and INL +0.20 LSB against 0.1 LSB.
     - high
     - First one unit's drain split among four quarter cascodes, then (row
       30) the half and the quarter as two and four whole units in series.
     - rows dnl_trim, inl_trim, half_trim and quarter_trim of the ``trim``
       bench at every grid corner; unmet by the stacks' deficit (0.227 LSB at
       worst), listed in ``signoff/pending`` with three attempts in
       ``doc/notes/trim-stack-deficit.md``.
   * - 27
     - Trim DAC: a dump node held by a one-stage follower must take 19.4 uA in
       one edge on a 31 to 0 step; it collapses, units go into triode, and
       every fixed output dips about 14%.
     - high
     - The dump is ``vdd`` through the steering switch, and the steering pair
       is driven make-before-break by a transistor-level driver
       (``cir/trim_drive.sp``).
     - the ``trim_step`` bench at all 17 corners: settling rows met (0.14 us
       at most against 1 us); the kick rows on ``iout_dn`` and ``iout_5u``
       (0.138% and 0.111% at worst) are in ``signoff/pending``, see row 33.
   * - 28
     - Trim DAC in sleep: the flops and gates leak and a free-running 50 MHz
       clock draws about 17 uA, while d_cosim draws no supply current at all.
     - high
     - ``clk`` stops in a transistor-level NOR ahead of the logic; the sleep
       and active benches run the mapped gate netlist at transistor level.
     - rows sleep_current (0.21 uA at ff_hot against 0.5 uA) and
       active_current (69.2 uA at tt against 120 uA), ``signoff run
       signoff/alertbias.toml``, schematic.
   * - 29
     - A replica segment outside the output sits at another unit drain
       voltage than the sources in the output, so code 12 reads 0.12% to 0.3%
       off, and the error moves with the supply.
     - high
     - The sensed unit is always on and always in the output
       (``xsw_sense`` held on), so every source in the output shares its
       drain voltage. The transfer is (4 + code) x Iref / 16.
     - rows error_trim (0.003% at worst over the grid), supply_trim and
       compliance_point_trim at every grid corner; compliance_trim is unmet by
       the stacks' deficit at code 31 (row 30), the output's own change from
       0.45 V to 1 V being 0.0004% at tt.
   * - 30
     - Four quarter cascodes on one unit's drain each follow their own drain
       voltage, so a quarter steered out carries about 11% less than one at
       the dump, 0.1 LSB of DNL.
     - high
     - The half and the quarter are two and four whole units in series, each
       with its own cascode at the unit's current density.
     - the ``trim`` bench's half_trim and quarter_trim rows and the
       ``trim_stack`` bench; in the kit's models a stack carries 0.90 to 0.97
       of its share at the three sign-off corners (``signoff sim
       signoff/alertbias.toml trim_stack``, schematic)
       of its share, so the rows are unmet and listed in
       ``signoff/pending``, with the attempts in
       ``doc/notes/trim-stack-deficit.md``.
   * - 31
     - In sleep a 50 MHz clock still switches every node ahead of a clock
       gate, and a latch gate's 5 fF to 8 fF alone draws 0.5 uA to 0.8 uA.
     - high
     - ``clk`` enters a NOR in ``pd_startup`` whose sleep input drives the
       PMOS next to ``vdd``, from two inverters of its own on ``pd``. The
       drivers open both switches of every pair in sleep.
     - row sleep_current, ``sleep`` bench with the gate netlist at transistor
       level and ``clk`` at 50 MHz, averaged over whole periods at codes 0,
       12 and 31: 0.21 uA at ff_hot.
   * - 32
     - ``pd`` is asynchronous to ``clk``; a ``pd`` edge in a write cycle can
       cut a clock pulse short and leave the code register mixed.
     - high
     - ``trim_we`` must be low from one clock period before ``pd`` rises until
       one period after it falls; ``rst_n`` is released through two flops.
     - the ``logic`` bench (``rtl/trim_ctrl_tb.sv``), which enters and leaves
       sleep at every phase of the clock with the rule kept (row
       logic_bench, 0 failures), and the rule in the README's pin table.
   * - 33
     - On a 31 to 0 step with the dump gate at ``vdd`` the cascode drains rise
       to about 1.4 V and lift ``vgn`` by 0.14 mV, moving every fixed output
       0.11%.
     - high
     - The dump gate's high level is the bias line ``vdump``. Found while
       building: the clock stop and the drivers kicked the shared ``sleep``
       and ``pd_b`` lines, the trim amplifier kicked ``vdn_ref``, and a
       switch's charge dipped its cascode drain; each has its own fix in
       ``doc/notes/trim-step-kicks.md``.
     - the ``trim_step`` bench at all 17 corners, steps 0 to 31 and 31 to 0,
       printing the ``vgn`` excursion and each fixed output's largest change:
       ``iout_up`` and ``iout_2u5`` are met, ``iout_dn`` (0.138%) and
       ``iout_5u`` (0.111%) are listed in ``signoff/pending``.
   * - 34
     - The active budget reached 124 uA against 120 uA with every flop
       clocked in every cycle.
     - medium
     - A latch-based clock gate opens only for a write cycle and the one
       after it.
     - row active_current, ``active`` bench at tt with ``clk`` at 50 MHz at
       codes 0, 12 and 31: 69.2 uA, the largest at code 0.
   * - 35
     - After a supply ramp with ``rst_n`` low and ``clk`` idle, a switch
       register that loads only on a gated edge powers up unknown.
     - medium
     - The switch register resets asynchronously with ``rst_n`` to the
       pattern of code 12.
     - row logic_reset (0 unknown outputs), the Icarus reset test with the
       clock held high and low, and the ``ramp`` bench with the logic in the
       loop and ``clk`` idle until 3 us after the ramp (row wake_ramp, 2.11 us
       at worst over the grid).
   * - 36
     - A 50 MHz clock puts about 20 time steps into every period; a 40 us
       macro run with a free clock would take most of the CI budget.
     - medium
     - The logic is clocked in short bursts around each write; the free clock
       stays in the short ``active`` bench and in the last 10 periods of each
       ``sleep`` run.
     - the CPU time of each new transient bench at tt, recorded in the README
       beside the CI wall time.
   * - 37
     - The stock flow repairs timing at one corner. Closed at typical alone,
       the trim register can miss hold at the fast corner and setup at the
       slow one, and with no derate nothing is left for on-chip variation.
     - medium
     - ``flow/config.mk`` gives the flow ``CORNERS = slow fast`` with the
       kit's ``ss_n40C_1v60`` and ``ff_n40C_1v95`` Liberty and a
       ``HOLD_SLACK_MARGIN`` of 0.1 ns, and ``flow/constraint.sdc`` derates
       every cell and net by 5% early and late. The ``flow`` bench times the
       routed logic with its SPEF in OpenSTA, one Liberty loaded at a time.
     - rows flow_violations, setup_slack_slow, hold_slack_slow,
       setup_slack_fast and hold_slack_fast, ``flow`` bench of ``signoff run
       signoff/alertbias.toml``, routed logic with its SPEF: 0 violations,
       setup slack 0 ns (a path into
       the clock gate's latch, which borrows) and 1.26 ns, hold slack
       0.307 ns and 0.115 ns at slow and fast.
   * - 38
     - The model knew nothing of the DAC, so the yield of its linearity over
       mismatch rested on one 50-sample run, whose 3-sigma spreads by about
       10%.
     - medium
     - The model builds each code's current from the trim loop's VDS error,
       the unit's gds/ID and the stacks' and a segment's ratios from block
       runs at the same corner, and draws its spread 10,000 times from each
       source's sigma in a 100-sample block mismatch run at ss_cold.
     - row model_trim_tracking at ss_cold (``model`` bench of ``signoff run
       signoff/alertbias.toml``): the model's 3-sigma DNL of 0.157 LSB lies
       0.046 of the transistors' 0.150 LSB (``make mc-trim``, schematic with the
       extracted ``up_core``) from it, against
       0.25; ``make model`` records the systematic DNL and INL of model and
       transistors side by side at the three sign-off corners.
   * - 39
     - Trim settling figures were documented without their load: ``iout_trim``
       held 0.45 V above vss; into a diode on a fixed supply it settles more
       slowly.
     - low
     - Datasheet and README name the load beside them.
     - ``make datasheet``; tests/test_datasheet.py
