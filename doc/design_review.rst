Design review
=============

The plan was reviewed before circuit work by reviewers who had no part in it,
and the first cut was reviewed again on its netlists, benches and waveforms.
Each finding is kept here under its number, with its failing case, its
severity, the fix in the design and the bench or test that covers it. "Not
yet" means that no bench covers the finding today.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A shared n-well at VDDH body-biases the dormant pull-ups by about 1.5 V
       at sf, so the hold limit climbs above code 15 and no lock exists.
     - serious
     - Each row's cells sit in their own n-well strip tied to the row's VCELL
       (the ``vnw`` port of ``bitcell`` and ``canary_cell``, tied to VCELL in
       ``sram_row``). The strip's junction is the kit's n-well diode on VCELL.
     - ``hold_margin`` prints ``locked_code`` and ``cal_error`` at every corner.
   * - 2
     - At the cold corners a canary one code past its limit drifts on
       femtoamperes and never flips within the 8 us wait, so the search runs to
       code 0.
     - serious
     - A CAL-gated aid scaled from the cells' own leaking devices speeds the
       canary's flip while it calibrates (finding 22). The first cut's
       bitline-fed leaker was dropped (findings 11 and 12).
     - The transient canary searches of ``function``, ``leakage`` and
       ``calibration`` print ``flip_code`` and ``no_flip``, and the project row
       ``hold_canary_flips`` gates ``no_flip``. A mismatch run of the flip time is
       not yet done.
   * - 3
     - The lock can sit only one code above the canary's limit, so a worst
       ordinary cell close to the canary has under 25 mV of margin.
     - serious
     - The canary's limit lies at least 40 mV above the worst ordinary cell.
     - ``hold_margin`` prints ``canary_gap_mv`` beside ``snm_mv`` with two
       mismatch samples a corner. ``make vref`` runs it with VREF at 1.17 and
       1.23 V (design notes, "VREF at the ends of its tolerance").
   * - 4
     - A first failure at code 14 backs off to 16, which wraps to code 0.
     - serious
     - A failure at code 14 or 15 locks at 15 and raises ``cal_error``.
     - ``tests/test_calibration.py`` holds the rule for every first-failure
       code and none, and the ``controller`` bench runs the RTL through each
       of them against its reference search.
   * - 5
     - At 10 MHz the deselect charge lifts VDDL above its code, and a weak OTA
       lets the steps pile up.
     - moderate
     - OTA tail of about 12 uA, hvt headers.
     - ``function`` and ``supply_current`` print the VDDL mean and peak
       deviation from its idle value. The deviation is above 10 mV (34.8 mV
       mean at tt in the function run), and stays open.
   * - 6
     - A VCELL detector referred to VSS trips while the row is dormant at code
       15, or cannot trip close to VDDH.
     - serious
     - The detector's pull-up is a PMOS from VDDH gated by the far end of VCELL,
       and its pull-down is enabled by a select wire from the front circuit, so
       it draws nothing in a dormant row and trips at the same VCELL at every
       code. Two slow inverters follow it.
     - ``row_edges`` runs codes 15 and 0 in one deck and prints the worse
       ``wl_lead_mv``, the far-end swings and ``vwf_dormant_mv``.
   * - 7
     - The default gmin adds picoamperes at every node and sets the cold
       leakage figures.
     - serious
     - Leakage and retention decks set gmin and abstol to 1e-17 (leakage) or
       1e-15 (searches).
     - ``leakage`` prints ``cut_pct`` at gmin and at ten times gmin and fails
       when they differ by more than 1%. ``model`` takes its currents from
       operating points started from a settling transient, runs the whole
       array at gmin and with gmin cut tenfold, and fails when they differ by
       more than 1% (0.15% at ss, 0.01% or less elsewhere).
   * - 8
     - A signed figure met only by being negative fails sign-off, and a dead
       probe would read negative and pass.
     - moderate
     - ``wl_lead_mv`` and ``offset_mv`` are listed in their benches'
       ``as_printed``.
     - Project rows ``row_wordline_swing`` and ``row_vcell_swing`` hold the
       far-end swings at 90% of VDDH or more.
   * - 9
     - A pfet_01v8 header leaks about 29 nA/um into VDDL and eats the leakage
       cut.
     - serious
     - The header is a pfet_01v8_hvt, 14 um wide.
     - ``leakage`` prints ``header_leakage_na`` beside ``cut_pct``.
   * - 10
     - The whole-macro benches overrun the CPU budget.
     - serious
     - No bench searches on the whole macro. The canary search runs on a small
       deck of the canary row, its columns and the generator.
     - Bench CPU times are kept in the design notes.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - At ff a dormant canary cell drew 66 to 121 nA from its bitline through a
       bitline-fed leaker, so the leakage cut came to about -270%.
     - serious
     - The bitline-fed leaker is gone. Nothing in the canary row connects to a
       bitline but the cells' own access devices, and the aid that speeds the
       flip is switched off by ``cal`` once the controller locks.
     - ``leakage`` at ff simulates the canary row in both arrays, reads its
       bitline current and checks its stored data after the operating point.
   * - 12
     - The leaker gates coupled the bitlines into the canary row's VCELL, which
       swung from -0.19 to +1.29 V in the function run, and function's
       wordline lead reached 52.5 to 178 mV in the canary row.
     - serious
     - No device gate or channel joins a bitline to the canary VCELL, so the
       canary row loads its VCELL like an ordinary row.
     - ``function`` prints ``canary_vcell_excursion_mv``, the dormant canary
       VCELL's worst excursion from VDDL, and its pattern writes and reads a
       word of all ones and one of all zeros.
   * - 13
     - The canary row's extra VCELL load let its wordline open with VCELL 122 mV
       below VDDH, and ``row_edges`` ran only ``sram_row``.
     - serious
     - With the leaker gone the canary row's VCELL load is an ordinary row's
       plus the aid devices, and it keeps the ordinary header and detector.
     - ``row_edges`` instantiates ``sram_row`` and ``canary_row`` on shared
       bitlines, selects each in its own window at codes 15 and 0, and prints
       the worse row's ``wl_lead_mv`` and ``vcell_gap_mv``.
   * - 14
     - The canary's limit stayed at 473 to 541 mV at every corner while the
       worst ordinary cell moved from 207 to 374 mV, so the lock acted as a
       fixed VDDL.
     - serious (leakage cut)
     - The canary fails by the cells' own mechanism, pushed harder: two
       pfet_01v8_hvt pull-ups on the one-holding node, a two-high stack of
       bitcell pull-downs on the zero-holding node, and the aid below
       (findings 20 to 22).
     - ``hold_margin`` prints ``canary_gap_mv`` at every corner, with the
       stretch row ``hold_canary_gap`` at most 60 mV. The gap stays above
       60 mV at the corners run so far (design notes, "Canary").
   * - 15
     - The 1 MHz PULSE clock lost breakpoints, ngspice stepped over clock
       edges, and the macro's registers latched accesses that the controller
       never asked for. The controller locked at 14 against 10 from its own
       search at tt, and d_cosim stopped on a time reversal at ss and fs.
     - serious
     - Every clock and periodic input of a co-simulated deck is a PWL with
       each corner written out. The calibration bench counts the access
       windows that the macro opens against the accesses the controller
       requested and fails on a difference, and any co-simulation error
       voids the run.
     - ``calibration`` at every corner, with the project rows
       ``calibration_locked``, ``calibration_no_error`` and
       ``calibration_agrees``, and ``tests/test_calibration_bench.py`` on the
       access count.
   * - 16
     - ``row_edges`` held the bitlines at VDDH during the access and let them
       float outside it.
     - moderate
     - Precharge is turned off 0.5 ns before each access window and back on
       5 ns after it closes.
     - ``row_edges`` at every corner.
   * - 17
     - ``sense_offset`` drove the bitlines through 1 kOhm, so it absorbed the
       latch's kickback that floating bitlines see in the macro.
     - moderate
     - The bitlines float on 15 fF with a real precharge and a held-off write
       driver, and a current source on the falling side starts 0.85 ns before
       sense enable, as a cell does in a macro read at tt.
     - ``sense_offset``, 30 samples at every corner.
   * - 18
     - Benches stopped at the cold corners, and the whole of CI needed about
       190 CPU-minutes, more than a 2-core machine finishes in 120 minutes.
     - serious
     - KLU, bypass and a 20 ns maximum step on the macro decks that are not
       knife-edge, hold_margin split into a canary deck at every code and a
       cell deck at four codes with each sweep ending just above VDDL, the
       leakage bench on one even, one odd and the canary row with ``.ic`` on
       q, and the calibration run ending four cycles after the lock. Bypass
       was then added to the calibration deck, where it kept the lock at ff
       and fs. Every ngspice run of a command bench now preloads jemalloc.
     - ``.ci/run`` prints its CPU total beside its wall time. Each bench's
       CPU time at one corner is in the design notes. Before the allocator
       the clean runs took 120.4 to 158.9 CPU-minutes on 8-core machines.
       With ngspice's runs under jemalloc (a third less CPU time on the
       macro decks, with the same figures), the clean run of e9beb7f took
       103.5 CPU-minutes and 1157 s of wall time, about 113 minutes on the
       machine of the review by the CPU reference deck. With the retention
       benches the clean run of 94cb1bf took 160.1 CPU-minutes, about 179
       there, and the budget is open again (signoff/pending, ci_budget).
   * - 19
     - The wordline lead and other timing figures moved by tens of millivolts
       between reltol 1e-3 and 1e-4.
     - moderate
     - ``row_edges`` and ``read_access`` run at reltol 1e-4. ``function``
       repeats its last four accesses at reltol 1e-4 and adds the shift to
       the pattern's lead. The drawn row's bench runs at 1e-4, where 1e-3,
       1e-4 and 1e-5 gave 27.8, 27.5 and 27.2 mV.
     - ``row_edges``, ``read_access`` and ``function`` at every corner they
       run, and ``signoff/row.toml`` on the extracted row.
   * - 20
     - A canary skewed only on its high-side pull-up barely moves at fs, ff and
       tt, where the cells lose the zero-holding node, and locks below the
       worst fs cell.
     - serious
     - The zero-holding side is skewed by a two-high stack of bitcell
       pull-downs, the one-holding side by high-threshold pull-ups.
     - ``hold_margin`` at every corner, with ``canary_limit_low_mv`` and
       ``canary_gap_mv``.
   * - 21
     - A canary at the 40 mV gap above a worst cell at 258 mV fails at no code,
       and the lock at code 0 leaves about 21 mV of hold margin.
     - serious
     - The canary's limit is held above code 1 by the project row
       ``hold_canary_limit``. At ss and tt the lowest of the 16 mismatched
       canaries still falls below 327 mV, and the row stays open (design
       notes, "Canary limit below code 1").
     - Project rows ``hold_canary_limit`` and ``hold_canary_flips`` at every
       corner.
   * - 22
     - A fixed aid current sets the canary's limit by itself (0.27 nA moves it
       by 331 mV at ss and 11 mV at ff).
     - serious
     - The aid is a scaled copy of the devices whose leakage upsets a dormant
       cell, at the same bias: four nfet_01v8_lvt on q and a three-high stack
       of pfet_01v8_lvt on qb, enabled by ``cal`` while the row is not
       selected. It grows and shrinks with the cells' own currents. A fixed
       current and a mirror from a replica were tried and dropped (design
       notes, "Canary"). One code past its limit the canary still flips too
       slowly at ss, tt and sf, and that stays open.
     - ``hold_margin`` with the aid on as the calibration runs it, at every
       corner, and ``calibration_agrees``.
   * - 23
     - A DOUT left near mid-rail counted as a right bit.
     - moderate
     - ``function`` reads a DOUT bit as one above 80% of VDDH, zero below 20%
       and wrong in between, and prints the first wrong read.
     - ``function`` at every corner, the project row
       ``function_every_bit``, and ``tests/test_macro.py`` and
       ``tests/test_pattern.py`` with a mid-rail
       sample.

