=========================
Whole-modulator run times
=========================

1 Timing runs
=============

Before the long benches were written, a 32-cycle whole-modulator transient
(benches/dc.sp cut to 2 us, bias and mod on transistors with the kit cells)
was timed at tt and ss, one ngspice thread each, on this project's 8-core
development machine with other runs beside it. The table lists the results.

.. list-table::
   :header-rows: 1

   * - Corner
     - Solver
     - Run
     - Seconds a cycle
   * - tt
     - SPARSE (ngspice default)
     - first OTA cut, 32 cycles, 267 s
     - 8.3
   * - tt
     - KLU
     - first OTA cut, 8 cycles, 51 s
     - 6.4
   * - tt
     - KLU
     - present circuit, 32 cycles, 128 s
     - 4.0
   * - ss
     - KLU
     - present circuit, 32 cycles, 177 s
     - 5.5

KLU is set in every whole-modulator deck (`option klu`), which was 27%
faster on the same deck. A larger transient step did not help, because the
clock edges set the step.

2 Tolerance of the whole-modulator runs
=======================================

The flash decisions of a whole-modulator run depend on the integration
tolerance. The dc deck was cut to 24 cycles at ss and run at three values
of reltol, on the circuit of this revision, with other runs beside it on
the 8-core machine. The table lists the result.

.. list-table::
   :header-rows: 1

   * - reltol
     - Wrong flash decisions
     - Worst, mV from threshold
     - Bubbles
     - Seconds a cycle
   * - 1e-3
     - 9
     - 44.5
     - 1
     - 7.7
   * - 3e-4
     - 3
     - 8.4
     - 0
     - 9.9
   * - 1e-4
     - 2
     - 9.7
     - 0
     - 14.9

The misses stop changing at 3e-4, which the dc, sine and flash decks use.
Three 64-cycle runs of the dc deck at 3e-4 on the schematic core took 9.4,
10.5 and 8.8 s a cycle at tt, ss and ff with eleven other runs on the
machine.

3 Consequences
==============

A 512-cycle sine record would take about 47 CPU-minutes at ss and 34 at tt
before the latch's kickback dummies were added, which made runs slower,
above the 45 CPU-minute bound of the plan at ss, so the sine record is 256
cycles (272 cycles simulated with the wake-up, about 18 minutes at tt). The
dc bench simulates 273 cycles at every corner, about 25 minutes at ss.
Each bench's minutes in signoff/sevdel.toml is twice its measured need
rounded up: 60 for sine and 90 for dc, since the ss dc run is the longest.

4 Full sign-off runs
====================

A whole `signoff run signoff/sevdel.toml` on an earlier state of the blocks
took 35.7 minutes of wall time and 140 CPU-minutes on 8 cores. The dc and
sine runs were the longest, at about 30 minutes each with the other benches
beside them, so they set minutes to 70. The run that the README quotes
(commit 901539f, through .ci/run) took 30.1 minutes of wall time and 151
CPU-minutes, with the dc and sine runs started last and finished last.
