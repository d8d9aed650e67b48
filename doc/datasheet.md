# tupnbl datasheet

tupnbl is a 16 x 16 dual-mode SRAM macro on IHP SG13G2. At every start-up the array supply is cut,
cleared and ramped, and the power-up state of the 256 cells is read out as a device key. The same cells
then hold 256 bits of working data, read and written one 16-bit word a cycle. The cells are near-minimum
sg13_lv devices, chosen for the key. A negative bit-line write assist, whose strength a calibrator sets
at every start-up from a replica column, holds the write margin. The macro runs from one supply at a
50 MHz clock.

Every figure below names the run that made it and what it was simulated on: the schematic (hand-written
SPICE with junction areas and estimated wire loads), the extracted column (the drawn data column,
capacitance only, standing in for all 16 data columns, with the rest of the core schematic), the flow
(the controller through the kit's stock OpenROAD flow) or the model (the real-number SystemVerilog model
of the core, with parameters from block runs at one corner). "CI" is the clean-clone CI run of
2026-12-25 at 03:27, which ran every bench at every corner on the extracted column. A figure that misses
its limit is marked as such, with the reason.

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

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for the core, the array (through its header) and the controller |
| CLK | in | 50 MHz clock; inputs are latched at CLK rise and one access runs in the high phase |
| RST_N | in | asynchronous reset, active low; starts the start-up sequence |
| CEN | in | chip enable, active low, memory mode |
| WEN | in | write enable, active low, memory mode |
| A[3:0] | in | row address |
| D[15:0] | in | write data |
| PUF_REQ | in | in memory mode, runs the start-up sequence again (working data is lost) if held high until READY falls; a one-cycle request launched at CLK rise is ignored; ignored during start-up |
| Q[15:0] | out | read data and, while PUF_VALID is high, one word of the power-up response |
| READY | out | start-up done, memory mode |
| PUF_VALID | out | a response word is on Q, rows 0 to 15 in turn |
| CAL_FAIL | out | the replica did not write at code 7 |
| CAL_CODE[2:0] | out | calibrated boost code |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| clock frequency | | 50 | 50 | MHz |

The benches run five corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ff_hot (1.32 V, 85 C), sf_cold
(1.08 V, -20 C, the write-ability corner) and fs_hot (1.08 V, 85 C, the read-stability corner), with the
kit's worst-case and best-case passives at ss_cold and ff_hot.

## Memory mode

Once READY is high, CEN, WEN, A and D pass to the core. A cycle with CEN low and WEN high reads row A, and
the word is on Q within the same cycle, for the SoC to take at the next CLK rise. A cycle with CEN and WEN
low writes D to row A at the calibrated boost code. Every cycle is 20 ns and carries one access.

| parameter | figure | source |
|---|---|---|
| cycle | 20 ns | one access a cycle at 50 MHz |
| input set-up to CLK rise at the pins | more than 0.10 ns: an input that changes 0.10 ns before CLK rise at the pins is not taken at ss_cold and sf_cold | hold deck with every latched input changed before CLK rise at ss_cold (ngspice on a copy of the signoff sim deck, 2026-12-25 at 20:21, schematic) and a whole-core run with kit buffers on its pins and one mismatch draw, below |
| input hold after CLK rise at the pins | 0.1 ns | hold bench at ss_cold, ff_hot, sf_cold and fs_hot, signoff sim, 2026-12-24, schematic; row input_hold at ss_cold met in CI (0 of 25 latched inputs take a change 0.1 ns after CLK rise) |
| read access, wordline rise to valid sense output | 0.83 (ff_hot) to 1.78 ns (ss_cold), 1.14 ns at tt, limit 4.0 ns | read bench, CI, every corner, extracted column, with a stand-in 3 sigma weak cell on the slowest row |
| CLK rise to wordline rise | 1.13 ns at tt, 1.42 ns at sf_cold | model bench, CI, parameter wl_delay_ns, extracted column |
| bit-line split at SAE | 218.5 mV at sf_cold, 321.3 to 500.9 mV elsewhere, limit 150 mV | read bench, CI, extracted column |
| model read access against transistors | 1.6% (tt), 7.8% (ss_cold), 3.8% (ff_hot), 9.7% (sf_cold), 0.7% (fs_hot), limit 15% | model bench, CI, model against the extracted column |