Earlier review of the row circuits
----------------------------------

Four cases found on the row circuits before the first cut landed are kept
under letters, since the numbers above follow the review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - a
     - A VCELL detector with its source on VDDL releases the wordline with VCELL
       far below VDDH at code 0 and 1.98 V, and neither ``wl_lead`` row sees it.
     - serious
     - The detector is referred to VDDH (finding 6).
     - Project row ``row_vcell_settled``: VDDH less far-end VCELL as the far-end
       wordline rises through 5% of VDDH, codes 15 and 0, at most 50 mV.
   * - b
     - A canary limit just above code 0 lets the search lock at code 0 without
       a flip, with about 10 mV of hold margin.
     - serious
     - The canary's limit is held above code 1 (0.327 V). Nominal limits are 485
       to 535 mV over the corners.
     - Project rows ``hold_canary_flips`` (``no_flip`` is 0) and
       ``hold_canary_limit`` (``canary_limit_mv`` at least 327).
   * - c
     - Read access measured at code 0 alone misses a detector that is slow at
       code 15.
     - moderate
     - The detector no longer depends on VDDL (finding 6).
     - ``read_access`` runs codes 0 and 15 and reports the slower as
       ``t_access_ns``.
   * - d
     - A controller that writes the wrong canary value, or fails at code 15,
       still locks within 200 cycles and passes the calibration row.
     - serious
     - The calibration bench runs its own canary search on the same corner.
     - Project rows on ``calibration.locked``, ``calibration.cal_error`` and
       ``calibration.code_mismatch``.

