=======================================
Sevdel block benches at crossed corners
=======================================

1 Corners
=========

The locked corners of the sign-off pair slow transistors with the low
supply, cold and high resistors and capacitors (ss, 1.62 V, -40 C), and
fast transistors with the high supply, hot and low resistors and capacitors
(ff, 1.98 V, 85 C). The specification's ranges (supply 1.62 to 1.98 V,
temperature -40 to 85 C) also allow the crossings of those settings. Each
block's shortest bench was run once at six crossed corners, outside the
sign-off and outside CI, to find a block that works only along the locked
diagonal. The locked corners are unchanged.

The crossed corners are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ss_hv
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ff_lv
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_rchi
     - ff
     - 1.98 V
     - 85 C
     - high
   * - ss_rclo
     - ss
     - 1.62 V
     - -40 C
     - low

The ota, settle, settle2 and start rows sweep temperature (-40, 27 and
85 C) at every corner, so for those benches the corner's own temperature
does not apply. There ss_hot is the locked ss corner and ff_cold the locked
ff corner, and the new crossings are ss_hv, ff_lv, ff_rchi and ss_rclo.

2 Runs
======

The runs used a configuration of kind models with the six corners above,
the specification's and the project's rows of these benches, and the
benches and cells of the sign-off configuration unchanged. Every block was
simulated on its schematic, as the schematics stood in the working tree
that became commit a9d909f (the VBC buffer of the OTA was lengthened after
these runs). The OTA's top and cascode bias branches were later given four
and two times their current with their diodes widened in proportion, and
P2 now starts two delay cells earlier (design notes 23 and 24); the bias
levels are unchanged by construction, and the crossed-corner runs were not
repeated on that revision. Each bench was run at each
corner with the command below, on 20 December 2026 between 05:04 and
05:32 UTC, two runs at a time::

    signoff sim build/scratch/cross.toml BENCH --corner NAME --out build/scratch/cross_BENCH_NAME

The latch, string and caps runs add ``--samples 0``, so they are nominal runs
without mismatch. The 48 runs all completed. The ota run at ss_rclo exited
with 1 because a row was missed (section 4), and every other run exited
with 0.

3 Results
=========

The table gives every figure that the benches printed, at every crossed
corner, with the limit of its row and whether the row holds there. Rows
marked "no row" print a figure that no row judges. A temperature of
"corner" means the corner's own.

