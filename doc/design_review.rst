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
       check to fail. The first cut missed it (11 to 40 of 256 cycles); it
       is met at tt, ss and ff since the third review (D1 to D3).
   * - C2
     - OTA gain and phase margin are judged on the schematic only, while
       the drawn core is signed off on its settling row.
     - medium
     - The core (ota, cmfb, int1_sc) is drawn by layout/core.py. The
       analog configuration signoff/core.toml runs the ota and settle
       benches on its extracted netlists. The whole-part benches of
       signoff/sevdel.toml simulate the same extraction with its fingers
       merged (design note 22).
     - rows settle, ota_gain, ota_pm and ota_cm_pm of signoff/core.toml at
       nine points; the planted layout fault cf1_unit_swapped.
   * - C3
     - The wake precharge shorted Cf and left the PMOS pair at 0.9 V
       input common mode, so the CMFB did not start from a working OTA.
     - high
     - During RST the summing nodes are tied to VCMI and the outputs to
       VCM, so each Cf holds VCM - VCMI (spice/int1_sc.spice,
       spice/int2_sc.spice).
     - wake bench (row wake) at every corner.

4 Review of the first transistor cut
====================================

The first transistor cut was reviewed on its dc runs, with two 80-cycle
runs at ss beside them. The findings, their fixes and the runs that cover
them are listed below. Where a figure is given, the run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - dac3 selected level j for T(j) high and T(j+1) low, while the
       logic counts the ones of T. A bubble selected two taps at once,
       and every I2 step off the equation by more than 25 mV fell on such
       a cycle.
     - high
     - dac3 counts the ones of T with four full adders of the kit and
       decodes the count, so every code, bubbles included, gets the level
       of its count and never two taps (spice/dac3.spice).
     - dac3 bench: all 128 codes against TAP(4k) and TAP(28-4k), row
       dac3_codes = 0 at every corner (tests/test_post_dac3.py plants a
       highest-one decoder and a one-LSB slip).
   * - D2
     - The strobe edge took about 3 ns at ss on one buf_4, P1D rose inside
       it, and the tap and I2 common modes swung by up to 160 mV while the
       flash decided.
     - high
     - Each latch drives its own strobe from a buf_4 (edge under 0.3 ns).
       P1 waits two more delay cells, so P1D rises about 2.5 ns after the
       strobe at ss. The dac3 selects are off from the fall of P2D to the
       rise of P1D. Every flash and DAC tap carries 1 pF of MIM
       decoupling (spice/latch.spice, spice/clkgen.spice, spice/dac3.spice,
       spice/string.spice).
     - dc bench prints the I2-to-tap common-mode gap at the strobe
       (cm_gap_mv, row cm_gap) and its largest value in the window
       (cm_gap_window_mv); row stage2 at every corner.
   * - D3
     - At reltol 1e-3 the flash made misses that went away at 1e-4.
     - high
     - 24-cycle runs of the dc deck at ss (latch without input
       resistors): 9 wrong decisions, the worst 44.5 mV off its threshold
       and one bubble at 1e-3; 3 and at most 8.4 mV at 3e-4; 2 and at most
       9.7 mV at 1e-4. The whole-modulator decks run at 3e-4, the loosest
       setting at which the misses stop changing.
     - doc/timing.rst.
   * - D4
     - A fit of the I2 steps gave c = 0.484 to 0.490 at ss.
     - medium
     - The settle2 bench found c 1.0% short at ss with the flash as load.
       The lvt gates in series with Cc (W 1 and 2 um in dac3 and int2_sc)
       sit near threshold at mid-rail at 1.62 V and -40 C. They and the Ca
       gates now have the stage-1 size (W 4 and 8 um), which leaves c
       0.28 to 0.35% short at ss on the schematic core. On the extracted
       core c is 0.59 to 0.77% short at ss: the summing-node error
       decays with a 4.5 ns closed-loop time constant and about half of
       what is left at the end of P2 is the static error of the finite
       gain. Three attempts on the extracted core (design notes 23 and
       24): the bias lines that slewed after power-down (first step after
       wake 2.12% short, now 0.77%), P2 one delay cell after P1D instead
       of three (0.68%), and 1.5 and 2 times the stage-2 bias current
       (0.63% and 0.77%, not kept). The row stays open at 0.68%.
     - settle2 bench, row settle2_c (at most 0.5%) at nine points,
       open in signoff/pending.
   * - D5
     - The integrator common mode ended 13 mV low at ss and 14 mV high at
       ff, and the wake at ss was slow.
     - medium
     - Three causes were found. The kit's ss and ff models give a single
       finger a different current from a finger of a 28-finger device
       (5.1% less for the fixed sinks at ss), so the 1/28 replica set VBR
       18.6 mV high at ss on the schematic. The drawn OTA is extracted
       finger by finger, and every whole-part bench now simulates the
       extracted core (with its fingers merged, design note 22). On it
       the OTA needs a CMC within 1.4, 5.6 and 2.0 mV of VBC at tt, ss and
       ff (DC sweeps, against 1.4, 12.8 and 13.6 mV on the schematic); the
       rest is the VBC buffer's systematic offset, because its pair works
       at drain voltages 0.39 V apart at ss. A 2 um buffer left 4.3 mV
       but slowed the wake, and 4 um broke a drawing rule, so the buffer
       stays at 1 um. The slow wake had a third
       cause (design note 23): the top and cascode bias lines slewed for
       about 250 ns after power-down on 10 uA, and the replica had no top
       current until they arrived. Those branches now carry 40 and 20 uA,
       and the wake at ss on the extracted core fell from 0.98 to 0.66 us.
       The stage-2 servo of D6 takes the buffer's offset out of the I2
       common mode; it now samples the common mode at the strobe (design
       notes 28 and 46 to 48). In CI22 cm_gap is 4.486, 3.65 and 1.416 mV
       at tt, ss and ff, the most at the first strobe of the record at
       tt, and the wake at ss is 0.627 us.
     - dc bench, row cm_gap; wake bench, rows wake and wake_fast.
   * - D6
     - Under mismatch at ss, one of two fixed-seed samples put the I2
       common mode 30.5 mV above the taps' mid-point, and one flash
       decision came out 37.9 mV from its threshold, past the stage-2
       check's guard (CI run of 7592f45, design note 27).
     - high
     - The gap came from the random offset of the replica and the VBC
       buffer, which the two-pair latches turn into threshold shifts
       (R10). spice/cmservo.spice now sets the reference of the stage-2
       CMFB: it compares the I2 common mode with TAP14 and moves VCMR
       until they agree (design notes 28 and 29). The servo is the last
       block of the netlist, so the mismatch draws of the earlier blocks
       are those of the failing run. The two ss samples now give 0 and 0,
       with the worst wrong decision 23.9 mV and 11.7 mV rms. In the second
       sample the servo reaches the end of its range at ss and leaves I2
       26 mV below the taps; that is listed in signoff/pending
       (servo-range-ss).
     - dc bench under mismatch, row stage2_mismatch; make dc-mismatch at
       tt and ff (doc/corners.rst).

