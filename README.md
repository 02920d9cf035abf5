# hagstone-sram

hagstone-sram is a 16-word by 16-bit 6T SRAM hard macro on SKY130 for the sample
buffer of an always-on health monitor. Every row has its own cell supply (VCELL).
Dormant rows sit at a low supply VDDL that a start-up calibration finds with a
canary row, and only the accessed row is raised to VDDH. Feedback from the far
ends of each row keeps the wordline from rising before VCELL has arrived and
keeps VCELL up until the wordline is off. With RET high the idle macro goes
into retention: the generator runs on a small bias that tracks the array's
leakage, and the row, decoder and sense-amplifier gates that are off between
accesses lose their supply, so the saving of the array shows at the pins.

```
            CLK CEN WE CANARY RET A[3:0] DIN[15:0]            CODE[3:0]   VREF
                 |                                                |         |
          +------v------+     +-----------+                +------v---------v--+
          |   control   |---->|  decoder  |                |     vddl_gen      |
          | registers,  |     | 2+2 pre-  |                | res_high_po DAC,  |
          | window, SAE,|     | decode    |                | 5T OTA, 10 pF MIM |
          | write, pre  |     +-----+-----+                +---------+---------+
          +--+-----+----+      DEC_B|x17                             | VDDL
             |     |           +----v----+  16 cells  +----------+   |
             |     |           |row_front|== WL ======| row_back |   |
             |     |           | header, |== VCELL ===| VCELL and|<--+
             |     |           | VDDL sw,|<= VWF =====| WL detect|
             |     |           | WL drv  |<= VSVF ====|          |
             |     |           +---------+   x17      +----+-----+
             |     |            (16 rows + canary row)     | wordline arrived
             |     +---------------------------------------+
          +--v--------------------------------------+
          | 16 columns: precharge, write driver,    |----> DOUT[15:0]
          | StrongARM sense amplifier, output latch |
          +-----------------------------------------+
```

The design is described in doc/datasheet.rst, its review in
doc/design_review.rst and the failures met while building it in
doc/design_notes.rst.

## Results

Every figure below comes from `.ci/run` in a clean clone, whose `make check`
runs `signoff run signoff/sram.toml -j 6` and `signoff run signoff/row.toml
-j 6`. In the macro benches (function, row_edges,
read_access, supply_current, leakage, calibration, retention, retention_row)
the row is the drawn
`sram_row` extracted from its layout, and every other block is schematic.
signoff's own table calls those figures schematic, because the other blocks
are. hold_margin, sense_offset and generator_loop are schematic. Rows that
are not met are listed in signoff/pending.

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| Bits read back right (function) | at least 512 | 544 | 544 | 544 | 544 | 544 | extracted row |
| Bits wrong or mid-rail (project row) | 0 | 0 | 0 | 0 | 0 | 0 | extracted row |
| Wordline above VCELL, whole pattern, mV | at most 50 | 17.3 | 21.3 | 19.8 | 22.0 | 18.9 | extracted row |
| Wordline minus VCELL at the far ends, mV (row_edges) | at most 50 | 15.9 | 17.0 | 14.3 | 12.9 | 18.0 | extracted row and schematic canary row |
| Wordline minus VCELL, drawn row alone, mV (row.toml) | at most 50 | 10.0 | 13.2 | 9.8 | 9.9 | 13.4 | extracted row |
| VDDH less VCELL as the wordline rises, mV (project row) | at most 50 | 38.3 | 33.4 | 44.5 | 46.8 | 29.6 | extracted row and schematic canary row |
| Far-end wordline and VCELL swing, % (project rows) | at least 90 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | extracted row |
| Read access, ns | at most 6 | | 5.95 | | | | extracted row, slower of codes 0 and 15 |
| Sense-amplifier offset sigma, 30 samples, mV | at most 15 | 7.8 | | | | | schematic |
| Worst hold margin of 256 mismatched cells at the transient search's lock, mV | at least 25 | 47.1 | 80.8 | 141.5 | 127.6 | 134.7 | schematic, two samples |
| Lowest canary limit over 16 mismatched canaries, mV (project row) | at least 327 | **315.4** | **264.8** | 415.5 | 401.8 | 501.1 | schematic, two samples |
| Transient canary search finds a flip (project row) | | **no** | **no** | yes | yes | yes | schematic, two samples |
| Leakage cut, % | at least 40 | | | 79.2 | | | extracted row |
| Calibration lock, cycles | at most 200 | 190 | 190 | 135 | 190 | 102 | extracted row |
| Locked code, controller and own search agree | | 0 | 0 | 7 | 0 | 10 | extracted row |
| VDDL after the lock with RET high from power-up, less its code, mV (project row) | at least -10 | 0.9 | 2.4 | 1.5 | -0.2 | 0.3 | extracted row |
| Supply current at 10 MHz, uA | at most 60 | 52.6 | | | | | extracted row |
| Generator phase margin, active, deg | at least 60 | 89.0 | 89.3 | 89.0 | 89.0 | 89.2 | schematic |
| Generator phase margin, retention, deg (project row) | at least 60 | 88.4 | 88.6 | 88.6 | 88.1 | 88.8 | schematic |
| Retention current at the pins, VDDH and VREF, uA (project rows) | at most 1 (ff 3, stretch 1.5) | 0.59 | 0.58 | **2.18** | 0.67 | 0.57 | extracted row |
| Idle current, CEN high, clock stopped, not in retention, uA | | 14.0 | 11.5 | 20.6 | 15.1 | 12.8 | extracted row |
| VDDL in retention less active, mV (project row on its magnitude) | at most 5 | 1.34 | 1.95 | 0.81 | 1.12 | -0.01 | extracted row |
| Bits lost through retention and both ways out (project row) | 0 | 0 | 0 | 0 | 0 | 0 | extracted row |
| Dormant wordline in retention, mV (retention_row, project row) | at most 50 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | extracted row |
| Model against transistors, array leakage at the lock, % | at most 25 | 0.51 | 0.53 | 0.01 | 0.10 | 0.01 | model; whole array on transistors, extracted row |
| Model's array leakage cut at the lock, % (project row) | at least 40 | | | 79.2 | | | model |
| Controller bench, failed checks | 0 | 0 | | | | | RTL, no corner |
| Controller bench, first-failure codes covered | at least 17 | 17 | | | | | RTL, no corner |
| Controller reset test, unknown output bits | 0 | 0 | | | | | RTL, no corner |
| Controller routing violations | 0 | 0 | | | | | OpenROAD flow |
| Controller worst slack, slow and fast corner, ns | at least 0 | 0.498, 0.098 | | | | | OpenROAD flow, routed |

