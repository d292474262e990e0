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
```

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command installed on the
development and CI machines. `signoff run signoff/sevdel.toml` simulates every
bench at the corners of the locked limits and judges each row. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, with its reason, and is not signed off.

Kind models does not check that the corners are there, that the blocks are
transistors, or that a figure comes from a simulation. These hold by
construction here: every bench deck instantiates the leaf cells of
spice/ by name and signoff supplies the corner's models; the dc command bench
builds its deck from $SIGNOFF_HEADER and $SIGNOFF_NETLIST (signoff fails a
command that never reads its netlist); and every figure is printed by a
post script from the run's own wrdata file, which raises on a missing or
garbled file.

## Use

Two commands do all the set-up on a fresh machine. The first runs the whole
modulator on transistors (the sine bench, at CORNER=tt unless given), the
second installs what the project uses, runs its tests and signs off (it is
what CI runs):

    make bench CORNER=ss
    bash .ci/run

Other targets are listed below.

| Target | What it does |
| --- | --- |
| make tables | gm/ID, delay and latch tables from ngspice sweeps into build/tables |
| make wake CORNER=ff | wake bench: enable to settled bias, converting power, power-down current |
| make dc, settle, ota, latch, start | one bench at CORNER |
| make test | pytest of the measurement code and the logic replay |
| make check | tests, then `signoff run` on every configuration in signoff/ |
| make sndr, make layout | not built yet (signoff/pending) |

## Files

| Folder | Contents |
| --- | --- |
| spice/ | one leaf block a file, and the upper levels int1, int2, mod and sevdel |
| benches/ | ngspice decks of the benches and the Icarus replay bench |
| rtl/ | cancel.sv, the cancellation logic |
| sevdel/ | measurements, tables and the dc command bench (Python) |
| tests/ | pytest tests, tests/cases for inputs, tests/faults for planted faults |
| signoff/ | sevdel.toml, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and run times |