.. list-table::
   :header-rows: 1

   * - Figure
     - Temperature
     - Limit
     - ss_hot
     - ss_hv
     - ff_cold
     - ff_lv
     - ff_rchi
     - ss_rclo
     - Result
   * - ota.gain_db
     - -40 C
     - at least 60 dB
     - 70.12
     - 73.36
     - 72.95
     - 68.71
     - 73.43
     - 67.41
     - met
   * - ota.gain_db
     - 27 C
     - at least 60 dB
     - 68.47
     - 72.13
     - 71.36
     - 66.33
     - 71.99
     - 65.65
     - met
   * - ota.gain_db
     - 85 C
     - at least 60 dB
     - 66.87
     - 71.03
     - 69.95
     - 63.92
     - 70.81
     - 63.65
     - met
   * - ota.swing_gain_db
     - -40 C
     - at least 60 dB
     - 65.97
     - 69.63
     - 71.96
     - 66.69
     - 72.71
     - 59.12
     - missed at ss_rclo
   * - ota.swing_gain_db
     - 27 C
     - at least 60 dB
     - 65.33
     - 69.17
     - 70.32
     - 63.36
     - 71.24
     - 59.38
     - missed at ss_rclo
   * - ota.swing_gain_db
     - 85 C
     - at least 60 dB
     - 63.13
     - 68.65
     - 68.84
     - 61.46
     - 70.02
     - 57.86
     - missed at ss_rclo
   * - ota.pm_deg
     - -40 C
     - at least 60 deg
     - 73.59
     - 72.94
     - 73.66
     - 74.2
     - 74.01
     - 73.29
     - met
   * - ota.pm_deg
     - 27 C
     - at least 60 deg
     - 75.93
     - 75.29
     - 75.36
     - 76.19
     - 75.79
     - 75.35
     - met
   * - ota.pm_deg
     - 85 C
     - at least 60 deg
     - 76.58
     - 75.85
     - 75.69
     - 76.63
     - 76.15
     - 76.24
     - met
   * - ota.cm_pm_deg
     - -40 C
     - at least 45 deg
     - 81.16
     - 77.68
     - 75.62
     - 77.87
     - 72.58
     - 82.98
     - met
   * - ota.cm_pm_deg
     - 27 C
     - at least 45 deg
     - 79.43
     - 76.99
     - 76.09
     - 77.97
     - 72.84
     - 82.26
     - met
   * - ota.cm_pm_deg
     - 85 C
     - at least 45 deg
     - 78.74
     - 76.55
     - 76.17
     - 78.33
     - 72.94
     - 82.09
     - met
   * - settle.t_ns
     - -40 C
     - at most 25 ns
     - 20.668
     - 15.681
     - 9.356
     - 11.928
     - 14.113
     - 14.955
     - met
   * - settle.t_ns
     - 27 C
     - at most 25 ns
     - 20.536
     - 15.982
     - 9.886
     - 12.657
     - 14.688
     - 14.949
     - met
   * - settle.t_ns
     - 85 C
     - at most 25 ns
     - 20.853
     - 16.447
     - 10.449
     - 13.4
     - 15.315
     - 15.365
     - met
   * - settle.stb_gap_ns
     - -40 C
     - at least 0.2 ns
     - 1.2243
     - 0.7282
     - 0.5355
     - 0.8229
     - 0.5349
     - 1.2259
     - met
   * - settle.stb_gap_ns
     - 27 C
     - at least 0.2 ns
     - 1.1382
     - 0.749
     - 0.5502
     - 0.7956
     - 0.5549
     - 1.1391
     - met
   * - settle.stb_gap_ns
     - 85 C
     - at least 0.2 ns
     - 1.1201
     - 0.7421
     - 0.5813
     - 0.7798
     - 0.5796
     - 1.1313
     - met
   * - settle.step_error_pct
     - -40 C
     - no row
     - 0.193
     - 0.086
     - 0.1929
     - 0.0339
     - 0.1939
     - 0.0816
     - no row
   * - settle.step_error_pct
     - 27 C
     - no row
     - 0.1385
     - 0.0604
     - 0.1547
     - 0.1268
     - 0.2093
     - 0.0638
     - no row
   * - settle.step_error_pct
     - 85 C
     - no row
     - 0.194
     - 0.1579
     - 0.1517
     - 0.1611
     - 0.1493
     - 0.1118
     - no row
   * - settle2.c_error_pct
     - -40 C
     - at most 0.5 %
     - 0.3495
     - 0.0468
     - 0.0264
     - 0.0279
     - 0.0138
     - 0.115
     - met
   * - settle2.c_error_pct
     - 27 C
     - at most 0.5 %
     - 0.2819
     - 0.0265
     - 0.0288
     - 0.0331
     - 0.025
     - 0.076
     - met
   * - settle2.c_error_pct
     - 85 C
     - at most 0.5 %
     - 0.3244
     - 0.0125
     - 0.0241
     - 0.0666
     - 0.0493
     - 0.1511
     - met
   * - settle2.t_ns
     - -40 C
     - no row
     - 22.133
     - 17.157
     - 11.699
     - 14.288
     - 17.318
     - 17.125
     - no row
   * - settle2.t_ns
     - 27 C
     - no row
     - 22.167
     - 18.303
     - 12.663
     - 14.995
     - 17.968
     - 16.882
     - no row
   * - settle2.t_ns
     - 85 C
     - no row
     - 22.458
     - 19.189
     - 13.346
     - 15.564
     - 18.961
     - 17.27
     - no row
   * - start.t_us
     - -40 C
     - at most 1 us
     - 0.0077
     - 0.0087
     - 0.0026
     - 0.0011
     - 0.0077
     - 0.0023
     - met
   * - start.t_us
     - 27 C
     - at most 1 us
     - 0.0056
     - 0.007
     - 0.0008
     - 0
     - 0.0059
     - 0.0005
     - met
   * - start.t_us
     - 85 C
     - at most 1 us
     - 0.0038
     - 0.0053
     - 0
     - 0
     - 0.0042
     - 0
     - met
   * - latch.offset_mv
     - corner
     - sigma at most 15 mV
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - not judged
   * - dac3.code_errors
     - corner
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - dac3.worst_mv
     - corner
     - no row
     - 0.294
     - 0.346
     - 0.434
     - 0.236
     - 0.204
     - 0.19
     - no row
   * - string.inl_pct
     - corner
     - at most 0.3 %
     - 3e-05
     - 0
     - 0
     - 2e-05
     - 2e-05
     - 0
     - met
   * - string.span_ratio
     - corner
     - no row
     - 0.99432
     - 0.99617
     - 0.99667
     - 0.99457
     - 0.99695
     - 0.99335
     - no row
   * - caps.g1
     - corner
     - no row
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - no row
   * - caps.a
     - corner
     - no row
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - no row
   * - caps.b
     - corner
     - no row
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - no row
   * - caps.c
     - corner
     - no row
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - no row
   * - caps.ratio_error_pct
     - corner
     - at most 0.5 %
     - 8e-05
     - 0.00015
     - 7e-05
     - 2e-05
     - 5e-05
     - 0.00012
     - met

