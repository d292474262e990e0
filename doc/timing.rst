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

A 40-cycle stretch of the dc deck (the first 2.5 us, wake included) was
timed alone on this machine on 20 December 2026, one ngspice thread, with
``rusage all``. With the core's schematic it took 146, 161 and 137 s at tt,
ss and ff (3.7, 4.0 and 3.4 s a cycle). Device evaluation took 72% of the
time, over 4.5 Newton iterations a time point and 26% rejected time
points; the clock generator, the 3-bit DAC logic and the eight latches
held about 1000 of the modulator's 1027 transistors in the revision timed. Eight copies of a 20-cycle
deck side by side took 1.33 times as long as one alone. The same 40 cycles
at ss with method=gear took 1.44 times as long as with the default
trapezoidal rule, so the default stays.

With Magic's extraction of the core as written, finger by finger, the
40 cycles at ss took 331 s (2.06 times the schematic), because the two OTAs
grew from 49 to 368 transistors each. layout/merge.py merges the fingers
(design note 22): the merged netlists have the schematic's transistor
count and nets plus their wiring capacitors, and the OTA bench on them
took 34 s and 0.55 GB against 167 s and 2.6 GB, with the same figures.
With the merged core, full 273-cycle dc runs took 33 to 37 minutes of wall
time at tt, ss and ff with seven to ten other ngspice runs on the machine.

The whole-part configuration starts the dc and sine runs first, because
the locked file lists their rows first. Row stage2_mismatch starts its two
ss runs after every locked run has begun, so it ends last; the mismatch
runs at tt and ff stay outside CI (make dc-mismatch).

4 Full sign-off runs
====================

A fresh-clone .ci/run of commit 1fdb905 (20 December 2026, 17:22 to
18:13 UTC, empty HOME, CI=true, nothing else running on the 8-core
machine) took 3073 s (51.2 minutes) and exited 0. The installs, the
tables, the 307 tests, the layout and signoff/core.toml (SIGNOFF PASS; its
18 spec runs on the merged extraction took 138 s) took about 4 minutes
together, and signoff/sevdel.toml ended SIGNOFF OPEN after about 47
minutes (spec 2795 s). In that run the four nominal whole-modulator runs
started first and ended 33 to 37 minutes in, and the two mismatch dc runs
of row stage2_mismatch started about 11 minutes in and ended last.

The fresh-clone .ci/run of commit 7592f45 (18:19 to 19:10 UTC, same
conditions) took 3034 s (50.6 minutes), with spec 2716 s in
signoff/sevdel.toml, and exited 2: row stage2_mismatch failed in one
sample (design note 27), which signoff/pending now lists.

The fresh-clone .ci/run of commit 8168b9c, which lists that row as open
(19:13 to 20:02 UTC, same conditions), took 2895 s (48.3 minutes) with
spec 2628 s in signoff/sevdel.toml and 129 s in signoff/core.toml, and
exited 0: SIGNOFF PASS for the core and SIGNOFF OPEN for the whole part,
with every figure equal to those of the run of 7592f45.

An earlier fresh-clone run, of commit 35ecfb7, simulated the unmerged
extracted core: its core configuration took 14 minutes (785 s for the
nine ota and nine settle runs), and its dc and sine runs were ended at
their 70-minute limit after 66 CPU-minutes. Before that, the two
configurations ran side by side: sixteen ngspice jobs of up to 2.4 GB each
ran the 23 GB machine out of memory and the kernel killed five OTA runs,
so the configurations run in turn.

The fresh-clone .ci/run of commit 306008f, which adds the stage-2 servo
and the narrower XMPCQ (CI9; 21 December 2026, 00:05 to 00:57 UTC, empty
HOME, CI=true), took 3105 s (51.8 minutes) and exited 0: SIGNOFF PASS for
the core (its spec runs 166 s) and SIGNOFF OPEN for the whole part (spec
2841 s). One niced design run of the dc deck (build/signoff/g-dc-ss) shared
the machine during it. Before it, two .ci/run were started by mistake in
one folder, /work/ci8, which was cloned again under the first; both were
stopped after about 12 minutes and their log was not used.


5 Profile of a whole-modulator run
==================================

The dc deck was cut to 30 cycles (1.885 us, wake included) at ss on the
merged extracted core and run with ``rusage all`` on 21 December 2026,
with four to six other ngspice runs on the machine
(build/signoff/ha-prof/base.sp). The table lists where the time went.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Run time
     - 578 s, 19.3 s a cycle
   * - Accepted time points
     - 8488, 283 a cycle
   * - Rejected time points
     - 2953, 26% of all
   * - Newton iterations
     - 55392, 4.9 a time point
   * - Device evaluation (load)
     - 441 s, 76%
   * - LU factor and solve
     - 77 s, 13%
   * - Truncation error
     - 17 s, 3%
   * - Equations
     - 7941 for 1448 transistors

The 1 ns step limit (TMAX, from ``tran 1n``) sets only 47 of the 283 time
points of a cycle. The rest lie in two bursts of 7 to 9 ns after each
clock edge, at steps of 25 to 100 ps, while the clock generator, the
latches, the 3-bit DAC decoder and the servo's flip-flops switch in turn
(P2 fall, STB at 2.5 ns, Y1 and T at 3.3 ns, P1D at 5.1 ns after the
rising CLK edge). Device evaluation is the cost, and it is spread over
the transistors by count: the clock generator holds 393, the 3-bit DAC
252, the servo 197 and the eight latches 344 of the 1448, against 99 and
115 in the two integrators. Each transistor model carries source, drain
and three body-network nodes, so the matrix has 5.5 equations a
transistor. A clock edge of 150 ps adds a breakpoint, which costs about
ten short steps an edge. The string and the extracted core's wiring
capacitors are linear and cost little.

