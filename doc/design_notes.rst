Design notes
============

Each entry is a failure met while the first cut was built, with its cause and
the fix. Figures come from schematic simulations at the corner named.

Row circuits
------------

Balanced cells at the operating point
   A row bench started with every cell at q = qb = 0.23 V and VCELL stuck
   0.1 V below VDDH. A symmetric cell sits at its metastable point at DC, and
   sixteen of them drew crowbar current through the header. Benches that need
   stored data now preset it with ``.ic``, and the others write before they read.

Wordline release slow at code 15
   With the VCELL detector's pull-down on VDDL, as first planned, the wordline
   rose 3.1 ns after select at ss with code 15 against 1.2 ns at code 0. The
   pull-down had only VDDH less VDDL of gate drive, reduced further by body
   effect. The pull-down is now enabled by a select wire from the front
   circuit, and the pull-up from VDDH is gated by far-end VCELL, so the trip no
   longer depends on the code (1.0 ns at both codes, ss).

VDDL switch slow at code 15
   VCELL took over 5 ns to fall back to VDDL at ss, code 15, because the
   nfet_01v8 switch had 0.92 V of gate drive less its body effect. It is now an
   nfet_01v8_lvt 2 um wide.

Wordline released before VCELL had settled
   The first detector released the wordline with far-end VCELL 60 mV below
   VDDH at tt and 110 mV at ff, code 0. Two slow inverters after the detector
   and a 12 um header brought the gap, measured when the far-end wordline
   passes 5% of VDDH, to 37 to 49 mV over the corners. With the settling
   delay and header that the drawn row needed (see Read access with the
   extracted row) it is 30 to 48 mV. Most of what remains is the dip when
   the wordline driver draws its charge from VCELL.

Generator
---------

OTA offset of 11.7 mV at code 0
   The nfet_01v8 mirror diode sat at 0.72 V while the output side sat at
   0.30 V. An nfet_01v8_lvt mirror, 10 by 3.9 um, brings the error to
   +3.1 and -2.7 mV at tt.

Tail out of headroom at code 15
   With the input pair's n-well on VDDH the tail node sat at 1.46 V with a
   1.62 V supply. The pair's n-well is tied to the tail.

Tap 0 low by 4.3 mV
   The contact resistance of each res_high_po segment does not scale with
   its length. The string is built from one unit resistor, with quarter and
   half units made of parallel units.

Pair transconductance stuck near 90 uS
   Widening the lvt pair past 60 um added no bandwidth and cut the phase
   margin to 57 degrees through the mirror node's capacitance. The pair is
   60 by 2.2 um.

