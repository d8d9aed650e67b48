Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and
the plan. Each finding below was worked as a concrete case, and the plan was changed where the case
held. A second reading of the plan later added the cases S1 to S3. The last column names the test or
run that covers each finding. Where that test still fails, the row says so and the project's pending
list carries the miss.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 1.08 V a boost step is about 27 mV, so code 7 gives about -190 mV. A replica that needs
       about -180 mV leaves 9 mV to spare, and the replica's own mismatch sends many good parts to
       CAL_FAIL.
     - Serious
     - Keep the step and C_NEG. Weaken the cell's pull-up until the replica writes both polarities at
       code 5 or less at sf_cold with 3 sigma of its own mismatch.
     - Bench ``wmargin``, project row ``replica_write_need`` (code 5 or less at sf_cold over 16 seeds),
       and the rows ``calibration`` and ``write_readback`` at every corner.
   * - R2
     - After the kick NEG floats, and the flipping cell pushes about 6 fC into it. On 85 fF that is
       71 mV, more than two steps, so a code 7 write fails.
     - Serious
     - C_NEG of about 250 fF (40 unit capacitors of the bank's size), so the droop costs at most one
       step.
     - Bench ``wmargin`` prints ``neg_droop_mv`` during the flip; row ``bitline_low`` still holds at
       -250 mV.
   * - R3
     - A 1.14 um square MIM is under the kit's minimum area, and the Magic generator draws nothing under
       2 x 2 um. With 6.3 fF units in a 114 fF divider, code 4 at 1.32 V gives -293 mV.
     - Serious
     - The unit is the generator's 2 x 2 um capacitor. The fixed NEG load is sized for the smallest
       bit-line with the MIM at wcs. The bank sits over the array or in two rows.
     - Row ``bitline_low`` at every corner (ff_hot carries the bcs capacitors). The column's DRC and
       the crossing run at 1.32 V with the MIM at wcs come with the drawn column.
   * - R4
     - About 33,000 time points of a 2,800-transistor netlist at 20 ms each is 11 to 16 minutes a march
       run, and ten runs would overrun the 30-minute CI.
     - Serious
     - Budget 8 minutes a march run at tt, 12 at most. Delays come from a few long-channel or RC stages,
       the core idles through the ramp, and only probed nodes are saved.
     - The run time of every bench, read from the signoff report and recorded in the README.
   * - R5
     - At ff_hot the 272 cells come near 1.4 uA, and the periphery's off width adds 0.5 to 1.3 uA, so
       standby breaks 2 uA.
     - Serious
     - Budget by off width from one-cell and one-gate runs. Stacked or sg13_hv devices on every path
       that is off in standby. Cell NMOS at minimum length. The controller stays small and its leakage
       is quoted from the flow.
     - Row ``standby`` at ff_hot; the bench also prints ``cell_leak_na``.
   * - R6
     - A controller that re-registers CEN, WEN, A and D clocks 44 flip-flops every cycle, about 66 uA,
       which with the core breaks 90 uA.
     - Serious
     - The core latches its own inputs at CLK rise. In memory mode the controller is a mux and its
       clock is gated.
     - Row ``supply`` on the core. The flow's power figure for the controller comes with the flow.
   * - R7
     - A ramp set by a switched PMOS current runs 1.4 us to 2.8 us over supply and temperature, and at
       85 C the array leakage eats much of a soft-start current.
     - Minor
     - A clocked switched-capacitor feeder, whose ramp is set by a capacitor ratio and the clock.
     - Bench ``puf`` prints ``ramp_us`` at each of the five conditions; row ``function`` at ff_hot and
       fs_hot, where VDDA may stall and the main header finishes it.
   * - R8
     - With SAE timed for 1.2 ns at ss_cold, a typical cell discharges the bit-line by about 1 V on
       every read, so a read costs nearly a write.
     - Minor
     - SAE is timed for 150 mV of split at the weakest case, and the wordline falls at SAE.
     - Rows ``supply`` and ``read_access``.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The detector is one near-minimum cell. A replica that is 2.5 sigma easy at sf_cold calibrates
       about two steps above the array's mean need, while the hardest of 512 cell writes needs about
       three. That cell does not write, and CAL_FAIL stays low. ``wmargin`` never compares the replica
       with the array's worst cell, and ``march`` sees only two replicas per corner.
     - Serious
     - Open at first. The suggested fix tests several replica cells in turn without lowering the code.
       The review of the third landing (R20) found that no near-minimum cell needs the boost in this
       kit, so one replica cell stays.
     - ``wmargin`` writes an array column beside the replica; the project row ``array_write_need`` holds
       its code to the replica's over 16 seeds at sf_cold, where both write at code 0. Closed with R20.
   * - S2
     - ``march`` wrote each cell once, to the complement of its power-up state. A cell that powers up
       with Q = 1 and has a weak access device on the QB side writes 0 but may never write 1 again, and
       still counted as good.
     - Serious
     - After the complement is read back, the SoC-side driver writes the original response to every row
       and reads it back. A cell counts in ``cells_ok`` only if both writes read back.
     - Row ``write_readback`` (``march.cells_ok``) at every corner. The march does not yet finish within its
       run-time budget, so the row stands on the pending list.
   * - S3
     - No transistor run clears cells that hold data before the power-up read. After a warm restart a
       node that held 1 decays only to about a threshold, and at -20 C only the CLR access removes the
       rest. A CLR that works on one bit-line only would pass every row.
     - Serious
     - A run at each corner that starts one column with the header, writes the complement of its
       response, clears and ramps again, and requires the same response.
     - Bench ``restart`` and project row ``warm_restart`` (no cell may change, every corner, two
       seeds). With the clear accesses left out of the restart, the same bench reports all 16 cells
       changed at ss_cold.

Findings of the review of the first cut
---------------------------------------

The first cut was reviewed by reading every netlist, rerunning CI on a clean clone and making short
trial runs of the core. The status column says what has been built so far and whether its test passes.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R9
     - The march costs about 57,000 Newton iterations a simulated microsecond, about 90 minutes a run, and
       every march row stops at its time-out.
     - Serious
     - Remove the causes found in R10 and R11, run with KLU and xtrtol 7, cut periphery devices, budget
       the march in iterations (80,000 at tt).
     - The project row ``march_iterations`` (80,000 at tt) and the function rows. KLU is in the
       configuration, the march deck sets xtrtol 7 and prints ``iterations``. Open: a run takes about
       120,000 iterations at a 0.2 ns maximum step, and longer steps, shunts and breakpoints cost more
       (Design failures, longer steps, shunts and tolerances tried against the march cost). By phase at
       tt: about 41,000 iterations in the VDDA ramp and about 720 an access, against 220 a ramp cycle and
       510 to 620 an access in the budget. About 80% of the time points sit at the 0.2 ns cap, so the
       budget needs longer steps in quiet cycles, and every setting tried so far stops the run at a
       self-timed edge or at the end of the clear. The march now stops when the SoC driver has printed its
       figures, which saves the idle end. With the ramp at its own looser tolerance every march row is
       met in CI (clean-clone CI of 2026-12-25 at 03:27, 110,735 and 111,850 iterations at tt); the
       iteration budget is still open.
   * - R10
     - CLK drives 25 latches, the timing block and the header, about 70 fF, and the latches and timing
       toggle in every idle cycle.
     - Serious
     - A clock gate, the only core load on the pin besides the feeder, passes CLK to CLKC only in cycles
       with a command.
     - Built (the clock_gate block). The supply bench prints the idle current, 2.73 uA at tt. A copy of
       the read bench at trap and reltol 1e-3 ran to the end at tt (0.671 ns, 4,182 iterations) and at
       ss_cold (1.070 ns, 4,407 iterations), schematic, 2026-12-24.
   * - R11
     - The bit-lines return to VDD between CLR accesses with VDDA at 0 V, and the replica column is not
       cleared.
     - Serious
     - Hold every bit-line at 0 V through the whole clear, clear all rows at once, clear the replica.
     - Built in the timing block, the decoder and the replica column. The restart bench drives its column
       with the held clear at delays measured on the whole core. ``restart.excess_mv`` (project row
       ``clear_excess``, 300 mV or less at every corner) reads 62.9 to 95.0 mV, largest where the first
       wordlines rise after power-up (signoff sim, 2026-12-24, schematic). Open: a reset in the ramp
       inside the configuration, and the march's end of clear.
   * - R12
     - With the 0.15/0.20 um pull-up the replica writes at code 0 at sf_cold on every seed, so the assist
       never acts.
     - Serious
     - Choose the pull-up from the puf and wmargin benches together.
     - Pull-up 0.15/0.13 um, the kit's minimum. The replica still writes at code 0 at sf_cold on all
       16 seeds with it, and so do 0.45/0.13 and 0.60/0.13; at 1.2/0.13 neither the replica nor an array
       column writes even at code 7 (wmargin, signoff sim, 2026-12-24, schematic). Only a pull-up of 0.6
       to 1.2 um would make the assist act, far from the near-minimum cell, so the assist is margin
       (closed with R20).
   * - R13
     - One replica cell can calibrate below the array's hardest cell.
     - Serious
     - ``wmargin`` prints ``array_code``; several replica cells if it exceeds ``replica_code``.
     - wmargin writes an array column beside the replica and prints ``array_code`` and
       ``array_excess``; the project row ``array_write_need`` holds the excess at 0 over 16 seeds at
       sf_cold and is met. Both codes are 0, which R20 accepts as the cell's design (closed with R20).
   * - R14
     - SAE fires with the bit-lines about 890 mV apart at tt.
     - Minor
     - Time SAE for 150 mV at ss_cold with a 3 sigma weak cell.
     - SAE has its own ramp, sized at sf_cold, where it runs earliest against its cell. The read bench
       carries a stand-in 3 sigma weak cell. The project row ``sense_split`` reads 161 mV at sf_cold,
       247 mV at ss_cold and 349 mV at tt (signoff sim, 2026-12-23, schematic). Open: the wordline
       closes 0.36 ns after SAE, so a read still swings the low bit-line by about 1.1 V (supply 85.9 uA).
   * - R15
     - The first march budget of 50,000 iterations could not hold with both write passes.
     - Serious
     - A budget of 80,000 iterations at tt.
     - The march's ``iterations`` figure. Open with R9.
   * - R16
     - A restart clamps VDDA before any wordline opens, so high nodes stop a threshold above VDDA.
     - Minor
     - The first clear access runs with the clamp still off, and reset enters the same state.
     - Built in the controller; the quick tests check the reset, PUF_REQ and mid-ramp entries. The
       restart bench enters its restart as PUF_REQ does, and its clear excess reads 3.9 to 5.6 mV at
       every corner (whole-core trials at four corners: 13 to 16 mV). Open: the bench drains VDDA through
       one column (0.66 V at clamp-on at tt against 0.33 V in the core), and the march's PUF_REQ case.
   * - R17
     - The core's latches close on CLKC, about 0.3 ns after CLK at ss_cold.
     - Minor
     - State the hold against CLK with that delay in it.
     - The hold is 0.5 ns after CLK rise at the pins. CLK to CLKC is 182 to 336 ps, longest at ss_cold.
       The hold bench and the project row ``input_hold`` show no input taken at ss_cold; copies of the
       bench took none at 0.3 ns and 14 of 25 at 0.2 ns (schematic, 2026-12-24).
   * - R18
     - The feeder ramps VDDA in 1.62 to 1.68 us, not the 2 us of the puf row.
     - Minor
     - Size the bucket for 2.0 us at nominal.
     - A 5 x 5 um bucket (38 fF) gives 1.90 to 1.96 us at the five conditions and 1.92 us at nominal
       (puf bench, tt, seed 2, outside CI, 2026-12-24, schematic); a 4.9 um square is expected to reach
       2.0 us but has not been run. Array leakage at tt, 85 C is 2.2% of the feeder's charge a cycle, and
       22% at the 90% point. The bucket is held at VDD while the feeder is off. With the extracted
       column the ramp took 2.39 to 2.43 us (CI of 2026-12-24 at 18:16); a 5.55 um bucket (about 47 fF,
       about C_VDDA/45 of the 2.1 pF on the extracted column) gives 1.98 and 1.99 us at nominal and 1.96
       to 2.06 us at the five conditions (puf bench, signoff sim, tt, 2 seeds, 2026-12-24, extracted
       column). With the column's second layout pass and the merged periphery the ramp takes 2.04 to
       2.14 us, 2.07 and 2.08 us at nominal (clean-clone CI of 2026-12-25 at 03:27); which change
       lengthened it is not placed.

Review of the held clear
------------------------

Holding every row open through the clear (Design failures, cells left balanced at the end of the
first clear access) changes the plan, so it was read by one reviewer who had only the specification and
the plan, working cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A reset in ramp cycle 5 at 1.32 V, with VDDA near 0.14 V and the bit-lines precharged. The rows,
       the drivers and the precharge hold all follow one latched CLR edge, so an overlap of a few tens of
       ps takes storage nodes to about 0.8 V, 0.65 V above VDDA.
     - Serious
     - A row hold set only by the first clear access, so the drivers have the low phase to ground the
       bit-lines before any row opens.
     - Built. A whole-core trial with a reset in ramp cycle 5 (outside the configuration, schematic,
       2026-12-24) reached 28 mV at ss_cold and 53 mV at ff_hot on array cells and 122 mV on a replica
       cell; one ss_cold sample failed its operating point. Open: the case inside the configuration.
   * - C2
     - At the end of the clear at ss_cold, the precharge waits only for WLEN (about 0.2 ns) while the
       wordlines take up to 0.4 ns to fall, so the nodes charge towards 0.35 to 0.6 V with VDDA at 0 V.
     - Serious
     - Release the drivers and the precharge hold from a copy of CLR whose fall is delayed by more than
       1 ns, and let the wordlines follow CLR itself.
     - Built (a long-channel stage in the timing block). Whole-core runs at tt, ss_cold, ff_hot and fs_hot
       close the rows 2.3 to 3.5 ns before WE falls (schematic, 2026-12-24). Open: the excess figure over
       the end of the clear in the march.

Review of the bit-line hold
---------------------------

Giving the write drivers a bit-line hold of their own (Design failures, every cell powered up to 0) adds
an output to the timing block, so it was read by one reviewer who had only the specification and the
plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Through the 2 us ramp the bit-lines sit precharged at VDD while VDDA starts from 0 V. At ff_hot an
       off access device leaks a few nA into a 1.5 fF storage node, faster than VDDA rises in its first
       cycles, so the nodes could settle more than 0.3 V above VDDA.
     - Major
     - Keep the precharge off and the drivers on through the ramp, and release the bit-line hold when
       the main header turns on.
     - The restart bench's ramp excess is at most 4.8 mV through both ramps at every corner (3.98 mV at
       ff_hot; signoff sim, 2026-12-24, schematic).
   * - H2
     - WE and the bit-line hold fall through paths of equal depth from the delayed CLR. If the hold falls
       first, the drivers write DIN = 0 onto the bit-lines of closed rows for that gap.
     - Minor
     - End the WE hold and the bit-line hold on one edge, WE first.
     - Whole-core runs at tt, ss_cold, ff_hot and fs_hot without mismatch: WE falls 0.29 to 0.42 ns
       before the hold (schematic, 2026-12-24). At tt the two bit-lines of every column stayed within
       70 mV of each other as they rose. The response's share of ones in the march at every corner
       shows a bias if one appears.
   * - H3
     - At fs_hot and 1.08 V the far end of a wordline falls slowest while the long-channel delay runs
       fast, so the hold's margin over the wordline fall is smallest there.
     - Minor
     - Keep at least 1 ns from the far wordline end at 0.1 V to the hold at half supply.
     - The march at every corner. At tt the wordlines were below 0.1 V 2.6 ns before the hold fell.