The cost of each tolerance was measured on a 20-cycle cut of the same
deck (build/signoff/ha-prof). The table lists the result against the
deck as it stands.

.. list-table::
   :header-rows: 1

   * - Change
     - Accepted points
     - Rejected points
     - Iterations
     - Run time
   * - none (reltol 3e-4, TMAX 1 ns)
     - 5674
     - 1980
     - 37150
     - 390 s
   * - bypass = 1
     - 5635
     - 1926
     - 36897
     - 333 s
   * - trtol 14 (default 7)
     - 4103
     - 1117
     - 29351
     - 284 s
   * - TMAX 5 ns (30 cycles)
     - -11%
     - +2%
     - -4.5%
     - not faster

Every change of the integration moves the first latch decision, which is
taken on an integrator held in reset, so two runs that differ in any
option follow different code sequences from cycle 0. A change of options
can therefore be judged only on the figures of a whole record and on the
wrong flash decisions, not cycle by cycle.

A full 256-cycle dc run at ss took 93 minutes of wall time with the deck
as it stands (build/signoff/ha-dc-ss-base, 77735 time points, 20.3 s a
cycle with six to eight runs on the machine). With bypass and trtol 14
the run took 58.5 minutes (build/signoff/ha-dc-ss-cut, 56101 time points,
12.8 s a cycle), but that run simulated a different revision of the
stage-2 servo, so its figures do not judge the options. Both settings
were then run for 24 cycles on that revision's netlist
(build/signoff/ha-ab): 462 s against 303 s, and the I2 common mode
against the taps' mid-point agreed within 1.5 mV at each of the last ten
strobes, so the 27.6 mV gap of that run came from the servo revision.
Section 8 gives the full records on one netlist.

6 Latch bench
=============

The latch bench ramped the input from -50 to +50 mV and back at 0.25 mV
a cycle, 800 decisions, with a 1 ns step limit. A run took 80 to 103 s,
with 134 time points a cycle. Without the step limit it took 68 s with
the same threshold. The bench now finds the threshold with a coarse ramp
of 2 mV a cycle and then measures it on a ramp of 0.25 mV a cycle over
12 mV around it, up and down, 146 decisions in all. The offset is the
same mean of the rising and falling flips at the same resolution. The
table lists both benches on the same samples (build/signoff/ha-latch).

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Whole ramp, mV
     - Coarse and fine ramps, mV
     - Run time, s
   * - tt, nominal
     - 0.000
     - -0.014
     - 80 and 15
   * - tt, seed 1
     - 16.000
     - 15.986
     - 103 and 15
   * - tt, seed 2
     - -2.500
     - -2.514
     - 80 and 9
   * - ss, seed 1
     - 15.875
     - 15.871
     - 93 and 15
   * - ff, seed 1
     - 15.750
     - 15.732
     - 85 and 13

The differences are below 0.02 mV, within the ramp's step.

7 Order of the runs
===================

signoff starts every run of the locked rows before any run of the
project's rows, so row stage2_mismatch, the first of the project's rows,
starts only when a core frees after the last locked run has started (the
30 latch runs at tt, the settle, ota, wake and start runs, the logic and
the flow). A list-scheduling model of the rows on eight cores, with the
run times of the fresh-clone CI run, gives 92 minutes with the present
order and 120 minutes with stage2_mismatch last. No order of the
project's rows starts it earlier, so the wall time falls only with the
run time of the locked runs and of the dc runs themselves. With the
shorter latch bench the model gives 86 minutes, stage2_mismatch starting
16 instead of 22 minutes in, and 534 instead of 606 CPU-minutes.

8 Integration options on a full record
======================================

Two full 256-cycle dc runs at ss were made by hand on the cells and header
of the baseline run above (build/signoff/ha-dc-ss-base), one with
``bypass=1`` and ``trtol=14`` and one with ``trtol=14`` alone, side by side
with two to seven other runs on the machine (build/signoff/hd-prof,
21 December 2026, 06:12 to 07:16 UTC). The table lists their figures
against the baseline.

.. list-table::
   :header-rows: 1

   * - Options
     - Time points
     - Run time
     - Wrong flash decisions
     - Worst, mV
     - rms, mV
     - stage2_errors
   * - as in the deck
     - 77735
     - 93 min
     - 7
     - 2.5
     - 1.8
     - 0
   * - bypass and trtol 14
     - 71084
     - 50 min
     - 28
     - 18.6
     - 7.1
     - 0
   * - trtol 14
     - 71367
     - 64 min
     - 20
     - 25.3
     - 8.4
     - 0

On the whole record trtol 14 saves only 8% of the time points; most of
the difference in run time is the load on the machine, which fell while
these runs were made. Both settings make three to four times as many wrong
flash decisions, up to 25 mV from their thresholds, against a stage-2
check whose guard is 36 mV. The decks keep the default trtol and no
bypass. The run time of a whole-modulator run is set by the digital
blocks (section 5), and a cut at that cause needs fewer switching
transistors in the clock generator, the 3-bit DAC decoder and the servo's
hold counter.

9 Fresh-clone run on the Intel machine
======================================

