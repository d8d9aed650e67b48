# tupnbl

tupnbl is a 16 x 16 dual-mode SRAM macro on IHP SG13G2. At start-up the array supply is cut, cleared and
ramped, and the power-up state of the 256 cells is read out as a device key. The same cells then hold 256
bits of working data. The cells are near-minimum sg13_lv devices, chosen for the key: the 0.15/0.13 um
pull-up gives the power-up race the most threshold mismatch. A negative bit-line write assist, whose strength
a calibrator sets at every start-up from a replica column, holds the write margin. Everything runs from one
1.08 to 1.32 V supply at a 50 MHz clock, from -20 to 85 C.

In this kit the sg13_lv PMOS is so much weaker than the NMOS that the cell writes without boost at 1.08 to
1.32 V at every corner, so calibration ends at code 1 and the boost is margin for the hardest cell, for
aging and for lower supplies. The replica and an array column write at code 0 on all 16 mismatch seeds at
sf_cold, the write-ability corner (wmargin, the clean-clone CI of 2026-12-25 at 03:27), pull-ups up to
0.60/0.13 um and accesses weakened by length to 0.15/0.35 um also wrote at code 0 there (wmargin trials,
signoff sim, 2026-12-24, schematic), and every march of that CI, at every corner and on both seeds,
calibrates in 2 cycles at code 1. The boost bench checks every code on its own.

Every block is a hand-written SPICE subcircuit on the kit's devices, the controller and calibrator are
synthesisable SystemVerilog, and the whole macro runs in ngspice with the logic in Icarus through d_cosim.
A real-number SystemVerilog model of the core, whose parameters come from block runs at each corner,
carries the controller's own bench.
One data column is drawn in Magic from the kit's generators (`layout/column.tcl`): sixteen bitcells under
the ordinary logic rules, the precharge, the boosted write driver with its capacitor bank and NEG load, and
the sense amplifier with an interdigitated input pair. It is clean in DRC and LVS, and its extraction
(capacitance only) stands in for all 16 data columns in every bench of the macro. The replica column and
the rest of the periphery are still schematic.

![drawn column](doc/column_layout.png)

## Block diagram

```
   SoC:  CLK RST_N CEN WEN A[3:0] D[15:0] PUF_REQ         READY PUF_VALID CAL_FAIL CAL_CODE[2:0]   Q[15:0]
              |                                               ^                                    ^
   +----------v-----------------------------------------------+----+                               |
   | tupnbl_ctrl + tupnbl_cal: start-up sequencer, calibrator,     |                               |
   | memory-mode mux, clock gated after READY                      |                               |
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
                                                        | bank_driver: plates, clamp gate and hold    |
                                                        |   enables shared by the 17 write drivers    |
                                                        +---------------------------------------------+
```

## Results

Figures marked CI come from the clean-clone `.ci/run` of 2026-12-25 at 03:27, which ran every bench at
every corner and sample of the limits; its report is the record, and `signoff/pending` lists every row
that is not met yet. That run ended SIGNOFF FAIL only because the planted code-swap fault's patch no
longer applied to the bank driver after its BST PMOS were narrowed; the patch was remade and the
clean-clone CI of 2026-12-25 at 04:48 ended SIGNOFF OPEN in 81 minutes (4,850 s), with the same figure in
every row and every planted fault caught. In both runs the 16 data columns are the extracted drawn column
(capacitance only) and every other block is schematic (hand-written SPICE with junction areas and
estimated wire loads); the snm bench runs the extracted bitcell.

