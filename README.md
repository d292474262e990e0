# Sevdel

Sevdel is a dual-quantization 1-1 cascade delta-sigma ADC modulator on SKY130
1.8 V devices. It samples at 16 MHz with an oversampling ratio of 16 (500 kHz
band), takes a 1 Vpp differential input against a 0.5 V bench reference, and
wakes from enable within a microsecond, for a duty-cycled sensor hub. Stage 1
is a first-order switched-capacitor loop with a single-bit StrongARM latch.
Stage 2 integrates only the stage-1 quantization error and has a 3-bit flash
whose thresholds and DAC levels come from one res_high_po string. The
cancellation logic (rtl/cancel.sv) forms

    W[n] = 7 y1[n-1] + 2 (k[n] - k[n-1])

where k is the number of ones in the flash code, so the output is
z^-2 X + (1 - z^-1)^2 E2 - (1 - z^-1) ED. The string's DAC error is shaped by
one order and needs no calibration.

```
 INP,INN -> int1 (Cs1, Cf1, ota, cmfb) --I1--> latch --y1--+------> cancel.sv --> W[5:0]
              ^   ^                      |                 |           ^
              |   +---- dac1 <-----------+-----------------+           | T[7:1]
              |                          v                 |           |
              |   int2 (Ca, Cb, Cc, Cf2, ota, cmfb) --I2--> flash (7 latches)
              |     ^      ^     ^                               ^ TAP8..TAP20
              |     |  y1 -+     | D2P,D2N                       |
              |     |            +---- dac3 <-- TAP0,4..28 -- string (28 x res_high_po) <-- REFP,REFN
              +-----+-------------------------- TAP0,TAP28 ----+
 CLK,EN -> clkgen -> P1 P1D P2 P2D STB PD RST (and complements)     bias -> IB1 IB2 VCMI
 I2, TAP14 -> cmservo -> VCMR, the reference of the stage-2 CMFB
```

## Results

The figures below come from the runs named in the Run column, which the
table after it lists. The circuit of this revision runs its logic on the
project's own gates (Sevdel design notes, section 39). Every whole-part
bench simulates the first integrator as the wired cell int1 and the OTA and
CMFB of the second, all extracted with their fingers merged, with the other
blocks on their schematics; the rows marked extracted are judged in
signoff/core.toml on the wired core int1 (settling) or the OTA alone. Each figure is the
worst over the corners (tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 85 C),
the temperatures and the mismatch samples that the row names.

