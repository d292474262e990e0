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
benches and cells of the sign-off configuration unchanged, so the core
(ota, cmfb and int1_sc) is simulated on its merged extraction and the other
blocks on their schematics. Each bench was run at each corner with the
command below, two runs at a time::

    signoff sim build/scratch/cross/cross.toml BENCH --corner NAME --out build/scratch/cross/run_BENCH_NAME

The latch, string and caps runs add ``--samples 0``, so they are nominal runs
without mismatch. All 48 runs were first made on 20 December 2026 between
05:04 and 05:32 UTC, on the schematics of commit a9d909f, and made again
on the circuit of this revision: start, latch, string, caps and dac3
between 21:35 and 21:40 UTC (those blocks have not changed since), ota
between 22:09 and 22:14 UTC after XMPCQ was narrowed (design note 30),
and settle and settle2 between 22:53 and 23:12 UTC with the stage-2
servo in place (design note 28). Section 3 gives the second set. Every
run completed; the settle2 run at ss_hot exited with 1 because row
settle2_c was missed there (section 4), and every other run exited with 0.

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
     - 75.75
     - 81.61
     - 80.3
     - 74.2
     - 81.32
     - 70.93
     - met
   * - ota.gain_db
     - 27 C
     - at least 60 dB
     - 73.18
     - 79.39
     - 77.69
     - 70.69
     - 79.11
     - 68.64
     - met
   * - ota.gain_db
     - 85 C
     - at least 60 dB
     - 69.69
     - 77.23
     - 75.15
     - 66.31
     - 77.09
     - 64.95
     - met
   * - ota.swing_gain_db
     - -40 C
     - at least 60 dB
     - 70.63
     - 77.87
     - 77.7
     - 70.07
     - 79.47
     - 63.82
     - met
   * - ota.swing_gain_db
     - 27 C
     - at least 60 dB
     - 68.22
     - 76.01
     - 74.65
     - 66.92
     - 77.24
     - 62.71
     - met
   * - ota.swing_gain_db
     - 85 C
     - at least 60 dB
     - 66.73
     - 72.26
     - 70.76
     - 64.79
     - 74.89
     - 61.63
     - met
   * - ota.pm_deg
     - -40 C
     - at least 60 deg
     - 71.05
     - 70.12
     - 70.97
     - 71.68
     - 70.94
     - 71.06
     - met
   * - ota.pm_deg
     - 27 C
     - at least 60 deg
     - 73.52
     - 72.86
     - 73.23
     - 73.98
     - 73.32
     - 73.28
     - met
   * - ota.pm_deg
     - 85 C
     - at least 60 deg
     - 74.83
     - 73.66
     - 73.95
     - 75.46
     - 74.07
     - 74.73
     - met
   * - ota.cm_pm_deg
     - -40 C
     - at least 45 deg
     - 84
     - 81.03
     - 81.29
     - 83.64
     - 79.04
     - 86.09
     - met
   * - ota.cm_pm_deg
     - 27 C
     - at least 45 deg
     - 83.13
     - 80.89
     - 81.48
     - 83.43
     - 78.83
     - 86.03
     - met
   * - ota.cm_pm_deg
     - 85 C
     - at least 45 deg
     - 83.39
     - 80.93
     - 81.71
     - 84.14
     - 78.74
     - 86.37
     - met
   * - settle.t_ns
     - -40 C
     - at most 25 ns
     - 22.808
     - 17.897
     - 14.341
     - 14.081
     - 16.175
     - 17.226
     - met
   * - settle.t_ns
     - 27 C
     - at most 25 ns
     - 23.036
     - 18.411
     - 14.342
     - 14.936
     - 16.982
     - 17.608
     - met
   * - settle.t_ns
     - 85 C
     - at most 25 ns
     - 23.889
     - 18.979
     - 14.341
     - 16.057
     - 17.74
     - 18.644
     - met
   * - settle.stb_gap_ns
     - -40 C
     - at least 0.2 ns
     - 1.3277
     - 0.7312
     - 0.5425
     - 0.8421
     - 0.5427
     - 1.3276
     - met
   * - settle.stb_gap_ns
     - 27 C
     - at least 0.2 ns
     - 1.1736
     - 0.7342
     - 0.5712
     - 0.7976
     - 0.5712
     - 1.1737
     - met
   * - settle.stb_gap_ns
     - 85 C
     - at least 0.2 ns
     - 1.1048
     - 0.7745
     - 0.5936
     - 0.8212
     - 0.5921
     - 1.1049
     - met
   * - settle.step_error_pct
     - -40 C
     - no row
     - 0.1556
     - 0.2288
     - 0.0516
     - 0.1094
     - 0.0473
     - 0.0987
     - no row
   * - settle.step_error_pct
     - 27 C
     - no row
     - 0.1073
     - 0.0811
     - 0.0056
     - 0.0297
     - 0.0104
     - 0.0972
     - no row
   * - settle.step_error_pct
     - 85 C
     - no row
     - 0.2712
     - 0.0144
     - 0.0156
     - 0.0765
     - 0.0242
     - 0.0563
     - no row
   * - settle2.c_error_pct
     - -40 C
     - at most 0.5 %
     - 0.659
     - 0.2878
     - 0.3393
     - 0.3728
     - 0.2964
     - 0.4807
     - missed at ss_hot
   * - settle2.c_error_pct
     - 27 C
     - at most 0.5 %
     - 0.5898
     - 0.3762
     - 0.3427
     - 0.3885
     - 0.3123
     - 0.4348
     - missed at ss_hot
   * - settle2.c_error_pct
     - 85 C
     - at most 0.5 %
     - 0.6384
     - 0.3843
     - 0.36
     - 0.458
     - 0.3397
     - 0.4932
     - missed at ss_hot
   * - settle2.t_ns
     - -40 C
     - no row
     - 23.361
     - 18.005
     - 12.234
     - 15.136
     - 17.592
     - 18.479
     - no row
   * - settle2.t_ns
     - 27 C
     - no row
     - 23.308
     - 19.328
     - 13.278
     - 15.795
     - 19.104
     - 18.087
     - no row
   * - settle2.t_ns
     - 85 C
     - no row
     - 23.644
     - 20.018
     - 14.035
     - 16.605
     - 19.607
     - 18.422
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
     - 0.49923
     - 0.49923
     - 0.49903
     - 0.49903
     - 0.49923
     - 0.49903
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
     - 0.1536
     - 0.15357
     - 0.19465
     - 0.19473
     - 0.15362
     - 0.19474
     - met

