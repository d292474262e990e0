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