Every row holds at every crossing except ota_swing_gain at ss_rclo. The
narrowest margins elsewhere are the same row at ff_lv and 85 C (61.46 dB,
also 1.62 V with low resistors) and settle2_c at ss_hot and -40 C (0.35%
against 0.5%), which is the locked ss corner. The settling time is longest at
ss_hot (20.85 ns at 85 C), and the strobe gap is shortest at ff_cold and
ff_rchi (0.53 ns at -40 C).

The latch offset of a nominal run is zero within the 0.25 mV step of the
ramp, because the latch is symmetric without mismatch. It shows that the
latch decides at every crossing, but it is not the sigma that the
latch_offset row judges. A start time of 0 means that both bias currents
were within 1% of final by the end of the supply ramp. The string span
ratio is the tap span over REFP - REFN. Its lowest value, 0.99335 at
ss_rclo, is a full-scale shrink of 0.67%, inside the 0.7% that the
disconnect switches are allowed in the architecture's budgets (Sevdel
Architecture, section 4).

4 Missed row
============

The OTA gain with the outputs at 0.9 +/- 0.25 V a side (row ota_swing_gain,
at least 60 dB) is missed at ss_rclo at all three temperatures: 59.12 dB at
-40 C, 59.38 dB at 27 C and 57.86 dB at 85 C. The balanced DC gain at the
same corner is 63.65 to 67.41 dB and holds its row.

Operating points of the swing copy of the OTA (XOP in the ota bench, with
OUTP near 1.12 V and OUTN near 0.62 V) were taken at -40 C and 85 C at
ss_rclo and at ss_hot, from a copy of each run's deck with an operating
point in place of the AC runs (``ngspice -b run.sp`` in
build/scratch/cross_diag_ss_rclo, cross_diag_ss_rclo_cold,
cross_diag_ss_hot and cross_diag_ss_hot_cold, on 20 December 2026 between
05:34 and 05:37 UTC). The two corners differ only in the resistor and
capacitor corner. The bias current is from the start runs at the same
corner and temperature. The table compares them.

.. list-table::
   :header-rows: 1

   * - Quantity
     - ss_hot, -40 C
     - ss_rclo, -40 C
     - ss_hot, 85 C
     - ss_rclo, 85 C
   * - Bias current IB1 (start bench)
     - 7.10 uA
     - 10.04 uA
     - 9.40 uA
     - 13.34 uA
   * - Output cascode current, one side (XMNC1)
     - 119 uA
     - 172 uA
     - 174 uA
     - 247 uA
   * - Folding node FN
     - 0.532 V
     - 0.544 V
     - 0.455 V
     - 0.471 V
   * - NMOS cascode XMNC1 on the low output, Vds and Vdsat
     - 0.089 V, 0.064 V
     - 0.077 V, 0.074 V
     - 0.172 V, 0.105 V
     - 0.155 V, 0.119 V
   * - NMOS cascode XMNC1, gds
     - 0.34 mS
     - 0.84 mS
     - 0.17 mS
     - 0.36 mS
   * - PMOS cascode gate VCP
     - 0.171 V
     - 0.117 V
     - 0.225 V
     - 0.155 V
   * - PMOS top source XMPTOP2, Vsd and Vdsat
     - 0.207 V, 0.136 V
     - 0.231 V, 0.159 V
     - 0.300 V, 0.205 V
     - 0.325 V, 0.239 V
   * - PMOS cascode XMPC2 on the high output, Vsd and Vdsat
     - 0.291 V, 0.105 V
     - 0.268 V, 0.122 V
     - 0.192 V, 0.157 V
     - 0.167 V, 0.185 V
   * - PMOS cascode XMPC2, gds
     - 0.025 mS
     - 0.041 mS
     - 0.12 mS
     - 0.44 mS