The read below is the read bench's read of row 15 at tt. The wordline opens about 1.2 ns after CLK rise,
BL falls while BLB stays high, SAE fires at a split of about 440 mV and Q15 falls from the previous
word's 1 to the row's 0. The wordline closes shortly after SAE, so BL keeps falling to about 0.2 V.

![read at tt](read.png)

The clock gate inside the core passes CLK only in cycles with an access, so CLKC lags CLK by 184 to 374 ps.
The input latches close one stage earlier, on the gate's own NAND output, which is what keeps the hold at
the pins at 0.1 ns. An SoC flip-flop launching at CLK rise meets it without hold buffers.

The same early close cuts off a rising input that arrives late. With every latched input changed 0.10 ns
before CLK rise at ss_cold, DIN0 and the even DIN up to DIN14 still sit at 0.72 V of 1.08 V 4 ns after CLK
rise in the hold deck (500 ohm sources, 2,420 Newton iterations, schematic), and a whole core with kit
buffers on its pins (sg13g2_buf_2, CLK through sg13g2_buf_8) and one mismatch draw, a run outside the
project's benches whose column view is not recorded, keeps the old value in most of its 25 latches at
ss_cold and sf_cold. With the change 0.20 ns before CLK rise every latch takes its input in
both. An SoC flip-flop's output settles most of a cycle ahead of CLK rise, so this costs nothing in use.

## Start-up

