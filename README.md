# hagstone-sram

hagstone-sram is a 16-word by 16-bit 6T SRAM hard macro on SKY130 for the sample
buffer of an always-on health monitor. Every row has its own cell supply (VCELL).
Dormant rows sit at a low supply VDDL that a start-up calibration finds with a
canary row, and only the accessed row is raised to VDDH. Feedback from the far
ends of each row keeps the wordline from rising before VCELL has arrived and
keeps VCELL up until the wordline is off.

```
            CLK CEN WE CANARY A[3:0] DIN[15:0]                CODE[3:0]   VREF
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

All figures come from schematic simulations (the row is not drawn yet) with
the runs named. The full table over corners is written by `make signoff` to
build/signoff/sram/spec/table.md. Rows not yet met are listed in signoff/pending.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| Function, bits read back right | 512 | 512 | tt | `signoff sim signoff/sram.toml function --corner tt` |
| Wordline above VCELL, whole pattern | at most 50 mV | 19.5 mV | tt | same run |
| Wordline minus VCELL at the far ends, codes 15 and 0 | at most 50 mV | 5.8 to 20.3 mV | all five | row_edges in the first `make check` |
| VDDH less VCELL as the wordline rises (project row) | at most 50 mV | 32.2 to 46.2 mV | all five | same run |
| Far-end wordline and VCELL swing (project rows) | at least 90% | 100.8% and 102.7% or more | all five | same run |
| Read access, code 0 | at most 6 ns | 5.0 ns | ss | read_access in the first `make check` (code 15 did not finish) |
| Sense-amplifier offset sigma, 30 samples | at most 15 mV | 8.5 mV | tt | sense_offset in the first `make check` |
| Hold noise margin at the locked code, one mismatch sample | at least 25 mV | 213 mV at code 9 | tt | `signoff sim signoff/sram.toml hold_margin --corner tt` (second sample timed out) |
| Generator phase margin | at least 60 deg | 74.8 deg | tt | generator_loop during design |
| Calibration lock | at most 200 cycles | 190 cycles | tt | calibration during design, with an earlier canary that never failed |

## Use

signoff, the project's sign-off tool, is needed. Only a run whose last line is
SIGNOFF PASS is signed off. ngspice, Icarus Verilog and the SKY130 kit under
$PDK_ROOT are needed as well.

| Command | What it does |
|---|---|
| `make function` | the main job: the whole macro writes and reads its pattern at tt |
| `make test` | the measurement tests |
| `make check` | builds everything, runs the tests, then `signoff run` on each configuration |

`.ci/run` installs what it uses and calls `make check`.