| row | limit | figure | corner, samples | status |
|---|---|---|---|---|
| function_typical, function | power-up read, calibration, complement written and read back, response written back and every cell checked, 1 = pass | met at every corner on both seeds: key read, calibration in 2 cycles at code 1, all 256 cells read back as the complement, every cell back in its power-up state at the end (CI, 2026-12-25 at 03:27) | every corner, 2 | met |
| calibration | 64 cycles or fewer | 2 cycles, code 1, in all ten runs (CI, 2026-12-25 at 03:27) | every corner, 2 | met |
| write_readback | 256 cells | 256 in all ten runs (CI, 2026-12-25 at 03:27) | every corner, 2 | met |
| bitline_low | -250 mV or higher | -16.5 (ff_hot) to -26.6 mV (ss_cold) at code 1 (CI, 2026-12-25 at 03:27); code 7 reaches -218.3 mV at worst in the boost bench | every corner, 2 | met |
| march_iterations (project) | 80,000 or fewer | 110,735 and 111,850 at tt; 102,727 to 117,359 over all ten runs (CI, 2026-12-25 at 03:27) | tt, 2 | pending |
| read_access | 4.0 ns or less | 0.83 (ff_hot) to 1.78 ns (ss_cold), 1.14 ns at tt, with a stand-in 3 sigma weak cell on the slowest row (CI, 2026-12-25 at 03:27); 10 ns, the capped value of a wrong read, with the planted fault (sense amplifier on swapped bit-lines) | every corner | met |
| sense_split (project) | 150 mV or more | 218.5 mV at sf_cold, 321.3 to 500.9 mV elsewhere (CI, 2026-12-25 at 03:27) | every corner | met |
| input_hold (project) | no input taken | 0 of 25 latched inputs take a change 0.1 ns after CLK rise (CI, 2026-12-25 at 03:27) | ss_cold | met |
| read_snm | 80 mV or more, worst of 64 | 132.2 mV at fs_hot sample 58, worst of 320 runs on the extracted bitcell (CI, 2026-12-25 at 03:27) | every corner, 64 | met |
| puf_drift, puf_drift_stretch, puf_ones | 12% (stretch 6%) flipped; 40 to 60% ones | 5.86% flipped at worst (sample 1, low_hot and high_hot), 4.69% on sample 2; 39.5 and 40.2% ones, stretch missed on sample 1; ramp 2.04 to 2.14 us at every condition, against the 2 us of the row's definition (CI, 2026-12-25 at 03:27). The bench drives the array and header alone | tt, 2 | met, ones stretch missed |
| standby | 2 uA or less | 0.90 uA, 1.7 nA a cell (CI, 2026-12-25 at 03:27) | ff_hot | met |
| supply | 90 uA or less | 100.8 uA at code 3 over 8 write and read pairs (CI, 2026-12-25 at 03:27), from 111.2 uA (CI, 2026-12-24 at 18:16) before the periphery's second layout pass and the bank driver's narrower BST PMOS, and 84.8 uA on the schematic column; the drawn periphery's wiring (Design failures). Idle, clock running with no command and the bus quiet: 0.080 uA (printed, no row) | tt | pending |
| replica_write_need (project) | code 5 or less | 0 on all 16 seeds (CI, 2026-12-25 at 03:27) | sf_cold, 16 | met |
| array_write_need (project) | 0 codes or fewer | 0 on all 16 seeds, the array column and the replica both at code 0 (CI, 2026-12-25 at 03:27) | sf_cold, 16 | met |
| boost_step_min, boost_step_max (project) | each step 15 to 45 mV | 23.1 mV (sf_cold) to 33.0 mV (ff_hot) (CI, 2026-12-25 at 03:27), met in the boost bench's timing; in a write through the core's timing the step from code 0 to 1 fails the 15 mV at ff_hot and sf_cold; with the planted CODE1/CODE2 swap the largest step reads 77.4 to 93.7 mV at every corner (CI, 2026-12-25 at 04:48) | every corner | met |
| boost_code7 (project) | -250 mV or higher | -179.2 to -218.3 mV, deepest at ff_hot (CI, 2026-12-25 at 03:27), in the boost bench's timing; shallower through the core's timing | every corner | met |
| warm_restart (project) | no cell changes | 0 cells in all ten runs (CI, 2026-12-25 at 03:27) | every corner, 2 | met |
| clear_excess (project) | 300 mV or less | 69.2 to 89.3 mV, worst at ss_cold sample 2 (CI, 2026-12-25 at 03:27) | every corner, 2 | met |
| model_access | 15% or less | model read access against the transistor read at the same corner: 1.6% (tt), 7.8% (ss_cold), 3.8% (ff_hot), 9.7% (sf_cold), 0.7% (fs_hot) (CI, 2026-12-25 at 03:27; model in Icarus against the extracted column) | every corner | met |
| logic_bench, logic_reset | no failure, no unknown output | 0 failures of 246 checks and 0 unknown outputs, controller around the model with its tt parameters (CI, 2026-12-25 at 03:27); the planted fault (calibrator code wrapping from 7 to 0) fails one check | logic | met |
| flow_routed, flow_slack_slow, flow_slack_fast | 0 violations; slack 0 ns or more, 5% derate, 50 MHz | 0 violations; worst slack 0.379 ns at the slow library (hold, the calibrator's FAIL flop) and 0.129 ns at the fast one (hold, D[14] to DIN[14]) (CI, 2026-12-25 at 03:27, routed layout of the kit's stock flow) | slow and fast libraries | met |

