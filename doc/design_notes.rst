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
   and a 12 um header bring the gap, measured when the far-end wordline
   passes 5% of VDDH, to 37 to 49 mV over the corners. Most of what remains
   is the dip when the wordline driver draws its charge from VCELL.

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
   A scratch run dumping 100 fF from VDDH onto VDDL every 100 ns lifted VDDL
   16 mV on average and 24 mV at peak at tt, code 0, against 10 mV. The mean
   rise is the returned current over the OTA's transconductance, and each
   dump steps 11 pF by 13.5 mV before the loop responds. A five-transistor OTA
   on a 12 uA tail cannot hold 10 mV here. More MIM capacitance or a class-AB
   output stage is needed. See also the ``function`` and ``supply_current``
   figures.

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

Canary load on VCELL and leakage (open)
   The leaker gates add about 140 fF a cell to the canary row's VCELL, and a
   dormant canary cell draws 5 to 100 nA from its bitline, most at ff and sf.
   Both need checking against the header, the VCELL lead and the leakage cut.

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

CPU time of the benches
-----------------------

Each is one corner on this machine, one thread, from ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time at tt
   * - function (search and 66 cycles of the whole macro)
     - 17.3 min (first run, 2 h 48 min estimated before a maximum step was set)
   * - calibration (controller in d_cosim, 190 us)
     - 16.1 min, before its own canary search was added
   * - calibration, PWL clock, run ends four cycles after the lock
     - 8.4 min at tt (lock at code 0 after 190 cycles), 4.9 min at fs (lock at
       code 10 after 102 cycles), its own canary search included
   * - canary search on the small deck
     - 1.7 min with the bitline-leaker canary, 15 to 16 s now (28 s at reltol
       1e-4)
   * - row_edges
     - 35 s
   * - supply_current (10 cycles, before KLU)
     - 11.6 min
   * - sense_offset, one sample
     - 4.4 s
   * - generator_loop
     - 2 s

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

Controller locks above the bench's own search (open)
   With the bitline-leaker canary the calibration bench's controller saw its
   first failing read at code 12 at tt and locked at 14, while the bench's own
   transient search on the small deck found its first flip lower and locked at
   10. At ff the controller failed at code 14 and raised cal_error against a
   search lock of 9. The reads through the sense amplifiers fail before the
   canary's static limit. The cause is not yet found, and the project row
   calibration_agrees holds it open.
