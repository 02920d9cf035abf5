hagstone-sram datasheet
=======================

hagstone-sram is a 16-word by 16-bit SRAM macro on SKY130 with a row-by-row
cell supply. Each row's cells sit in their own n-well strip on the row's cell
supply VCELL. A dormant row holds its data at VDDL, between 0.30 and 0.70 V,
and only the row being accessed is raised to VDDH. VDDL comes from an on-macro
generator whose 4-bit code is found at start-up by a controller that watches a
canary row.

Operation
---------

A rising edge of CLK registers the inputs and opens the access window, which
lasts while CLK is high. The decoder pulls the selected row's DEC_B low. The
row's front circuit first opens its VDDL switch and then turns on its header,
so VDDH and VDDL are never joined. VCELL rises along the row. The back circuit
at the far end watches VCELL and, once it is within about a PMOS threshold of
VDDH, drives the feedback line VWF after two slow inverters. Only then does the
front circuit drive the wordline, from the row's own VCELL. The far end of the
wordline pulls the shared wordline-arrived line low, and the control block fires
the sense amplifiers a fixed delay later.

When CLK falls the window closes and the wordline is pulled low. Once the far
end of the wordline is low the back circuit raises VSVF, and the front circuit
turns the header off and then closes the VDDL switch, so VCELL falls back to
VDDL. The bitlines are precharged again once every wordline is off at its far
end.

The VCELL detector's pull-up is a PMOS from VDDH gated by far-end VCELL, and its
pull-down is enabled by a select wire from the front circuit. A dormant row
therefore draws no current in it, and the trip point is the same at every code.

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
     - 1.2 V, about 2 uA into the DAC string
   * - CLK
     - input
     - rising edge starts an access, 10 MHz in use and 1 MHz while calibrating
   * - CEN
     - input
     - low enables an access
   * - WE
     - input
     - high writes DIN, low reads
   * - CANARY
     - input
     - selects the canary row in place of A
   * - CAL
     - input
     - high from reset until the controller locks, enables the canary's aid
       while the canary row is not selected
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
     - VDDL code from the controller, 0.30 V at code 0 to 0.70 V at code 15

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
     - low-threshold pull-up on q, long qb pull-down, and a leaker of two long
       pfets from BLB into qb gated by VCELL, off while VCELL is at VDDH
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

Calibration
-----------

The controller (rtl/cal_ctrl.sv) holds the macro idle at code 15 for 12 cycles,
writes the canary row with ones and steps the code down. At each code it waits
8 cycles and reads the canary row. The first read with a zero locks the code
two steps higher. A failure at code 14 or 15 locks at 15 with cal_error, and a
search with no failure locks at code 0. The whole sequence takes 190 cycles of
the 1 MHz clock. CAL is a register of the controller, set by reset and cleared
at the lock, so the canary's aid is off once the macro is in use.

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

Figures
-------

The results table in the README names each figure and the run that made it.
The macro benches run the drawn row extracted from its layout, and every
other block from its schematic.
