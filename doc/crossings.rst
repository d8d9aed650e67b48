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
2026-12-24 between 15:44 and 17:10 UTC. The Run column gives each run's start. A worst figure over samples
names its sample. Newton iterations are given where the bench prints them (``rusage`` after ``tran``).

Every block works at every crossing, and every row is met except two. The restart bench misses
``warm_restart`` at ss_cold_high on one sample, from a time step that lands a cell in the wrong state
rather than from the circuit (below). The supply current at ff_passives_slow is over the 90 uA that the
specification sets at the typical corner only.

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
     - 1 cells (sample 1; 2 samples 0 to 1)
     - none
     - missed
     - 2026-12-24 15:47, 2 samples, 120,909 and 119,149 iterations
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
     - 2026-12-24 15:47, 2 samples, 111,858 and 111,694 iterations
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
     - 2026-12-24 15:50, 2 samples, 124,798 and 121,177 iterations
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
     - 2026-12-24 15:52, 2 samples, 112,115 and 112,455 iterations
   * - 
     - clear_excess (restart.excess_mv)
     - 67.32 mV (sample 1; 2 samples 63.61 to 67.32)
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

On sample 1 the cell of row 6 woke in the opposite state after the complement was written and the array
cleared and ramped again, although its split after the clear had moved by less than 1e-7 mV. The same
deck with every cell written to its own state (no complement) kept that cell's state. The waveforms show
that the written data is not what decides it. Both runs follow the same path through the second ramp to
within 0.5 mV, and at VDDA = 0.70 V the cell stands at q = 447 mV and qb = 199 mV, regenerating towards q.
In the complement run the next time step is 1.52 ns long and lands on q = 24 mV and qb = 652 mV, and the
run goes on from there. A cell with a 250 mV split cannot turn over in 1.5 ns. A storage node holds about
1 fC, below the default charge floor of the truncation check, so nothing cut that step. The run without
the complement took shorter steps at the same point and kept the state.

We tried the restart bench at ``chgtol=1e-15``, as the puf bench runs. The same sample then kept every
cell's state:

.. list-table::
   :header-rows: 1

   * - Corner
     - restart_flips (sample 1, 2)
     - excess_mv (sample 1, 2)
     - Newton iterations (sample 1, 2)
   * - ss_cold_high, default chgtol
     - 1, 0
     - 96.1, 95.0 mV
     - 120,909, 119,149
   * - ss_cold_high, chgtol 1e-15
     - 0, 0
     - 104.3, 102.4 mV
     - 233,471, 230,934
   * - ss_cold, chgtol 1e-15
     - 0, 0
     - 102.1, 100.7 mV
     - 231,186, 231,072
   * - ff_hot, chgtol 1e-15
     - 0, 0
     - 70.6, 69.7 mV
     - 198,909, 199,042
   * - tt, chgtol 1e-15
     - 0, 0
     - 87.4, 86.1 mV
     - 215,001, 211,066
   * - ff_hot_low, chgtol 1e-15
     - 0, 0
     - 68.5, 67.4 mV
     - 195,649, 195,987
   * - ss_passives_fast, chgtol 1e-15
     - no figure, 0
     - no figure, 100.5 mV
     - 364,300 when stopped, 231,656

At ss_passives_fast sample 1 that setting stops 4.525 us into the run with "timestep too small" on
the clock node, so the bench stays at the default tolerance and the miss stands. The finer steps also
read ``excess_mv`` about 8 mV higher, far below its 300 mV limit, at about twice the iterations.
STEP_NOTE
Supply at ff_passives_slow
--------------------------

The supply bench draws 100.9 uA at ff_passives_slow, 1.32 V and 85 C with the MIM at wcs, and 78.0 uA at
ff_hot_low. The row holds the average current to 90 uA at the typical corner, where the specification
names it, and reads 84.8 uA there. The bench was not run at ff_hot, so the share of the excess that comes
from the supply and the share from the wcs MIM are not known yet.