The replica's write Vmin at sf_cold, the lowest supply on a 20 mV grid at which it writes both ways, is
0.66 to 0.76 V at code 0 and 0.54 to 0.68 V at code 7 over the 16 seeds (wmargin, CI, 2026-12-25 at 03:27).

Calibration over 1,000 replica draws runs on the model (`make cal-sweep`, seed 1, 2026-12-24), each
part's replica write Vmin drawn from that spread: no part ends in CAL_FAIL and every part calibrates to
code 1 in 2 cycles, at sf_cold and at tt. Code 0 would fail only 12.7 sigma out at sf_cold (17.0 at tt),
an extrapolation far past the 16 seeds that shows the size of the margin, not a yield. The datasheet
(`doc/datasheet.md`) gives the macro's figures for its users.

The drawn column's own configuration (`signoff/column.toml`) passes in the same CI: DRC clean and LVS
matched on the bitcell, precharge, sense amplifier, write driver and column, NEG at code 7 through the
extracted column no lower than -250 mV and the cell written at every corner, and the planted layout fault
(a bank unit's plate left without its via) caught by LVS. The column is 4.05 um wide (4.2 um over the NEG
load strip) and 225.8 um tall, with 13.7 and 14.4 fF of wiring on BL and BLB and 184.8 fF in all (`signoff extract`).

The shortest bench of every block was also run at four crossings of supply, temperature and passives
against process, on the schematic column before it was drawn; every row held there (Crossings document).

## CPU budget

ngspice evaluates every PSP device in every Newton iteration, so a bench costs iterations times devices.
The periphery has 1,211 devices, down from 1,882, beside the 1,632 of the 272 cells:

| block | devices |
|---|---|
| write drivers, 17 of 13 | 221 |
| bank driver (plates, clamp gate, hold enables for all 17 banks) | 26 |
| sense amplifiers, 16 of 21 | 336 |
| replica detector and its dummy sense load | 20 |
| precharge, 17 of 3 | 51 |
| row decoder | 186 |
| timing | 114 |
| array header | 31 |
| clock gate | 26 |
| input latches, 25 of 8 | 200 |

The march runs its three phases at their own tolerances (`benches/march.sp`). The clear keeps gear, reltol
1e-3 and chgtol 1e-15 at the 0.2 ns maximum step that its first access needs. The ramp, which runs no
access, takes reltol 5e-3 and chgtol 1e-13, and the accesses then go back to reltol 1e-3 at chgtol 1e-14,
which is also what keeps them running on the rewired column (Design failures, march stopped in the
accesses on the rewired column). Copies of the march deck at tt, seed 1, stopped 400 ns after the ramp's
end (decks run directly, 2026-12-25, extracted column) count the iterations of each phase: 8,269 for the
clear, then for the 2.4 us of loose ramp 49,124 at reltol 3e-3 and chgtol 1e-14, 48,582 with abstol 1e-10
as well, 48,382 with vntol 1e-5 too, 44,828 at reltol 5e-3 and 43,143 at chgtol 1e-13. The ramp's steps
sit close to the 0.2 ns cap (15,590 points where the cap alone gives 12,000), so tolerances can take
little more from it. Reltol 5e-3 with chgtol 1e-13 ran the same window at every corner (38,400 to 46,100
iterations: tt seed 2 and seed 1 at the other four). A march that finishes takes 102,727 to 117,359
iterations (CI), from 112,296 to 121,399 at reltol 3e-3 and chgtol 1e-14 (clean-clone CI of 2026-12-25 at
00:04, whose machine shut down before it ended; eight of its ten marches had finished), against the
architecture's 80,000.

