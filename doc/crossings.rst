Crossings
=========

The five signed-off corners tie slow process to the low supply and the cold end, and fast process to the
high supply and the hot end, with the passives (resistors, MIM capacitors, HBTs) at their matching extreme.
The specification's ranges (1.08 to 1.32 V, -20 to 85 C) also allow the crossings below, and we ran
every block's shortest bench once at each of them. They are four corners of their own, kept out of CI
because the runs are long.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors, MIM, HBT
     - Case
   * - ss_cold_high
     - ss
     - 1.32 V
     - -20 C
     - wcs
     - slow and cold at the high supply
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - fast and hot at the low supply
   * - ss_passives_fast
     - ss
     - 1.08 V
     - -20 C
     - bcs
     - fast passives against slow transistors
   * - ff_passives_slow
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - slow passives against fast transistors

Running them
------------

The configuration ``crossings/tupnbl_crossings.toml`` includes the signed-off configuration, so the
library, the spice options, the benches and the rows are the same, and adds the four corners. It lives
outside ``signoff/`` because CI runs every configuration there. ``make crossings`` runs every line of
``crossings/runs.txt`` through ``signoff sim`` at its corner, three at a time on one core each, and prints
each bench's figures and the rows judged at that corner. The logs and run folders go to
``build/crossings``. One bench at one crossing is run the same way, for example::

    signoff sim crossings/tupnbl_crossings.toml read --corner ff_hot_low -j 1

The list holds the shortest bench of every block:

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
     - Samples
   * - read
     - row decoder, timing, column, sense amplifier
     - none
   * - hold
     - input latches, clock gate
     - none
   * - boost
     - write driver, bank driver
     - none
   * - snm
     - cell
     - 64, as the row asks
   * - standby
     - whole core at rest
     - none
   * - restart
     - array header, clear phase, one column
     - 2, as the rows ask
   * - wmargin
     - replica column and one array column
     - 4 (the rows ask 16 at sf_cold)
   * - supply
     - whole core writing and reading
     - none, at ff_hot_low and ff_passives_slow only

The march and the puf bench are not run at the crossings. A march run takes about 175,000 Newton
iterations (about 53 minutes beside other runs) and a puf sample runs five conditions of about 55,000
iterations each. Their blocks are all in the benches above.

Results
-------