The fresh-clone .ci/run of commit e0ede7a (CI10; 21 December 2026, from
07:17 UTC, empty HOME, CI=true) ran on an 8-core
Intel Xeon at 2.0 GHz under KVM with 23 GB of memory. The installs, the
tables, the 333 tests (61 s) and the layout took about 6 minutes.
signoff/core.toml ended SIGNOFF PASS after about 13 minutes, its spec
runs taking 799 s (166 s in CI9), because the settle bench now runs
1.59 us without KLU and the ota bench has seven bias cells.
signoff/sevdel.toml started at 07:36 UTC with the four nominal
whole-modulator runs. Every locked run had started by 08:03 UTC, when the
two stage2_mismatch samples began, 46 minutes after the start of the run.
At 08:12 UTC each nominal dc run had used 36 CPU-minutes in 37 minutes,
and at 08:47 UTC 70 CPU-minutes, with the mismatch samples at 43, and
none of the six had ended.
The full dc run at ss took 93 minutes on this machine with six to eight
runs beside it (section 5), so the nominal runs end about 95 minutes
after 07:35 and the mismatch samples about 95 minutes after 08:03: the
whole run would take about 140 minutes, past CI's limit of 120. The run
was stopped at 08:47 UTC, 90 minutes in, before it ended, and its
CPU-minutes were not counted. The figures of the runs that had ended are
in the README's results table as CI10.

The same work took 102 minutes on the AMD machine of the run of f0437b3,
so this machine runs the whole-modulator benches about 1.4 times slower.
The latch bench's cut (section 6) saves about 75 CPU-minutes, and the
settle bench's longer, non-KLU deck adds about 50. What sets the wall time
is the chain of the stage2_mismatch samples, which start only after every
locked run has started, and the run time of a whole-modulator run itself,
which the options of section 8 do not shorten without losing decision
accuracy. A run of CI under an hour on this machine needs the
whole-modulator runs about twice as fast, which means fewer switching
transistors in the digital blocks (section 5) with the same function and
timing.

10 The clock generator as the cause
===================================

The dc deck was cut to 24 cycles (1.51 us, wake included) at ss on the
merged extracted core and run alone with ``rusage all`` on 21 December
2026 (build/scratch/rt, base): 416 s in all, of which 49 s of subcircuit
and parameter expansion and 366 s of analysis; 6802 accepted and 2391
rejected time points, 45505 iterations, 273 s of device load. The clock
generator alone, with capacitors for its loads, needed 281 time points a
cycle at ss, as many as the whole modulator (281.5): its kit delay cells
switch 36 stages one after another on every clock edge, and every other
block switches inside those bursts. For one measurement only, the clock
generator was replaced by sources at its ss edge times. The cut then
needed 35745 iterations and 179 s of analysis, with 330 time points a
cycle, since each source edge is a break point. The cost is in the clock
generator's transistors and the iterations that its stages take, not in
the count of time points alone.

The logic was then rebuilt on the project's own gates (Sevdel design
notes, section 39). A 16-cycle cut at ss gave these results.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Iterations
     - Accepted points
     - Analysis
   * - kit cells (b16, beside v16)
     - 30767
     - 4544
     - 231 s
   * - own gates in the clock generator, kit flip-flops (v16)
     - 27667
     - 4322
     - 183 s
   * - kit cells again (b16b, beside v3w)
     - 30767
     - 4544
     - 246 s
   * - own gates and flip-flops in the clock generator, servo and
       latches, svt PMOS (v3w)
     - 24885
     - 4071
     - 157 s

The version with svt PMOS leaked 2.19 uA in the clock generator at ff
and 85 C, so the gates now take hvt PMOS, as the kit cells do. That
version's run times are those of the fresh-clone run below. The settle
bench with KLU was tried again on the new logic: at ss and 85 C it took
3 minutes against about 5 without, but the runs at -40 and 27 C were
still in their transient after 5 CPU-minutes, longer than without KLU,
and were stopped. The settle benches keep the default solver.

11 Fresh-clone runs on the new logic
====================================

The fresh-clone .ci/run of commit 619bb2a (CI11; 21 December 2026,
12:12 to 13:57 UTC, empty HOME, CI=true, nothing else running for its
first 84 minutes and at most six short design runs beside it after
that) took 105.1 minutes of wall time and 652 CPU-minutes, on the same
8-core Intel machine as CI10, and exited 2. The installs, tables, tests
and layout took 2.5 minutes. signoff/sevdel.toml started at 12:14:28
with the four nominal whole-modulator runs. The table lists the runs
that set the wall time.

.. list-table::
   :header-rows: 1

   * - Run
     - Start
     - End
     - Wall time
   * - dc at ff
     - 12:14
     - 13:19
     - 65.0 min
   * - sine at tt
     - 12:14
     - 13:22
     - 68.0 min
   * - dc at tt
     - 12:14
     - 13:23
     - 68.9 min
   * - dc at ss
     - 12:14
     - 13:30
     - 76.1 min
   * - dc at ss, sample 1
     - 12:39
     - 13:57
     - 77.4 min
   * - dc at ss, sample 2
     - 12:40
     - 13:54
     - 74.3 min

The same work in CI10 needed about 95 minutes a whole-modulator run, so
the logic on the project's own gates runs them about 1.3 to 1.4 times as
fast. The two stage2_mismatch samples started 25 minutes after the whole
part's sign-off, once every locked run had begun, and they set the end
of the run. The short runs took 47 minutes (settle, 9 runs), 25 (ota,
9), 43 (wake, 5, two of them the mismatch samples), 18 (latch, 90) and
70 (settle2, 9) of summed wall time.

signoff/sevdel.toml ran every row. It failed only on the pending row of
cm_gap, which the new logic meets (4.96 mV at ff, Sevdel design notes,
section 40), so nothing failed under it any more. signoff/core.toml ran
niced beside it, and each of its nine settle runs passed its default
30-minute limit while it waited for cores, so its spec check stopped in
error. The core's benches now have 100 minutes.

A run under 60 minutes on this machine is not reached. Its wall time is
the late start of the two mismatch samples, which signoff begins only
after the locked rows, plus one whole-modulator run at ss of about 75
minutes. Both would have to halve. The next causes in line are the
locked short runs that hold back the mismatch samples (settle, ota and
wake, about 110 CPU-minutes on the four cores that the long runs leave),
and the whole-modulator run itself, which still takes 261 time points a
cycle at ss (16-cycle cut, fin16) against 281 with the kit cells: the
time points did not fall with the clock generator's stages, so the other
blocks' transients in the same bursts (latch decisions, the 3-bit DAC's
adders, the switch edges) now set them. The saving came from fewer
devices and fewer iterations a point.