Every row holds at every crossing except settle2_c at ss_hot, which is the
locked ss corner, where the row is open (section 4). The narrowest margins
elsewhere are settle2_c at ss_rclo and 85 C (0.49% against 0.5%) and
ota_swing_gain at ss_rclo and 85 C (61.63 dB against 60 dB). The settling
time is longest at ss_hot (23.89 ns at 85 C), and the strobe gap is
shortest at ff_cold and ff_rchi (0.54 ns at -40 C).

The latch offset of a nominal run is zero within the 0.25 mV step of the
ramp, because the latch is symmetric without mismatch. It shows that the
latch decides at every crossing, but it is not the sigma that the
latch_offset row judges. A start time of 0 means that both bias currents
were within 1% of final by the end of the supply ramp. The string span
ratio is the tap span over REFP - REFN. Its lowest value, 0.99335 at
ss_rclo, is a full-scale shrink of 0.67%, inside the 0.7% that the
disconnect switches are allowed in the architecture's budgets (Sevdel
Architecture, section 4).

4 Rows missed
=============

Row settle2_c (c within 0.5%) is missed at ss_hot, which is the locked ss
corner, and nowhere else; it is open at the locked corners and listed in
signoff/pending with its recorded attempts (design note 24), so the
crossings add no new case. ss_rclo holds it by 0.01%.

The OTA gain with the outputs at 0.9 +/- 0.25 V a side (row ota_swing_gain,
at least 60 dB) was missed at ss_rclo in both earlier sets of runs. In the
first runs, on the schematic OTA, it gave 59.12 dB at -40 C, 59.38 dB at
27 C and 57.86 dB at 85 C. At the start of this revision, on the extracted
OTA (21:09 to 21:14 UTC), it gave 62.81, 60.56 and 58.93 dB. The balanced
DC gain at the same corner held its row in both. With XMPCQ narrowed from
2.8 to 0.84 um (design note 30) the row holds at every crossing, with
61.63 dB at ss_rclo and 85 C the lowest, and the case is closed. The
analysis below is that of the first runs.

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
same two samples at tt and ff run outside CI, because four more 70-minute
whole-modulator runs would take .ci/run past an hour. On the circuit of
this revision, with the stage-2 servo (design note 28) and the extracted
core, they were run on 20 December 2026 between 23:00 and 23:57 UTC with
the command below (the nominal run that the command adds was stopped,
because rows stage2 and dc_error run it in CI); the ss samples are those
of the design run of note 28 (22:53 to 23:46 UTC)::

    signoff sim signoff/sevdel.toml dc --corner CORNER --samples 2 --out build/signoff/dc-mismatch-CORNER