Every figure below comes from the schematic at commit 7829e2b (hand-written SPICE with junction areas and
estimated wire loads), run with ``signoff sim crossings/tupnbl_crossings.toml BENCH --corner CORNER -j 1``,
adding ``--samples N`` where the table gives samples (samples 1 to N, the configuration's fixed seeds), on
2026-12-24. The restart figures come from the bench with its steps held to 1 ns (below). The Run column
gives each run's start in UTC. A worst figure over samples names its sample. Newton iterations are given
where the bench prints them (``rusage`` after ``tran``).

Every block works at every crossing, and every row is met there except the supply current at
ff_passives_slow, which is over the 90 uA that the specification sets at the typical corner only. The
restart bench first missed ``warm_restart`` at ss_cold_high on one sample, from a time step that landed a
cell in the wrong state rather than from the circuit, and the bench was mended (below).

The smallest margins are the sense split at ss_passives_fast (166.3 mV against 150 mV, close to the
169.7 mV of sf_cold) and the standby current at ff_passives_slow (0.90 uA, as at ff_hot). The write
benches find no case at the crossings that needs the boost: the replica and the array column write at
code 0 on all four samples of every crossing.

ss_cold_high
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Row (figure)
     - Value
     - Limit
     - Status
     - Run
   * - read
     - read_access (read.access_ns)
     - 0.6533 ns
     - 4 ns or less
     - met
     - 2026-12-24 15:44, 8,171 iterations
   * - 
     - sense_split (read.split_mv)
     - 436.3 mV
     - 150 mV or more
     - met
     - 
   * - hold
     - input_hold (hold.hold_taken)
     - 0 inputs
     - none
     - met
     - 2026-12-24 15:59
   * - boost
     - boost_step_min (boost.step_min_mv)
     - 29.75 mV
     - 15 mV or more
     - met
     - 2026-12-24 16:01, 25,219 iterations
   * - 
     - boost_step_max (boost.step_max_mv)
     - 32.23 mV
     - 45 mV or less
     - met
     - 
   * - 
     - boost_code7 (boost.code7_mv)
     - -223.7 mV
     - -250 mV or more
     - met
     - 
   * - snm
     - read_snm (snm.read_snm_mv)
     - 235.7 mV (sample 38; 64 samples 235.7 to 288.8)
     - 80 mV or more
     - met
     - 2026-12-24 16:04, 64 samples
   * - standby
     - standby (standby.idd_ua)
     - 0.005212 uA
     - 2 uA or less
     - met
     - 2026-12-24 15:53
   * - restart
     - warm_restart (restart.restart_flips)
     - 0 cells (sample 1; 2 samples 0 to 0)
     - none
     - met
     - 2026-12-24 17:17, 2 samples, 125,309 and 124,047 iterations
   * - 
     - clear_excess (restart.excess_mv)
     - 96.11 mV (sample 1; 2 samples 94.96 to 96.11)
     - 300 mV or less
     - met
     - 
   * - wmargin
     - replica_write_need (wmargin.replica_code)
     - 0 code (sample 1; 4 samples 0 to 0)
     - 5 code or less
     - met
     - 2026-12-24 16:07, 4 samples
   * - 
     - array_write_need (wmargin.array_excess)
     - 0 codes (sample 1; 4 samples 0 to 0)
     - none
     - met
     - 

ff_hot_low
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Row (figure)
     - Value
     - Limit
     - Status
     - Run
   * - read
     - read_access (read.access_ns)
     - 0.6829 ns
     - 4 ns or less
     - met
     - 2026-12-24 15:44, 7,073 iterations
   * - 
     - sense_split (read.split_mv)
     - 271.5 mV
     - 150 mV or more
     - met
     - 
   * - hold
     - input_hold (hold.hold_taken)
     - 0 inputs
     - none
     - met
     - 2026-12-24 15:59
   * - boost
     - boost_step_min (boost.step_min_mv)
     - 24.27 mV
     - 15 mV or more
     - met
     - 2026-12-24 16:01, 25,037 iterations
   * - 
     - boost_step_max (boost.step_max_mv)
     - 25.85 mV
     - 45 mV or less
     - met
     - 
   * - 
     - boost_code7 (boost.code7_mv)
     - -181.5 mV
     - -250 mV or more
     - met
     - 
   * - snm
     - read_snm (snm.read_snm_mv)
     - 141.6 mV (sample 38; 64 samples 141.6 to 197.8)
     - 80 mV or more
     - met
     - 2026-12-24 16:04, 64 samples
   * - standby
     - standby (standby.idd_ua)
     - 0.7784 uA
     - 2 uA or less
     - met
     - 2026-12-24 15:55
   * - restart
     - warm_restart (restart.restart_flips)
     - 0 cells (sample 1; 2 samples 0 to 0)
     - none
     - met
     - 2026-12-24 17:23, 2 samples, 116,309 and 116,323 iterations
   * - 
     - clear_excess (restart.excess_mv)
     - 63.71 mV (sample 1; 2 samples 63.12 to 63.71)
     - 300 mV or less
     - met
     - 
   * - wmargin
     - replica_write_need (wmargin.replica_code)
     - 0 code (sample 1; 4 samples 0 to 0)
     - 5 code or less
     - met
     - 2026-12-24 16:07, 4 samples
   * - 
     - array_write_need (wmargin.array_excess)
     - 0 codes (sample 1; 4 samples 0 to 0)
     - none
     - met
     - 
   * - supply
     - supply (supply.idd_ua)
     - 78.01 uA
     - 90 uA or less
     - met
     - 2026-12-24 16:48, 24,269 iterations

ss_passives_fast
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Row (figure)
     - Value
     - Limit
     - Status
     - Run
   * - read
     - read_access (read.access_ns)
     - 0.9533 ns
     - 4 ns or less
     - met
     - 2026-12-24 15:44, 7,753 iterations
   * - 
     - sense_split (read.split_mv)
     - 166.3 mV
     - 150 mV or more
     - met
     - 
   * - hold
     - input_hold (hold.hold_taken)
     - 0 inputs
     - none
     - met
     - 2026-12-24 16:00
   * - boost
     - boost_step_min (boost.step_min_mv)
     - 23.52 mV
     - 15 mV or more
     - met
     - 2026-12-24 16:02, 25,304 iterations
   * - 
     - boost_step_max (boost.step_max_mv)
     - 26.15 mV
     - 45 mV or less
     - met
     - 
   * - 
     - boost_code7 (boost.code7_mv)
     - -180.4 mV
     - -250 mV or more
     - met
     - 
   * - snm
     - read_snm (snm.read_snm_mv)
     - 194 mV (sample 38; 64 samples 194 to 250.8)
     - 80 mV or more
     - met
     - 2026-12-24 16:05, 64 samples
   * - standby
     - standby (standby.idd_ua)
     - 0.002155 uA
     - 2 uA or less
     - met
     - 2026-12-24 15:56
   * - restart
     - warm_restart (restart.restart_flips)
     - 0 cells (sample 1; 2 samples 0 to 0)
     - none
     - met
     - 2026-12-24 17:17, 2 samples, 127,553 and 124,168 iterations
   * - 
     - clear_excess (restart.excess_mv)
     - 94.37 mV (sample 1; 2 samples 92.08 to 94.37)
     - 300 mV or less
     - met
     - 
   * - wmargin
     - replica_write_need (wmargin.replica_code)
     - 0 code (sample 1; 4 samples 0 to 0)
     - 5 code or less
     - met
     - 2026-12-24 16:28, 4 samples
   * - 
     - array_write_need (wmargin.array_excess)
     - 0 codes (sample 1; 4 samples 0 to 0)
     - none
     - met
     - 

ff_passives_slow
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Row (figure)
     - Value
     - Limit
     - Status
     - Run
   * - read
     - read_access (read.access_ns)
     - 0.5521 ns
     - 4 ns or less
     - met
     - 2026-12-24 15:47, 7,404 iterations
   * - 
     - sense_split (read.split_mv)
     - 571.5 mV
     - 150 mV or more
     - met
     - 
   * - hold
     - input_hold (hold.hold_taken)
     - 0 inputs
     - none
     - met
     - 2026-12-24 16:00
   * - boost
     - boost_step_min (boost.step_min_mv)
     - 30.2 mV
     - 15 mV or more
     - met
     - 2026-12-24 16:03, 25,180 iterations
   * - 
     - boost_step_max (boost.step_max_mv)
     - 31.94 mV
     - 45 mV or less
     - met
     - 
   * - 
     - boost_code7 (boost.code7_mv)
     - -224.9 mV
     - -250 mV or more
     - met
     - 
   * - snm
     - read_snm (snm.read_snm_mv)
     - 159.9 mV (sample 38; 64 samples 159.9 to 214.6)
     - 80 mV or more
     - met
     - 2026-12-24 16:05, 64 samples
   * - standby
     - standby (standby.idd_ua)
     - 0.9047 uA
     - 2 uA or less
     - met
     - 2026-12-24 15:57
   * - restart
     - warm_restart (restart.restart_flips)
     - 0 cells (sample 1; 2 samples 0 to 0)
     - none
     - met
     - 2026-12-24 17:29, 2 samples, 117,512 and 118,163 iterations
   * - 
     - clear_excess (restart.excess_mv)
     - 65.19 mV (sample 1; 2 samples 63.61 to 65.19)
     - 300 mV or less
     - met
     - 
   * - wmargin
     - replica_write_need (wmargin.replica_code)
     - 0 code (sample 1; 4 samples 0 to 0)
     - 5 code or less
     - met
     - 2026-12-24 16:30, 4 samples
   * - 
     - array_write_need (wmargin.array_excess)
     - 0 codes (sample 1; 4 samples 0 to 0)
     - none
     - met
     - 
   * - supply
     - supply (supply.idd_ua)
     - 100.9 uA
     - 90 uA or less
     - missed
     - 2026-12-24 16:51, 26,003 iterations

Restart at ss_cold_high
-----------------------

The first restart run at ss_cold_high missed ``warm_restart`` on sample 1 (the bench then held its steps
to 2 ns). The cell of row 6 woke in the opposite state after the complement was written and the array
cleared and ramped again, although its split after the clear had moved by less than 1e-7 mV. The same
deck with every cell written to its own state (no complement) kept that cell's state, yet the written data
is not what decides it. Both runs follow the same path through the second ramp to within 0.5 mV, and at
VDDA = 0.70 V the cell stands at q = 447 mV and qb = 199 mV, regenerating towards q. In the complement run
the next time step is 1.52 ns long and lands on q = 24 mV and qb = 652 mV, and the run goes on from there.
A cell with a 250 mV split cannot turn over in 1.5 ns. A storage node of roughly 1 fF at 0.7 V holds under 1 fC,
far below the truncation check's default charge floor (chgtol, 1e-14 C), so nothing cut that step. The run without the complement happened to
take shorter steps there.

Fix: the restart bench holds its steps to 1 ns. The same sample's deck with only that change (and waveform output) keeps every
cell's state, in 125,309 iterations against 120,909 (ss_cold_high sample 1, run directly, 2026-12-24).
A charge floor of ``chgtol=1e-15`` (as the puf bench runs) also kept the state, but it doubled the
iterations (233,471) and stopped ss_passives_fast sample 1 at 4.525 us with "timestep too small" on the
clock node, so it was not kept. The bench at 1 ns, rerun with ``signoff sim`` on 2 samples:

.. list-table::
   :header-rows: 1

   * - Corner
     - restart_flips, 2 ns
     - restart_flips, 1 ns
     - excess_mv, 2 ns
     - excess_mv, 1 ns
     - Newton iterations, 1 ns
   * - ss_cold_high
     - 1, 0
     - 0, 0
     - 96.1, 95.0 mV
     - 96.1, 95.0 mV
     - 125,309, 124,047
   * - ff_hot_low
     - 0, 0
     - 0, 0
     - 63.7, 63.1 mV
     - 63.7, 63.1 mV
     - 116,309, 116,323
   * - ss_passives_fast
     - 0, 0
     - 0, 0
     - 94.4, 92.1 mV
     - 94.4, 92.1 mV
     - 127,553, 124,168
   * - ff_passives_slow
     - 0, 0
     - 0, 0
     - 67.3, 63.6 mV
     - 65.2, 63.6 mV
     - 117,512, 118,163
   * - tt
     - 0, 0 (CI)
     - 0, 0
     - 94.5 mV or less (CI)
     - 82.2, 80.1 mV
     - 122,401, 121,268
   * - ss_cold
     - 0, 0 (CI)
     - 0, 0
     - 94.5 mV or less (CI)
     - 94.5, 94.1 mV
     - 127,950, 122,696
   * - ff_hot
     - 0, 0 (CI)
     - 0, 0
     - 94.5 mV or less (CI)
     - 65.4, 64.3 mV
     - 117,476, 118,503
   * - sf_cold
     - 0, 0 (CI)
     - 0, 0
     - 94.5 mV or less (CI)
     - 92.8, 87.3 mV
     - 122,823, 122,494
   * - fs_hot
     - 0, 0 (CI)
     - 0, 0
     - 94.5 mV or less (CI)
     - 68.2, 66.2 mV
     - 111,987, 114,362

The 2 ns figures at the crossings come from the first runs (2026-12-24, started 15:47 to 15:52 UTC), the
1 ns figures from runs started 17:17 to 17:29 UTC. At the configured corners the 2 ns figures are from the
CI of 2026-12-24 at 09:06, where both rows were met at every corner with 64.3 to 94.5 mV and 107,905 to
124,726 iterations a run. The 1 ns bench costs up to about 5% more iterations and gives the same
``excess_mv`` to within 2.1 mV where both were run.

Supply at ff_passives_slow
--------------------------

The supply bench draws 100.9 uA at ff_passives_slow, 1.32 V and 85 C with the MIM at wcs, and 78.0 uA at
ff_hot_low. The row holds the average current to 90 uA at the typical corner, where the specification
names it, and reads 84.8 uA there (CI of 2026-12-24 at 09:06). The bench was not run at ff_hot, so the share of the excess that comes
from the supply and the share from the wcs MIM are not known yet.
