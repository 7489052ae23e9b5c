Design review
=============

The plan had one review before any design work, with faults R1 to R12. Their full table, with the failing case,
the severity and the fix of each, is not written yet and stays on the pending list as
``brief:doc:design_review``. The table below names the run that covers each row so far, and says open where no
part of the project covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - row
     - subject
     - covered by
   * - R2
     - the vint-to-gate capacitor has the wrong sign
     - open (regulator sizing study)
   * - R3
     - 36 pF of MIM fails the decap row at cap-high
     - the decap row of ``signoff/midrail_reg.toml`` on ``midrail_decap`` (18 units of 30 um, 32.4 pF drawn), met at
       every corner from 29.1 pF (cap-low) to 36.9 pF (cap-high) in the run of 2026-12-20 on the tree of commit
       0db71c0; ``tests/test_mimcap.py`` holds each value against the kit's formula
   * - R4
     - one unit of M1 as the sense copy
     - open (sense study, trip_hi_mc and trip_lo_mc)
   * - R5
     - the trip budget's corner and mismatch split
     - open (sense study)
   * - R6
     - the trip ramp rounds up
     - open (sense bisection and its tests)
   * - R7
     - the Iq budget and the bias spread
     - open (quiescent study, iq row)
   * - R8
     - the filtered reference at start-up
     - open (startup bench)
   * - R9
     - missing stretch rows and locked tables
     - the locked tables in ``signoff/``, compared by the lock check of every signoff run (clean-clone run of
       28d9e72 on 2026-12-20)
   * - R10
     - the CI budget
     - ``doc/ci_cost.md``, measured in the clean-clone run of 392f292 on 2026-12-20 (300 s on two cores)
   * - R11
     - a meter on the monitored reference (superseded by S2)
     - open (vint_static_mon row)
   * - T2
     - en falling while the domains run
     - open (startup bench)
   * - T4
     - vint on the pad while the followers are off
     - open (midrail_top selection bench)
   * - U1
     - no single follower current meets iq and step_pp
     - open (sizing study, step_pp and iq rows)
   * - U3
     - the sense copy cannot reach its follower's Vds
     - open (trip rows)

Second review
-------------

Five cases came from a second reading of the plan and the specification. Each was checked with the hand
figure below, because none of the blocks involved is built yet. All five hold for the plan. The rule that
each adds is written into the pending row of the part it applies to, and it stays there until that part is
built and the named run passes.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 28 16

   * - case
     - fault in the plan
     - hand figure
     - rule adopted
     - pending row
   * - S1
     - Nothing tells the domains when the regulator can carry their current.
     - With the followers off, 1 mA of imbalance on 34 pF moves vint by 29.4 mV/ns, so a domain passes
       1.98 V about 11 ns after the logic starts.
     - midrail_reg gets ``ready_top`` and ``ready_bot``, each on its own domain's rails, low until the
       followers regulate and latched until en falls. The domains stay in reset with their clocks stopped until
       they rise, and the domain clamps stay on until then. The locked row startup_vint_ready now holds it.
     - ``brief:block:regulator_core``
   * - S2
     - A meter on vref_mon moves vint, because every tap of one ladder shares its current.
     - The midpoint of a 1 MOhm ladder has 250 kOhm of source resistance. A 10 MOhm meter pulls it down by
       1.65 V x 0.25 / 10.25 = 40 mV, and a 1 MOhm probe by 330 mV.
     - vref_mon is driven by a unity-gain buffer or by a second ladder that feeds nothing else. A static run
       loads vref_mon with 1 MOhm to GND and must still meet vint_static.
     - ``brief:block:reference``
   * - S3
     - Phase margin is checked only with domains that add no capacitance.
     - With gm1 + gm2 = 8 mS the output pole is 33.5 MHz on 38 pF and 9.2 MHz on 138 pF, which takes a design
       that just meets 45 deg down to about 25 deg.
     - The loop and step benches take ``cdom``. The later review (T1) set the range to 0 to 1 nF, and the
       locked rows pm_cdom and step_pp_cdom run at 100 pF and 1 nF to the same 45 deg and 90 mV.
     - ``brief:bench:loop``, ``brief:bench:step``
   * - S4
     - Selecting vint on the test mux draws over 3 mA from the live node.
     - A pad and cable discharged to 0 V behind a 500 Ohm switch draw 1.65 V / 500 Ohm = 3.3 mA, and 8 mA
       at 200 Ohm, which is 240 mV/ns on 34 pF.
     - midrail_top places a resistor of 2 kOhm or more between vint and its mux input, outside testmux4, so
       the ron row is unchanged. Selection is simulated with the pad at 0 V and at 3.3 V.
     - ``brief:block:midrail_top``
   * - S5
     - The start-up bench passes with the en-low clamp missing.
     - With imis = 0 the decap holds vint at 1.65 V whatever the clamp does. On a chip 1 uA on 34 pF moves
       vint by 29.4 mV/us, so a domain passes 1.98 V after about 11 us of en low.
     - The start-up bench holds operating points with en low at imis of +50 uA and -50 uA, the leakage
       imbalance that the later review (T3, U2) found for two large domains at 125 C, and reports the worst.
     - ``brief:bench:startup``