The table lists the figures of the two samples at each corner. The
largest common-mode gaps are those of the first cycles of the record,
while the servo is still removing the replica's offset, except in the
second ss sample, where the servo reaches the end of its range and the
gap stays near 26 mV (signoff/pending, servo-range-ss).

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
     - 0.365 to 0.421
     - 11.4 to 13.9
     - 5.9 to 6.8
     - 5.2 to 28.9
   * - ss
     - 0 and 0
     - 0.462 to 0.463
     - 15.4 to 23.9
     - 7.6 to 11.7
     - 5.2 to 32.5
   * - ff
     - 0 and 0
     - 0.256 to 0.533
     - 12.1 to 14.9
     - 5.6 to 6.5
     - 7.3 to 15.7

Before the servo, on the circuit of commit 1fdb905, the tt and ff samples
also gave 0 and 0, with wrong decisions of up to 26.5 mV and gaps of up to
30 mV. The run of commit 7592f45, whose one added inverter moved every
later mismatch draw, gave 1 and 0 at ss: in its first sample one flash
decision was 37.9 mV from its threshold, with the I2 common mode 30.5 mV
above the taps' mid-point (design note 27). The servo is the last block of
the netlist, so adding it left those draws unchanged, and the same samples
now give 0 and 0.

The table above is of the circuit before the logic moved to the
project's own gates (Sevdel design notes, section 39), whose new devices
draw new samples. On that circuit the two ss samples ran in CI11, and the
tt and ff samples were run with the command above on 21 December 2026
(17:48 to 18:59 UTC, build/signoff/dc-mismatch-tt and dc-mismatch-ff,
the nominal runs that the command adds stopped). The table lists their
figures.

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
     - 0.0787 to 0.0792
     - 6.8 to 13.9
     - 4.6 to 8.0
     - 4.7 to 10.6
   * - ss (CI11)
     - 0 and 0
     - 0.0350 and 0.0350
     - 8.7 to 18.2
     - 4.5 to 8.8
     - 12.5 to 16.8
   * - ff
     - 0 and 0
     - 0.0217 to 0.1327
     - 9.8 to 12.0
     - 5.5 to 6.2
     - 3.4 to 9.3

Every sample at every corner keeps the stage-2 check at zero, with the
worst wrong decision 18.2 mV from its threshold against the check's
guard of 36 mV.

7 Wake under mismatch
=====================

Row wake_mismatch holds wake.t_us at 1 us in two fixed-seed mismatch
samples at ss in CI. make wake-mismatch takes the same row to 24 samples,
in the wake bench's conditions and again with a 0.35 V differential input
and EN 5 ns after a falling CLK edge, on the servo of design notes 47
and 48 (signoff sim signoff/mismatch.toml wake --corner ss --samples 24,
26 December 2026, build/signoff/b-wake-mm and b-wake-mm-in). The table
lists the wakes of samples 1 to 24 in us.

.. list-table::
   :header-rows: 1

   * - Conditions
     - Samples 1 to 12
     - Samples 13 to 24
   * - bench
     - 0.651, 0.735, 0.740, 0.738, 0.670, 0.766, 0.748, 0.687, 0.622,
       0.676, 0.732, 0.668
     - 0.762, 0.718, 0.741, 0.661, 0.768, 0.773, 0.712, 0.738, 0.817,
       0.679, 0.684, 0.663
   * - 0.35 V input, EN after a falling edge
     - 0.671, 0.763, 0.812, 0.765, 0.658, 0.803, 0.777, 0.718, 0.599,
       0.717, 0.764, 0.695
     - 0.795, 0.733, 0.780, 0.687, 0.802, 0.817, 0.727, 0.769, 0.861,
       0.726, 0.710, 0.698

Every sample wakes within 1 us, the slowest (sample 21, with the input)
with 139 ns to spare. These figures hold for these samples only: the
circuit before section 47 woke within 1 us on all 64 samples of
build/signoff/w64 (slowest 0.955 us), while a part drawn outside them
took 1.06 to 1.24 us (design note 47). Rows wake_offset and
wake_offset_input set the replica offset on nominal devices instead, at
-25 and +35 mV, where the servo must move VCMR near either end of its
range: 0.713 and 0.865 us in the bench's conditions and 0.757 and 0.885
us with the input. Row wake_servo_gain sets the replica offset at +50 mV
and the threshold of the servo's stage-2 tail mirror 60 mV lower, with
the input: 0.777 us, against 1.029 us on the circuit before section 47
(the same runs; sweep2 in a copy of the earlier commit). The first two
samples at tt and ff wake in 0.612 and 0.624 us at tt and 0.639 and
0.544 us at ff (build/signoff/b-wake-tt-mm,
b-wake-ff-mm). With the replica offset moved by four sigma either way at
ss (make wake-offset, build/signoff/b-wake-offset), the wake takes 0.802
and 0.817 us at +83.4 and -83.4 mV, with VCMR at the ends of the servo's
range, 42 mV below and 33 mV above VCM, and the I2 common mode 56.5 mV
above and 50.7 mV below VCM. The power-down
current of these runs is at most 2.16 uA, nominal at ff and 85 C.