VDDL rises under 10 MHz deselects (open)
   Each deselect returns the row's VCELL charge to VDDL. A scratch deck with
   one ``sram_row`` selected for 20 ns every 100 ns, the generator at code 0
   and 1 pF standing in for the dormant rows lifted VDDL by 19.3 mV on average
   and 26.3 mV at peak at tt (schematic), against 10 mV. The generator's
   closed-loop output resistance is 12 kOhm (VDDL rises 6.0 mV for each
   microampere sunk), so the mean rise says about 1.6 uA is returned, or
   0.16 pC a deselect, above the plan's 0.1 pC. That charge steps the 11 pF on
   VDDL by about 14.5 mV before the loop answers, so the peak cannot come under
   10 mV while the charge and the 10 pF stay as they are. Attempts on the OTA,
   each in the same deck at tt, code 0:

   .. list-table::
      :header-rows: 1

      * - OTA change
        - Output resistance
        - Mean rise
        - Peak rise
      * - none (pair 60/2.2, tail 12 uA)
        - 12.0 kOhm
        - 19.3 mV
        - 26.3 mV
      * - pair 60/1
        - 10.6 kOhm
        - 17.0 mV
        - 24.3 mV
      * - pair 120/2.2
        - 10.6 kOhm
        - 17.1 mV
        - 24.3 mV
      * - pair 60/0.5
        - 9.9 kOhm
        - 15.8 mV
        - 23.3 mV (offset 17 mV at code 0)
      * - pair 120/1, tail 14 uA
        - not run
        - 13.9 mV
        - 21.1 mV

   The pair sits in moderate inversion (gm 84 uS at 6 uA), and doubling its
   width barely moves it. None of these was kept: the gain is small, and the
   last one spends 2 uA of the 5 uA left under the supply-current limit. The
   rise is upward, towards more hold margin, so it does not threaten the data.
   Bringing it under 10 mV needs less VCELL charge a deselect or a stronger
   output stage than the five-transistor OTA, and stays open.

   On the complete macro the charge is larger than that scratch deck's. A
   deselect returns about 0.34 pC: the VCELL wire and well hold about 90 fF,
   and sixteen cell nodes high at VDDH hold about 8 fF each, all falling from
   VDDH to VDDL. Into the 13.6 pF on VDDL (the 10 pF capacitor, the dormant
   rows' VCELL and wells) that is a step of about 25 mV, and at 10 MHz the
   generator must sink 3.4 uA on average. With the loop's output resistance
   the mean rise is then Q f / gm, about 44 mV, and no tail within the
   supply-current limit brings it near 10 mV. The function bench measured 27.7 to 47.3 mV
   mean over the corners. Pulling VCELL towards VSS first would take away most
   of that charge, but only with a stop between about 0.05 and 0.3 V above
   VDDL at every code and supply. A device threshold puts the stop 0.4 to
   0.7 V above VDDL and, at code 15 with 1.62 V, near VDDH, where it would
   never fire. Only a stop level taken from a DAC tap above the selected one
   could meet the row, and none is built. The rise is upward, so VDDL and the
   dormant VCELLs never fall below their code's value.

Column circuits
---------------

Offset that depended on the stored output
   A NAND set-reset latch loaded the two StrongARM outputs differently with
   each stored value, giving plus or minus 8 mV at tt. Matched inverters now
   load both outputs, followed by a push-pull DOUT driver with a weak keeper.

Offset sigma of 22 mV
   The 2/0.5 input pair ran at high overdrive and passed the latch's mismatch
   through. The pair is 4/0.5, the latch NMOS 2/0.5 and the tail 0.5/0.15
   (sigma 8.5 mV at tt, 30 samples).

Systematic offset of 3.4 mV at fs
   Mid-rail buffers switched while both latch outputs fell together. They are
   skewed to a low threshold.

Offset read with no mismatch at ss
   The search steps ended 1.45 ns after sense enable, before slow decisions
   had resolved. Each step now runs 3.4 ns past sense enable.

Bitcell
-------

Zero lost at fs near 0.38 V
   At fs, 0 C, a short nfet_01v8 pull-down is weaker in subthreshold than the
   off minimum-length pull-up. The pull-down is 0.3 um long, and the fs hold
   limit fell to 307 mV.

Leakage cut lost with a long pull-up
   A 0.2 um pull-up cut the flat cell's leakage to 0.11 nA, so the header of
   each dormant row dominated and the cut fell to about 18%. The pull-up is
   back at minimum length.

Canary cell
-----------

No flip at the cold corners
   A canary whose leaker and pull-up are pfet_01v8 devices never flipped at
   ss within 6 us at any VDDL, because pfet subthreshold currents at 0 C and
   0.3 V are femtoamperes. A diode-connected nfet leaker returned to the
   wordline gave flat static limits (360 to 505 mV) but still no flip within
   8 us, even at tt, because every current at the limit is in picoamperes.

Canary without a current source
   Designs whose leaker and pull-up were both gate-driven from the cell's own
   nodes (pfet_01v8_lvt pull-up against an lvt pfet or diode nfet leaker)
   flipped fast at some corners but moved their static limit from 150 mV at
   sf to over 700 mV at fs, because the qb side's pfet against nfet ratio moves
   with the skew corners. The canary now has a leaker of two pfet_01v8 0.42/20
   devices in series from BLB into qb, gated by VCELL. It acts as a current
   source of about 5 to 100 nA in a dormant row and turns off at VDDH, and a
   long 1/1 qb pull-down sets the limit against it. Static limits are 485 to
   535 mV over the five corners, with a flip 0.03 to 0.25 us one code below and
   a hold one code above (nominal, no mismatch).

Slow flip at ss with a bitcell-size qb pull-down
   With a 0.64/0.3 qb pull-down and a regular pull-up on q, bitline leakage
   lifted q 30 mV above VDDL and qb settled part-way up, so the cell took 2.3 us
   to flip at ss. A pfet_01v8_lvt pull-up pins q at VDDL and a long 1/1
   pull-down brings the flip to 0.25 us.

Canary load on VCELL and leakage
   The leaker gates added about 140 fF a cell to the canary row's VCELL, and a
   dormant canary cell drew 5 to 100 nA from its bitline, most at ff and sf.
   The leaker was dropped in the redesign below. With the new canary,
   ``signoff sim signoff/sram.toml leakage --corner ff`` gives a cut of 79.2%
   (schematic, gmin 1e-17 and 1e-16 alike), the canary row counted in both
   arrays.

Canary
------

The canary cell now fails by the ordinary cells' own mechanism, pushed harder.
The pull-up that holds its one is a pair of pfet_01v8_hvt, which weakens the
high node at ss and sf. The zero node has a two-high stack of bitcell
pull-downs. While the controller calibrates and the row is not selected, a
CAL-gated aid adds four nfet_01v8_lvt pull-downs on q and a three-high stack of
pfet_01v8_lvt pull-ups on qb. They are scaled copies of the devices whose
leakage upsets a dormant cell, at the same bias, so the aid grows and shrinks
with the cells' own currents. The aid is enabled by CAL and DEC_B in the canary
row, so it is off during every canary write and read. Nothing in the canary row
connects to a bitline except the two access devices of each cell.

Bitline leaker drew current and coupled the bitlines into VCELL
   The first canary fed qb from BLB through two long pfets gated by VCELL. At ff
   a dormant canary drew 66 to 121 nA from BLB, and the 2.2 pF of leaker gates
   on the canary VCELL let writes swing it from -0.19 to +1.29 V. The leaker is
   gone.

Weakened high side alone moved nothing at fs
   Two pfet_01v8 in series as the one-side pull-up and a two-high pull-down
   stack on qb raised the nominal limit by only 0 to 30 mV (DC butterflies,
   every corner). The stacked pull-up that we had also put on qb cut the very
   leakage that fails the zero node at fs. The zero side keeps a bitcell
   pull-up.

Aid mirrored from a replica of the holding pull-down
   A pfet mirror fed by a replica of the qb pull-down, gate on VDDL, put a fixed
   fraction of that device's own current into qb. The hold margin then stayed
   at 10 to 50 mV from 0.2 to 0.7 V, because the qb half trips a fixed few
   thermal voltages below its supply. The limit was a knife edge (nominal 150
   to 390 mV over the corners for one ratio) and no canary flipped within
   40 us at ss or fs. We dropped it.

Aid copied from the pull-up
   A pfet_01v8 copy of the pull-up, on, into qb makes the zero side a ratioed
   gate. Its limit is set by the n to p ratio alone: at fs the canary failed at
   every code up to 0.6 V and at ss at none down to 0.2 V. We dropped it.

Wider devices for matching slowed the flip
   Doubling every canary width cut the canaries' spread of limits but loaded q
   and qb with about 11 and 18 fF of gate, and the fs flip one code past the
   limit went from 3 us to 14 to 36 us. The cell keeps the narrow devices.

Aid on during the write
   With the aid enabled by CAL alone, the canary write failed at fs: the
   low-threshold pull-downs on q held it low against the access device. The aid
   enable is now CAL and DEC_B, so a selected canary row has no aid.

Stacked high-threshold pull-up flipped on reads
   With two pfet_01v8_hvt in series as the one-side pull-up, every canary
   flipped during the read at code 4 at fs although it held before the read.
   As VCELL rose from VDDL the weak pull-up left q behind and qb's pull-up won.
   Two single pfet_01v8_hvt in parallel keep q up on the supply ramp.

Flip too slow at ss, tt and sf (open)
   One code past its static limit the canary flips in 3.1 to 4.3 us at fs and
   in under 0.5 us at ff (ladder of closed cells at fixed VDDL, nominal,
   reltol 1e-3). At sf it takes 13 to 25 us near its limit, at tt over 40 us
   at every level down to 0.32 V, and at ss it did not flip within 40 us even at
   0.3 V. Near the limit at 0 C the devices that upset a dormant cell carry
   femtoamperes, and a copy of them scaled by 100 (one nfet_01v8_lvt 42 um wide
   on q) still gave no flip within 40 us at ss and 18 to 34 us at tt, while it
   raised the sf limit by about 120 mV. An aid fast enough at ss would have to be
   about 10^4 times the cells' own leakage, which moves the limit by about
   320 mV at 0 C and more when hot. So the transient search finds no flip at ss,
   tt and sf and locks at code 0, where the worst of 256 mismatched cells still
   holds (hold limits 205, 237 and 195 mV there).

Canary limit below code 1 at ss and tt (open)
   The lowest of the 16 canaries sits at 270 to 276 mV at ss and 315 to 321 mV
   at tt (two mismatch samples), under the 327 mV of code 1. The canaries'
   mismatch spreads their limits over 60 to 80 mV. Attempts: a single
   pfet_01v8_hvt pull-up raised the ss nominal limit from 290 to 310 mV, and 12
   or 16 aid pull-downs to 330 or 340 mV while sf rose to 500 or 520 mV. Wider
   devices were given up for the flip time above.

Controller and benches
----------------------

d_cosim hang
   The calibration deck hung at the operating point with a 34-bit output
   vector. d_cosim under Icarus hangs on ports wider than 32 bits, so the
   wrapper splits its outputs into two vectors.

Clock edges through an unknown level
   An ADC bridge with separate low and high thresholds passed each clock edge
   through X, which Icarus counts as two edges. Both thresholds are 0.9 V.

Maximum time step
   Without a stated maximum step ngspice caps it at the ``.tran`` step, so the
   first whole-macro decks ran 134,000 points. Every deck now states its
   maximum step.

Slow operating point with ``.ic``
   Every ``.ic`` line made each operating-point iteration of the whole macro
   slower: 544 initial conditions took 90 s against 5 s without them. Only
   read_access presets cell data, and the other whole-macro benches write
   before they read.

Supply current read from the wrong variable
   The first supply_current run printed 19,414 uA because the VDDL deviation
   overwrote the average current in the script. The names are now distinct.

Calibration clock lost edges
   The calibration deck's 1 MHz PULSE clock sometimes placed a time point an
   ulp short of an edge, lost the breakpoint at the end of the edge and stepped
   over it in about 500 ps. The macro's registers then latched an access nobody
   requested. The clock is now a PWL with every corner written out, and the
   bench counts the access windows that the macro opens against the accesses
   requested (CEN low at a rising clock edge). A difference fails the run.

Hold bench too slow
   The first hold_margin deck ran its canary search as a 176 us transient with
   128 open-loop cells present and was stopped after 18 CPU minutes. The bench
   now finds the first failing code from the canaries' open-loop curves at each
   code, which gives their static limits, and the canary's flip time is
   covered by the transient searches of the function, leakage and calibration
   benches.

Hold bench split in two decks
   hold_margin is now a command. Its first deck sweeps the 16 canaries' open
   loops at every code and finds the static lock, and its second sweeps the
   128 mismatched ordinary cells at codes 0 and 1, the lock and the code below
   it. The first split swept the cells at codes 0, 1 and the lock alone, and at
   fs it read the worst ordinary limit as 617 mV, the lock's own level: a cell
   closed at codes 0 and 1 had only one open code, so its limit could not be
   placed between codes. The code below the lock gives that cell a slope.

Benches of the macro and the row
--------------------------------

Precharge on during the row_edges access
   The row_edges precharge pulse was inverted once too often, so the bitlines
   were held at VDDH during the access and floated before and after it. The
   deck now turns precharge off 0.5 ns before each window and back on 5 ns
   after it closes (the far-end wordline is off within 1 ns of the close at
   ss). The canary row now shares the bitlines and is selected in a second
   window, and the deck runs at reltol 1e-4.

Canary row missed the settled-VCELL row
   With both rows in row_edges and the first canary, the ordinary row's VDDH
   less far-end VCELL at the wordline's release was 31 to 48 mV, and the
   canary row's 84 to 166 mV over the five corners (row_vcell_settled, limit
   50 mV). The precharge lifted the canary VCELL to 2.02 V through its
   bitline-fed leaker. With the redesigned canary and the extracted
   ``sram_row``, ``signoff sim signoff/sram.toml row_edges --corner C`` gives
   a gap of 37.1, 31.7, 45.3, 44.7 and 29.0 mV and a lead of 15.4, 16.6, 13.9,
   11.8 and 17.6 mV at tt, ss, ff, sf and fs, the worse of the two rows. After
   the back circuit's resize for read access (below), ``signoff run
   signoff/sram.toml -j 6`` gives a gap of 39.2, 33.7, 44.8, 47.7 and 29.8 mV
   and a lead of 15.9, 17.0, 14.3, 12.2 and 18.0 mV, the canary row setting
   the gap at every corner.