The fresh-clone .ci/run of commit 74855dd (CI12; 21 December 2026, from
13:59:47 UTC, nothing else running) simulated the same circuit with the
cm_gap pending row removed and 100 minutes for the core's benches. Its
whole part's sign-off started at 14:03 UTC and its two stage2_mismatch
samples at 14:30:56 and 14:31:35, 28 minutes later. The run was stopped
at about 15:50 UTC, before it ended, with the two samples still running,
so it has no end time, exit code or CPU count.
Every whole-part figure that it had printed equalled CI11's, among them
the dc records (0.0356% FS at ss, stage2_errors 0, cm_gap 4.96 mV at ff)
and the sine record (51.74 dB), and the core's niced settle and ota runs
had ended within their 100 minutes (settle 22.196 ns at ss and 85 C on
the extracted core).

The project's CI run of commit 4c9953e, which holds the same circuit and
configuration as CI12, passed in 7046 s (117.4 minutes), against CI's
limit of 120 minutes. Its machine is not this one, and its log was not
kept.

The fresh-clone .ci/run of commit 2b26c7a (CI13; 21 December 2026, from
19:53:43 UTC, the same circuit and configuration as CI12) had not ended
when its machine was shut down, and its log and run folders went with it.
It has no end time, exit code, CPU count or figures.

12 Device bypass and a longer step limit
========================================

ngspice's ``option bypass=1`` skips the evaluation of a device whose
terminal voltages moved by less than the tolerance since its last
evaluation. Full 256-cycle dc runs with it were made on the cells and
header of CI11, so every difference is the option's (signoff sim of a
copy of commit 4c9953e whose dc deck adds the option, 21 December 2026,
from 17:49 UTC, with five to eight other ngspice runs on the machine up
to 18:59 UTC and two after it).
The table lists them against the same runs of CI11.

.. list-table::
   :header-rows: 1

   * - Run
     - Time points
     - Wall time
     - Wrong flash decisions
     - Worst, mV
     - rms, mV
     - Decoded error, % FS
     - stage2_errors
   * - tt, CI11
     - 70014
     - 68.9 min
     - 7
     - 2.06
     - 1.05
     - 0.0231
     - 0
   * - tt, bypass
     - 69989
     - 59.7 min
     - 8
     - 2.81
     - 1.74
     - 0.0323
     - 0
   * - ss, CI11
     - 72912
     - 76.1 min
     - 4
     - 4.21
     - 2.24
     - 0.0356
     - 0
   * - ss, bypass
     - 72877
     - 65.3 min
     - 4
     - 2.09
     - 1.28
     - 0.0198
     - 0
   * - ff, CI11
     - 68095
     - 65.0 min
     - 9
     - 3.92
     - 2.09
     - 0.0339
     - 0
   * - ff, bypass
     - 68094
     - 48.4 min, with two runs beside it
     - 5
     - 4.77
     - 2.56
     - 0.0339
     - 0
   * - ss sample 1, CI11
     - 73998
     - 77.4 min
     - 25
     - 18.19
     - 8.82
     - 0.0350
     - 0
   * - ss sample 1, bypass
     - 74007
     - 55.1 min, with two runs beside it
     - 32
     - 19.76
     - 8.19
     - 0.0350
     - 0
   * - ss sample 2, CI11
     - 73747
     - 74.3 min
     - 14
     - 8.67
     - 4.54
     - 0.0350
     - 0
   * - ss sample 2, bypass
     - 73584
     - 54.2 min, with two runs beside it
     - 12
     - 8.62
     - 5.27
     - 0.0905
     - 0

The option leaves the time points as they are and saves 13 to 14% of the
run time. The wrong decisions move one way in some runs and the other
way in others, within the spread that any change of integration gives a record
whose first decision is taken on an integrator in reset (section 5).
The ff run with bypass put the I2 common mode 5.23 mV from the taps'
mid-point at the strobe (cm_gap_mv), against 4.96 mV in CI11 and the
row's 5 mV, so the option moves a gated figure by more than its margin.
The dc and sine decks keep no bypass, and the run time stays that of
section 11.

The same option in the ota bench, whose transient holds six open-loop
OTA copies still on their DC servos, made the transient no faster and
left stale small-signal values for the AC runs that follow it: the loop
gain at tt and 27 C showed a phase margin of -99 degrees and the run at
85 C none (build/signoff/byp-ota-tt). The ota bench keeps no bypass.

The settle bench steps at most 0.5 ns. At ss and 85 C a run with a 1 ns
step took 311 s against 371 s, with 3819 against 5031 time points, and
timed the step 0.07 ns earlier (build/scratch/st, ngspice run by hand
without signoff's start-up file, so its figures are comparable only with
each other). The settle row is binding and the longer step would save about 8 of the
106 CPU-minutes of locked short runs, so the bench keeps its step.

13 The mismatch rows beside the whole part
==========================================

In CI11 the two stage2_mismatch samples began 25 minutes after the whole
part's sign-off, because signoff starts every run of the locked rows
before any project row (section 7), and they ended 27 and 24 minutes
after the last nominal whole-modulator run. The whole part's three rows
under mismatch (stage2_mismatch, wake_mismatch and wake_mismatch_fast)
are now in a configuration of their own, signoff/mismatch.toml, which
make signoff runs beside signoff/sevdel.toml from the start. Both include
signoff/blocks.toml, which holds the blocks, the extracted core and the
benches, so the decks are the same; the new file repeats the locked ss
corner, and tests/test_signoff_config.py holds the two equal. signoff
seeds a sample by its number (seed 1 and 2 in both), so the samples are
the same parts: the deck and cell netlist of both configurations' first
wake sample at ss were equal line for line, and signoff sim signoff/mismatch.toml wake at ss
with two samples (build/signoff/mm-wake, 21 December 2026, 21:51 to 21:57
UTC) gave 0.7318 and 0.9637 us and rst_cm2_mv up to 473.38, as in CI11.
The tables and the tests, about four minutes, now run beside the layout
and the sign-off (make -j3) instead of before them.

