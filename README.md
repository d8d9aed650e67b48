# tupnbl

tupnbl is a 16 x 16 dual-mode SRAM macro on IHP SG13G2. At start-up the array supply is cut, cleared and
ramped, and the power-up state of the 256 cells is read out as a device key. The same cells then hold 256
bits of working data. The cells are near-minimum sg13_lv devices, so a negative bit-line write assist, whose
strength a calibrator sets at every start-up from a replica column, keeps every cell writable down to
1.08 V. Everything runs from one 1.08 to 1.32 V supply at a 50 MHz clock, from -20 to 85 C.

This is the first cut: every block is a hand-written SPICE subcircuit on the kit's devices, the controller
and calibrator are synthesisable SystemVerilog, and the whole macro runs in ngspice with the logic in Icarus
through d_cosim. Nothing is drawn yet, so every figure below comes from the schematic.

## Block diagram

```
   SoC:  CLK RST_N CEN WEN A[3:0] D[15:0] PUF_REQ         READY PUF_VALID CAL_FAIL CAL_CODE[2:0]   Q[15:0]
              |                                               ^                                    ^
   +----------v-----------------------------------------------+----+                               |
   | tupnbl_ctrl + tupnbl_cal: start-up sequencer, calibrator,     |                               |
   | memory-mode mux                                               |                               |
   +----+-------------------------------------+--------------+-----+                               |
        | RAMP_EN HDR_N VCLAMP                 | A RD WR CLR  | RQ                                  |
   +----v---------+                  +---------v------------+-+---+  RWR RDATA DIN CODE            |
   | array_header |                  | input_latch x 25, timing (PCH_N WLEN SAE WE RWE BST  |        |
   | main header, |                  | NCLAMP)                                              |        |
   | ramp feeder, |                  +----+---------------------+---------------------------+        |
   | clamp        |                       | WLEN, A             | column controls                    |
   +------+-------+                  +----v---------+   +------v-----------------------------------+-+
          | VDDA                     | row_decoder  |WL | 16 x column: 16 bitcell, precharge,         |-- Q
          +------------------------->|              |-->|   write_driver (NEG, cap bank), sense_amp   |
                                     +--------------+   | replica_column: 16 bitcell_replica,         |-- RQ
                                                        |   precharge, write_driver, detector         |
                                                        +---------------------------------------------+
```

## Results

