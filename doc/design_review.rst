=====================
Sevdel design review
=====================

1 Scope
=======

The plan was reviewed before design work by reviewers who saw only the
specification and the plan, and a second set of cases was raised later on
the same documents. Each case below was worked with numbers on the plan. The
table gives the case, its severity, the fix and the run or test that covers
it. Figures quoted in the cover column come from the runs named in the
README's results table.

2 First review
==============

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Cs1 and Cb on the REFP and REFN pins while the flash and 3-bit DAC use
       taps behind the disconnect switches: the stage-2 DAC span is short by
       2 Rsw/Rstring, the stage-1 error leaks with first-order shaping only,
       and SNDR crosses 56 dB near 3.6% span error.
     - high
     - Every DAC level, Cs1 and Cb included, comes from the string taps
       TAP0 and TAP28 inside the switches (spice/string.spice,
       spice/mod.spice). Each switch is under 50 ohm at ss -40 C.
     - The dc bench measures TAP28 - TAP0 and decodes against it. The model
       bench that prints the span ratio and the 3% known-answer model test
       are not built yet (signoff/pending, model).
   * - R2
     - No trustworthy CMFB charge at wake-up: a switched-capacitor CMFB with
       r = 1/4 needs 19 cycles to remove a 0.6 V error, which fails 1 us.
     - high
     - EN starts the bias at once and only the synchronized PD turns blocks
       off. RST holds the integrators in precharge for 4.5 cycles after
       EN is synchronized (spice/clkgen.spice), with CMC at VBC and the
       refresh capacitors at VCM - VBC (spice/cmfb.spice). Refresh to main
       ratio is 0.66.
     - wake bench from the power-down operating point with no .ic, EN 5 ns
       after a CLK edge, every corner (row wake). The entry run prints the
       shortest phase pulse (wake.min_phase_ns).
   * - R3
     - With c = 1, I2 reached 8/7 of the reference and clipped the OTA at
       1.62 V -40 C with a 3 sigma latch offset.
     - medium
     - a = 1, b = c = 1/2 with half-scale flash thresholds on the 28-segment
       string (spice/int2_sc.spice, spice/mod.spice).
     - ota bench gain at 0.9 +/- 0.25 V a side (project row
       ota_swing_gain). Model SNDR at ss with the clip is not built yet.
   * - R4
     - Settling budget without the bottom-plate kick, cap high and the
       cold bias current: 26.5 ns at gm 0.45 mS, over 25 ns. A summing node
       at VSS would be kicked below ground.
     - high
     - OTA sized for about 80 uA of slew a side and gm above 0.65 mS at
       ss with the bias at 0.65 of typical. Summing nodes at VCMI (0.36 to
       0.44 V from the bias cell).
     - settle bench from the P2D edge at nine corner and temperature points
       (row settle), with the step error printed (settle.step_error_pct).
   * - R5
     - STB timed from P2's fall could precede the end of P2D at ff, so the
       DAC selects would swap while a bottom plate is still connected.
     - medium
     - STB = NOR(P2, P2D delayed by one cell), so it rises after P2D
       itself has fallen (spice/clkgen.spice).
     - settle bench prints t(STB rise) - t(P2D fall), held at 0.2 ns or
       more by the project row stb_gap.
   * - R6
     - In the hold gap after P2 falls the OTA sees beta 0.95 and 0.37 pF,
       about 44 degrees where P1 has 60.
     - medium
     - The OTA holds 60 degrees in P2, P1 and the gap. Short NMOS
       cascodes (L 0.25) keep the folding pole high.
     - ota bench reports the worst of the three states (row ota_pm) at nine
       points.
   * - R7
     - 1,200 BSIM4 instances at 5 to 6 s a cycle put a 512-cycle sine run
       past the default 30-minute run limit.
     - high
     - Whole-modulator runs were timed first (doc/timing.rst). The sine
       record is 256 cycles, and each long bench sets minutes to twice its
       measured need.
     - doc/timing.rst and the per-run times of the full signoff run.

3 Second review
===============

The cases of the second review are listed below, with what was found.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The decoded mean telescopes the stage-2 terms, so a stage 2 that is
       stuck at ss or ff still passes dc_error (0.78% FS at most) and the
       sine runs at tt only.
     - high
     - The dc bench checks every cycle's I2 step against
       I2[n+1] = I2[n] + a I1[n] - b y1[n] - c y2[n] and every flash code
       against I2 (sevdel/bench_dc.py). Flash codes within half an LSB of
       a threshold are not judged. The first run of this check found the
       flash thresholds pulled in by up to 150 mV by kickback, which the
       latch's dummy devices now cancel (doc/design_notes.rst).
     - project row stage2 (dc.stage2_errors = 0) at every corner;
       tests/test_modulator_posts.py plants a stuck T4 and expects the
       check to fail. The row is not met yet (11 to 40 of 256 cycles) and
       stands in signoff/pending.
   * - C2
     - OTA gain and phase margin are judged on the schematic only, while
       the drawn core is signed off on its settling row.
     - medium
     - Not built yet. The ota bench will run on the extracted core in the
       analog configuration with ota_gain, ota_pm and ota_cm_pm beside
       settle.
     - signoff/pending (core-layout).
   * - C3
     - The wake precharge shorted Cf and left the PMOS pair at 0.9 V
       input common mode, so the CMFB did not start from a working OTA.
     - high
     - During RST the summing nodes are tied to VCMI and the outputs to
       VCM, so each Cf holds VCM - VCMI (spice/int1_sc.spice,
       spice/int2_sc.spice).
     - wake bench (row wake) at every corner.