Two options of the dc deck were tried again on a 24-cycle cut at ss
(build/scratch/cut, 21 December 2026, 21:21 to 21:26 UTC, four cuts and
one full run side by side, with signoff's start-up file). The table lists
them.

.. list-table::
   :header-rows: 1

   * - Deck
     - Time points
     - Rejected
     - Iterations
     - Device load
     - Analysis
   * - as in the deck (tstep 1 ns, trapezoidal)
     - 8209
     - 2081
     - 37092
     - 168 s
     - 221 s
   * - method gear
     - 12191
     - not printed
     - 51481
     - 227 s
     - 298 s
   * - tstep 2 ns (step limit 2 ns)
     - 7763
     - not printed
     - 35729
     - 165 s
     - 214 s
   * - tstep 2 ns and gear
     - 11779
     - not printed
     - 50397
     - 225 s
     - 292 s

The circuit has 6407 equations, and device evaluation is 77% of the
analysis. Of the 264 accepted points a cycle of the settled part of the
cut, about 100 fall in the 8 ns after each clock edge, where the clock
generator, the latches, the 3-bit DAC's adders and the switches change
state one after another, and about 45 in the quiet stretches, where the
1 ns step limit sets them. Gear takes half as many points again, and a
2 ns step limit saves 4% of the iterations, too little for a change of
the records' integration, so the decks keep both as they are.

The same full dc run at ss took 33.8 minutes alone (build/signoff/prof-ss,
21 December 2026, 21:18:06 to 21:51:55 UTC, with four cuts beside it for
its first 5 minutes and two wake runs for 6), and gave the figures of
CI11 (0.0356% FS, stage2_errors 0, worst wrong decision 4.212 mV). Under
the full load of a CI run the whole-modulator runs took 65 to 77 minutes
each (section 11), twice as long, so eight runs side by side give this
machine about four runs' worth of throughput, and the CPU-minutes of a
run rise with the load.

This machine is an 8-core AMD EPYC (family 23, model 1) under KVM, one
thread a core, 8 MB of shared L3 cache and 23 GB of memory.

The fresh-clone .ci/run of commit bbbb728 (CI14; 21 December 2026,
21:53:30 to 23:10:16 UTC, empty HOME, CI=true, nothing else running) took
76.8 minutes of wall time and 559 CPU-minutes (33369 s user and 156 s
system time) on this machine, and exited 2. The tables (189 s) and the 339
tests (77 s) ran beside the layout and the sign-off, which began at
21:53:48. The table lists the runs that set the wall time.

.. list-table::
   :header-rows: 1

   * - Run
     - Start
     - End
     - Wall time
   * - dc at ff
     - 21:54
     - 22:56
     - 62.4 min
   * - dc at tt
     - 21:54
     - 23:02
     - 67.8 min
   * - sine at tt
     - 21:54
     - 23:02
     - 68.2 min
   * - dc at ss
     - 21:54
     - 23:09
     - 75.0 min
   * - dc at ss, sample 2 (signoff/mismatch.toml)
     - 21:54
     - 23:08
     - 74.1 min
   * - dc at ss, sample 1 (signoff/mismatch.toml)
     - 21:54
     - 23:10
     - 76.5 min

The mismatch samples now end with the nominal ss run instead of 24 to 27
minutes after it, and the wall time is that of one whole-modulator run at
ss under full load plus a minute. The short runs took 52.5 minutes
(settle, 9 runs), 60.2 (settle2, 9), 21.7 (wake, 3 nominal), 19.9 (wake,
the 2 mismatch samples), 17.7 (ota, 9), 13.8 (latch, 90) and 8.8 (flash,
3) of summed wall time in signoff/sevdel.toml and signoff/mismatch.toml;
signoff/core.toml, niced, passed in 66 minutes, its settle runs waiting
for cores. Every figure of the three configurations equalled CI11's,
among them dc 0.0356% FS at ss, sine 51.74 dB, settle 22.139 ns (whole
part) and 22.196 ns (extracted core) at ss and 85 C, stage2_errors 0 in
every run and sample, worst wrong decision 18.188 mV, wake 0.6552 us at
ss and 0.9637 and 0.7318 us in the mismatch samples, and cm_gap 4.961 mV
at ff. signoff/mismatch.toml and signoff/core.toml ended SIGNOFF PASS.
signoff/sevdel.toml ended SIGNOFF FAIL on the flow bench alone, which
make -j3 had broken (Sevdel design notes, section 42).

The fresh-clone .ci/run of commit 817d7dd (CI15; 21 December 2026,
23:17:40 to 01:15:08 UTC on 22 December, empty HOME, CI=true, nothing
else running) took 117.5 minutes of wall time and 892 CPU-minutes (53247
s user and 289 s system time) on the same machine, and exited 0:
signoff/sevdel.toml ended SIGNOFF OPEN, and signoff/mismatch.toml and
signoff/core.toml SIGNOFF PASS. Every figure equalled CI14's, and the flow
bench, now run without the caller's make settings, gave 0 violations and
33.403 and 0.152 ns. The same work ran about 1.5 times slower than in
CI14: the tests took 178 s against 77 s, the whole-modulator runs 108 to
117 minutes against 62 to 77 (table), and every short run about twice as
long, with the same runs side by side. The decks and the order of the
runs were the same. The one difference in load is the flow bench, which
failed at once in CI14 and here ran 4.8 minutes on up to four cores; that
cannot account for the tests, which ran before it, taking twice as long,
so the machine itself gave less that evening. A run of CI on it can take
anywhere from 77 to 118 minutes.

.. list-table::
   :header-rows: 1

   * - Run
     - Start
     - End
     - Wall time
   * - dc at ff
     - 23:18
     - 01:07
     - 108.3 min
   * - dc at tt
     - 23:18
     - 01:08
     - 109.6 min
   * - sine at tt
     - 23:18
     - 01:09
     - 110.5 min
   * - dc at ss
     - 23:18
     - 01:14
     - 115.6 min
   * - dc at ss, sample 1 (signoff/mismatch.toml)
     - 23:18
     - 01:15
     - 116.5 min
   * - dc at ss, sample 2 (signoff/mismatch.toml)
     - 23:18
     - 01:15
     - 116.8 min

The dc runs at ss ended 3.5 minutes before their 120-minute limit. The
core's niced settle runs, which wait for cores while the whole part runs,
came close to their 100-minute limit: at 00:57:53 UTC, with the last of
them (ff, -40 C) at 97.9 minutes, the eight core runs then running were
reniced from 10 to 0 by hand, and that run ended at 00:58:48, 98.8
minutes after it began. This run therefore had one manual step, and it
is not a clean unattended run. On this machine a slow evening takes CI to
its 120-minute wall, so the run time stays the first open item
(signoff/pending, ci-time): its cause is the cost of a whole-modulator
run, which two-thirds of the CPU time goes to, and whose cut needs fewer
device evaluations a cycle (sections 10 and 13).

14 A run-time budget bound by work
==================================

The project's CI run of commit 4a9c00d, which holds the configuration of
CI15, ended after 7199 s, one second inside CI's limit of 120 minutes,
with exit code 2 and signoff/core.toml failed on its spec runs; its log
was not kept beyond the last lines that CI printed, which do not say
whether a time-out of the core's runs or the limit itself ended it.
Either way the machine that ran it was at least as slow as this one on
the evening of CI15.

Load and speed of this machine. A 16-cycle cut of the dc deck at ss
(1.0 us, wake included, build/scratch/cont, 22 December 2026, with
signoff's start-up file) was run alone and side by side with copies of
itself. The table lists the user time of each run. The same deck alone
took 139 s at 03:26 UTC and 217 s at 03:38 UTC, so the machine's speed
moves by half again within minutes, whatever runs on it; beside that
spread, eight runs side by side cost each run about 1.7 times its
fastest time alone, and four about as much as eight.

.. list-table::
   :header-rows: 1

   * - Runs side by side
     - User time of each run
   * - 1 (03:25 to 03:28 UTC)
     - 139 s
   * - 8 (03:28 to 03:32 UTC)
     - 203 to 274 s, mean 239 s
   * - 4 (03:32 to 03:37 UTC)
     - 187 to 278 s, mean 231 s
   * - 1 (03:37 to 03:41 UTC)
     - 217 s

The cut took 3985 accepted and 1325 rejected time points and 23940
transient iterations, 266 points a cycle over its last eight cycles: 113
of them in the 7 ns after the rising CLK edge and 93 in the 5 ns after
the falling edge, at steps of about 50 ps from the P2 fall through the
strobe, the latch decisions and the rise of P1D, and about one a
nanosecond in the quiet rest of the cycle. The supplies and references
do not set these steps: the same cut with 1 milliohm instead of 0.5 ohm in
series with VDDA and VDDD took 4162 and 1431 points and 25120
iterations, with 100 pF on VDDA and VDDD 3986, 1332 and 23975, and with
100 pF on REFP, REFN and VCM 3989, 1334 and 23920 (build/scratch/cont,
v0 to v3, run side by side).

The same 16-cycle cut with ``option itl4=30`` (the transient iteration
limit a time point, 10 by default) took exactly the same 3985 accepted
and 1325 rejected points and 23940 iterations (build/scratch/cont, i10
and i30, 05:53 to 05:56 UTC, beside the last three runs of CI16, below):
no time point reaches the limit, so every rejected point is one whose
truncation error was too large, and the limit is no lever.

Device evaluation by block. Device evaluation is three quarters of the
analysis (section 13), and it is spread over the transistors by count.
The whole part holds 1143 transistors: the eight latches 264 (33 each),
the 3-bit DAC 252 (220 in its adders and decoder, kit cells, and 32 tap
switches), the clock generator 226, the stage-2 servo 139 (108 in its
six-stage hold register), the two integrators 99 and 115, the 1-bit DAC's
kit cells 24, the bias cell 20 and the string 4. The logic is 854 of the
1143. A cut of the whole-modulator runs at their cause means fewer of
these transistors and fewer gates in turn after each clock edge; the
candidates counted so far are the 3-bit DAC's decoder on the project's
own gates (about 38 fewer), and one counter for both RST and the
servo's HOLD in place of the five-stage wake register and the six-stage
hold register (about 100 fewer), together about an eighth of the
transistors. Neither is built.

The 3-bit DAC's share was measured once. For that measurement only, its
adders, decoder and switches in the 16-cycle cut were replaced by ideal
sources that put TAP(4k) and TAP(28-4k) on D2P and D2N through 500 ohm,
k the number of T above half of VDDD (build/scratch/cont, p0 and p1, side
by side, 06:03 to 06:06 UTC). The cut then took 3780 accepted and 1250
rejected points and 21569 iterations against 3985, 1325 and 23940, and
118 s against 164 s of user time: the 3-bit DAC costs 28% of a
whole-modulator run, more than its 22% of the transistors, because its
adders switch one after another after each strobe. A 3-bit DAC whose
levels need no adders, such as seven unit capacitors each switched by
one bit of T, whose charge is the ones count for every code, would
remove most of it; it changes the second integrator's capacitor array,
so it needs its own benches and rows (cap_ratio, settle2_c, dac3_codes)
again.

The settle benches with KLU. The settle and settle2 decks, 27 runs in the
two configurations, use ngspice's default solver (Sevdel design notes,
section 34). At ss the settle deck with KLU (a scratch copy of commit
4a9c00d, build/signoff/st-klu in it) took 168 s of analysis at 85 C
against 309 s without (build/signoff/st-base, which gave the figures of
CI15: 21.065, 21.263 and 22.139 ns at -40, 27 and 85 C), with the same
count of time points.
At -40 and 27 C its operating point put every SR latch and the
synchronizer's and hold register's flip-flops at their symmetric,
metastable point (Q and QB both at 0.68 to 0.73 V), and the transients
had not ended after eight minutes. ``.nodeset`` hints on those nodes were
lost in the gmin stepping that KLU then needed. ``.ic`` on the same nodes
held them: the transients at -40 and 27 C took 208 and 239 s against 276
and 327 s, but at 85 C gmin and source stepping both failed and ngspice
fell back to a transient operating point. The runs were stopped before
their figures were read. An operating point that depends on the solver's
rounding is no base for a binding row, so the settle decks keep the
default solver.

A list-scheduling model of the runs of CI14 on eight cores (a scratch
script, not kept), each run sharing the cores equally and running 1.7
times slower than alone when eight run, gives 71 minutes against the 77
of CI14. Every split of the
cores between the three configurations that was modelled (-j limits of 2
to 8 on each, the core niced or not) gives 70 to 74 minutes: the run is
bound by its work, not by its order. The model gives 58 minutes with the
whole-modulator runs 30% shorter and 65 with the short runs 30% shorter.
The run-time target therefore needs the whole-modulator runs cut by about
a third, which the candidates above do not reach on their own.

The core's benches had 100 minutes, and in CI15 a niced settle run there
took 99.0, because a run's minutes count from its start, waiting
included. They now have CI's own limit of 120 minutes, as the whole
part's long benches have, so a slow machine fails only at CI's own wall.
The wake bench, whose mismatch samples run in the busiest part of a CI
run and took up to 19.2 minutes in CI15 against the default 30, now has
60.

The fresh-clone .ci/run of commit a32b2e8 (CI16; 22 December 2026,
04:17:23 to 05:56:52 UTC, empty HOME, CI=true, nothing else running but
the two cuts above for its last four minutes) took 99.5 minutes of wall
time and 749 CPU-minutes (44708 s user and 245 s system time) on this
machine, and exited 0: signoff/sevdel.toml ended SIGNOFF OPEN, and
signoff/mismatch.toml and signoff/core.toml SIGNOFF PASS. Every figure
equalled CI15's. Its short runs took about 1.8 times as long as in CI14
and about as long as in CI15 (wake at ss 14.2 minutes, settle 8.8 to
13.0), and its whole-modulator runs 1.2 to 1.3 times as long as in CI14
(table). The core's niced settle runs took up to 84.4 minutes of the 120
they now have and ended at 05:48, before the last whole-modulator runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Start
     - End
     - Wall time
   * - dc at ff
     - 04:18
     - 05:48
     - 89.7 min
   * - dc at tt
     - 04:18
     - 05:49
     - 91.2 min
   * - sine at tt
     - 04:18
     - 05:49
     - 91.5 min
   * - dc at ss, sample 1 (signoff/mismatch.toml)
     - 04:18
     - 05:56
     - 97.9 min
   * - dc at ss, sample 2 (signoff/mismatch.toml)
     - 04:18
     - 05:56
     - 98.1 min
   * - dc at ss
     - 04:18
     - 05:57
     - 98.9 min

Three fresh-clone runs of the same work on this machine have now taken
77, 117 and 100 minutes, 559 to 892 CPU-minutes, against a target of 60
minutes and 300 CPU-minutes. The run time stays open (signoff/pending,
ci-time).

15 The wired core
=================

signoff/core.toml now also checks the wired first integrator, int1, and
its settle bench simulates int1's extracted netlist in place of the three
leaves. int1 has the leaves' 99 merged transistors and 37 MIM capacitors
and 28 more wiring capacitors. Run side by side at tt, its three settle
runs took 274, 269 and 230 s against 271, 254 and 227 s on the leaves
(build/signoff/w-settle-int1-tt and w-settle-base-tt, 22 December 2026).
The whole part's benches are unchanged.

The fresh-clone .ci/run of commit f4ce131 (CI17; 22 December 2026,
21:10:02 to 22:33:10 UTC, empty HOME, CI=true, nothing else running) took
83.1 minutes and 602 CPU-minutes (35944 s user and 184 s system time) and
exited 2, on the planted layout fault alone (Sevdel design notes, section
44). The fresh-clone .ci/run of commit 1442d06 (CI18; 22:41:32 UTC to
00:15:35 UTC on 23 December, the same conditions) took 94.0 minutes and
694 CPU-minutes (41393 s user and 227 s system time) and exited 0:
signoff/sevdel.toml ended SIGNOFF OPEN, and signoff/mismatch.toml and
signoff/core.toml SIGNOFF PASS. Its core DRC took 573 s under the load of
the whole part's runs, and its niced settle runs had all ended by 00:07.
The table lists the whole-modulator runs of both, from the first to the
last file that each wrote.

.. list-table::
   :header-rows: 1

   * - Run
     - CI17
     - CI18
   * - dc at ff
     - 69.9 min
     - 79.9 min
   * - dc at tt
     - 71.3 min
     - 82.6 min
   * - sine at tt
     - 73.3 min
     - 83.0 min
   * - dc at ss
     - 78.1 min
     - 89.8 min
   * - dc at ss, sample 1 (signoff/mismatch.toml)
     - 82.6 min
     - 91.6 min
   * - dc at ss, sample 2 (signoff/mismatch.toml)
     - 80.5 min
     - 93.4 min

The same work took 83 and 94 minutes within two hours on this machine.
Five fresh-clone runs of it have now taken 77 to 118 minutes and 559 to
892 CPU-minutes, against a target of 60 minutes and 300 CPU-minutes. The
run time stays open (signoff/pending, ci-time).

16 The whole part on the wired core
===================================

The whole part's benches now simulate the extracted int1 in place of its
three leaves, and the servo's hold register has three flip-flops instead
of six (Sevdel design notes, section 45). The machine has changed as
well. It is an 8-core AMD EPYC of family 25 under KVM, against family 23
for CI14 to CI18.

The fresh-clone .ci/run of commit bb56b9c (CI19; 23 December 2026,
05:45:45 to 06:18:51 UTC, empty HOME, CI=true, nothing else running)
took 33.1 minutes and 248 CPU-minutes (14799 s user and 104 s system
time) and exited 0: signoff/sevdel.toml ended SIGNOFF OPEN, and
signoff/mismatch.toml and signoff/core.toml SIGNOFF PASS. The table lists
the whole-modulator runs, from the first to the last file that each
wrote.

.. list-table::
   :header-rows: 1

   * - Run
     - CI19
   * - dc at ff
     - 29.8 min
   * - dc at tt
     - 29.5 min
   * - sine at tt
     - 30.1 min
   * - dc at ss
     - 32.7 min
   * - dc at ss, sample 1 (signoff/mismatch.toml)
     - 32.4 min
   * - dc at ss, sample 2 (signoff/mismatch.toml)
     - 31.5 min

The run is inside the 60-minute target and under 300 CPU-minutes on this
machine. The speed is mostly the machine's. The wake at ss on the wired
int1 before the servo's repair, the same circuit and samples as the
design runs of section 15 (0.94 and 1.69 us on samples 1 and 2), took
about 5 minutes a sample here against 10 to 15 minutes there. The same
work took 77 to 118 minutes on the family-23 machine, and the project's CI run of 4a9c00d ended one second inside
CI's limit, so the run time on a slower runner stays open (signoff/pending,
ci-time).