Drawn-row bench kept separate
   signoff/row.toml judges only sram_row, whose extracted netlist has no
   canary row, so it runs its own deck with one sram_row, one window and the
   lead alone, at reltol 1e-4.

Preset data lost under .nodeset
   A .nodeset on every cell of the macro (read_access) and of the dormant
   rows (leakage) let the cells settle at their metastable point, q = qb =
   0.174 V at ss code 0 and 0.34 V at ff. The benches now hold only q with an
   .ic and check every preset cell after the run, failing if any lost its data.
   The flat array held its data under .nodeset, but uses the same .ic.

Leakage operating point
   An .ic on q of every cell of the full dormant array at gmin 1e-17 had not
   converged after 4 CPU minutes. The rows carry no mismatch, so the bench
   now simulates one even row, one odd row and the canary row, each on its own
   bitlines and its own zero-volt sources, and scales the ordinary rows by 8.
   The whole bench, with its search and both gmin runs, takes 1.5 CPU minutes.

Header leakage read from the row supply
   The row's VDDH pin also feeds its front and back logic, 171 nA a row at ff,
   which the figure had counted as header leakage. The bench now reads the
   header's own drain and junction currents (12 pA a row) and counts what the
   cells draw from VDDL and the bitlines. The periphery is printed apart.

Leakage cut at ff
   At code 9 the cut was -285.4% at gmin 1e-17 and at 1e-16. The flat array
   drew 533 nA and the dormant ordinary rows 6.9 nA each from VDDL, a cut of
   78% on their own, but the first canary row's bitline-fed leakers drew
   1936 nA. With the redesigned canary the whole dormant array draws 110.9 nA
   at code 7 and the cut is 79.2% (``signoff sim signoff/sram.toml leakage
   --corner ff``, schematic).

Sense offset with floating bitlines
   The offset bench drove each bitline through 1 kOhm. The bitlines now
   float on 15 fF (10 fF of wire plus the drains of 17 access devices at
   0.28 fF each, from an AC run at tt) with a real precharge and a write
   driver held off. A current source on the falling side starts 0.85 ns
   before sense enable, the delay from the far-end wordline to sense enable
   in a macro read at tt, and runs on through the decision as a cell would.
   The offset is the split at sense enable, since the amplifier's own
   capacitance makes it 0.62 of the nominal split. Sigma over 30 samples at
   tt is 7.9 mV, and 12.7 mV on the nominal split.

Mid-rail DOUT counted as a good bit
   ``function`` now reads a DOUT bit as one above 80% of VDDH, zero below
   20%, and wrong in between, and prints the first wrong read with its cycle,
   row and words. The pattern ends by writing and reading all ones in row 0
   and all zeros in row 1. The project row function_every_bit holds the wrong
   bits at zero, since bits_ok counts 544 reads against the 512 of the
   locked row.

Settled lead of the function pattern
   The 70-cycle pattern runs at the default reltol with bypass and a 20 ns
   maximum step. Its last four accesses (the all-ones and all-zeros words)
   are repeated in a short deck at reltol 1e-4 without bypass. The repeat's
   wordline-over-VCELL figure less the pattern's over the same accesses is
   the shift that the tolerance causes, and wl_lead_mv is the pattern's worst
   plus that shift, or the repeat's own figure where it is larger. At tt the ordinary
   rows' lead on those accesses went from 13.8 to 30.1 mV, and the pattern's
   worst ordinary row read 20.3 mV, so their settled lead is about 36.6 mV.

Canary VCELL kicked by the bitlines (open)
   At tt, code 10, the dormant canary VCELL moves 823 mV from VDDL during
   the checkerboard and walking-one writes and 1474 mV during the all-ones
   write. Its far-end wordline leads VCELL by 490 mV in the pattern and by
   552 mV at reltol 1e-4, against 50 mV (function_wl_lead). VDDL sits 9.5 mV
   above its idle value on average with a peak of -99.5 mV. All 544 bits read
   right. This is the canary's bitline coupling and moves with its redesign.

Retention
---------

RET puts the idle macro in retention. The control raises ``rm`` when RET and
CEN are high at the pins, CEN was high at the last clock edge and the
wordline-arrived line is high, and drops it as soon as RET or CEN falls. CAL
high blocks it. ``rm`` turns off one shared pfet_01v8_hvt power switch (12
fingers of 20 um) and pulls the switched supply VDDR to VSS. Every row,
decoder and sense-amplifier gate whose output is low when the macro is idle
takes its pull-up from VDDR. The gates whose output is high there (the header
gate, the VDDL switch gate, wlb, DEC_B, the detector and del2) stay on VDDH,
and their inputs are held low by NMOS, so no level changes on entry or exit.
DOUT's driver and keeper pull-ups and the write driver's data inverter are
pfet_01v8_hvt. The generator's ``rbias`` input selects its retention bias.

The generator's retention tail is the sum of a floor and a leakage-tracking
part. The floor is the VREF follower running through about 11 MOhm of
res_high_po (about 50 nA, 0.25 to 0.4 uA of tail at tt, ss, sf and fs). The tracking part is two off pfet_01v8 into an NMOS diode, mirrored
seven times into the bias diode (about 1.1 uA of tail at ff). A filter on
the tail gate (a chain of lvt nfets in triode into 9 pF, 30 to 300 us),
shorted in active mode, slows the entry. In retention a leakage replica (two off pfet_01v8_lvt, about 85 nA at
ff) feeds VDDL beside the OTA and cancels most of the dormant array's current,
and a trim of 3.5% of the tail offsets the pair's drain-voltage mismatch. The
DAC string has units of 133 kOhm (about 0.2 uA) and 1 pF on the tap.

Retention tail of 0.3 uA
   A fixed 0.3 uA tail left VDDL 9.9 mV low at ff code 7. The lvt pair's gm/Id
   is about 17 per volt at 70 C, not the 26 the plan assumed. A tail that
   tracks the load alone needs about 3 uA at ff for a 5 mV shift, above the
   current budget. The replica now supplies most of the array's current.

Leakers on the tail node
   Off pfets straight on the tail node gave 2.3 times more current at code 0
   than at code 15, because of their drain voltage. They now feed a diode that
   is mirrored into the bias diode.

Narrow current legs
   A w=0.57 l=1.5 pfet carried 9 to 16 times its W/L share of the tail,
   because of the kit's width bins. The trim legs are w=1 l=8.

Shift at the cold corners
   At a few hundred nanoamperes the pair's drain-voltage mismatch held VDDL
   3.9 to 5.1 mV low at code 15 (over 5 mV at sf). A longer mirror moved it
   by under 0.2 mV. The trim, gated from the bias diode, offsets it. Gated
   from the tail gate, it lifted VDDL 4.6 mV during the slow entry.