The constant-gm bias is set by a res_high_po resistor, so low resistors
raise every OTA current by about 40%, and the saturation voltages of the
output stack grow with it. At 1.62 V that leaves no room for the 0.25 V
swing. At -40 C the boosters hold the folding node at 0.54 V, and the
NMOS cascode on the low output keeps only 3 mV over its Vdsat, with
2.5 times the output conductance of ss_hot. At 85 C the PMOS cascode on the
high output is in triode (Vsd 18 mV below Vdsat), with almost four times
the output conductance of ss_hot. The locked corners do not show this,
because ss pairs the low supply with high resistors, which lower the
current, and ff pairs low resistors with 1.98 V. Note that the locked ss
corner itself keeps only 25 mV over Vdsat on the NMOS cascode at -40 C.

At ff_lv and 85 C, the other corner with 1.62 V and low resistors, the
same PMOS cascode is in triode too (Vsd 0.125 V against Vdsat 0.184 V, with
the outputs at 1.18 V and 0.68 V, build/scratch/cross_diag_ff_lv, 05:36
UTC), and the row holds there by 1.46 dB.

5 Runs not made
===============

The runs below were not made at the crossed corners, so their rows are not
checked there.

.. list-table::
   :header-rows: 1

   * - Bench
     - Rows left unchecked
     - Reason
   * - dc, sine, wake
     - dc_error, agreement, stage2, cm_gap, tran_sine, wake, wake_fast, power, pd_current
     - whole-modulator transients of 10 to 40 minutes a run
   * - flash
     - flash_static
     - 20-minute bench, not among the short block benches
   * - latch, string, caps with mismatch
     - latch_offset, latch_offset_corners, and the mismatch samples of string_inl and cap_ratio
     - only nominal runs were made (``--samples 0``), so the 30-sample sigma and the five samples were not simulated
   * - model
     - sndr, sndr_stretch
     - the model and its bench are not built
   * - logic, flow
     - logic_fail, logic_reset, flow_drc, flow_setup, flow_hold
     - no corner bears on them (Icarus, and the flow's own slow and fast corners)

The string_inl and cap_ratio figures above are nominal values judged
against the row's limit. The row itself holds five mismatch samples, which
were not run.

6 Stage 2 under mismatch
========================

Row stage2_mismatch holds the stage-2 check of the dc bench (every cycle
of the 256-cycle record against the stage-2 equations and the flash
thresholds) at zero on two fixed-seed mismatch samples at ss, in CI. The
same two samples at tt and ff run outside CI, because six more 30-minute
whole-modulator runs would take .ci/run past an hour. They were run on
the circuit of commit 1fdb905, with the extracted core, on 20 December
2026 with the command below (the nominal run that the command adds was
stopped, because rows stage2 and dc_error run it in CI)::

    signoff sim signoff/sevdel.toml dc --corner CORNER --samples 2 --out build/signoff/dc-mismatch-CORNER

The table lists the figures of the two samples at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - stage2_errors
     - Decoded error, % FS
     - Worst wrong flash decision, mV
     - rms of wrong decisions, mV
     - cm_gap_mv
   * - tt
     - 0 and 0
     - 0.088 to 0.245
     - 17.0 to 26.5
     - 6.9 to 11.6
     - 8.3 to 25.0
   * - ff
     - 0 and 0
     - 0.034 to 0.244
     - 18.3 to 22.6
     - 6.1 to 8.4
     - 3.7 to 30.0

In CI the two ss samples gave 0 and 0 in the run of commit 1fdb905. The
run of commit 7592f45, whose one added inverter moved every later mismatch
draw, gave 1 and 0: in its first sample one flash decision was 37.9 mV
from its threshold, with the I2 common mode 30.5 mV above the taps'
mid-point (design note 27); row stage2_mismatch is open.

Every cycle obeys the stage-2 equations in all four runs at tt and ff. The rms of the
wrong flash decisions stays under the 15 mV budget of the architecture's
section 4. The common-mode gap grows to 25 and 30 mV with mismatch, from
the random offset of the VBC buffer and the replica, against 5 mV static
in row cm_gap, which is judged on the nominal runs and is open
(signoff/pending).
