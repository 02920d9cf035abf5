hagstone-sram datasheet
=======================

hagstone-sram is a 16-word by 16-bit 6T SRAM hard macro on SKY130 for the
sample buffer of an always-on health monitor. Each row has its own cell supply
(VCELL) in its own n-well strip. A dormant row holds its data at VDDL, between
0.30 and 0.70 V, and only the row being accessed is raised to VDDH. VDDL comes
from an on-macro generator whose 4-bit code is found at start-up by a small
controller (rtl/cal_ctrl.sv) that watches a canary row. At fast, 1.98 V and
70 C the dormant array and its headers draw 79% less than the same array with
every row at VDDH.

The macro is delivered as SPICE netlists (cells/), the drawn row as a Magic
script (layout/sram_row.tcl) and the controller as synthesisable
SystemVerilog. The controller sits outside the macro, in the chip's always-on
logic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDH
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - ground
   * - VREF
     - input
     - 1.2 V reference, about 0.2 uA into the DAC string
   * - CLK
     - input
     - rising edge starts an access, 10 MHz in use and 1 MHz while calibrating
   * - CEN
     - input
     - low enables an access, high keeps every row dormant
   * - WE
     - input
     - high writes DIN, low reads
   * - CANARY
     - input
     - selects the canary row in place of A
   * - A[3:0]
     - input
     - row address
   * - DIN[15:0]
     - input
     - write data
   * - DOUT[15:0]
     - output
     - read data, held until the next read, 15 fF load
   * - CODE[3:0]
     - input
     - VDDL code, 0.30 V at code 0 to 0.70 V at code 15 in steps of 26.7 mV
   * - CAL
     - input
     - high from reset until the controller locks, enables the canary's aid
       while the canary row is dormant
   * - RET
     - input
     - high puts the idle macro in retention, ignored while CAL is high

The controller's ports:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 1 MHz clock, the same clock as the macro's CLK during calibration
   * - rst_n
     - input
     - asynchronous reset, active low, released synchronously to clk
   * - code[3:0]
     - output
     - to CODE
   * - cen, we, canary, a[3:0], din[15:0]
     - output
     - to the macro's request inputs
   * - dout[15:0]
     - input
     - from DOUT
   * - cal
     - output
     - to CAL
   * - locked
     - output
     - high once the code is locked; the chip then moves CLK to its system
       clock
   * - cal_error
     - output
     - high when the canary already fails at code 15 or 14

Timing
------

Every input is registered at the rising edge of CLK, and an access lasts while
CLK is high. The benches change the inputs 50 ns before the rising edge, and
the figures below hold for that setup time.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Conditions
   * - CLK frequency in use
     - 10 MHz
     - 50% duty cycle
   * - Read access, CLK to the last DOUT bit at half swing
     - 5.95 ns at most
     - ss, 1.62 V, 0 C, codes 0 and 15
   * - RET or CEN low before the clock edge of the first access after retention
     - 50 ns (tested)
     - every corner, VDDR back within 0.9 ns
   * - DOUT hold
     - until the next read
     -
   * - CLK during calibration
     - 1 MHz
     -
   * - Calibration, reset to lock
     - 190 cycles at most
     - every corner

Operation
---------

Access
   A rising edge of CLK with CEN low registers the address, WE and DIN and
   opens the access window. The decoder pulls the selected row's DEC_B low.
   On a read the row's cells discharge one bitline of each pair, and the
   StrongARM sense amplifiers fire a fixed delay after the far end of the
   wordline has arrived. DOUT is driven from an output latch and held until
   the next read. On a write the write drivers pull one bitline of each pair
   to VSS for the whole window. When CLK falls the window closes, and the
   bitlines are precharged to VDDH once every wordline is off at its far end.