| Row | Limit | Result | Worst at | Source | Run |
| --- | --- | --- | --- | --- | --- |
| SNDR at -6 dBFS, 4096 cycles | >= 56 dB | not built | | model | |
| Whole modulator, decoded mean of a 256-cycle DC input | <= 1% FS | 0.035% | ss | extracted core | CI22 |
| Whole modulator, SNDR at -6 dBFS, 256-cycle record | >= 50 dB | 49.9996 dB, missed (49.29 dB in CI21, 50.08 dB in CI20, 58.67 dB in CI19 and 51.74 dB in CI18; it moves with each change of the stage-2 servo, and the cause is not traced; signoff/pending) | tt | extracted core | CI22 |
| First-integrator settling to 0.5% of the settled value | <= 25 ns | 22.204 ns (whole part); 22.341 ns (int1 alone) | ss 85 C | extracted core | CI22 |
| OTA DC gain, at OTA1's 15 uA | >= 60 dB | 64.08 dB | ss 85 C | extracted | CI20 |
| OTA phase margin, worst of P2, P1, hold | >= 60 deg | 73.13 deg | tt -40 C | extracted | CI20 |
| OTA common-mode loop phase margin | >= 45 deg | 82.50 deg | ff -40 C | extracted | CI20 |
| Core DRC (KLayout and Magic), LVS | 0, match | 0, match | int1, ota, cmfb, int1_sc | extracted | CI20 |
| Stage-2 equations and flash, 256 cycles | 0 cycles | 0 (worst wrong decision 5.09 mV) | ff | extracted core | CI22 |
| Stage-2 check under mismatch, 2 samples at ss | 0 cycles | 0 (worst wrong decision 24.31 mV, 10.76 mV rms) | ss sample 1 | extracted core | CI22 |
| 3-bit DAC, all 128 codes against their ones count | 0 codes | 0 | tt, ss, ff | schematic | CI20 |
| Stage-2 coefficient c | <= 0.5% | 0.72% (out of reach, three attempts) | ss -40 C | extracted core | CI22 |
| I2 common mode against the taps' mid-point | <= 5 mV | 4.486 mV at the first strobe of the record (3.65 mV at ss, 1.42 mV at ff; 5.631 mV at ss in the project's CI run of fbbe4a7, Sevdel design notes, section 48) | tt | extracted core | CI22 |
| Strobe after the P2D fall | >= 0.2 ns | 0.606 ns | ff 27 C | extracted core | CI20 |
| Shortest P1 or P2 pulse | >= 20 ns | 26.97 ns | ss -40 C | extracted core | CI22 |
| Latch offset sigma, 30 samples | <= 15 mV | 9.28 mV (8.76 ss, 9.39 ff) | tt | schematic | CI20 |
| Flash static error, rms, 3 samples | <= 15 mV | 13.88 mV | tt sample 2 | schematic | CI20 |
| String INL, 5 samples | <= 0.3% | 0.10% | tt | schematic | CI20 |
| Capacitor ratios g1, a, b, c, 5 samples | <= 0.5% | 0.20% | tt | schematic | CI20 |
| Wake-up from EN | <= 1 us | 0.627 us (EN 5 ns after a rising CLK edge, no input), also the worst over -40, 27 and 85 C at each corner; the figure holds for this EN phase and these sources and is not a bound | ss -40 C | extracted core | CI22; wake-nominal |
| Wake-up, stretch | <= 0.5 us | 0.627 us (missed, stretch; conditions as above) | ss -40 C | extracted core | CI22 |
| Wake-up under mismatch, 2 samples at ss | <= 1 us | 0.651 and 0.735 us in the two samples of row wake_mismatch; the worst of the 24 samples of make wake-mismatch is 0.817 us (sample 21), and 0.861 us with a 0.35 V input and EN after a falling CLK edge (sample 21); these hold for those samples only; on the circuit before section 47, a part at ss drawn outside them took 1.06 to 1.24 us (Sevdel design notes, section 47) | ss sample 21 | extracted core | CI22; wake-mismatch-24 |
| Wake-up with the stage-2 replica offset at -25 and +35 mV | <= 1 us | 0.865 us at +35 mV; 0.885 us at +35 mV with a 0.35 V input and EN after a falling CLK edge | ss | extracted core | CI22; wake-offset-rows |
| Wake-up with the replica offset at +50 mV and the servo's stage-2 tail mirror 60 mV stronger, 0.35 V input, EN after a falling CLK edge | <= 1 us | 0.777 us (1.029 us on the circuit before section 47) | ss | extracted core | CI22; wake-offset-rows |
| Output common modes from VCM during RST (printed) | | 477 mV (I1; I2 at most 125 mV) | ss 85 C, I1 | extracted core | wake-nominal |
| Supply power | <= 5 mW | 3.73 mW | tt | extracted core | CI22 |
| Power-down current | <= 5 uA | 2.16 uA | ff | extracted core | CI22 |
| Bias start-up after a supply ramp | <= 1 us | 0.0087 us | ss -40 C | schematic | CI20 |
| OTA gain over a 0.25 V swing, project row, CMC held by a fixed source | >= 60 dB | 60.56 dB with CMC held fixed; with the CMFB holding the common mode it fails at ss 85 C | ss 85 C | extracted core | CI20 |
| Reset test of cancel.sv, unknown bits | 0 | 0 | Icarus | logic | CI20 |
| Flow of cancel.sv: DRC and antenna violations | 0 | 0 | sky130hd | logic | CI20 |
| Flow setup and hold slack, 5% derate | >= 0 ns | 33.40 / 0.152 ns | slow / fast | logic | CI20 |

