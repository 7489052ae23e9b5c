Design review
=============

The plan had one review before any design work, with faults R1 to R12. The table gives each fault's failing
case, its severity, the fix taken into the plan or the reason for none, and the test or run that covers it. A row
says open where no part of the project covers it yet. Severity names what the fault would have broken: a binding
row of the specification, the specification itself, or the project's process.

.. list-table::
   :header-rows: 1
   :widths: 5 27 10 28 30

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At tt and 125 C a 1 mA step with the gates held moves vint by 110 to 150 mV on thick-oxide followers, and a
       small-signal loop needs gm1 + gm2 of 11.1 mS whatever the decap, so step_pp, pm and iq cannot all hold
       with 60 to 80 uA amplifiers.
     - binding (step_pp, pm, iq)
     - Each amplifier drives its gate with 0.5 mA peak from a static tail of 60 uA or less, the output stage runs
       at 150 to 250 uA, and the halves are stacked in 1.8 V devices.
     - ``tests/test_study_loop.py`` and ``tests/test_study_decap.py``: the node model of the two-branch loop
       against the behavioural deck at 0, 100 pF and 1 nF of added capacitance (within 3 deg), the output pole,
       the gate slew limit and gm1 + gm2 of 11.1 mS. The step and loop rows at every corner are open.
   * - R2
     - A capacitor from vint to g1 moves the gate with the source, so Vgs changes less on a droop (413 mV in the
       reviewer's bench).
     - binding (step_pp)
     - Removed from the plan. Any fast path must be inverting.
     - ``tests/test_study_loop.py``: the 36 pF hold capacitors moved from the gates to vint raise the peak
       closed-loop impedance at vint from 150 Ohm to 1663 Ohm, with the node model checked against the closed
       behavioural deck.
   * - R3
     - 36 pF of MIM reads 40.7 pF at cap-high (ca 2.23 fF/um2, dw 0.245 um) and 26.4 pF at cap-low.
     - binding (decap)
     - midrail_decap at 34 pF drawn or less in 30 um units. The step is judged at cap-low and the margin at
       cap-high.
     - The decap row of ``signoff/midrail_reg.toml`` on ``midrail_decap`` (18 units of 30 um, 32.4 pF drawn), met
       at every corner from 29.1 pF (cap-low) to 36.9 pF (cap-high) in the run of 2026-12-20 on the tree of
       commit 0db71c0. ``tests/test_mimcap.py`` holds each value against the kit's formula.
   * - R4
     - One 2 um2 unit of M1 as the sense copy spreads by 11.6 % at 2.5 uA, and 40 samples reach a trip of
       1.32 mA.
     - binding (trip_lo_mc)
     - The 1/800 in two steps: 16 units of M1 (1/50), then a long-channel 16:1 mirror in g5v0d10v5.
     - ``tests/test_study_sense.py``: the Pelgrom spread of the two steps from the flavour table's A_VT (about 2 %
       for the example sizes, 2.1 % with the kit's size factor of 1.18 on the nfet_01v8 step, which the test leaves
       out). trip_hi_mc and trip_lo_mc are open.
   * - R5
     - The trip budget summed corner and mismatch terms and took +-11.5 % for the MIM, while Cint moves by
       +13.0 % and -12.2 % at the cap corners.
     - binding (trip rows)
     - The budget is split the way the rows run, corners without mismatch and 40 samples at tt. Cint is sized
       from the model value.
     - ``tests/test_study_sense.py``: Cint at the three cap levels against kit AC runs, and the split budget
       judged at every corner with the copy's systematic error folded in.
   * - R6
     - A ramp reports a true trip of 1.38 mA as 1.40 mA, and a ramp that starts at 1.4 mA hides the 1/400 fault.
     - binding (trip_hi, trip_lo)
     - Bisection between 1.0 and 3.0 mA to 5 uA in short runs, level changes only at a window's start, and a
       failure when the bounds do not bracket.
     - open (sense bisection and its tests)
   * - R7
     - The listed maxima of the iq budget summed to 364 uA, not 340, and a bias set across res_xhigh_po rises by
       48 % at the low corner and 125 C.
     - binding (iq)
     - The budget was rebuilt at the worst corner, and the bias generator is named with its spread over the 15
       points.
     - ``tests/test_study_quiescent.py``: the budget at the 15 points for the Vgs/R generator of
       ``coqlay.study.quiescent`` (largest total 365.9 uA at fs and 125 C), and Iq against the offset difference
       against the behavioural decks. The iq row is open.
   * - R8
     - On a 100 ns ramp the 30 kHz reference filter holds vref near 0.28 V at 1 us, and the top domain sees
       about 3.0 V.
     - binding (startup_vtop)
     - The filter is bypassed for a fixed window after power-up and en, the followers wait for vref, the decap is
       split, and a clamp holds at en low.
     - open (startup bench)
   * - R9
     - The regulator's area row, the pad's leakage row and the locked tables of primitives and apad were
       missing.
     - specification
     - The rows and tables were added.
     - The locked tables in ``signoff/``, compared by the lock check of every signoff run (clean-clone run of
       28d9e72 on 2026-12-20).
   * - R10
     - About 335 runs, with 65 s per simulated us on an extracted netlist of 1600 separate fingers, could not fit
       the CI time.
     - process
     - A CI cost table, merged follower extraction, bisection, and the short form that the request allows.
     - ``doc/ci_cost.md``, measured in each issue's clean-clone run.
   * - R11
     - A 10 MOhm meter on a 250 kOhm tap moves vref by about 41 mV.
     - binding (vint_static_mon)
     - A separate tap, which the second review (S2) found wrong. The monitors are now unity-gain buffers.
     - open (vint_static_mon row)
   * - R12
     - xschem writes an absolute ``sch_path`` line, so committed netlists differ between checkouts.
     - process
     - The Makefile strips the line.
     - The ``[[rebuilt]]`` entry of ``signoff/primitives.toml``, which compares ``benches/*.sp`` with fresh
       netlists in every signoff run.

Later rounds
------------

Rows of the later rounds are listed here with the test or run that covers them, or open with the run that will.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - row
     - subject
     - covered by
   * - T2
     - en falling while the domains run
     - open (startup bench)
   * - T4
     - vint on the pad while the followers are off
     - open (midrail_top selection bench)
   * - U1
     - no single follower current meets iq and step_pp
     - ``python -m coqlay.study.sizing step_pp iq iq_mc`` on the study cell: step 84.2 mV at sf 125 C and iq
       360.4 uA at ff 125 C, with the followers' wells on the bias midpoint (``doc/regulator_sizing.md``). The
       signoff rows are open.
   * - U3
     - the sense copy cannot reach its follower's Vds
     - ``tests/test_study_sense.py`` gives the copy's error at 0.3 V against 1.65 V at the 15 points (-21.4 to
       -15.7 % for nfet_01v8 4/0.5 um). The trip rows are open.
   * - V1
     - the g1 hold capacitor turns M1 on during the VDD ramp
     - open (startup bench). The study cell holds both gates to GND and draws the gate switches, open.
   * - V2
     - releasing the gates at en low dumps the hold charge into vint
     - open (startup bench, the 20 uA release)
   * - V3
     - thin-oxide MOS hold capacitors are not inverted at -40 C
     - the study's holds are MIM; ``python -m coqlay.study.sizing step_pp pm`` holds at -40 C. Signoff rows open.
   * - V4
     - the hold capacitance is decap that the decap bench cannot see
     - ``python -m coqlay.study.floor decap`` and ``tests/test_study_floor.py`` (the sum against the kit's MIM
       formula and Cgg, a parallel sum must miss): 30.0 pF at fs -40 C. The decap bench of the signoff
       configuration still measures the explicit decap alone (issue 20).
   * - V5
     - a minimum-current selector does not remove the offset current, and the budget is over
     - ``python -m coqlay.study.sizing iq_mc``: mean + 2.8 sigma 382.9 uA at ff 125 C with no selector or servo.
       Signoff rows open.
   * - W1
     - gates held to a rail overstress the followers' oxide on a fast ramp
     - open (startup bench and the device-voltage check)
   * - W2
     - the corners never reach cap-low, cap-high or the resistor corners
     - ``tests/test_study_corners.py`` holds the locked res and cap pairing in the study's model lines; the decap
       row runs read 29.11 to 36.88 pF across them.
   * - W3
     - iq_mc is not judged where the servo design is worst
     - ``python -m coqlay.study.sizing iq_mc`` at tt and ff, -40 and 125 C; the design has no servo. Signoff row
       open.
   * - W4
     - a standing current puts amp_hi's input error on vint
     - the study's amplifiers carry no standing current at zero error; ``python -m coqlay.study.parts`` gives what
       a standing current would buy (1.4 mV at tt 125 C). vint_static in the study: 17.7 mV. Signoff rows open.
   * - W5
     - a gate held to VDD makes psrr unreachable
     - both holds to GND in ``coqlay/study/cells/regcore.spice``; psrr open (no bench).
   * - X1
     - the clamps may wake too late after an en fall
     - open (startup bench)
   * - X2
     - the clamp loop's smallest capacitance was stated too high
     - open (startup bench, enlow_idd_peak)
   * - X3
     - a 5 us average cannot see a slow fight or a one-sided limit cycle
     - open (startup bench, enlow_ripple)
   * - X4
     - no run restarts from a real en low
     - open (startup bench, startup_vint_ready)
   * - X5
     - the longer startup bench eats the CI budget
     - open (the startup bench's cost in ``doc/ci_cost.md``)
   * - Y1
     - the bottom servo's idle moves with corner
     - no servo in the study; ``python -m coqlay.study.sizing step_pp`` at all 15 points. Signoff rows open.
   * - Y2
     - repeated steps walk the slow integrators
     - no integrator in the study; step_pp runs the pattern 16 times in ``python -m coqlay.study.sizing
       step_pp``. Signoff rows open.
   * - Y3
     - vint_static fails on many dies at +-10 mA
     - ``python -m coqlay.study.sizing vint_static_mc``: every one of 40 samples at tt, ff and sf, -40 and
       125 C within 30 mV (27.6 mV at most), with little margin at -40 C. Signoff row open.
   * - Y4
     - discharged integrators latch amp_lo cold after power-up
     - open (startup bench, step_pp_startup)
   * - Y5
     - the MIM alone passes the area row
     - open (layout). The study estimates 78 300 um2 of MIM, to be stacked on cap_mim_m3_2.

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