Review of the complete macro
----------------------------

The complete macro was reviewed on a clean clone, with its netlists, records
and single-corner schematic decks.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - ``hold_margin`` judged the cells at the static canary search's lock
       (code 3 to 5 at tt), while the transient search and the controller
       lock at code 0 there: 94.7 mV at the static lock against 40.3 mV at
       code 0, worst sample at tt.
     - serious
     - ``hold_margin`` runs the transient canary search in the same run and
       sample, and judges the 256 cells at its lock with the generator at its
       retention bias. The static lock is printed beside it
       (``static_locked_code``).
     - ``hold_margin`` at every corner, nominal and two mismatch samples
       (worst 47.1 mV at tt and 80.8 mV at ss, at code 0), and
       ``tests/test_hold_margin.py`` with a search that never fails against a
       static search that does.
   * - 25
     - ``hold_canary_flips`` judged the static search's ``no_flip`` and passed
       while the transient search found no flip at tt, ss and sf.
     - moderate
     - ``hold_canary_flips`` judges the transient search, and
       ``hold_canary_limit`` is judged on the mismatch samples as well as
       nominal. Both stay unmet at some corners and carry ``out_of_reach``
       with three recorded attempts each (design notes, "Canary").
     - Project rows ``hold_canary_flips`` and ``hold_canary_limit`` on both
       mismatch samples at every corner, listed in signoff/pending. The
       nominal runs print the same figures beside the stretch row
       ``hold_canary_gap``, but no row judges them.
   * - 26
     - With CEN high and the clock stopped the macro drew 13.1 to 23.6 uA, of
       which the generator was 18.5 uA and the rows' logic 3.47 uA at ff,
       around an array of 0.11 uA.
     - serious
     - Retention mode: RET, the generator's retention bias, and a power switch
       on the rows', decoder's and sense amplifiers' gated pull-ups (findings
       38 to 40).
     - ``retention`` at every corner, with rows ``retention_current_ff``,
       ``retention_current`` and the stretch row.
   * - 27
     - Each deselect returns about 0.34 pC to VDDL, so VDDL sits 35 to 50 mV
       high under 10 MHz accesses whatever the OTA.
     - moderate
     - Not fixed. The rise is upward only. The design notes give the charge
       analysis ("VDDL rises under 10 MHz deselects"); a stop taken from a
       DAC tap is not built (finding 41).
     - ``function`` and ``supply_current`` print the VDDL deviation;
       ``vddl_ripple`` stays in signoff/pending.
   * - 28
     - The read wordline stays up for the whole CLK-high half, so every read
       empties one bitline per column.
     - serious
     - Not yet.
     - Not yet.
   * - 29
     - The wordline release is timed by a delay tuned on the canary row without
       its wiring; ``row_vcell_settled`` reads 47.7 mV at sf against 50.
     - moderate
     - Not yet.
     - ``row_edges`` at every corner (``vcell_gap_mv``).
   * - 30
     - Sizing comments that state loads and regions the netlist does not have.
     - moderate
     - Not yet.
     - Not yet.
   * - 31
     - The model agrees with the transistors by construction: its block points
       are the locks, at the ideal VDDL.
     - moderate
     - Not yet.
     - Not yet.
   * - 32
     - Measurement inside ``row_edges.sp``, ``generator_loop.sp`` and
       ``sense_offset.sp`` has no test.
     - moderate
     - Not yet. The new ``retention_row`` bench takes its worst in tested
       Python (``hagstone.measure.worst``).
     - Not yet.
   * - 33
     - A pending ``tool:`` row under which nothing failed.
     - minor
     - The row left signoff/pending; the README says which figures come from
       the extracted row.
     - The README.
   * - 34
     - The C-only extraction makes the row's wordline and VCELL one node each.
     - minor
     - Not yet.
     - Not yet.
   * - 35
     - ``function``'s standby current was averaged just after the operating
       point, before the macro had settled.
     - minor
     - The ``retention`` bench takes the whole macro's current from an
       operating point started at the end of its transient, in retention and
       in the active idle state.
     - ``retention`` at every corner.
   * - 36
     - Read access of 5.90 ns at ss against 6 ns.
     - moderate
     - Not yet.
     - ``read_access`` at ss.