The clean-clone `.ci/run` of 2026-12-25 at 03:27 took 80 minutes on 8 cores (4,771 s): under a minute to
install, build the logic and the layout, run the tests and sign off the drawn column, 72 minutes (4,301 s)
in the macro's spec check and 8 (453 s) for its planted faults; the run of 04:48 took 81 minutes (4,850 s,
4,368 s in the spec check and 466 s for the faults). Every bench run holds one core: the puf bench runs
its five conditions one after the other, so the last two marches have a core each once they start instead
of sharing the cores with ten puf processes, and all ten finish. Bench by bench in that run (minutes from
each run folder's first and last file; iterations from the logs):

| bench | runs | minutes a run | Newton iterations a run |
|---|---|---|---|
| march | 10 | 30.5 to 34.6 | 102,727 to 117,359 |
| puf | 2 samples of 5 conditions in turn | 35.5 and 35.7 | 29,756 to 32,040 a condition |
| supply | 1 | 9.7 | 31,822 |
| model | 5 | 3.4 to 3.9 | 50,793 to 54,607 |
| read | 5 | 2.5 to 2.8 | 7,029 to 7,604 |
| restart | 10 | 2.1 to 2.3 | 111,077 to 124,467 |
| wmargin | 16 | 1.8 to 2.1 | |
| standby | 1 | 1.5 | 3,621 |
| hold | 1 | 1.3 | 1,699 |
| flow | 1 | 1.0 | |
| boost | 5 | 0.8 to 1.0 | 25,197 to 25,394 |
| snm | 320 | under a minute, 4.0 in all | |

### PUF bench setting

The puf bench runs each condition at gear, reltol 3e-3, chgtol 1e-14 and a 0.5 ns maximum step, set in the
decks it writes, and runs the five conditions one after the other. Each condition's 256 bits equal those
of the previous setting (reltol 1e-3, chgtol 1e-15), in 40 to 46% fewer iterations (decks that the bench
wrote, run directly, one process each, tt, 2026-12-25, extracted column); that setting had given the bits
of a run at reltol 1e-4 on both samples on the schematic column (2026-12-24). Both samples' figures are
the same under either setting: 5.86% and 4.69% flipped at worst, 39.5 and 40.2% ones, ramp 2.04 to 2.14
us. A condition took about 8.5 minutes against 14 with 9 to 16 processes on the 8 cores.

| sample | condition | bits equal | ones | previous setting's iterations | setting's iterations |
|---|---|---|---|---|---|
| 1 | nominal | yes | 101 | 53,082 | 31,655 |
| 1 | low_cold | yes | 100 | 56,005 | 32,040 |
| 1 | low_hot | yes | 114 | 52,237 | 30,016 |
| 1 | high_cold | yes | 101 | 57,006 | 30,871 |
| 1 | high_hot | yes | 114 | 53,129 | 30,044 |
| 2 | nominal | yes | 103 | 53,934 | 31,405 |
| 2 | low_cold | yes | 99 | 55,935 | 31,852 |
| 2 | low_hot | yes | 108 | 53,499 | 29,756 |
| 2 | high_cold | yes | 98 | 56,920 | 31,810 |
| 2 | high_hot | yes | 108 | 53,410 | 30,408 |

Settings that would be cheaper stopped a sample at high_cold on the schematic column: gear at 1e-3 with a
1 ns step (562 ns), trap at 1e-3 with 1 or 2 ns (625 and 532 ns). Two seeds outside the configuration, 104
and 105, run all five conditions to their ends with this setting (29,801 to 32,375 iterations, same runs);
the previous setting stopped seed 104 at 674 ns into high_cold.

## Running it

Two commands do all the set-up on a fresh machine of this project's kind (IHP SG13G2 kit under `$PDK_ROOT`,
ngspice, Icarus Verilog and the `signoff` command on the path). The first runs the main job, the march at tt
on both mismatch seeds with its time-out lifted. It shows the SoC driver's progress as each phase ends
(reset released, power-up read, calibration, each row read back), with the simulated time, and then prints
each run's 256-bit response, calibrated code and read-back result. It fails only when the function fails,
not when a budget row such as march_iterations is missed. Expect about 30 to 35 minutes on an otherwise
idle 8-core machine, because both seeds run at once (31 to 35 minutes a run in CI). The second passes the tests (the Python measurement code
and the controller's quick Icarus tests).

```
make setup march
make setup test
```

`make test` includes the logic bench, which runs the controller around the real-number model. `make
model-parameters` remakes the model's tt parameter file from the block runs at tt (about 53,000 Newton
iterations), and `make flow` takes the controller through the kit's stock OpenROAD flow (about 2 minutes).
`make cal-sweep` runs the calibration sweep on the model in seconds, `make model-parameters-sf-cold`
remakes the sf_cold parameter file (about 55,000 iterations) and `make plots` the datasheet's pictures
(about 67,000).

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
| PUF_REQ | in | in memory mode, runs the start-up sequence again (working data is lost) if held high until READY falls; a one-cycle request launched at CLK rise is ignored; ignored during start-up |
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
| calibration | 2 at 1.08 to 1.32 V, 16 at most | each step writes the replica detector to the complement of RQ and back at the current code; the first step whose two writes pass ends calibration at that code plus one, saturating at 7, and CAL_FAIL rises if code 7 fails |
| memory | | READY high; CEN, WEN, A and D pass to the core |

