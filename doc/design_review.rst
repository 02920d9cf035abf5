Design review of the plan
=========================

The plan was reviewed before circuit work by reviewers who had no part in it.
Each finding below is kept with its failing case, its severity, the fix now in
the design and the bench or test that covers it. A later review of the plan
added cases 11 to 14. "Not yet" means no bench covers the finding today.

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
     - The canary cell has a leaker into qb from the bitline, a current source
       in a dormant row, so it flips within 0.25 us one code below its limit at
       ss and fs (nominal, schematic).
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
       mismatch samples a corner. The VREF crossing run is not yet done.
   * - 4
     - A first failure at code 14 backs off to 16, which wraps to code 0.
     - serious
     - A failure at code 14 or 15 locks at 15 and raises ``cal_error``.
     - ``tests/test_calibration.py`` holds the rule for every first-failure
       code and none. The controller's own Icarus bench is not yet built.
   * - 5
     - At 10 MHz the deselect charge lifts VDDL above its code, and a weak OTA
       lets the steps pile up.
     - moderate
     - OTA tail of about 12 uA, hvt headers.
     - ``function`` and ``supply_current`` print the VDDL mean and peak
       deviation from its idle value. The deviation is above 10 mV (19.6 mV mean
       at tt in the function run), and stays open.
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
       when they differ by more than 1%. The model bench is not yet built.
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
   * - 11
     - A VCELL detector with its source on VDDL releases the wordline with VCELL
       far below VDDH at code 0 and 1.98 V, and neither ``wl_lead`` row sees it.
     - serious
     - The detector is referred to VDDH (finding 6).
     - Project row ``row_vcell_settled``: VDDH less far-end VCELL as the far-end
       wordline rises through 5% of VDDH, codes 15 and 0, at most 50 mV.
   * - 12
     - A canary limit just above code 0 lets the search lock at code 0 without
       a flip, with about 10 mV of hold margin.
     - serious
     - The canary's limit is held above code 1 (0.327 V). Nominal limits are 485
       to 535 mV over the corners.
     - Project rows ``hold_canary_flips`` (``no_flip`` is 0) and
       ``hold_canary_limit`` (``canary_limit_mv`` at least 327).
   * - 13
     - Read access measured at code 0 alone misses a detector that is slow at
       code 15.
     - moderate
     - The detector no longer depends on VDDL (finding 6).
     - ``read_access`` runs codes 0 and 15 and reports the slower as
       ``t_access_ns``.
   * - 14
     - A controller that writes the wrong canary value, or fails at code 15,
       still locks within 200 cycles and passes the calibration row.
     - serious
     - The calibration bench runs its own canary search on the same corner.
     - Project rows on ``calibration.locked``, ``calibration.cal_error`` and
       ``calibration.code_mismatch``.