Mode switches with a 6 MOhm string
   Entering retention pulled VDDL 40 mV down and leaving lifted it 115 mV,
   since the tail node's step reaches the 1.5 MOhm tap through the pair's
   gate. A filter of about 100 us on the tail gate brought the entry dip to
   2.6 mV. Leaving still lifted VDDL by 46 to 66 mV for a few microseconds,
   upward, towards more margin, and 26 to 34 mV with 1 pF on the tap.

Read dip at ff
   In the retention bench at ff, VDDL fell 9 mV under the read before the
   write, 10.1 mV below code 7's ideal value, against the bench's 10 mV
   floor. Probing the generator showed the tap moving only 1.7 mV: the dip
   is the read itself. The read bitline falls to 0 V, and its coupling to
   every dormant row's VCELL in the extracted row pulls about 120 fC out of
   VDDL within 2 ns, faster than the OTA answers. With 1 pF on the tap in
   place of 0.25 pF the figure became 9.8 mV below the code. A read that
   empties a bitline is the access cycle's open finding, and the pulsed read
   wordline will cut that swing.

Tail-gate filter in res_xhigh_po
   An 11 MOhm res_xhigh_po filter made the calibration deck's first
   operating point singular at its middle node at fs, which voids the run.
   A chain of nfet_01v8 w=0.5 l=20 in triode was 28 GOhm at ss, with its
   source near 0.9 V and its gate at 1.62 V, so the entry would have taken
   about a quarter of a second. The filter is 20 nfet_01v8_lvt w=0.42 l=8
   (3.5 to 33 MOhm over the corners, 30 to 300 us into 9 pF). Entering
   retention then moves VDDL down by at most 3.3 mV and reaches the
   retention value within 400 us at tt, ss, ff and fs, and leaving lifts it
   26 to 35 mV for a few microseconds (the generator alone, a transient
   with the corner's array current as its load, at the lock codes).

String in res_xhigh_po
   Operating points of a res_xhigh_po string failed in 1 of 25 decks, and one
   settled with the tap at -0.73 V. The model's voltage coefficient makes its
   resistance fall to zero at several hundred volts, which a Newton step can
   reach. The string is res_high_po.

Floor resistor in res_xhigh_po
   The floor was 11.8 MOhm of res_xhigh_po. In the macro's retention operating
   point at ff the chain settled on a false root with its nodes at -940 to
   -6590 V and the macro drawing 48.9 uA. A chain of 56 nfet_01v8 w=0.5 l=20
   in triode replaced it (w=0.42 l=20 falls in a bin whose output-conductance
   parameter is negative at ss), and then, since those 56 devices doubled the
   hold bench's deck and slowed every bench, four res_high_po of 2.7 MOhm,
   whose model is linear.

Floating leaker nodes in active mode
   In the first full run the model bench's array operating point at ss fell
   to gmin stepping and left all 272 cells at their metastable point. In
   active mode the leakers' and the replica's drains sat between two off
   devices, held by femtoamperes at gmin 1e-17. A pfet_01v8_hvt now holds
   each of them at VDDH while the retention bias is off.

Step settling at the retention bias
   From a settled retention bias a one-code step takes 10 to 15 us to come
   within 1 mV at tt, ss, sf and fs (2.4 us at ff). About 0.75 uA of tail
   would bring it to 5 us, which the 1 uA limit at those corners does not
   leave room for. In the calibration each canary read returns the tail to
   its active bias for a cycle, and the filter keeps it near that level
   between reads, so the search settles within the wait. A one-shot return
   to the active bias on each code change was tried and left VDDL 2 to 4 mV
   off at the floor's speed.

Power switch size
   With 8 fingers and a 2.4 um hvt DOUT driver read access at ss was
   5.994 ns. 12 fingers and a 3.6 um driver give 5.957 ns. 16 fingers gained
   nothing more, and 0.85 pF on VDDR gained 4 ps.

VDDR wire in the drawn row
   With VDDR 1.5 um above VDDH, under the select wire, read access at ss was
   6.10 ns: 8.4 fF of coupling on ``vsel`` and the new track's gap moved other
   front nets. VDDR is now packed after every other net and runs 0.7 um below
   VDDH, where it adds 1.8 fF to VCELL.

Retention bench operating points
   With the trapezoidal rule the stopped clock's long steps rang (0.4 mA on
   VDDH), and an operating point started from that last point fell to gmin
   stepping and flipped the CEN register. The decks integrate by gear with
   400 Newton iterations. Dropping every node named with ``#`` from the
   starting levels also dropped the kit cells' own nets, which hold the
   registers' state. Only device-internal nodes are dropped now. A tighter
   reltol on the check point ran into metastable cells at ss, so it tightens
   gmin and abstol alone. The active operating point, started 200 ns after
   leaving retention while VDDL was still about 66 mV high, flipped 51 weak
   cells at tt code 0 on its way down. The run now holds the active idle state
   for 5 us first.

CPU time of the benches (open)
------------------------------

The whole ``.ci/run`` of commit 94cb1bf in a clean clone, with the machine
otherwise idle, took 160.1 CPU minutes (153.3 user, 6.8 system) and 1731 s
of wall time on an 8-core machine. The CPU reference deck of the tool notes
took 57.3 to 60.2 s there (median 58.8 s, three copies at once) against
65.8 s on the review's machine, so the same run would take about 179 CPU
minutes there, over the 150 of the budget. Every ngspice run of a command
bench preloads jemalloc (see "Memory allocator" below).

Each run's wall time in that run (six single-threaded simulations at a
time, so close to each run's CPU time; from the times of its files under
build/signoff/sram/spec):

.. list-table::
   :header-rows: 1

   * - Bench
     - One corner
     - Runs in CI
     - In CI
     - e9beb7f
   * - function
     - 11.2 min at sf to 12.2 min at fs
     - 5
     - 58.6 min
     - 47.2 min
   * - calibration
     - 5.3 min at fs to 8.1 min at sf
     - 5
     - 35.4 min
     - 29.2 min
   * - retention
     - 3.9 min at ff to 4.6 min at tt
     - 5
     - 21.2 min
     - (new)
   * - hold_margin, nominal and two mismatch samples
     - 0.9 to 1.6 min a run
     - 15
     - 18.8 min
     - 6.9 min
   * - model
     - 1.4 min at ff to 3.3 min at fs
     - 5
     - 11.5 min
     - 9.0 min
   * - read_access
     - 3.0 min at ss
     - 1
     - 3.0 min
     - 2.3 min
   * - sense_offset
     - 0.07 min a sample
     - 30
     - 2.1 min
     - 1.8 min
   * - supply_current
     - 1.3 min
     - 1
     - 1.3 min
     - 1.2 min
   * - row_edges
     - 0.25 to 0.28 min
     - 5
     - 1.3 min
     - 1.0 min
   * - controller_flow, controller
     - 1.1 and 0.1 min
     - 1 each
     - 1.2 min
     - 1.2 min
   * - leakage
     - 0.6 min at ff
     - 1
     - 0.6 min
     - 0.56 min
   * - retention_row
     - 0.1 min
     - 5
     - 0.5 min
     - (new)
   * - generator_loop
     - under 0.1 min
     - 5
     - 0.1 min
     - under 0.1 min

The retention bench (21.2 minutes) and hold_margin's growth (11.9 minutes:
the transient search it now runs first, and the generator's retention parts
in its small decks) account for 33 of the 57 extra minutes. Most of the rest
is the macro decks: the first 1.3 us of the function pattern at tt
took 154 s of CPU for 921 time points on the circuit of e9beb7f and 202 s
for 909 points on 94cb1bf, 31% more a point. With the generator of e9beb7f
in the new macro it took 195 s, and with VDDR merged into VDDH 193 s, so
the generator's retention parts and the switched supply explain about 4%
and 5%. The remaining 22% is not yet located. On top of the merged VDDR,
the earlier sense amplifier and write driver, the control without its
retention gates, and the earlier drawn row gave 171, 164 and 175 s, run
three at a time against 193 s run alone, so those runs do not separate the
causes from the machine's spread. Transparent huge pages for jemalloc's
memory (MALLOC_CONF thp:always) took 5% off a short run of the function
deck and are not yet in the benches. The CPU budget stays open
(signoff/pending, ci_budget).