During start-up the controller drives the core itself and ignores CEN and PUF_REQ, so the SoC waits for
READY. Reset and a PUF_REQ from memory mode held high until READY falls both enter the first clear
cycle. Once READY is high a latch-based clock gate stops the controller's clock until a PUF_REQ or reset,
so in memory mode its 24 flip-flops do not toggle and it draws only leakage.

The core runs on its own gated clock. The clock gate passes CLK to CLKC only in cycles in which RD, WR,
CLR or RWR is high at the pins in the low phase, so the ramp and idle memory cycles clock nothing in the
core, and the CLK pin sees only the gate and the ramp feeder. CLKC lags CLK by the gate and its driver
(184 to 374 ps). The latches' pull-down closes on the gate's own NAND output, one stage earlier, and a
falling input reaches them through a deliberately slow pull-up, so inputs need 0.1 ns of hold against CLK
at the pins (hold bench at ss_cold, ff_hot, sf_cold and fs_hot, signoff sim, 2026-12-24, schematic). An
SoC flip-flop launching at CLK rise meets that hold without hold buffers.

Through the kit's stock OpenROAD flow the controller takes 3,743 um2 of cells, with 24 hold delay cells
the flow added on the paths from the SoC's pins, on a 19,211 um2 die. In synthesis its clock gate is the
kit's sg13g2_lgcp_1. At 50 MHz it draws 107.6 uW through start-up and 0.85 uW in memory mode with the
clock gated, of which 51.5 nW is leakage (230 nW at the slow library and 125 C). These are typical-library
figures from the routed netlist's own start-up activity in Icarus (flow bench, signoff sim, 2026-12-24).

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: bitcell, bitcell_replica, precharge, sense_amp, write_driver, bank_driver, replica_column, row_decoder, array_header, clock_gate, input_latch, timing, and the parents column, array and tupnbl_core |
| `rtl/` | tupnbl_ctrl.sv, tupnbl_cal.sv and the controller's clock gate, tupnbl_clock_gate.sv |
| `model/` | tupnbl_model.sv, the real-number model of the core, and its tt and sf_cold parameter files, written by the model bench (`make model-parameters`, `make model-parameters-sf-cold`) |
| `flow/` | run.sh, which takes the controller through the kit's stock OpenROAD flow, with its configuration and constraints (`make flow`) |
| `benches/` | ngspice decks of the signoff benches, the SoC-side logic that the march runs in d_cosim, and the logic bench around the model |
| `python/` | hamming.py (fractional Hamming distance, flipped and ones shares), the march figures, the main job's runner (march_run.py), the PUF bench, the read bench's weak-cell finder (read_bench.py), the restart deck's generator, the model bench (model_bench.py), the calibration sweep on the model (cal_sweep.py), the datasheet's pictures (datasheet_plots.py) and the layout picture (layout_png.py) |
| `tests/` | pytest tests, the controller's Icarus quick tests, planted faults in `tests/faults/` |
| `layout/` | column.tcl, the Magic script that draws the bitcell, the periphery blocks and the data column |
| `crossings/` | the crossing corners' configuration and run list (`make crossings`, outside CI) |
| `signoff/` | the macro's configuration with the locked limits, the drawn column's configuration (`column.toml`) and the pending list |
| `doc/` | the datasheet and its pictures, the design review table, the log of design failures, the crossing runs and the layout picture |