Start-up begins at the release of RST_N (after the controller's two-flop reset synchroniser) or at a
PUF_REQ in memory mode held high until READY falls. In memory mode the controller's clock is gated: its
gate takes PUF_REQ in the low phase, the gated clock first rises at the next CLK rise and the flip-flops
sample PUF_REQ at the CLK fall after that, so a one-cycle request launched at CLK rise has gone by then
and is ignored. During start-up the controller drives the core itself and ignores CEN and PUF_REQ,
so the SoC waits for READY.

| phase | cycles | what happens |
|---|---|---|
| clear | 6 | header off, precharge off, every row open and both bit-lines of every column pulled to 0 V, so both storage nodes of every cell go to 0 V; the clamp on VDDA turns on after the first access |
| ramp | 128 | clamp off, the clocked switched-capacitor feeder raises VDDA |
| main | 4 | main header on |
| power-up read | 16 | rows 0 to 15 read, each word on Q with PUF_VALID high in the following cycle |
| calibration | 2 at 1.08 to 1.32 V, 16 at most | each step writes the replica detector to the complement of RQ and back at the present code, from code 0 up (16 cycles when code 7 fails, logic bench, model) |
| memory | | READY high |

At code 1, where calibration ended in every march run of CI, READY rises 156 cycles (3.12 us) after the first clear access.
The first calibration step whose two writes pass ends calibration at that code plus one, saturating at 7.
If code 7 fails, CAL_FAIL rises with CAL_CODE at 7, after 16 calibration cycles. The limit is 64 cycles.

| figure | value | source |
|---|---|---|
| calibration | 2 cycles at code 1 at every corner on both seeds, limit 64 | march, CI, every corner, 2 seeds, extracted column |
| write and read-back after start-up | 256 of 256 cells in all ten runs, and every cell back in its power-up state after the response is written back | same march runs |
| ramp time | 2.04 to 2.14 us at the five puf conditions, against the 2 us of the PUF row's definition | puf bench, CI, tt, extracted column, with the feeder's 5.55 um bucket |

## Write assist

During a write the boost capacitor bank pulls the low bit-line below ground through NEG. At code 0 no
unit switches and NEG stays within a few mV of ground, and each code step adds one bank unit (the kit
generator's smallest cap_cmim). In this kit the cell writes without boost at 1.08 to 1.32 V at every
corner, so calibration ends at code 1 and the higher codes are margin for the hardest cell, for aging and
for lower supplies.

Lowest NEG in mV during a write at each code, one cell of the extracted column written at every code:

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | -6.1 | -32.8 | -61.6 | -88.6 | -118.8 | -144.8 | -173.3 | -199.0 |
| ss_cold | -4.7 | -29.5 | -55.8 | -80.2 | -107.6 | -130.9 | -156.8 | -179.9 |
| ff_hot | -7.5 | -36.0 | -67.2 | -96.6 | -129.5 | -158.2 | -189.2 | -217.4 |
| sf_cold | -5.2 | -29.4 | -55.3 | -79.4 | -106.6 | -129.8 | -155.6 | -178.5 |
| fs_hot | -5.2 | -29.5 | -55.6 | -80.0 | -107.2 | -130.6 | -156.3 | -179.4 |

Run: signoff sim of the boost bench at each corner, 2026-12-24, 23:14 to 23:19 UTC, extracted column with
the bank driver schematic, 25,218 to 25,499 Newton iterations a corner. The cell flipped at all eight codes
at every corner. The steps between neighbouring codes are 22.9 to 32.9 mV in these runs.

These levels come from the boost bench, whose write timing is set by its own sources with the clamp
released 1.1 ns after WE. Through the core's own timing the clamp lets go while the low bit-line is still
discharging, so every code gives a shallower NEG than the table shows, most at code 1 at ff_hot and
sf_cold (a whole-core write of row 15 with every column flipping, extracted column, one mismatch draw).
No requirement is missed by it: the cell writes without boost, and every march writes all 256 cells at
the calibrated code 1 (CI, 2026-12-25 at 03:27).

The write at code 7 below comes from the same boost bench at tt. The cell has already flipped when the
plates fall, and NEG then takes the low bit-line to -0.20 V, from which it relaxes towards ground before
the wordline closes.

![write at code 7, tt](write_code7.png)

| figure | value | source |
|---|---|---|
| step between neighbouring codes | 23.1 mV (sf_cold) to 33.0 mV (ff_hot), limits 15 and 45 mV: met in the boost bench's timing; in a write through the core's timing the step from code 0 to 1 fails the 15 mV at ff_hot and sf_cold | boost bench, CI, every corner |
| NEG at code 7 | -179.2 to -218.3 mV, deepest at ff_hot, limit -250 mV, in the boost bench's timing; shallower through the core's timing | boost bench, CI, every corner |
| bit-line low at the calibrated code | -16.5 (ff_hot) to -26.6 mV (ss_cold) at code 1, limit -250 mV | march, CI, every corner, 2 seeds, extracted column |
| replica write need | code 0 on all 16 seeds | wmargin bench, CI, sf_cold, 16 seeds |
| array write need | code 0 on all 16 seeds | same runs |
| replica write Vmin | 0.66 to 0.76 V at code 0, 0.54 to 0.68 V at code 7, over the 16 seeds | same runs |

## Calibration over many parts

The calibration over many parts runs on the model, because a start-up on transistors takes far longer
than CI can give it. `make cal-sweep` runs the controller around the model in Icarus once for each of 1,000
parts (seed 1) at sf_cold and at tt, and prints the share of parts that end in CAL_FAIL and the codes
they end at.

Each part's replica need comes from one normal draw z, its replica cell's strength. We take the replica's
write Vmin at sf_cold over the wmargin bench's 16 seeds (0.66 to 0.76 V at code 0, 0.54 to 0.68 V at
code 7, CI), put the mean at the middle of each range and the standard deviation at the range over 3.53,
the expected range of 16 normal draws, and run both in a straight line from code 0 to code 7. A part's
Vmin at a code is the mean plus z standard deviations. The model's write time at that code (wordline
rise to the cell's flip, from the boost bench run inside the model bench, in that bench's own write
timing, as are the model's other boost parameters) belongs to the mean part, and a part's write time
grows as the supply's headroom over its own Vmin shrinks:

    t(part, code) = write_ns(code) x (VDD - Vmin_mean(code)) / (VDD - Vmin_part(code))

The part's need is the lowest code whose write time is shorter than the model's write pulse, and a part
with no such code needs more than code 7. The same need holds for both polarities, as in the model. The
spread at sf_cold is used at tt as well, where it was not measured.

| corner | parts | CAL_FAIL | code 1 | codes 0 and 2 to 7 | calibration cycles | draw at which code 0 fails |
|---|---|---|---|---|---|---|
| sf_cold | 1,000 | 0.0% | 1,000 | 0 | 2 | 12.7 sigma |
| tt | 1,000 | 0.0% | 1,000 | 0 | 2 | 17.0 sigma |

Every part ends at code 1 after 2 calibration cycles, and none ends in CAL_FAIL, at both corners. The
write time at code 0 is 0.09 ns against a 3.24 ns write pulse at sf_cold (0.06 against 2.98 ns at tt), so
a part misses code 0 only when its Vmin comes within about 10 mV of the supply. The last column
is where this straight-line spread puts that, far outside the 16 seeds, so it shows the size of the
margin rather than a yield. In this spread a part that misses code 0 misses every code and ends in
CAL_FAIL, because the boost shortens the write time hardly at all (write_ns alternates between 0.086 and
0.142 ns with the written polarity at every code at sf_cold) while the spread widens towards code 7.

Run: `make cal-sweep` (python/cal_sweep.py, 1,000 parts, seed 1), 2026-12-24 23:14 UTC, model. The
sf_cold parameters come from signoff sim of the model bench at sf_cold (the command that `make
model-parameters-sf-cold` runs, 2026-12-24 23:11 UTC, 54,845 Newton iterations, extracted column, model
read access 9.7% from the transistors) and the tt parameters from the committed tt file (2026-12-24 22:29
UTC).

## Power

| figure | value | source |
|---|---|---|
| supply current at 50 MHz, alternating writes and reads | 100.8 uA at tt, code 3, limit 90 uA, **not met** | supply bench, CI, tt, extracted column. The drawn periphery's wiring is the cause (84.8 uA on the schematic column); the columns' precharge and sense amplifiers and the timing block draw over half of it |
| idle, clock running with CEN high and the bus quiet | 0.080 uA | supply bench, CI, tt, extracted column (printed, no row) |
| standby, bit-lines precharged, wordlines low | 0.90 uA at ff_hot (1.7 nA a cell), limit 2 uA | standby bench, CI, ff_hot, extracted column |
| controller through start-up | 107.6 uW | flow bench, CI, typical library, routed netlist's own start-up activity |
| controller in memory mode, clock gated | 0.85 uW, of which 51.5 nW leakage (230 nW at the slow library and 125 C) | same run |

## PUF

The response is the power-up state of the 256 cells, read as 16 words under PUF_VALID. The simulations
have no device noise, so the flipped share shows drift with supply and temperature only.

| figure | value | source |
|---|---|---|
| flipped bits against the 1.2 V, 27 C response, worst of the four supply and temperature extremes | 5.86% on sample 1 (low_hot and high_hot), 4.69% on sample 2 (low_cold), limit 12%; stretch 6% met | puf bench, CI, tt, 2 samples |
| share of ones | 39.5% (sample 1) and 40.2% (sample 2), stretch 40 to 60% **missed** on sample 1 | same runs. The drawn cell's power-up bias towards 0 is not yet placed (48.8 and 51.6% on the schematic column) |
| ramp time | 2.04 to 2.14 us | same runs, see Start-up |

The puf bench drives the array and its header alone, not the whole macro. Figures for each extreme on its
own are not recorded beside the worst.

## Read stability

| figure | value | source |
|---|---|---|
| read static noise margin, worst of 64 samples | 132.2 mV at fs_hot, sample 58, worst of 320 runs, limit 80 mV | snm bench, CI, every corner, 64 samples, extracted bitcell |
| warm restart | no cell changes in all ten runs | restart bench, CI, every corner, 2 samples |

The butterfly below is the snm bench's cell at tt without mismatch, both halves with the wordline and
both bit-lines at the supply.

![read butterfly at tt](snm_butterfly.png)

The three pictures are made by `make plots` (python/datasheet_plots.py), which runs the read, boost and
snm benches at tt through signoff sim and then a copy of each deck that also writes its waveforms
(2026-12-24, 23:19 to 23:28 UTC, extracted column and extracted bitcell, 7,913 Newton iterations for each
read run and 25,299 for each boost run).

## Open items

The march's budget of 80,000 Newton iterations is missed (102,727 to 117,359 in CI), though every
whole-macro row is met there. The supply current misses its limit and the share of ones misses its
stretch on one sample, as stated above. A reset during the ramp and the release of the bit-line hold
have figures only from whole-core trials outside the configuration, and the crossing runs have not been
repeated on the extracted column. The replica column and the periphery other than the drawn data column
are still schematic.