The clean-clone ``.ci/run`` of 407298f (the calibration bench's vvp in its
run folder, otherwise the circuit and benches of 94cb1bf) took 292.4 CPU
minutes (284.2 user, 8.2 system) and 3095 s of wall time on a machine where
the CPU reference deck then took 97.6 to 101.4 s (median 100.0 s, three
copies at once). Scaled to the review's 65.8 s that is about 192 CPU
minutes. One corner took 19.1 to 19.8 min for function, 11.2 min at fs to
18.9 min at tt for calibration, and 6.5 to 7.7 min for retention.

Memory allocator
   A macro deck holds about 3 GB, because every kit device gets its own copy
   of its model's bins when the subcircuit is expanded. A chain of 4,000 kit
   devices under the sign-off header took 3.7 GB, and its matrix load cost
   1.3, 1.7 and 3.0 us a device and Newton iteration for chains of 250,
   1,000 and 4,000 devices, which points to memory access, not arithmetic,
   setting the cost of the larger decks. With jemalloc preloaded in place of glibc's allocator
   the first 0.8 us of the function pattern at tt took 29.8 s of user time
   against 46.5 s, and the first 30 us of the calibration deck 45.5 s against
   62.4 s, with the same iterations and byte-identical output files (cmp).
   One corner of each command bench under ``signoff sim`` (with other runs
   beside it) went from 835.6 to 545.9 s for function at tt, 491.3 to 348.3 s
   for calibration at tt, 268.2 to 142.3 s for read_access at ss, 101.6 to
   70.3 s for supply_current, 125.0 to 104.7 s for hold_margin at tt (three
   runs), 38.8 to 30.0 s for leakage at ff, and 150.8 to 86.1 s for model
   at tt together with its single settling (below), each printing the same
   figures. hagstone/ngspice.py preloads it wherever it is installed,
   ``.ci/run`` installs libjemalloc2, and a test fails when it is missing.
   The decks that signoff runs itself (row_edges, sense_offset,
   generator_loop) are small and run without it.

Levers that did not pay
   Measured on the first 0.8 to 1.3 us of the function pattern at tt, one
   core a run:

   - A maximum step of 5, 10 or 40 ns in place of 20 ns changed the CPU time
     by 5% or less.
   - itl4 at 20 or 40 gave the same iterations and time points as at 10: the
     17 to 20% of rejected time points are rejected on truncation error, not
     on Newton iterations.
   - The extracted row's 555 capacitors a row cost about 3 ms of each 10 ms
     iteration, but leaving out the 249 under 0.1 fF (1.2% of the row's
     capacitance) saved nothing. They stay, as signoff extracts them.
   - A 1 ns edge on the calibration clock's source in place of 100 ps took
     13% more CPU time over the first 30 us.
   - Six copies of the function deck at once took 9% more CPU time each than
     one copy alone, so the parallel runs of ``make signoff`` add a little.

   The model bench's array run now settles once for both of its operating
   points, and the calibration run ends four cycles after the lock at code 0
   when the search finds no flip, at 196 us instead of 204 us.

Earlier runs
   Before the allocator the same benches took 120.4 CPU minutes (c804cfb) and
   150.4 (a29eb49) on 8-core AMD EPYC virtual machines like the one above,
   and 158.9 on the review's machine (6725230). Function took 61 and 74
   minutes in the first two, calibration 31 and 36. On an earlier
   machine they took 254.9 to 288 CPU minutes, about 2788 to 3057 s of wall
   time. Kept from that time: bypass and a 20 ns maximum step on the macro
   decks (function 1.32 times faster), hold_margin split into a canary deck
   at every code and a cell deck at four codes with each sweep ending 0.16 V
   above its code's VDDL (2.1 times, figures unchanged), leakage on one even,
   one odd and the canary row with ``.ic`` on q (from over 20 minutes to
   1.6), bypass in the calibration deck (lock, lock cycles and flip code
   unchanged at ff and fs), and the calibration run ending four cycles after
   the lock. Holding the clock of every input register but CEN's cut the
   time points of the first 12 us of calibration by only 6%, and gear
   integration or a reltol of 3e-3 would loosen figures that must be
   settled, so none of these is used.

Memory of the macro decks
   The read_access deck holds 3.0 GB, and function about as much. In the run
   above, with eight simulations at once, the kernel stopped read_access at
   ss for lack of memory, so its figure was not measured there. ``make
   signoff`` now runs six simulations at a time.

Time-outs under a full sign-off run
   In the first full run the function and read_access benches were stopped by
   their time-outs (28 and 20 minutes of wall time) because up to twelve
   simulations shared eight cores. Their time-outs are now 60 and 45 minutes,
   well above their CPU time of about 17 and 8 minutes at one corner.

Hold bench file names
   ngspice read ``sweep_$code.txt`` as the variable ``code.txt`` and wrote every
   butterfly to one file named ``sweep_``. The sweeps are now written as
   ``sweep_0`` to ``sweep_15``. The first working run at tt, mismatch sample 1,
   gave snm_mv 213.1 at locked code 9, a canary limit of 506.8 mV and a gap of
   376.6 mV over the worst ordinary cell, in 20 CPU minutes for the sample.

Controller locked above the bench's own search
   With the bitline-leaker canary the calibration bench's controller saw its
   first failing read at code 12 at tt and locked at 14, while the bench's own
   transient search found its first flip lower and locked at 10. The cause
   was the PULSE clock (see "Calibration clock lost edges") and the canary's
   bitline coupling. With the PWL clock and the redesigned canary the
   controller locks at 0, 0, 7, 0 and 10 at tt, ss, ff, sf and fs, the codes
   of the bench's own search, in 190, 190, 135, 190 and 102 cycles
   (``signoff run signoff/sram.toml -j 6``, schematic apart from the drawn
   row).

Runs outside CI
---------------

Crossings
   ``make crossings`` runs the shortest bench of each block at four
   crossings of the specification's ranges: ss at 0 C and 1.98 V with
   resistors and capacitors high (slow_cold_high), ff at 70 C and 1.62 V with
   them low (fast_hot_low), ff at 70 C and 1.98 V with passives high
   (fast_passives_high) and ss at 0 C and 1.62 V with passives low
   (slow_passives_low). The benches were run one at a time with ``signoff sim
   crossings/crossings.toml BENCH --corner`` and the four corners, the drawn
   row extracted and the rest schematic:

   .. list-table::
      :header-rows: 1

      * - Bench
        - Figure
        - Range over the crossings
        - Worst at
      * - generator_loop
        - phase margin, at least 60 deg
        - 67.4 to 77.5 deg
        - slow_passives_low
      * - sense_offset, 30 samples
        - sigma, at most 15 mV
        - 6.4 to 9.3 mV
        - fast_passives_high
      * - row_edges
        - wl_lead, at most 50 mV
        - 13.9 to 17.0 mV
        - slow_passives_low
      * - row_edges
        - VCELL gap, at most 50 mV
        - 33.7 to 44.8 mV
        - fast_passives_high
      * - read_access
        - at most 6 ns
        - 3.05 to 5.90 ns
        - slow_passives_low
      * - hold_margin, nominal
        - snm_mv at the lock, at least 25 mV
        - 133.1 to 146.0 mV
        - slow_passives_low
      * - hold_margin, nominal
        - canary limit, at least 327 mV
        - 302.9 to 452.4 mV, missed at both ss crossings
        - slow_cold_high

   Every row holds at the crossings but the canary's limit, which misses at
   ss as it does at the ss corner. read_access at slow_passives_low is
   5.90 ns, the same as at ss.