17 The sampled servo
====================

The servo of Sevdel design notes, section 46, adds 20 transistors and
four capacitors (its samplers and wake switches), and signoff/mismatch.toml runs four more
wake runs for rows wake_offset and wake_offset_input. The fresh-clone
.ci/run of commit 7dd1ced (CI20; 23 December 2026, 11:58:03 to 12:33:32
UTC, empty HOME, CI=true, nothing else running) took 35.5 minutes and
270 CPU-minutes (16068 s user and 119 s system time) on the same machine
as CI19, and exited 0: signoff/sevdel.toml ended SIGNOFF OPEN, and
signoff/mismatch.toml and signoff/core.toml SIGNOFF PASS. The table lists
the whole-modulator runs, from the first to the last file that each
wrote.

.. list-table::
   :header-rows: 1

   * - Run
     - CI19
     - CI20
   * - dc at ff
     - 29.8 min
     - 32.0 min
   * - dc at tt
     - 29.5 min
     - 33.0 min
   * - sine at tt
     - 30.1 min
     - 33.1 min
   * - dc at ss
     - 32.7 min
     - 34.7 min
   * - dc at ss, sample 1 (signoff/mismatch.toml)
     - 32.4 min
     - 35.1 min
   * - dc at ss, sample 2 (signoff/mismatch.toml)
     - 31.5 min
     - 35.2 min