5 Review of the revised plan
============================

The cases raised on the revised plan are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - dac3 gated by the P1D level alone would leave Cc without its level
       in P2D.
     - high
     - The selects are enabled by P1D or P2D (an or2 in dac3).
     - dac3 bench; row settle2_c, where Cc takes its level in P2D.
   * - R9
     - A trustworthy tolerance makes the ss dc run too long for CI.
     - high
     - reltol 3e-4 (D3). The dc and sine runs start first, because the
       locked file lists their rows first, and the two stage2_mismatch
       samples start with them from a configuration of their own,
       signoff/mismatch.toml. CI took 77 minutes (CI14), 117.5 (CI15)
       and 99.5 (CI16) on the same machine, against a target of 60 and a
       limit of 120, and the project's CI run of 4a9c00d failed one second
       inside that limit. On a later machine CI19 and CI20 took 33.1 and
       35.5 minutes, and CI22 66.4 minutes for the same number of time
       steps (doc/timing.rst, section 18). The core's benches now have CI's own 120 minutes, so
       its niced runs can no longer time out before CI's own wall. The run is
       bound by its work: the target needs the whole-modulator runs about
       a third shorter, through fewer logic transistors, and stays open
       (ci-time, doc/timing.rst, section 14; design note 43).
     - the time of the .ci/run recorded in doc/timing.rst.
   * - R10
     - The I2-to-tap common-mode gap moves the outer thresholds by 0.6 to
       0.8 mV a mV.
     - medium
     - Row cm_gap holds the static gap at the strobe at 5 mV. The dynamic
       gap is printed as cm_gap_window_mv.
     - dc bench at every corner.
   * - R11
     - Stage-1 leakage at ss above its 0.5% budget line.
     - medium
     - As D4.
     - row settle2_c.
   * - R12
     - A zero-miss stage2 row with a 15 mV rms flash would fail half the
       time.
     - not adopted
     - Transient runs carry no device noise and the mismatch runs use
       fixed seeds, so the row stays. The dc bench prints the worst and
       rms distance of wrong decisions (flash_worst_mv, flash_rms_mv).
     - dc bench.

6 Review of the drawn core
==========================