VREF at the ends of its tolerance
   ``make vref`` runs hold_margin with VREF at 1.17 and 1.23 V at each
   corner, nominal devices only (schematic). The lock, the worst cell's
   margin at the lock and at code 0, and the canary's limit:

   .. list-table::
      :header-rows: 1

      * - Corner
        - VREF
        - Lock
        - snm_mv at the lock
        - snm_mv at code 0
        - Canary limit
      * - tt
        - 1.17 / 1.23
        - 3 / 3
        - 112.9 / 121.3
        - 76.2 / 78.6
        - 341 / 357 mV
      * - ss
        - 1.17 / 1.23
        - 2 / 0, no flip
        - 126.6 / 109.2
        - 107.1 / 109.2
        - 296 / 304 mV
      * - ff
        - 1.17 / 1.23
        - 7 / 6
        - 136.3 / 134.2
        - 44.2 / 47.7
        - 427 / 433 mV
      * - sf
        - 1.17 / 1.23
        - 7 / 6
        - 179.1 / 177.8
        - 98.1 / 108.0
        - 442 / 439 mV
      * - fs
        - 1.17 / 1.23
        - 11 / 10
        - 148.7 / 149.9
        - 2.5 / 8.2
        - 548 / 549 mV

   The margin at the lock stays above 100 mV at both ends. At ss and 1.23 V
   the canary holds at code 0 (307.5 mV), so ``hold_canary_flips`` fails
   there: the canary's limit is under code 1 at ss, as in "Canary limit below
   code 1 at ss and tt". The fs margin at code 0 shows why a canary that
   fails at fs matters.

Drawn row
---------

sram_row is drawn in Magic by ``layout/sram_row.tcl``, with the device
columns, tracks and drops in ``layout/placement.tcl``. Every transistor is the
kit's generator (``magic::gencell``) at its schematic size, except that the
14 um header is drawn as seven 2 um devices side by side, which LVS merges.

The front circuit and the bitcell are stacked blocks: a channel of met1
tracks under a ground tap rail, the nfets, a channel for the gates, the pfets
under their n-tap rail, and a channel on top. A pfet sits above the nfet that
shares its gate. Every pin drops in met2 to its net's track, and one met2 drop
per net joins its tracks, rails and row wire in the gap beside a column.
Tracks are packed per block, so two nets share a slot where their spans
leave room. The back circuit is one line, pfets left and nfets right, mirrored
about the well edge so that each stage of the detector sits next to the
stages it joins. Its sources and drains drop up and its gates down, except
in the stages after the detector, which take their gates on top, so det,
del1 and del2 are each one track. The bitcell is drawn once and placed 16
times. The 16 cells share one n-well strip (98 um long), tied to VCELL by the
tap rail in each cell. The front and back circuits have their own wells on VDDH, 1.6 um clear
of the strip.