The runs are listed below.

| Run | What it is |
| --- | --- |
| CI22 | fresh-clone .ci/run of commit 17d65a1, 26 December 2026, 23:11 UTC to 00:18 UTC on 27 December, 66.4 minutes and 490 CPU-minutes on the 8-core machine, exit 0: signoff/sevdel.toml SIGNOFF OPEN, signoff/mismatch.toml and signoff/core.toml SIGNOFF PASS, unattended; the first CI run of the servo loop of design note 48, and over the 60-minute target (doc/timing.rst, section 18) |
| CI21 | the project's CI run of commit fbbe4a7, the servo of design note 47: exit 2 after 3333 s, row cm_gap 5.631 mV at ss against 5 mV (design note 48); its sine record gave 49.29 dB, as did a local fresh-clone run of the same commit, which did not finish |
| CI20 | fresh-clone .ci/run of commit 7dd1ced, 23 December 2026, 11:58 to 12:34 UTC, 35.5 minutes and 270 CPU-minutes on the 8-core machine, exit 0: signoff/sevdel.toml SIGNOFF OPEN, signoff/mismatch.toml and signoff/core.toml SIGNOFF PASS, unattended; the first CI run of the sampled servo of design note 46 (doc/timing.rst, section 17) |
| CI19 | fresh-clone .ci/run of commit bb56b9c, 23 December 2026, 05:45 to 06:19 UTC, 33.1 minutes and 248 CPU-minutes on the 8-core machine (an AMD EPYC of a later family than that of CI14 to CI18), exit 0: signoff/sevdel.toml SIGNOFF OPEN, signoff/mismatch.toml and signoff/core.toml SIGNOFF PASS, unattended; the first CI run of the whole part on the wired int1 and of the servo of design note 45 (doc/timing.rst, section 16) |
| CI18 | fresh-clone .ci/run of commit 1442d06, 22 December 2026, 22:42 UTC to 00:16 UTC on 23 December, 94.0 minutes and 694 CPU-minutes on the 8-core machine, exit 0: signoff/sevdel.toml SIGNOFF OPEN, signoff/mismatch.toml and signoff/core.toml SIGNOFF PASS, unattended; every figure of the whole part equals CI16's, and signoff/core.toml judges the wired int1 (doc/timing.rst, section 15) |
| CI17 | fresh-clone .ci/run of commit f4ce131, 22 December 2026, 21:10 to 22:33 UTC, 83.1 minutes and 602 CPU-minutes, exit 2: signoff/core.toml failed on its planted layout fault alone, whose build layout/int1.py then refused (Sevdel design notes, section 44); every figure equals CI18's |
| CI16 | fresh-clone .ci/run of commit a32b2e8, 22 December 2026, 04:17 to 05:57 UTC, 99.5 minutes and 749 CPU-minutes on the 8-core machine, exit 0: signoff/sevdel.toml SIGNOFF OPEN, signoff/mismatch.toml and signoff/core.toml SIGNOFF PASS, unattended; every figure equals CI15's (doc/timing.rst, section 14) |
| CI15 | fresh-clone .ci/run of commit 817d7dd, 21 December 2026, 23:17 UTC to 01:15 UTC on 22 December, 117.5 minutes and 892 CPU-minutes on a slow evening of the 8-core machine, exit 0: signoff/sevdel.toml SIGNOFF OPEN, signoff/mismatch.toml and signoff/core.toml SIGNOFF PASS; the core's last niced settle runs were reniced by hand 55 s before the last of them ended, near the 100-minute limit they then had (doc/timing.rst, section 13) |
| CI14 | fresh-clone .ci/run of commit bbbb728, the same circuit, 21 December 2026, 21:53 to 23:10 UTC, 76.8 minutes and 559 CPU-minutes, exit 2: signoff/sevdel.toml failed on the flow bench alone, which make -j3 had broken (Sevdel design notes, section 42); every figure equals CI15's |
| CI11 | fresh-clone .ci/run of commit 619bb2a, the same circuit, 21 December 2026, 12:12 to 13:57 UTC, 105 minutes on an earlier 8-core Intel machine, exit 2 on two faults since fixed; every figure equals CI15's (doc/timing.rst, section 11) |
| wake-nominal | signoff sim signoff/sevdel.toml wake at tt, ss and ff, each at -40, 27 and 85 C (--at temp=-40,27,85), on this circuit, 26 December 2026 (build/signoff/b-wt-tt, b-wt-ss, b-wt-ff): 0.627 us at most, at ss and -40 C; output common modes from VCM during RST 477 mV at most (I1, ss 85 C) and 125 mV (I2) |
| wake-mismatch-24 | the runs of make wake-mismatch (signoff sim signoff/mismatch.toml wake at ss with 24 samples, in the bench's conditions and with --at vdiff=0.35 --at en_half=1) on this circuit, 26 December 2026 (build/signoff/b-wake-mm, b-wake-mm-in): every sample within 1 us, the worst 0.817 and 0.861 us; on the circuit before section 47, all 64 samples of build/signoff/w64 within 1 us, the worst 0.955 us, while a part drawn outside them took 1.06 to 1.24 us (Sevdel design notes, section 47) |
| wake-offset-rows | rows wake_offset, wake_offset_input and wake_servo_gain on this circuit, in the runs of make wake-mismatch, 26 December 2026 (build/signoff/b-wake-mm, b-wake-mm-in): 0.713 and 0.865 us at -25 and +35 mV, 0.757 and 0.885 us with the input, and 0.777 us for wake_servo_gain; on the circuit before section 47 0.718, 0.800, 0.749, 0.830 and 1.029 us (build/signoff/w64 and sweep2, Sevdel design notes, section 47) |
| wake tt, ff, wake-offset | signoff sim signoff/sevdel.toml wake at tt and ff with two samples, and at ss with the replica offset at four sigma either way (make wake-offset), on this circuit, 26 December 2026 (build/signoff/b-wake-tt-mm, b-wake-ff-mm, b-wake-offset): 0.612 and 0.624 us at tt and 0.639 and 0.544 us at ff, 0.802 and 0.817 us at ss (Sevdel block benches at crossed corners, section 7) |
| dc-mismatch tt, ff | make dc-mismatch CORNER=tt and ff on this circuit, 21 December 2026, 17:48 to 18:59 UTC (build/signoff/dc-mismatch-tt, dc-mismatch-ff): stage2_errors 0 in all four samples, worst wrong flash decision 13.9 mV (Sevdel block benches at crossed corners, section 6) |
| prof-ss, mm-wake | signoff sim signoff/sevdel.toml dc at ss alone (33.8 minutes) and signoff sim signoff/mismatch.toml wake at ss with two samples, on this circuit, 21 December 2026 (doc/timing.rst, section 13) |
| servo attempt 3 | signoff sim wake at ss (nominal, two samples, four-sigma replica offset), tt and ff with the third servo, not kept (Sevdel design notes, section 41; build/signoff/hA-wake-*) |

The swing-gain row holds CMC of the OTA from a fixed source, so the model
must take its gain over the output swing from a run with the common-mode
loop closed.

What is not met or not built is listed in signoff/pending with its reason,
so the last line of a run is SIGNOFF OPEN, which is not a sign-off.

## Sign-off

The project needs `signoff`, the sign-off command installed on the
development and CI machines. `signoff run signoff/sevdel.toml` simulates every
bench at the corners of the locked limits and judges each row. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, with its reason, and is not signed off.

Three configurations are signed off, side by side (make signoff).
signoff/sevdel.toml (kind models, with the locked sevdel.limits.toml) runs
every bench of the whole part at every corner. signoff/mismatch.toml (kind
models) holds the whole part's rows under mismatch at ss (stage2_mismatch,
wake_mismatch, wake_mismatch_fast, wake_offset, wake_offset_input and wake_servo_gain), on the same blocks, benches and
seeds: signoff starts every locked run of a configuration before its own
rows, so in signoff/sevdel.toml their 70-minute samples started about 25
minutes late and set the end of CI, and in a configuration of their own
they start at once. Its ss corner repeats the locked one, and a test holds
the two equal. signoff/core.toml (kind analog, with the locked
core.limits.toml) checks the drawn first-integrator core, the wired cell
int1 and its leaves ota, cmfb and int1_sc, with the kit's DRC decks and
LVS, and runs the settle bench on the extracted int1 and the ota bench on
the extracted OTA. The blocks and benches of the first two are in
signoff/blocks.toml, which both include. Their benches simulate the
extracted int1 and the extracted OTA and CMFB of the second integrator. The extracted netlists are Magic's,
written by `signoff extract` (through layout/extract.toml) with the
parallel fingers of each transistor merged by layout/merge.py, and signoff
matches them against the schematic again before it simulates them.