Three more cases held as built. The precharge is turned off by the same delayed CLR that raises the hold,
so it never fights the drivers. The wordlines fall with the latched CLR, because the row hold clears at
once. Clear accesses are neither writes nor replica writes, so the boost never fires in the clear. The
column and the replica column keep the pin name CLR, and the net that drives it in the core is BLH.

Findings of the review of the third landing
-------------------------------------------

The third landing was reviewed against the specification and the plan, and the plan was changed with
these findings: the assist is margin, the boost is checked code by code, the bank drivers are shared, the
controller's clock is gated and the hold at the pins is 0.1 ns. The status column says what has been
built and whether its test passes.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R19
     - CI cannot carry the march as built. A march that finishes costs about 171,000 Newton iterations
       at tt, 72 minutes with ten runs sharing 8 cores, and ten marches, ten puf conditions and supply
       need over 800 CPU-minutes against the 8 x 100 that CI has.
     - Serious
     - Spend CPU only where it is measured: puf at reltol 1e-3 once its bits are shown equal to the
       1e-4 run, supply over fewer cycles, a periphery of 1,300 devices or fewer, a march time-out from
       its measured run.
     - Built. The periphery is 1,211 devices, from 1,882: a shared bank driver for the plates, the
       clamp gate and the hold enables of all 17 write drivers, and an 8-device input latch. Supply over
       8 pairs reads 86.36 uA against 86.21 uA over 16, at 26,473 iterations (same netlist, tt,
       2026-12-24, schematic). The puf bench runs at gear, reltol 3e-3, chgtol 1e-14 and a 0.5 ns step,
       whose 256 bits equal those of the reltol 1e-3 setting (itself equal to the 1e-4 run) at all five
       conditions of both samples, at 29,756 to 32,040 iterations and about 8.5 minutes a condition
       (decks run directly, tt, 2026-12-25, extracted column), and runs its conditions one after the
       other so that every run holds one core. The march's ramp runs at reltol 5e-3 and chgtol 1e-13 and
       its accesses at 1e-3 and 1e-14. In the clean-clone CI of 2026-12-25 at 03:27 all ten marches
       finished, in 30.5 to 34.6 minutes at 102,727 to 117,359 iterations, and the whole CI took 80
       minutes. Open: the march's 80,000-iteration budget (row march_iterations, pending).
   * - R20
     - No near-minimum cell needs the boost in this kit. Pull-ups from 0.15/0.13 to 0.60/0.13, and
       accesses weakened by length to 0.15/0.35 (replica 0.15/0.50), all write at code 0 at sf_cold,
       and a wider pull-up takes threshold mismatch out of the power-up race.
     - Serious
     - Keep the 0.15/0.13 pull-up, which is best for the key. At 1.08 to 1.32 V the cell writes without
       boost at every corner and calibration ends at code 1, so the boost is margin for the hardest
       cell, for aging and for lower supplies. wmargin prints the replica's write Vmin at code 0 and
       at code 7.
     - Built. The replica and an array column write at code 0 on all 16 seeds at sf_cold (wmargin, CI of
       2026-12-24 at 09:06), and the march at tt calibrates in 2 cycles at code 1 on both seeds with this
       periphery (signoff sim, 2026-12-24, schematic). wmargin puts the replica's write Vmin at sf_cold
       at 0.66 to 0.76 V at code 0 and 0.54 to 0.68 V at code 7 over the 16 seeds (same CI). This also
       closes S1: every cell writes without boost, so the replica's code never falls below the array's
       need (row array_write_need), and the added step and codes 2 to 7 are margin.
   * - R21
     - No row checks the boost itself. With the calibrated code always 1, bit-line low reads about
       -29 mV and never sees codes 2 to 7, so a swapped code bit, a missing bank unit or a code 7 below
       -250 mV would pass.
     - Serious
     - A short bench kicks NEG at all eight codes; project rows hold each step between 15 and 45 mV and
       code 7 at -250 mV or higher at every corner; a planted CODE1/CODE2 swap must fail the step row.
     - Built and met. The boost bench drives the shared bank driver into all 17 write drivers and writes
       one cell at each code: steps of 24.1 to 31.5 mV and code 7 at -181.9 to -221.6 mV over the five
       corners, worst at ff_hot (signoff sim, 2026-12-24, schematic; rows boost_step_min,
       boost_step_max and boost_code7). With CODE1 and CODE2 swapped the largest step reads 85.7 mV at
       tt and the smallest -83.8 mV, and the planted fault is caught: in the CI of 2026-12-24 at 09:06 the
       largest step read 77 to 93 mV at every corner.
   * - R22
     - The controller's 24 flip-flops toggle at 50 MHz behind their enables in memory mode, about 6 to
       10 uA at tt beside a core that reads 86.2 uA against 90 uA.
     - Serious
     - A latch-based clock gate (the kit's sg13g2_lgcp_1 in the flow), enabled during start-up, on
       reset and on PUF_REQ.
     - Built in the RTL: a latch-based gate (rtl/tupnbl_clock_gate.sv) clocks all 24 flip-flops, enabled
       during start-up, on reset and on PUF_REQ. The quick tests check that the gated clock has no edge
       in 20 idle cycles or through 32 accesses in memory mode and that PUF_REQ restarts it (212 checks
       pass). Open: the flow's power and leakage figures and the mapping onto sg13g2_lgcp_1 come with
       the flow.
   * - R23
     - PUF drift is highest hot: 7.42% (low_hot) and 6.64% (high_hot) flipped against 2.34% cold on
       sample 1, against the 6% stretch. Holding the bit-lines at 0 V through the ramp instead of
       precharged made it worse (9.77% at low_hot).
     - Minor
     - None yet; the precharged bit-lines stay.
     - Open. After the periphery cut the worst drift reads 6.64% (sample 2, low_hot and high_hot) and
       4.69% on sample 1, against 12% (met) and the 6% stretch (missed), with 3.1 to 3.5% cold (CI of
       2026-12-24 at 09:06).
   * - R24
     - The supply bench's idle window kept A and D toggling, so the 2.73 uA idle figure counted the
       SoC's bus.
     - Minor
     - Take the idle figure with the bus quiet.
     - Built. The idle figure is taken with A and D quiet: 0.083 uA at tt against 2.73 uA with the bus
       toggling (supply bench, 2026-12-24, schematic, before the periphery cut), and 0.080 uA in the CI
       of 2026-12-24 at 09:06. The latches are not held while CLKC is gated.
   * - R25
     - The hold at the pins is 0.5 ns, so an SoC flip-flop launching at CLK rise with about 0.3 ns
       clock-to-Q breaks it.
     - Minor
     - Delay the inputs to the latches by about the clock gate's delay, so the hold at the pins is
       0.1 ns or less at ss_cold.
     - Built. The latches' pull-down closes on the clock gate's own NAND output, one stage ahead of CLKC,
       and a falling input reaches them through a slow pull-up, so the hold at the pins is 0.1 ns. The
       hold bench changes every latched input 0.1 ns after CLK rise and none is taken at ss_cold,
       ff_hot, sf_cold or fs_hot (signoff sim, 2026-12-24, schematic; row input_hold at ss_cold).
   * - R26
     - The sense ramp has no mismatch in the read bench: sense_split reads 159.8 mV at sf_cold, and a
       2 sigma fast ramp PMOS (about 12 mV of threshold sigma) fires early enough to leave less than
       150 mV.
     - Minor
     - Time the ramp for about 170 mV at sf_cold.
     - Built. The sense ramp's MIM is 2.5 x 2.56 um, which gives 168.0 mV at sf_cold and 258.9 to 439.0 mV
       elsewhere, with read access 0.51 to 1.04 ns (read bench at the five corners, signoff sim,
       2026-12-24, schematic). The split moves by about 35 mV for 0.1 um of MIM side. The read bench
       with mismatch samples was not run.

Cases worked that held
----------------------

Reset in the middle of a boost only cancels it. The clear phase pulls both nodes low symmetrically. The
calibrator handles a replica already in the target state, code 0 writing at once and code 7 failing,
because it always writes the complement of RQ. Junctions at -250 mV leak at most about 0.4 nA at 85 C.
Unselected cells on a boosted bit-line see negligible leakage, because high codes occur only cold. A cell
left metastable by the ramp resolves in about 40 ns. The handshake on CLK fall and rise and the read
timing close with margin.

Findings of the review of the march's memory passes
---------------------------------------------------

The march first wrote the complement of the response into every row, read it back, then wrote the
response back and read it again. To save CPU the second read pass was to go, and the change was reviewed
against the specification and the plan alone. The march now writes the complement, reads it back, writes
the response back into every row and checks every cell's storage nodes at the end instead of reading them.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R27
     - Dropping a pass does not close the march's budget. About half of the 175,000 iterations at tt fall
       in the VDDA ramp, already above the 80,000 of the budget, so the march stays over it with or
       without the second pass.
     - Serious
     - Take the saving only where no check is lost, and cut the cost where it lies (the ramp, and the
       devices and edges of each access).
     - Open. The read pass is replaced by a check of the cells in the simulator, about 16 of the 64
       accesses. The ramp's cost is measured (Design failures, "Ramp cost unchanged by a slower feeder
       or a buffered clock"), and march_iterations stays pending. With the ramp at its own looser
       tolerance a march takes 110,735 and 111,850 iterations at tt (clean-clone CI of 2026-12-25 at
       03:27).
   * - R28
     - With one pass every cell is written only towards the complement of its power-up state. A column
       whose 16 cells all powered up to 1 never writes a 1, so a DIN latch stuck low in that column
       passes, and half of the array's 512 write draws go unshown.
     - Serious
     - Write the response back into every row, so every DIN latch, driver and cell carries both values,
       and check all 256 storage nodes after it.
     - Built. The march prints restore_errors, the cells whose end state differs from their power-up
       state, and function_ok needs none. A planted DIN fault aimed at the march is not in the
       configuration: a march aimed at by a fault costs about 110,000 iterations and 31 to 35 minutes a
       run at every corner, more than CI's time holds beside the ten marches of the spec check.
   * - R29
     - An address bit ignored by the predecoder makes addresses 8 to 15 open rows 0 to 7. Both passes
       then write and read the same physical rows under both addresses and match.
     - Serious
     - Compare each power-up word with the storage nodes of its own row, sampled before that row is read.
     - Built before this review. puf_read_ok compares the 256 response bits with the cells' settled
       states taken 25 ns before the power-up read opens row 0, so a word read from the wrong row fails
       unless two rows hold the same 16 bits. No planted address fault runs, for the same reason as R28.