The nets that run the whole row (vss, wl, vcell, vddh, vsel, vwf and vsvf) are
met3 wires. Over the cells, ground lies under the cells, the wordline just
above the access gates and VCELL over the pull-ups, where the cells' own
tracks are not. VDDH lies above the cells and shields VCELL from the three
feedback wires, which are 3 um apart. Each wire runs only from its first via
to its last. ``make layout`` writes ``build/gds/sram_row.gds`` and ``make
picture`` draws ``doc/sram_row.png``.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
   * - size
     - 152.5 x 17.6 um (signoff's area figure 2744 um2)
   * - devices
     - 142 (96 in the cells, 34 in the front, 12 in the back)
   * - Magic run that writes the GDS
     - 0.7 s
   * - DRC, Magic drc(full) and KLayout sky130A_mr.drc
     - 3 to 5 s, no errors
   * - LVS, netgen
     - 2 s, match
   * - extraction, Magic C only
     - 2 s, 364 fF of wiring
   * - row_edges at one corner on the extracted row
     - 18 s CPU

Extracted loads, against the estimates that the schematic carried before:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Estimated
   * - wl
     - 38.8 fF
     - 8 fF
   * - vcell (about 24 fF of it the cells' well)
     - 89.5 fF
     - 8 fF and 16 well diodes of 3.75 um2
   * - vsel, vwf, vsvf
     - 18.9, 20.5, 20.8 fF
     - 8 fF each
   * - det, del1, del2 in the back circuit
     - 8.8, 8.3, 6.3 fF
     - none
   * - q and qb of a cell
     - 4.9 and 4.6 fF
     - none

Magic extracts the n-well as a plain area capacitance to the substrate (120
aF/um2 in the kit's tech file), not as a diode. The diode cannot stay in the
schematic either, because LVS then finds one device more in the schematic
than in the layout and leaves vcell unmatched. So the drawn row's schematic has
no well diode, and the well is simulated as that linear capacitance. Its
reverse leakage is not simulated.

The extracted netlist names the cell nodes after the schematic with the
hierarchy flattened: ``xcell5/q`` becomes ``xcell5_q``. A bench probes
``v(xmacro.xrow5.wl)`` and ``v(xmacro.xrow5.vcell)`` as before, but a cell node
is ``v(xmacro.xrow5.xcell3_q)`` and ``v(xmacro.xrow5.xcell3_qb)``. signoff
rewrites ``xrow.xcell3.q`` itself only in a plain deck that instantiates
sram_row at its top level. In a macro deck, and in the decks that a command
bench writes, the flattened name must be written out, because ngspice ignores
``.ic`` on the old name with only a warning, and the cell then starts from
the operating point.

.. list-table::
   :header-rows: 1

   * - row_edges wl_lead_mv, extracted row, reltol 1e-4
     - tt
     - ss
     - ff
     - sf
     - fs
   * - ``signoff run signoff/row.toml -j 2``
     - 10.6
     - 13.1
     - 9.1
     - 9.9
     - 13.7

signoff/row.toml runs at a reltol of 1e-4, since at tt the first drawn row
gave 27.8, 27.5 and 27.2 mV at 1e-3, 1e-4 and 1e-5. The schematic with
estimated loads gave 5.8 to 20.3 mV. The row stays open in kind analog,
because row_edges drives the row through the decoder, precharge and
generator, which are not drawn, and a row is judged there only when every
cell of its bench is drawn.

Read access with the extracted row
   The drawn row's wiring delayed its wordline. The detector chain in the
   back circuit had been sized for the schematic's unloaded nodes, and its
   weak, long devices drove 5 to 6 fF of wiring each. It returned VWF 1.8 ns
   after VCELL reached 95% of VDDH, against 0.6 ns on the schematic, and
   ``signoff sim signoff/sram.toml read_access --corner ss`` gave 7.02 ns at
   code 0 and 6.90 ns at code 15, against 6 ns. Scaling the extracted
   capacitances of an earlier drawn row in the row_edges deck showed where
   the time went. The detector's three nodes at 20% brought the wordline
   1.03 ns earlier, the feedback wires at 50% 0.36 ns, the front circuit's
   inner nets at 50% 0.32 ns, the wordline at 50% 0.12 ns and VCELL at 50%
   0.05 ns.

   Shortening the two delay stages to l = 0.15 let the wiring set the delay,
   and brought the access time within the limit. It also took the settling
   delay away from the canary row, which is still simulated as a schematic
   with no wiring on det, del1 and del2. In the macro's row_edges deck the
   canary's VCELL was then 123 mV below VDDH when its wordline passed 5% of
   VDDH at ss, code 0, against 50 mV. A delay made by wiring cannot suit a
   drawn row and a schematic one at once.

   The delay now comes from a capacitor. An nfet_01v8 of 2 by 4 um with its
   source and drain on VSS puts about 65 fF of gate on del1, several times
   that node's 8 fF of drawn wiring, so the stage is nearly as slow on the
   schematic as on the layout. It is charged through a pfet_01v8_hvt 1.68 um
   wide, so that the delay follows the hvt header's drive over the corners. The devices that drive the drawn tracks on the
   edge that releases the wordline are two to three times wider than before.
   The detector's pull-down is 0.84/0.5 with its pull-up at 4 um, which keeps
   their ratio and so the trip. del2's pull-down is 1.26 um and VWF's pull-up
   3.36 um. The edges that reset the chain keep their small devices. The
   header is 14 um, seven 2 um devices, so VCELL settles sooner and the delay
   has less to cover. With the 12 um header, the capacitor that met the
   canary at ss, sf and ff left the drawn row's wordline at 2.73 ns.

   In the table the wordline figure is the far-end half-swing time after
   DEC_B falls, in ``benches/row_edges_drawn.sp`` on the extracted row at ss,
   code 15. wl_lead is that deck's figure at ss. The canary gap is
   vcell_gap_mv of ``signoff sim signoff/sram.toml row_edges``, the macro's
   row_edges with the extracted row and the schematic canary row, at the
   worst of the corners that were run.

   .. list-table::
      :header-rows: 1

      * - Change
        - Wordline
        - read_access at ss
        - wl_lead
        - Canary gap
      * - row nets as met1 tracks two slots apart
        - 4.0 ns
        - 7.75 ns
        -
        -
      * - row nets as met3 wires 1.1 um apart
        - 4.1 ns
        -
        -
        -
      * - wires clear of the cells' tracks, back circuit in one line
        - 4.2 ns
        -
        -
        -
      * - back circuit's tracks 0.92 um apart
        - 4.0 ns
        -
        -
        -
      * - feedback wires 3 um apart
        - 3.9 ns
        - 7.54 ns
        -
        -
      * - each wire trimmed to what it joins
        - 3.8 ns
        - 7.45 ns
        -
        -
      * - detector stages with their gates on top
        - 3.4 ns
        - 7.30 ns
        -
        -
      * - the back's wide devices split in two (not kept)
        - 3.4 ns
        -
        -
        -
      * - the front circuit's columns in signal order
        - 3.4 ns
        - 7.02 ns
        -
        -
      * - delay stages at l = 0.15 (not kept)
        - 2.40 ns
        - 5.72 ns
        - 12.7 mV
        - 123 mV (ss), 125 mV (ff)
      * - wider drivers on the chain and a 2 by 2 um capacitor on del1
          (not kept)
        - 2.28 ns
        -
        - 12.5 mV
        - 97 mV (ss)
      * - select wire driver 2.52 um wide in the front circuit (not kept),
          which let the canary's detector trip with VCELL at 1.15 V
        - 2.08 ns
        -
        - 12.7 mV
        - 124 mV (ss)
      * - capacitor 3 by 4 um, charged through an hvt pfet (not kept)
        - 2.73 ns
        -
        - 12.4 mV
        - 47.3 mV (sf)
      * - capacitor 2 by 4 um, hvt charging device, header 14 um
        - 2.56 ns
        - 5.90 ns
        - 13.1 mV
        - 47.7 mV (sf)

   The kept sizes give 5.90 ns at code 0 and 5.89 ns at code 15 in
   ``signoff sim signoff/sram.toml read_access --corner ss``, on the
   extracted row. The macro's row_edges on the same revision gives the
   figures below, from ``signoff sim signoff/sram.toml row_edges --corner C``
   with the extracted row and the schematic canary row. The canary row sets
   the settled-VCELL figure at every corner, and it has the least margin at
   sf.

   .. list-table::
      :header-rows: 1

      * - row_edges
        - tt
        - ss
        - ff
        - sf
        - fs
      * - wl_lead_mv
        - 15.9
        - 17.0
        - 14.3
        - 12.2
        - 18.0
      * - vcell_gap_mv
        - 39.2
        - 33.7
        - 44.8
        - 47.7
        - 29.8
      * - wl_swing_pct, vcell_swing_pct
        - 100
        - 100
        - 100
        - 100
        - 100

   The delay still depends on the canary row being simulated without the
   wiring it will have once drawn. When it is drawn like sram_row, the
   capacitor can be made smaller by what its det, del1 and del2 tracks add.
   The wider header leaks a sixth more than the 12 um one, and ``leakage``
   and ``supply_current`` were not rerun for this change.

Decks with 1 um nfets drew their gate contacts on the diffusion
   The first GDS had 10 DRC errors (licon.5, nsdm/psdm overlap, li.3) at two
   devices only, both 1 um nfets. Tcl's ``expr`` divided the integer width 1
   by 2 to 0, so the gate contact landed half a width too low. Widths are now
   divided by 2.0.

Via at the end of a block's rail
   A joining drop fell on the block's edge, where its rail or track ended,
   and its via had no met1 beyond it (via.5a). The ground rails now stop short
   of the neighbouring block and their met1 reaches 0.2 um past the edge of a
   cell.

Feedback wires coupled to each other
   With the row nets as met1 tracks 0.2 um apart, the first extraction had
   16.7 fF between vwf and vsvf and 15.9 fF between vsel and wl, against about
   40 fF on each net, so one wire's edge would have moved the other by a third
   of its swing. Two empty slots between them cut both below 6 fF, and as met3
   wires 3 um apart the largest coupling among them is below 5 fF.

Gates dropped across their own device
   The first met3 version let every gate net with a row wire drop straight to
   the wire. Where the wire lay on the far side of the device, the drop ran
   beside the device's source and drain drops and shorted them (340 met2.2
   errors and an LVS mismatch with vcell on vddh). Only the wordline over the
   cells drops straight now.

Rails of different heights
   A block's ground rail at its own height ran up to the first cell's nfet
   (diff/tap.3). The rails of the front and back now stop at half their margin.

Well diode kept in the schematic
   With the 16 pd2nw diodes left in sram_row, LVS failed with one diode in the
   schematic and none in the layout. They are dropped, as above.

Long drops on the cell nodes
   The cells' bottom tracks first lay at the bottom of a channel sized for
   the front circuit, 6 um below the ground rail, and q and qb carried 6.8
   and 8.3 fF. Tracks now start next to the rails and are packed per block,
   which gives 4.9 and 4.6 fF.

Controller flow
---------------

cal_ctrl goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts,
platform sky130hd) by ``flow/controller_flow.py``, which is the command of the
bench controller_flow and of ``make controller_flow``. It runs the stages
synth, floorplan, place, cts and route on one core with ``flow/config.mk``
and ``flow/cal_ctrl.sdc``, and then times the routed database at each corner
in its own OpenROAD session (``flow/slack.tcl``), with parasitics extracted
by OpenRCX from the kit's calibre rules. The flow repairs both corners
together, with a hold margin of 0.1 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Extraction
   * - slow
     - ss_100C_1v60
     - max
   * - fast
     - ff_n40C_1v95
     - min

The SDC holds the 1 MHz clock on clk, a 5% derate early and late on cells
and nets, and the same budget on every other port, found by all_inputs and
all_outputs so that a new port is constrained without an edit. The inputs
are driven by an inv_2 and the outputs carry 20 fF.

.. list-table::
   :header-rows: 1

   * - Ports
     - Max delay
     - Min delay
     - Reason
   * - inputs (dout, rst_n)
     - 10 ns
     - 0 ns
     - dout is valid 6 ns after the edge at most, and rst_n leaves a
       synchroniser on clk
   * - outputs
     - 10 ns
     - 0 ns
     - the macro's input registers take them at the next edge

Recovery and removal are timed, so the release of rst_n is checked at both
corners. ``signoff sim signoff/sram.toml controller_flow`` gave the figures
below on the routed layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - setup slack
     - 985.48 ns
     - 988.48 ns
   * - hold slack
     - 0.566 ns
     - 0.106 ns
   * - recovery slack
     - 988.43 ns
     - 989.37 ns
   * - removal slack
     - 0.515 ns
     - 0.159 ns

Detailed routing left no violation and no antenna violation. The routed block
holds 1,415 um2 of cells in a 62.5 um square. The flow's finish stage (metal
fill, final report and GDS) is not run, and neither is its ``make lvs``,
which fails as installed. The routed controller has no DRC or LVS run of
its own. The whole bench took 138 CPU seconds (124 s user and 14 s system
under ``/usr/bin/time``) while other simulations ran on the machine, and
routing took 72 s of it.

Routing over the CPU budget
   The first run took 151 CPU seconds, 91 of them in routing. Global routing
   and detailed routing each searched the pins' access points, 30 to 47 s
   apiece, with the spread following the load of the machine. Detailed
   routing now reuses the access points of global routing
   (``-no_pin_access`` in DETAILED_ROUTE_ARGS), and routing still converges
   to no violation.

Model
-----

Figures in this section come from ``signoff sim signoff/sram.toml model
--corner C``, one corner a run, on the schematic cells with the drawn row
extracted. The block runs and the array run take the row from the bench's
netlist, so they hold the extracted row as the macro benches do.