Kind models does not check that the corners are there, that the blocks are
transistors, or that a figure comes from a simulation, so these hold by
construction. The corners come only from the locked limits, and no deck sets
its own models or temperature. Every deck instantiates the leaf cells of
spice/ by name, and the dc command bench builds its deck from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, which signoff checks that it reads.
Every transistor figure is printed by a script from the run's own data file,
and the script fails on a missing or garbled file.

## Use

Two commands do all the set-up on a fresh machine that has ngspice, Icarus
Verilog, the PDK and signoff. The first runs the whole modulator on
transistors (the sine bench, at CORNER=tt unless given). The second installs
the Python packages, runs the tests and signs off; .ci/run installs any
missing system package and then calls it.

    make bench CORNER=ss
    make check

Other targets are listed below.

| Target | What it does |
| --- | --- |
| make tables | gm/ID, delay and latch tables from ngspice sweeps into build/tables, at tt, ss and ff |
| make layout | the core's leaf GDS (ota, cmfb, int1_sc) and the wired int1 with a plot into build/layout, with gdstk from Magic's device generators, and their extracted netlists with merged fingers |
| make wake CORNER=ff | wake bench: enable to settled bias, converting power, power-down current |
| make dc, settle, settle2, dac3, ota, latch, start | one bench at CORNER |
| make dc-mismatch CORNER=tt | the dc bench with two fixed-seed mismatch samples; CI runs them at ss (row stage2_mismatch of signoff/mismatch.toml), tt and ff run here (doc/corners.rst) |
| make wake-mismatch | the wake at ss on 24 fixed-seed mismatch samples, with no input and with a 0.35 V input, a design run outside CI |
| make wake-offset | the wake at ss with the stage-2 replica offset moved by four sigma either way, a design run outside CI |
| make test | pytest of the measurement code and the logic replay |
| make check | the tables and the tests beside the layout and `signoff run` on signoff/sevdel.toml, with signoff/mismatch.toml beside it and signoff/core.toml niced beside it; their logs are printed in that order |
| make sndr | not built yet (signoff/pending) |

## Files

| Folder | Contents |
| --- | --- |
| spice/ | one leaf block a file, the logic gates (ginv, gnand2, gnor2, gnor3, gdffr) a file each, and the upper levels int1, int2, mod and sevdel |
| layout/ | the core's cells (ota.py, cmfb.py, int1_sc.py), the wired int1 (int1.py), the build script (core.py), the kit primitives (kit.py), the finger merge of the extraction (merge.py, extract.toml) |
| benches/ | ngspice decks of the benches and the Icarus replay bench |
| rtl/ | cancel.sv, the cancellation logic |
| sevdel/ | measurements, tables and the dc command bench (Python) |
| tests/ | pytest tests, tests/cases for inputs, tests/faults for planted faults |
| signoff/ | sevdel.toml, mismatch.toml, core.toml, blocks.toml (the blocks and benches of the first two), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and run times |