A review of the circuit against its netlists and the data of the
fresh-clone CI run of commit f0437b3 raised the cases below. D9 is carried
by the real-number model, whose stage decks step one path at a time, and
D10 and D11 by the work on loop stability and the datasheet that follows
it. All three are listed in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D7
     - In the nominal wake at ss both output common modes rose to 1.18 to
       1.24 V while RST tied them to VCM and were 0.12 V high when RST
       fell. The servo starts only when HOLD falls, and its second stage
       had a gain of 0.16 at ss. With a replica offset of the size the ss
       mismatch samples need, the wake took 1.06 to 1.11 us.
     - high
     - The cause was found inside the drawn OTA and CMFB (design note
       35): the top sources start before VBR and VBC, so CMC, tied to VBC
       by RST, leaves the sinks off, and a settled VBC error reaches the
       outputs three times over. The fix needs the OTA and CMFB redrawn
       and is open (wake-precharge). A servo with -316 to +114 mV of range
       at ss woke in 1.312 us and was withdrawn (design note 36). On the
       logic of the project's own gates (design note 39), whose new
       devices draw new fixed-seed samples, the two ss mismatch samples
       wake in 0.964 and 0.732 us (CI11), the same samples in 0.879 and
       0.664 us at tt and 0.776 and 0.527 us at ff, and a four-sigma
       replica offset either way in 0.988 and 0.984 us at ss, but with the
       servo at the ends of its range and the I2 common mode 57 mV above
       and 51 mV below VCM (servo-range-ss, open). A third servo, with
       -116 to +103 mV of range at ss, took those two wakes to 1.26 us and
       the two samples to 1.12 and 1.33 us, because HOLD ends 0.74 us
       after EN, and was not kept (design note 41). The servo's range can
       be used within 1 us only once the precharge holds and HOLD can end
       earlier. The outputs of int1 still leave VCM by 0.28 to 0.49 V
       during RST (D14).
     - wake bench: rst_cm1_mv and rst_cm2_mv; rows wake, wake_fast,
       wake_mismatch and wake_mismatch_fast (two samples at ss); design
       run with replica_offset.
   * - D8
     - The settle row was timed against I1 at the end of P2. At ss and
       85 C the output was still 0.72 to 0.81 mV from its settled value
       there, and against that value the step took 24.55 to 24.93 ns.
     - high
     - The settle and settle2 benches hold one P2 of each sign two clock
       periods longer and time the step against I1 (I2) at the end of it,
       and fail when it still moves (design notes 31 to 33). On 10 uA the
       drawn core took 25.02 ns at ss and 85 C. OTA1 now runs on 15 uA,
       which gives 22.313 ns in the whole part and 22.312 ns on the
       wired core int1 alone at ss and 85 C (CI19), at least 2.6 ns of
       margin; 17.5 uA cost the swing gain, so the plan's 17 ns
       needs a redrawn OTA.
     - settle bench in both configurations, row settle at nine points;
       known-answer tests of the measurement with the settled value
       beyond the window.
   * - D9
     - Cancellation is gated on c alone, which mostly cancels in the
       leakage 1 - a g1/c, while g1 and a are not gated.
     - medium
     - Carried by the model: its stage decks give g1, a, b and c one path
       at a time, and a row will hold the leakage within 0.5%. settle2_c
       stays printed as out of reach with its three recorded attempts.
     - model bench (signoff/pending, model).
   * - D10
     - The stability of the stage-2 servo loop and of the VBC and VCMI
       buffers is never shown.
     - medium
     - Carried by the next step: a loop-gain or step bench of each loop at
       every corner and temperature, with a row.
     - signoff/pending, loop-stability.
   * - D11
     - The power-down current is read only before the first enable.
     - medium
     - Carried by the next step: read it after EN falls as well and print
       the larger.
     - signoff/pending, pd-after-burst.
   * - D12
     - The core was three unwired leaves, so no LVS or simulation held its routing.
     - medium
     - int1 drawn, wired and simulated extracted, in the core and in the whole part (design notes 44 and 45).
     - int1 in signoff/core.toml and signoff/blocks.toml.
   * - D13
     - Two README figures held only under their bench's conditions: swing gain with CMC fixed, wake at one EN phase.
     - low
     - The rows name their conditions, and the wake figure is called no bound.
     - README results table.
   * - D14
     - On the wired int1 two of eight ss mismatch samples woke in 1.19 and 1.69 us.
     - high
     - Hold switch that conducts at ss, stronger I2 precharge switches, HOLD three edges, CH 2.4 pF (design note 45).
     - make wake-mismatch; row wake_mismatch.
   * - D15
     - On 24 ss mismatch samples two woke in 1.61 and 1.89 us, three more with an input.
     - high
     - Servo samples CM2 and the mid-point on switched capacitors; proportional and integral loop (design note 46).
     - make wake-mismatch; rows wake_offset and wake_offset_input.
   * - D16
     - A part at ss drawn outside the project's samples woke in 1.06 to 1.24 us: its servo overshot when HOLD fell.
     - high
     - First-stage inputs tied in HOLD, RST sink removed, CH 2.0 pF, RZ 78 kohm, CY 0.4 pF (design notes 47 and 48).
     - Row wake_servo_gain; make wake-mismatch; row cm_gap.