Operating point lost the stored data
   The first block run found its currents by an operating point, with a
   .nodeset on q and qb of every cell. At gmin 1e-17 the Newton iterations
   failed, and the gmin, source and transient stepping that ngspice fell back
   on lost the data of 135 of 160 cells (tt). A second trial with the decks
   split by code lost 24 to 32 of 32 cells at tt and fs, and kept them only
   at ss. The decks now start each cell from an .ic on q and qb and settle
   for 4 us, as the leakage bench does, before the operating point of "Cold
   corners not settled" below; every cell's data is checked there.

Block deck over five minutes
   Four codes in one deck, each with its own generator, took 5 CPU minutes a
   run, and the flat rows in the same deck took as long again. The rows
   settle from their .ic with a time constant of about 0.3 us at tt, and the
   flat rows at VDDH within 10 ns, so the flat rows run for 100 ns in a deck
   of their own. One deck a code, integrated by gear, takes 4 to 8 CPU
   seconds.

Transient stopped at its first step at ss
   Precharge gates held low through 10 kOhm stopped the ss transient at
   3 ps (time step too small at pre_b). With a 100 fF capacitor on the gates,
   gear, or 100 transient iterations it still stopped. Every static control
   input now comes from a kit inverter, as in the macro, and the deck runs.

Canary bitlines on their own source
   The canary row on bitlines of its own stopped its transient at ss code 5
   and fs code 10 (time step too small at that source's current), with gear,
   a 50 ns maximum step, reltol 1e-4, 400 transient iterations, abstol 1e-16
   or an .ic on the canary's inner nodes. Without the source it crawled for
   10 minutes. Sharing its bitlines with a second ordinary row, as in the
   array, it runs in seconds; the canary's share is the difference from the
   first row's bitlines.

Trapezoidal ringing
   At fs the bitlines' current swung by +-2 pA from one 100 ns step to the
   next about its 0.05 pA, and the dormant row's current by a quarter, so the
   mean of the last quarter came out negative. The model decks integrate by
   gear.

Cold corners not settled
   At ss and fs (0 C) a cell leaks femtoamperes, and after 4 us of settling
   the currents that charge the cells' nodes were still picoamperes: the
   ordinary row's bitlines read -1.65 pA at ss code 0 and -9.2 pA at fs code
   0, and the canary row's supply -2.75 pA at ss code 10, so the bench stopped
   on the negative parameter. Attempts:

   - A 10 ms settling run, gear with a 1 ms maximum step. At ss the block
     currents settle within about 2 ms (the row's supply at 187 to 188 fA
     from 2 ms on) and the model met the array to 0.51%, but the array moved
     by 1.9% at ten times gmin. At fs the run crawled: the low node of each
     ordinary cell at code 0 rises over milliseconds (0.21 V at 0.6 ms), the
     step stays near 1.5 us, and one millisecond of the block deck took 95
     CPU seconds (94 s with itl4=100, 78 s with abstol 1e-16).
   - An operating point started from the last point of the transient, with a
     .nodeset on every node. From the fs block deck at 0.6 ms it converged
     without stepping in 3 s, to a low node at 0.2506 V against a high one at
     0.3050 V (VDDL 0.3067 V), and a row's bitlines at +2.3 fA.

   Fix: every block deck and the array deck settle for 4 us from their .ic as
   before, then an operating point from the transient's last point, a
   .nodeset on every node, gives the currents, and the stored data is checked
   there. At fs code 0 that operating point lands with the ordinary cells
   flipped and the 16 canaries flipped (their limit is above code 0 with the
   aid off), so a code whose block rows lose their data is left out of the
   parameters, and the model draws its end segment below the lowest code
   that holds (code 5 at fs, whose lock is code 10). The check that the
   array's figure has settled now cuts gmin tenfold instead of raising it: at
   0 C gmin's share of the array's 5.6 pA is about 0.2%, so ten times gmin
   moved it by 2% however well it had settled, and with gmin cut to 1e-18 it
   moves by 0.15%. Both operating points of the array now start from one
   settling run at the bench's gmin, since the settling only gives them their
   starting levels; the second settling had cost 22 CPU seconds at tt, and
   the figures at tt and ss came out as before (0.0055868 nA with gmin cut at
   ss, against 0.0055867).

Hold margin extrapolated from two codes
   Mean and sigma of the butterflies at codes 6 and 12 were drawn straight
   down to code 0, which put the worst of 256 cells at 20.9 mV at tt code 0.
   The margin bends at low VDDL, so the halves are now swept at six codes
   across the range and the model runs straight between neighbouring codes
   (35.1 mV at tt code 0). The spreads keep only the codes where every
   sample holds, since at fs a mismatched cell loses its margin at code 0.

Results (``signoff sim signoff/sram.toml model --corner C``, the five corners
at once in five clones, schematic cells with the drawn row extracted; CPU is
user and system time under ``/usr/bin/time``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock
     - Array, transistors (nA)
     - Array, model (nA)
     - leak_error_pct
     - With gmin cut tenfold (nA)
     - CPU
   * - tt
     - code 0
     - 0.75148
     - 0.74811
     - 0.45
     - 0.75147
     - 3.1 min
   * - ss
     - code 0
     - 0.0055952
     - 0.0056182
     - 0.41
     - 0.0055867
     - 5.6 min
   * - ff
     - code 7
     - 110.74
     - 110.83
     - 0.08
     - 110.74
     - 2.5 min
   * - sf
     - code 0
     - 2.7763
     - 2.7741
     - 0.08
     - 2.7763
     - 2.6 min
   * - fs
     - code 10
     - 5.7570
     - 5.7618
     - 0.08
     - 5.7569
     - 4.6 min

The model's expected worst margin of 256 cells (mean less 2.8 sigma of 32
mismatched cells) is below what the hold bench finds on 256 cells: 87.7 mV
at the model's own lock at tt (code 4) and 35.1 mV at code 0, against the
hold bench's 94.7 mV at its lock. No row compares the two; the hold bench's
figure is the one held to the specification.

Controller
----------

Icarus system functions on expressions
   The first controller bench reported 20 first-failure codes covered where
   only 17 exist, and under the back-off fault it reported unknown outputs in
   cycles whose outputs printed as known. In small trials Icarus 13 counted 25
   ones in a 17-bit OR of array elements with ``$countones``, and once a
   string had been formatted with ``$sformatf`` it judged a concatenation of
   known signals unknown with ``$isunknown``. Both were right on a plain
   variable. The bench now gathers the outputs in one vector and tests it
   with a reduction XOR, and counts the covered codes in a loop.

A fault check reruns every row
   ``signoff run signoff/sram.toml --only faults`` starts a clean run of every
   row beside the patched run, with hold_margin among the first, so checking
   one fault that way costs a whole spec run. The logic fault was checked in a
   copy of the project whose configuration held only that fault. Its patched
   run failed controller_failures with 105 failed checks, and the clean run
   was stopped, since ``signoff sim signoff/sram.toml controller`` meets the
   row on the unpatched RTL.

Controller path lowercased in the calibration deck
   A clean-clone ``.ci/run`` under ``/tmp/tmp.cXbXLFh7Nm`` gave no calibration
   figure at any corner: the co-simulated controller's outputs stayed at 0
   for the whole run, and the deck failed only at its last measurement after
   about 45 CPU minutes a corner. ngspice lowercases the d_cosim model's
   ``sim_args``, so the absolute path of ``cal_bench.vvp`` named no file once
   the clone's path held a capital letter. Icarus printed "Unable to open
   input file" and the co-simulator came up with no ports, which ngspice
   reports as a warning only. A clone path without capitals ran right, so the
   failure came and went with mktemp's name. The bench now copies the vvp
   into its run folder and the deck names it there, and a log line of either
   kind voids a run. ``tests/test_calibration_bench.py`` runs the controller
   alone from a folder with capitals and reads CODE[3] high during the hold
   after reset. A deck whose vvp is missing once hung in ngspice for over 10
   minutes, so the failing case is tested on its log lines, not by a run.