Row supply sequence
   The selected row's front circuit first opens its VDDL switch and then
   turns on its pfet_01v8_hvt header, so VDDH and VDDL are never joined.
   VCELL rises along the row. The back circuit at the far end watches VCELL,
   and once it is close to VDDH it raises the feedback line VWF. Only then
   does the front circuit drive the wordline, from the row's own VCELL, so the
   wordline never leads the cell supply at either end. On deselect the
   wordline falls first. When its far end is low the back circuit raises
   VSVF, and the front circuit turns the header off and then closes the VDDL
   switch, so VCELL falls back to VDDL and returns its charge there.

   .. image:: row_edges.png

   The far-end wordline and VCELL of the drawn row, extracted, at tt and
   codes 15 and 0 (``row_edges``, from ``signoff sim signoff/sram.toml
   row_edges --corner tt``). On either edge the wordline is never more than
   16 mV above VCELL at the far end.

Calibration
   After reset the controller holds the code at 15 for 12 cycles while the
   generator settles, writes the canary row with ones and steps the code
   down. At each code it waits 8 cycles and reads the canary row. The first
   read with a zero locks the code two steps higher. A failure at code 14 or
   15 locks at 15 and raises cal_error, and a search in which no read fails
   locks at code 0. CAL stays high until the lock, which switches on the
   canary's aid, low-threshold copies of the cell's own devices that speed
   up the flip of a canary past its limit. At ff and fs the canary flips
   within the wait, and at sf it does so in both mismatch samples. At ss and
   tt, and nominal at sf, it does not, so the search runs to code 0. There
   the DAC's bottom code, not the canary, keeps the cells safe: the
   worst of 256 mismatched cells holds 47.1 mV of margin at tt and 80.8 mV
   at ss, and a cell without mismatch holds 102.4 mV at sf, with the
   generator at its retention bias (``hold_margin``, at the transient
   search's lock). The code is found at the temperature of the calibration,
   and the hold margins above hold there. A macro that locked at code 0
   keeps less margin as it warms, so the calibration is run again when the
   temperature has risen since the lock. A full search takes 190 cycles of
   the 1 MHz clock.

   .. image:: calibration_search.png

   A search at ff on transistors with the controller RTL in d_cosim
   (``calibration``, from ``signoff sim signoff/sram.toml calibration
   --corner ff``). The canary's first cell flips at code 5 and the code is
   locked at 7.

Retention
   RET high with CEN high puts the idle macro in retention once CEN has been
   registered high at a clock edge and every wordline is off at its far end,
   so no access or write is cut short. RET or CEN falling ends it at once.
   RET is ignored while CAL is high. In retention a power switch
   (pfet_01v8_hvt, 240 um) turns off VDDR, the supply of every row, decoder
   and sense-amplifier gate whose output is low between accesses, and pulls
   it to VSS. The gates whose output is high between accesses (the header
   gates, the VDDL switch gates, the wordline drivers' inputs and every DEC_B)
   stay on VDDH, so each row keeps its header off, its VDDL switch on and its
   wordline low, and no logic level changes on entry or exit. The input
   registers and DOUT stay powered, and DOUT keeps its word. The generator
   switches to its retention bias: a small floor from VREF and a part that
   follows the leakage of off pfets, about 0.3 uA of tail when cold and
   1.5 uA at ff, with a leakage replica feeding VDDL beside the OTA. VDDL in
   retention stays within 2 mV of its active value. The code is held. After
   RET or CEN falls, VDDR is back within about 1 ns and the tail within about
   1 us, and an access may start at a clock edge 50 ns later (tested).
   While CAL is high and the code is below 15, the idle macro also runs the
   generator at its retention bias, so the canary search waits at that bias.

Controller verification
-----------------------

The controller is checked as RTL in Icarus by the ``controller`` bench
(``make controller``). Around it we put a behavioural macro whose canary reads
fail from a chosen code down, and whose DOUT is unknown from 1 to 6 ns after
each read edge and then holds until the next read. Every first-failure code
and a canary that never fails are run at waits of 1, 8 and 1000 cycles with
all canary cells weak, and every code again with one weak cell on a different
bit. A canary that flips only on its second read at or below its limit, and
reset asserted at five points of a search, are run as well. Each lock is compared
with a reference search for its code, cal_error and lock cycle, which is 14
cycles plus 11 for each code read at the default parameters (25 for a failure
at code 15, 190 with no failure). The reset test releases reset at random
clock phases in 16 controllers (fixed seed) and counts the output bits seen
unknown from the first clock edge on.

.. list-table::
   :header-rows: 1

   * - controller figure
     - Limit
     - Result
   * - failures (failed checks)
     - 0
     - 0
   * - cases (first-failure codes and none)
     - at least 17
     - 17
   * - unknown_outputs
     - 0
     - 0

These come from ``signoff sim signoff/sram.toml controller``, which has no
corner because no process, supply or temperature enters an RTL simulation.

The controller also goes through the kit's stock OpenROAD flow on sky130hd
with a 1 MHz clock and a 5% derate (``controller_flow``, from ``signoff sim
signoff/sram.toml controller_flow``). It routes with no violation and no
antenna violation. The worst slack is 0.498 ns at the slow corner (removal of
rst_n, ss_100C_1v60) and 0.098 ns at the fast corner (hold, ff_n40C_1v95). The routed block has no DRC or LVS run of its own.

Retention current
-----------------

In retention the macro draws its generator's retention bias, the dormant
array's leakage and what leaks through the power switch and the gates that
stay on VDDH. The retention bench writes a word just before RET rises,
holds the macro there with the clock stopped, and takes the current at the
pins (VDDH and VREF) from an operating point started at the end of that
transient, at the lock its own canary search reaches, then leaves by CEN and
by RET and reads the stored words back (``signoff sim signoff/sram.toml
retention``, extracted row, from the clean ``.ci/run`` of 94cb1bf).

.. list-table::
   :header-rows: 1

   * - Corner, lock
     - Retention, uA
     - Idle, not in retention, uA
     - VDDL in retention less active, mV
   * - tt, code 0
     - 0.59
     - 14.0
     - 1.34
   * - ss, code 0
     - 0.58
     - 11.5
     - 1.95
   * - ff, code 7
     - 2.18
     - 20.6
     - 0.81
   * - sf, code 0
     - 0.67
     - 15.1
     - 1.12
   * - fs, code 10
     - 0.57
     - 12.8
     - -0.01

The generator's retention bias is most of it: a standalone run of the
generator with the array's current as its load gives 0.3 to 0.4 uA from
VDDH when cold and 1.8 uA at ff, and about 0.2 uA into the DAC string from
VREF. A scratch run of the macro at ff with a source for each block gave
about 0.02 uA for the rows, decoder, columns and control together, and the
leakage bench gives 0.11 uA for the array and headers there. At ff the macro keeps
2.2 uA against 3 uA, and the stretch goal of 1.5 uA is missed.

Against a flat array, whose cells all sit at VDDH, the array's saving must
pay for the retention bias and the periphery. With the array currents of
the model at the lock (doc/model_records.rst) and the retention bench's
overhead (its current less the dormant array), the macro wins outright at
about 83 rows of 16 cells at ff, 880 at fs, 2,750 at sf, 3,100 at tt and
54,000 at ss. In a 16-row macro the scheme wins at the pins only against a
flat macro's own periphery in retention.

Array leakage against VDDL
--------------------------

The Python model (hagstone/model.py) gives the dormant array's leakage
against VDDL from block runs of one dormant row, the canary row and a flat
row of each kind at codes 0, 5, 10 and 15, straight in the logarithm of the
current between them, and the hold margin of the worst of 256 cells from the
butterflies of 32 mismatched cells at six codes. The model bench compares it
with one transistor run of the whole array at the locked code: within 0.5%
at every corner. Each block run and the array run settle for 4 us from their
stored data, and an operating point started from the transient's last point
gives their currents. At fs the rows lose their data at code 0, so the fs
curve below code 5 is drawn along its end segment. Its long records, leakage at every code, the lock against the canary
gap and the model's search, are in doc/model_records.rst.

.. image:: leakage.png

Lines from the model, dots from the transistor run of the whole array at the
lock, dotted lines for the flat array at VDDH, each at its corner's supply
and temperature (``signoff sim signoff/sram.toml model``, drawn row
extracted; ``make plots``).

Results
-------

Every figure of the table comes from the run named in its source column:
transistor figures from the whole of ``.ci/run`` of 94cb1bf in a clean clone
(its ``signoff run signoff/sram.toml -j 6`` and ``signoff run
signoff/row.toml -j 6``), the model's from the same run's model bench, the
controller's from its own benches in that run. "Extracted row" means the
drawn sram_row extracted from its layout inside a macro whose other blocks
are schematic; "schematic" means every block is. A blank cell is a corner at
which the row is not run. Figures in bold are rows not met, which
signoff/pending lists with VDDL's ripple under 10 MHz accesses and the CPU
budget of CI.

.. list-table::
   :header-rows: 1
   :widths: 30 12 8 8 8 8 8 18

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
     - Source
   * - Bits read back right (function)
     - at least 512
     - 544
     - 544
     - 544
     - 544
     - 544
     - extracted row
   * - Bits wrong or mid-rail (project row)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted row
   * - Wordline above VCELL, whole pattern, mV
     - at most 50
     - 17.3
     - 21.3
     - 19.8
     - 22.0
     - 18.9
     - extracted row
   * - Wordline minus VCELL at the far ends, mV (row_edges)
     - at most 50
     - 15.9
     - 17.0
     - 14.3
     - 12.9
     - 18.0
     - extracted row and schematic canary row
   * - Wordline minus VCELL, drawn row alone, mV (row.toml)
     - at most 50
     - 10.0
     - 13.2
     - 9.8
     - 9.9
     - 13.4
     - extracted row
   * - VDDH less VCELL as the wordline rises, mV (project row)
     - at most 50
     - 38.3
     - 33.4
     - 44.5
     - 46.8
     - 29.6
     - extracted row and schematic canary row
   * - Far-end wordline and VCELL swing, % (project rows)
     - at least 90
     - 100.0
     - 100.0
     - 100.0
     - 100.0
     - 100.0
     - extracted row
   * - Read access, ns
     - at most 6
     -
     - 5.95
     -
     -
     -
     - extracted row, slower of codes 0 and 15
   * - Sense-amplifier offset sigma, 30 samples, mV
     - at most 15
     - 7.8
     -
     -
     -
     -
     - schematic
   * - Worst hold margin of 256 mismatched cells at the transient search's lock, mV
     - at least 25
     - 47.1
     - 80.8
     - 141.5
     - 127.6
     - 134.7
     - schematic, two samples
   * - Lowest canary limit over 16 mismatched canaries, mV (project row)
     - at least 327
     - **315.4**
     - **264.8**
     - 415.5
     - 401.8
     - 501.1
     - schematic, two samples
   * - Transient canary search finds a flip (project row)
     -
     - **no**
     - **no**
     - yes
     - yes
     - yes
     - schematic, two samples
   * - Leakage cut, %
     - at least 40
     -
     -
     - 79.2
     -
     -
     - extracted row
   * - Calibration lock, cycles
     - at most 200
     - 190
     - 190
     - 135
     - 190
     - 102
     - extracted row
   * - Locked code, controller and own search agree
     -
     - 0
     - 0
     - 7
     - 0
     - 10
     - extracted row
   * - VDDL after the lock with RET high from power-up, less its code, mV (project row)
     - at least -10
     - 0.9
     - 2.4
     - 1.5
     - -0.2
     - 0.3
     - extracted row
   * - Supply current at 10 MHz, uA
     - at most 60
     - 52.6
     -
     -
     -
     -
     - extracted row
   * - Generator phase margin, active, deg
     - at least 60
     - 89.0
     - 89.3
     - 89.0
     - 89.0
     - 89.2
     - schematic
   * - Generator phase margin, retention, deg (project row)
     - at least 60
     - 88.4
     - 88.6
     - 88.6
     - 88.1
     - 88.8
     - schematic
   * - Retention current at the pins, VDDH and VREF, uA (project rows)
     - at most 1 (ff 3, stretch 1.5)
     - 0.59
     - 0.58
     - **2.18**
     - 0.67
     - 0.57
     - extracted row
   * - Idle current, CEN high, clock stopped, not in retention, uA
     -
     - 14.0
     - 11.5
     - 20.6
     - 15.1
     - 12.8
     - extracted row
   * - VDDL in retention less active, mV (project row on its magnitude)
     - at most 5
     - 1.34
     - 1.95
     - 0.81
     - 1.12
     - -0.01
     - extracted row
   * - Bits lost through retention and both ways out (project row)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted row
   * - Dormant wordline in retention, mV (retention_row, project row)
     - at most 50
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - extracted row
   * - Model against transistors, array leakage at the lock, %
     - at most 25
     - 0.51
     - 0.53
     - 0.01
     - 0.10
     - 0.01
     - model; whole array on transistors, extracted row
   * - Model's array leakage cut at the lock, % (project row)
     - at least 40
     -
     -
     - 79.2
     -
     -
     - model
   * - Controller bench, failed checks
     - 0
     - 0
     -
     -
     -
     -
     - RTL, no corner
   * - Controller bench, first-failure codes covered
     - at least 17
     - 17
     -
     -
     -
     -
     - RTL, no corner
   * - Controller reset test, unknown output bits
     - 0
     - 0
     -
     -
     -
     -
     - RTL, no corner
   * - Controller routing violations
     - 0
     - 0
     -
     -
     -
     -
     - OpenROAD flow
   * - Controller worst slack, slow and fast corner, ns
     - at least 0
     - 0.498, 0.098
     -
     -
     -
     -
     - OpenROAD flow, routed

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Netlist
     - Main devices
   * - bitcell
     - cells/bitcell.spice
     - pull-up pfet 0.42/0.15, pull-down nfet 0.64/0.3, access nfet 0.42/0.5
   * - canary cell
     - cells/canary_cell.spice
     - two pfet_01v8_hvt pull-ups on the node that holds the one, two stacked
       bitcell pull-downs on the node that holds the zero, and an aid of
       low-threshold devices on each node, switched in by CAL while the row
       is dormant
   * - row front
     - cells/row_front.spice
     - pfet_01v8_hvt header 14 um, nfet_01v8_lvt VDDL switch 2 um,
       break-before-make gates, wordline driver on VCELL
   * - row back
     - cells/row_back.spice
     - VCELL detector, settling delay, VWF driver, wordline-off detector,
       pull-down of the wordline-arrived line
   * - decoder
     - cells/decoder.spice
     - 2+2 predecode and NAND final stage, 17 outputs
   * - control
     - cells/control.spice
     - kit flip-flops and gates, wordline-arrived keeper
   * - column
     - cells/precharge.spice, cells/write_driver.spice, cells/sense_amp.spice
     - three-PMOS precharge, NMOS write driver, StrongARM latch with a 4/0.5
       input pair and a push-pull DOUT driver
   * - VDDL generator
     - cells/vddl_dac.spice, cells/vddl_ota.spice, cells/vddl_gen.spice
     - res_high_po string of 54 units, NMOS tap tree, five-transistor OTA with
       a 60/2.2 pfet_01v8_lvt pair and a 12 uA tail, 4 x cap_mim_m3_1 (10 pF)

The rows, the decoder and the top level are written by tools/make_netlists.py.

Layout
------

Only the row (16 bitcells with its front and back circuits) is drawn, 152.5
by 17.6 um, in Magic by layout/sram_row.tcl. Its cells share one n-well strip
tied to the row's VCELL, and the front and back circuits sit in wells at
VDDH. The extracted row is simulated in every macro bench.

.. image:: sram_row.png
