Design failures
===============

Each entry is a failure met while building the macro, with its cause and the fix that went in.

Undriven bit-line pulled low during a write
  With the precharge off and only the low side driven, the selected cell read the other bit-line down
  within about 0.5 ns. A cell that needed the boost then saw both bit-lines low and could not flip, and
  a deliberately weakened replica failed even at code 7. Cause: nothing held the high side. Fix: the
  write driver holds the undriven bit-line at VDD through a NAND-gated 0.6 um PMOS.

Clamp gate discharged into NEG
  The clamp's gate driver first returned to NEG, so opening the clamp dumped the gate charge into NEG and
  lifted it by about 15 mV. Fix: every gate driver in the write driver returns to VSS. The clamp then sees
  up to +0.19 V on its gate during the boost, which costs under 2 mV of NEG in one pulse at ff_hot.

Contention droop measured past the flip
  The first ``wmargin`` droop figure ran to the end of the pulse and so also counted the flipped cell's
  pull-down feeding NEG through the access device, more than 100 mV in 2 ns. Fix: the bench measures the
  rise of NEG only up to the first sample after the cell flips.

C_NEG too large
  With a fixed NEG load of 3 x 40 um the boost step was 27 mV at 1.2 V. Fix: the load was trimmed to
  3 x 38 um once the bit-line was known to be 18 fF, giving 28.8 mV at 1.2 V and -231 mV at code 7 at
  ff_hot.

PUF bench far over its run time
  The first PUF deck took over 10 minutes for the first of its five conditions. Cause: about 2,900 PSP
  devices cost about 20 ms an iteration, and every clock edge of the ramp costs about 14 time points of
  three iterations each. Fix so far: the bench clamps for 100 ns instead of 400 ns (the clamp only needs
  VDDA and the cells at 0 V, which the operating point already gives), the time step may grow to 5 ns, and
  the five conditions run as five ngspice processes of one thread each. Every process reads the same
  netlist with the same seed, so all five see the same mismatch draw.

Transient stopped at the first clear access
  With the simulator's default trapezoidal integration, the march run stopped with "timestep too small"
  about 2.8 ns after the first CLR access began, where the timing block's self-timed pulse ends. A larger
  gmin or shunt resistors on every node only moved the stop to a later access. Fix: the configuration runs
  every bench with Gear integration and a relative tolerance of 1e-4, which converged through the clear
  phase. The cost is time points, which is the subject of the run-time entry above.

Ramp transient stopped on the clock node
  The first PUF deck drove the header's clock input through 200 ohm with nothing else on the node, and
  the run stopped 400 ns into the ramp with the clock node named as the trouble. The node had a time
  constant far below a picosecond. Fix: the bench now loads the clock with the rest of the core's clock
  net (40 fF), and the core itself carries a 30 fF clock-spine wire estimate.

Core benches stopped while the supply came up
  The read bench first ramped VDD from 0 V with the header on, so that the cells would wake in random
  states, and the run stopped at 64 ns with the clock input named as the trouble node. Fix: the read,
  supply and standby benches start at full supply, and every row they read is written first.

March far over its run-time budget
  The architecture allows a march run 8 minutes at tt, 12 at most. The first whole-macro runs converge
  only with Gear integration at a relative tolerance of 1e-4 (and 5e-4 in a trial), and then take about
  eight time points a nanosecond at five Newton iterations a point, each iteration about 25 ms for the
  3,400 PSP devices of the core. That is close to a second of CPU for every simulated nanosecond, about
  90 minutes for the 5.8 us march. KLU cut the load time of one trial by about a quarter but not the
  count of points, and restoring the analog time-step tolerance for the XSPICE bridges (trtol 7) stopped
  the run at 0.36 ns. Not fixed yet. The march bench keeps the 12-minute budget as
  its time-out, so in CI every march row stays open on the pending list.
