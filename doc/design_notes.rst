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

Hold bench too slow
   The first hold_margin deck ran its canary search as a 176 us transient with
   128 open-loop cells present and was stopped after 18 CPU minutes. The bench
   now finds the first failing code from the canaries' open-loop curves at each
   code, which gives their static limits, and the canary's flip time is
   covered by the transient searches of the function, leakage and calibration
   benches.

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
   * - canary search on the small deck
     - 1.7 min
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

Drawn row
---------

sram_row is drawn in Magic by ``layout/sram_row.tcl``, with the device
columns, tracks and drops in ``layout/placement.tcl``. Every transistor is the
kit's generator (``magic::gencell``) at its schematic size, except that the
12 um header is drawn as six 2 um devices side by side, which LVS merges.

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
     - 146.6 x 17.6 um (signoff's area figure 2640 um2)
   * - devices
     - 140 (96 in the cells, 33 in the front, 11 in the back)
   * - Magic run that writes the GDS
     - 0.7 s
   * - DRC, Magic drc(full) and KLayout sky130A_mr.drc
     - 3 to 5 s, no errors
   * - LVS, netgen
     - 2 s, match
   * - extraction, Magic C only
     - 2 s, 349 fF of wiring
   * - row_edges at one corner on the extracted row
     - 18 s CPU

Extracted loads, against the estimates that the schematic carried before:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Estimated
   * - wl
     - 37.4 fF
     - 8 fF
   * - vcell (about 24 fF of it the cells' well)
     - 88.5 fF
     - 8 fF and 16 well diodes of 3.75 um2
   * - vsel, vwf, vsvf
     - 18.2, 18.2, 19.9 fF
     - 8 fF each
   * - det, del1, del2 in the back circuit
     - 5.5, 4.6, 4.9 fF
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
     - 13.9
     - 15.4
     - 11.6
     - 10.9
     - 16.4

signoff/row.toml runs at a reltol of 1e-4, since at tt the first drawn row
gave 27.8, 27.5 and 27.2 mV at 1e-3, 1e-4 and 1e-5. The schematic with
estimated loads gave 5.8 to 20.3 mV. The row stays open in kind analog,
because row_edges drives the row through the decoder, precharge and
generator, which are not drawn, and a row is judged there only when every
cell of its bench is drawn.

Read access with the extracted row (open)
   The extracted loads delay the wordline. In the row_edges deck at ss, code
   15, the far-end wordline passes half of VDDH 3.36 ns after DEC_B falls,
   against 1.2 ns on the schematic without wire loads and 1.5 ns with the
   estimated ones. Most of the difference is the detector chain in the back
   circuit, whose weak, long devices now drive 5 to 6 fF of wiring each: it
   returns VWF 1.8 ns after VCELL reaches 95% of VDDH, against 0.6 ns on the
   schematic. ``signoff sim signoff/sram.toml read_access --corner ss`` gives
   7.02 ns at code 0 and 6.90 ns at code 15, against 6 ns (4.63 ns on the
   schematic without wire loads). These runs had the macro deck writer in
   ``hagstone/macro.py`` name the cells' initial data as above, a change that
   is not in this revision. Without it the deck's ``.ic`` lines are ignored
   and the bench stops with no DOUT rise. Scaling the extracted capacitances of an earlier drawn row in the
   row_edges deck showed where the time goes. The detector's three nodes at
   20% brought the wordline 1.03 ns earlier, the feedback wires at 50%
   0.36 ns, the front circuit's inner nets at 50% 0.32 ns, the wordline at
   50% 0.12 ns and VCELL at 50% 0.05 ns. Each nanosecond of wordline moved
   the access time by about 1.07 ns.

   Attempts, each read as the wordline's half-swing time in the same deck:

   .. list-table::
      :header-rows: 1

      * - Layout
        - Wordline
        - read_access at ss
      * - row nets as met1 tracks two slots apart
        - 4.0 ns
        - 7.75 ns
      * - row nets as met3 wires 1.1 um apart
        - 4.1 ns
        -
      * - wires clear of the cells' tracks, back circuit in one line
        - 4.2 ns
        -
      * - back circuit's tracks 0.92 um apart
        - 4.0 ns
        -
      * - feedback wires 3 um apart
        - 3.9 ns
        - 7.54 ns
      * - each wire trimmed to what it joins
        - 3.8 ns
        - 7.45 ns
      * - detector stages with their gates on top
        - 3.4 ns
        - 7.30 ns
      * - the back's wide devices split in two (not kept)
        - 3.4 ns
        -
      * - the front circuit's columns in signal order
        - 3.4 ns
        - 7.02 ns

   A layout alone is unlikely to recover the last 1.0 ns, since even the
   detector nodes at 20% and every wire at 50% left the wordline at 2.4 ns,
   about 5.9 ns of access. The detector's pull-down and delay stages were
   sized for the schematic's unloaded nodes.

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