Worst hold margin and canary figures are the worse of the two mismatch
samples. Retention figures come from the retention bench at the lock that
its canary search reaches (codes 0, 0, 7, 0 and 10), and its stretch row
(1.5 uA at ff) is missed. The canary's limit under code 1 at tt and ss, and
its missing flip at tt and ss (and nominal at sf), are the rows not met: at
tt, ss and sf the DAC's bottom code, not the canary, keeps the cells safe,
with the hold margin above. VDDL moves by 28 to 47 mV on average under
10 MHz accesses against 10 mV. These are listed in signoff/pending, with the
analysis and attempts in doc/design_notes.rst and doc/attempts. The stretch
rows are missed at read access (4 ns), canary gap (60 mV, 150 to 359 mV
nominal) and retention current, and met at leakage cut (50%).

The whole of CI took 160.1 CPU minutes and 1731 s of wall time on 8 cores
in its last clean run (94cb1bf), on a machine where the CPU reference deck
takes 58.8 s against 65.8 s on the one where the budget of 150 was set: about
179 minutes there, over the budget. It stays open in signoff/pending, and
doc/design_notes.rst ("CPU time of the benches") gives each bench's time.
ngspice runs with jemalloc preloaded, which cut the macro decks' CPU time by
about a third with the same results; `.ci/run` installs it.

The shortest bench of each block was also run at four crossings of supply,
temperature, process and passives, and hold_margin with VREF at 1.17 and
1.23 V (`make crossings` and `make vref`, outside CI). Their results are in
doc/design_notes.rst.

## Layout

The row (16 bitcells with the front and back circuits) is drawn in Magic by
layout/sram_row.tcl, 152.5 by 17.6 um. `make layout` builds its GDS, which
is never committed, and signoff/row.toml checks it for DRC and LVS and
simulates its extracted netlist.

![sram_row layout](doc/sram_row.png)

## Use

signoff, the project's sign-off tool, is needed. Only a run whose last line is
SIGNOFF PASS is signed off. ngspice, Icarus Verilog, Magic, Netgen, KLayout,
OpenROAD and Yosys, OpenROAD-flow-scripts under $FLOW_HOME and the SKY130 kit
under $PDK_ROOT are needed as well, and jemalloc (Debian's libjemalloc2),
which the benches preload into ngspice.

| Command | What it does |
|---|---|
| `make function` | the main job: the whole macro writes and reads its pattern at tt |
| `make test` | the measurement tests |
| `make check` | builds everything, runs the tests, then `signoff run` on each configuration |
| `make controller`, `make controller_flow` | the controller's Icarus bench and its OpenROAD flow |
| `make plots` | the datasheet's plots from the waveforms of a sign-off run |
| `make model_records` | the model bench at every corner, then the model's long records in doc/model_records.rst |
| `make crossings`, `make vref` | the runs outside CI at the crossings and at both ends of VREF |

`.ci/run` installs what it uses and calls `make check`.