Review of the retention and access-cycle plan
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - Ending the access window early to pulse the read wordline resets the
       StrongARM before DOUT has moved.
     - serious
     - Not yet.
     - Not yet.
   * - 38
     - A fixed 0.3 uA retention tail leaves VDDL about 28 mV low at ff.
     - serious
     - The retention tail is a floor (the VREF follower through long nfets in
       triode, 0.25 to 0.4 uA of tail at tt, ss, sf and fs) plus a part
       mirrored from off pfet_01v8 leakers (about 1.1 uA more at ff). The
       lvt pair's gm/Id is about 17 per volt when hot, so a leakage replica
       also feeds VDDL in retention and supplies most of the dormant array's
       current, and a trim offsets the pair's drain-voltage mismatch. The DAC
       string is cut to about 0.2 uA with 1 pF on the tap, and a slow filter
       on the tail gate keeps the entry from pulling VDDL down. While the
       controller searches, the idle macro selects the retention bias below
       code 15.
     - ``generator_loop`` prints the phase margin in both modes
       (``generator_phase_margin_retention``), and ``retention`` prints
       ``vddl_shift_mv`` at the lock (``retention_vddl``) at every corner.
       ``calibration`` runs the canary's waits at the retention bias.
   * - 39
     - Mode changes that cut an access short or wake into random state.
     - serious
     - The control enters retention only when RET and CEN are high at the
       pins, CEN was high at the last clock edge and the wordline-arrived
       line is high, and leaves it as soon as RET or CEN falls. RET is
       ignored while CAL is high. The input registers stay on VDDH. Every
       gate on the switched supply holds a low output in a dormant row, so
       waking changes no logic level.
     - ``retention`` (RET rising one cycle after a write's edge, CEN falling
       while RET is high, RET falling) and ``calibration`` with RET high from
       power-up, at every corner.
   * - 40
     - hvt or longer devices on the read path would slow it, and the kit has
       no nfet_01v8_hvt.
     - serious
     - A shared pfet_01v8_hvt power switch feeds the pull-ups of every row,
       decoder and sense-amplifier gate whose output is low in a dormant row,
       and pulls that supply to VSS in retention. Gates whose output is high
       there (header gate, VDDL switch gate, wlb, DEC_B) stay on VDDH and
       hold their levels. DOUT's driver and keeper pull-ups and the write
       driver's data inverter are pfet_01v8_hvt.
     - ``read_access`` at ss, ``retention_row`` (``retention_wordline``) at
       every corner with the planted fault
       ``tests/faults/wordline_hold_switched.patch``.
   * - 41
     - A deselect pull-down stopped by a device threshold cannot stop between
       0.05 and 0.3 V above VDDL.
     - serious
     - No threshold-stopped pull-down is built. The ripple row stays unmet
       with the analysis of finding 27.
     - ``vddl_ripple`` in signoff/pending.
   * - 42
     - A macro locked at code 0 loses hold margin as it warms after the
       lock.
     - serious
     - The datasheet asks for the calibration to be run again once the
       temperature has risen since the lock.
     - Not yet.