The run stays inside the 60-minute target on this machine; on the
family-23 machine and the project's CI runner it stays open
(signoff/pending, ci-time).


18 The servo's loop of design note 48
=====================================

The servo loop of Sevdel design notes, section 48, changes the sizes of
three passive devices and no device count. The fresh-clone .ci/run of
commit 17d65a1 (CI22; 26 December 2026, 23:11:08 UTC to 00:17:31 UTC on
27 December, empty HOME, CI=true, nothing else running) took 66.4
minutes and 490 CPU-minutes (29231 s user and 163 s system time) on the
same machine as CI20, and exited 0: signoff/sevdel.toml ended SIGNOFF
OPEN, and signoff/mismatch.toml and signoff/core.toml SIGNOFF PASS. The
table lists the whole-modulator runs, from the first to the last file
that each wrote.

.. list-table::
   :header-rows: 1

   * - Run
     - CI20
     - CI22
   * - dc at ff
     - 32.0 min
     - 57.0 min
   * - dc at tt
     - 33.0 min
     - 60.0 min
   * - sine at tt
     - 33.1 min
     - 60.2 min
   * - dc at ss
     - 34.7 min
     - 64.8 min
   * - dc at ss, sample 1 (signoff/mismatch.toml)
     - 35.1 min
     - 65.4 min
   * - dc at ss, sample 2 (signoff/mismatch.toml)
     - 35.2 min
     - 66.0 min

The work did not grow: the dc run at ss wrote 73049 time points, and a
design run of the circuit of CI20 on the same day wrote 73047. Each step
cost more; the dc run at ss took about 48 CPU-minutes of ngspice, and a
nominal wake run at ss took 287 s alone after CI22
(build/signoff/speed-wake-ss). The cause was not found. The project's CI
runner ran the circuit of design note 47 (CI21, commit fbbe4a7) in 3333 s,
55.5 minutes, before it failed on row cm_gap. The 60-minute target is
missed on this machine by CI22 and stays open (signoff/pending,
ci-time).