Every figure comes from the schematic (hand-written SPICE with junction areas and estimated wire loads) and
from `signoff sim` runs of each bench on 2026-12-22 (the project's configuration, or a working copy with the same cells and decks) at the corner named, with the number of
fixed-seed mismatch samples named. The march figures come from `signoff sim` runs of the march on 2026-12-23
at every corner, in a working copy of the configuration whose only change is a 120-minute time-out. In
those runs the 256-bit power-up response held 115 to 131 ones, and it matched the cells' settled states
in every run that reached the power-up read. CI repeats every run at every corner of the limits; its report is the
record, and `signoff/pending` lists every row that is not met yet.

| row | limit | figure | corner, samples | status |
|---|---|---|---|---|
| function_typical, function | power-up read, calibration, complement and original written and read back, 1 = pass | at tt met on both seeds, key read, calibration 2 cycles at code 1, 256 cells both ways (signoff sim in a working copy with a 150-minute time-out, 2026-12-24, schematic, the 0.15/0.20 cell before the pull-up and sense-ramp changes, march at chgtol 1e-15 against solver flips); ss_cold (seed 1), sf_cold (seed 2) and fs_hot (both) met before the row-hold fix. In CI the 12-minute time-out stops every run | every corner, 2 | pending |
| calibration | 64 cycles or fewer | 2 cycles, code 1, in every run that reached it, tt both seeds in the latest (same runs) | every corner, 2 | pending |
| write_readback | 256 cells | 256 at tt on both seeds (same runs); 231 and 247 on seed 2 at the default chgtol, solver flips | every corner, 2 | pending |
| bitline_low | -250 mV or higher | -28.7 mV at code 1 at tt (same runs); the wmargin bench reads -185 to -188 mV at code 7 at sf_cold | every corner, 2 | pending |
| read_access | 4.0 ns or less | 0.50 to 1.02 ns over the five corners, worst at ss_cold, with SAE on its own ramp and a stand-in 3 sigma weak cell on the slowest row (signoff sim with the 0.15/0.13 pull-up, 2026-12-24, schematic); with the planted fault (sense amplifier on swapped bit-lines) 10 ns, the capped value of a wrong read | every corner | met |
| sense_split (project) | 150 mV or more | 159.8 mV at sf_cold, 424.8 mV at most elsewhere, bit-line split at SAE in the weak cell's column, with the 0.15/0.13 pull-up (signoff sim, 2026-12-24, schematic) | every corner | met |
| input_hold (project) | no input taken | 0 of 25 latched inputs take a change 0.5 ns after CLK rise; CLK to CLKC is 182 to 336 ps (hold bench, signoff sim, 2026-12-24, schematic) | ss_cold | met |
| read_snm | 80 mV or more, worst of 64 | 132.3 mV (fs_hot) worst of 320 runs with the 0.15/0.13 pull-up (signoff sim, 2026-12-24, schematic); 121 mV with the first-cut 0.15/0.20 (CI, 2026-12-23) | every corner, 64 | met |
| puf_drift, puf_drift_stretch, puf_ones | 12% (stretch 6%) flipped; 40 to 60% ones | sample 1: 7.42% flipped at worst (low_hot), 2.34% cold, 50.0% ones, ramp 1.90 to 1.96 us; sample 2 stopped at 624 ns into its high_cold transient (CI, 2026-12-24 at 01:14, schematic, 0.15/0.13 pull-up and 5 um bucket); 10.9% with the first cut (CI, 2026-12-23 at 11:41). The bench drives the array and header alone | tt, 2 | pending (sample 2 stops), stretch missed |
| standby | 2 uA or less | 0.96 uA with the 0.15/0.13 pull-up and the bucket hold (CI, 2026-12-24 at 01:14, schematic); 0.88 uA before (CI, 2026-12-23) | ff_hot | met |
| supply | 90 uA or less | 86.2 uA at code 3 (CI, 2026-12-24 at 01:14, schematic), with SAE on its own ramp and the 0.15/0.13 pull-up; 85.3 uA before them (CI, 2026-12-23 at 20:26) and 100.4 uA before the row-hold latch's node was parted from the write-enable stack. Idle, clock running with no command: 2.73 uA (printed, no row) | tt | met |
| march_iterations (project) | 80,000 or fewer | 171,340 and 172,934 at tt with chgtol 1e-15 and the stop once the figures are printed (same runs); 119,678 and 122,398 at the default chgtol | tt, 2 | pending |
| replica_write_need (project) | code 5 or less | 0 on all 16 seeds with the 0.15/0.13 pull-up (signoff sim, 2026-12-24, schematic); the assist never acts (R12, pending write_assist_idle) | sf_cold, 16 | met |
| array_write_need (project) | 0 codes or fewer | array column beside the replica: 0 on all 16 seeds, both codes 0 (same runs) | sf_cold, 16 | met |
| warm_restart (project) | no cell changes | 1 cell at ss_cold sample 1, a cell within 0.14 mV of balance, none in the other nine runs (restart bench with the held clear and the ramp bucket held at VDD, signoff sim, 2026-12-24, schematic) | every corner, 2 | pending |
| clear_excess (project) | 300 mV or less | 62.5 to 94.4 mV, worst at sf_cold sample 1 (same runs) | every corner, 2 | met |
| model_access, logic_bench, logic_reset, flow_* | | not built yet | | pending |

Bench run times, from the same runs on a busy 8-core machine: read 3.6 min at tt, standby 1.7 min, supply 19
min, restart about 2.4 min a run (about 112,000 iterations at reltol 1e-4), hold about 1.6 min, snm 1.5 s a
sample, wmargin 1.3 to 2.8 min a run with its array column, puf about 35 min a seed. A march run that finishes takes about 171,000 to 173,000 Newton iterations at chgtol 1e-15, 72 minutes with ten or more runs sharing the 8 cores (the tt runs of 2026-12-24), against the architecture's budget of 80,000 iterations and 8 minutes at tt (12 at most).
A whole `.ci/run` on a clean clone took about 56 minutes on 8 cores (the CI run of 2026-12-24 at 01:14): 51 minutes in the spec check, in which every march run stops at its 12-minute time-out, and 3.6 minutes for the planted fault.

## Running it

Two commands do all the set-up on a fresh machine of this project's kind (IHP SG13G2 kit under `$PDK_ROOT`,
ngspice, Icarus Verilog and the `signoff` command on the path). The first runs the main job, the march at
tt: it prints the 256-bit response, the calibrated code and the read-back result. The second passes the
tests (the Python measurement code and the controller's quick Icarus tests).

```
make setup march
make setup test
```

## Sign-off

`signoff` is the project's sign-off tool and the project needs it installed. `signoff run
signoff/tupnbl.toml` runs every bench of the configuration at the specification's corners and holds each
figure to the locked limits. Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`, the one list of what is not met or not built
yet, which CI prints. `.ci/run` builds everything, runs the tests above, and then runs `signoff run` whole on
each configuration in `signoff/`.

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | 50 MHz clock; the core latches its inputs at CLK rise and runs one access in the high phase |
| RST_N | in | asynchronous reset, active low; starts the start-up sequence |
| CEN, WEN | in | chip enable and write enable, active low, memory mode |
| A[3:0] | in | row address |
| D[15:0] | in | write data |
| PUF_REQ | in | in memory mode, runs the start-up sequence again (working data is lost); ignored during start-up |
| Q[15:0] | out | read data and, while PUF_VALID is high, the response word of one row |
| READY | out | start-up done, memory mode |
| PUF_VALID | out | a response word is on Q, rows 0 to 15 in turn |
| CAL_FAIL | out | the replica did not write at code 7 |
| CAL_CODE[2:0] | out | calibrated boost code |

## Start-up

| phase | cycles | what happens |
|---|---|---|
| clear | 6 | header off, precharge off and both sides of every write driver pulling the bit-lines to 0 V for the whole phase; every row opens at the first clear access and stays open to the end, so both storage nodes of every cell go to 0 V. The first access runs with the clamp still off, so the cells drain VDDA into the bit-lines, and VCLAMP comes on at the next CLK fall. At the end the rows close first, and the drivers (held by BLH, a delayed copy of CLR) let go a few ns later |
| ramp | 128 | clamp off, the clocked switched-capacitor feeder raises VDDA in about 2 us |
| main | 4 | main header on |
| power-up read | 16 | rows 0 to 15 read through the sense amplifiers, each word marked by PUF_VALID |
| calibration | 64 cycles or fewer | 2 cycles, code 1, in every run that reached it, tt both seeds in the latest (same runs) | every corner, 2 | pending |
| memory | | READY high; CEN, WEN, A and D pass to the core |

During start-up the controller drives the core itself and ignores CEN and PUF_REQ, so the SoC waits for
READY. Reset and a PUF_REQ from memory mode both enter the first clear cycle. Once READY is high the
controller's flip-flops hold, so it draws only leakage in memory mode.

The core runs on its own gated clock. The clock gate passes CLK to CLKC only in cycles in which RD, WR,
CLR or RWR is high at the pins in the low phase, so the ramp and idle memory cycles clock nothing in the
core, and the CLK pin sees only the gate and the ramp feeder. The core's input latches close on CLKC,
which lags CLK by the gate and its driver (182 to 336 ps), so inputs must be held 0.5 ns past CLK rise at
the pins.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: bitcell, bitcell_replica, precharge, sense_amp, write_driver, replica_column, row_decoder, array_header, clock_gate, input_latch, timing, and the parents column, array and tupnbl_core |
| `rtl/` | tupnbl_ctrl.sv and tupnbl_cal.sv |
| `benches/` | ngspice decks of the signoff benches, and the SoC-side logic that the march runs in d_cosim |
| `python/` | hamming.py (fractional Hamming distance, flipped and ones shares), the march figures and the PUF bench |
| `tests/` | pytest tests, the controller's Icarus quick tests, planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and the log of design failures |
