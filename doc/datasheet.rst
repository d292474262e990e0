==================================================
Sevdel 1-1 dual-quantization delta-sigma modulator
==================================================

1 Description
=============

Sevdel converts a 1 Vpp differential input at 16 MHz with an oversampling
ratio of 16, for a 500 kHz band. Stage 1 is a first-order switched-capacitor
loop with a single-bit latch. Stage 2 integrates a I1 - b y1, which is the
stage-1 quantization error alone, and quantizes it with a 3-bit flash. One
28-segment res_high_po string gives the flash thresholds and every DAC
level. The cancellation logic combines the two bit streams into a 6-bit
word, W[n] = 7 y1[n-1] + 2 (k[n] - k[n-1]), whose mean over a record is the
input in units of W/7 of the reference.

The circuit is hand-written SPICE on SKY130 1.8 V devices (spice/), the
logic is SystemVerilog (rtl/cancel.sv), and every figure below comes from
ngspice on transistors unless it says otherwise.

2 Pins
======

The top-level pins of spice/sevdel.spice are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDDA, VDDD
     - supply
     - 1.62 to 1.98 V analog and digital supplies
   * - VSS
     - supply
     - ground
   * - CLK
     - input
     - 16 MHz conversion clock, high phase is P1
   * - EN
     - input
     - enable; low puts the part in power-down after the clock is gated
   * - INP, INN
     - input
     - differential input around VCM, 1 Vpp differential full scale
   * - REFP, REFN
     - input
     - reference, 1.15 V and 0.65 V
   * - VCM
     - input
     - 0.9 V common mode
   * - Y1
     - output
     - stage-1 bit, held through P2
   * - T1 .. T7
     - output
     - stage-2 thermometer code, held through P2

3 Operation
===========

Cycle n starts when P2 falls. STB rises 0.7 to 1.6 ns after P2D has
fallen (ff to ss), and every latch decides on the integrator outputs left
by the previous P2. Each latch drives its own strobe, so the edge is under
0.3 ns at every corner. P1 rises 1.5 to 2.8 ns after the strobe, when
every latch has decided. P2 rises 1.2 to 2.3 ns after P1D falls and ends
at the rising clock edge. Each of these waits is an RC delay element of
the clock generator (Sevdel design notes, section 39). In P1 stage 1 samples
the input on Cs1 and stage 2 samples I1 on Ca. In P2 Cs1 and Cb take TAP28
or TAP0 by y1, and Cc takes the tap pair of the 3-bit level. Summing nodes
sit at VCMI (about 0.4 V) and open before the input-side switches.

The 3-bit level is the number k of ones in T, counted by four full adders
in dac3, so a bubble in T gives the level that the logic counts. The dac3
selects are enabled while P1D or P2D is high and are off from the fall of
P2D to the rise of P1D, so no tap is switched while the flash decides.
D2P and D2N settle in P1D and Cc takes them in P2D. Every tap that a latch
or the 3-bit DAC uses carries 1 pF of MIM decoupling.

The coefficients and capacitors are given below, one side of each
differential pair.

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Value
     - Capacitors
   * - g1
     - 1/2
     - Cs1 1.0 pF, Cf1 2.0 pF (0.5 pF units)
   * - a
     - 1
     - Ca 0.4 pF, Cf2 0.4 pF (0.2 pF units)
   * - b
     - 1/2
     - Cb 0.2 pF
   * - c
     - 1/2
     - Cc 0.2 pF
   * - d
     - 1
     - digital

EN starts the bias at once. A two-flop synchronizer on the falling clock edge
makes PD, which gates the clock and turns every block off only after the
clock has stopped. For 4.5 cycles after EN is synchronized, RST ties the
summing nodes to VCMI, the integrator outputs to VCM and CMC to VBC, so each
feedback capacitor holds VCM - VCMI and the CMFB starts from its operating
charge. The OTA's top and cascode gate lines, pulled to VDDA in power-down,
are brought down by 40 and 20 uA branches. They settle 0.16 to 0.2 us
after EN, and the replica and the VBC buffer only after them, so during
RST the outputs of int1 rise 0.28 to 0.49 V above VCM against the RST
switches, and those of int2 up to 0.12 V (0.15 V in the ss mismatch
samples). The output switches of int2_sc (16 um lvt PMOS) bring I2 back
within 26 mV of VCM before RST falls in the eight ss samples of design
note 45. Those of the drawn int1 leave
I1 up to 0.25 V above VCM then, and the CMFB walks it in after RST falls
(design notes 35 and 45, open in signoff/pending).

The CMFB of stage 2 takes its reference VCMR from cmservo instead of VCM.
The servo samples the I2 common mode at the end of P2, where the flash
strobes, and TAP14, the mid-point of the flash taps, on two alike pairs
of 30 fF capacitors, and moves VCMR until the two agree, so the flash
thresholds do not move with the offset of the OTA's replica and VBC
buffer. No input device sees the differential swing of I2. The loop is
proportional and integral, on 78 kohm and 2.0 pF. From EN until three P1
edges after RST falls, about 0.53 us after EN at ss, the integrating
capacitor is held at the balance of the servo's first stage, the
first stage's two inputs are tied together and VCMR is held at VCM,
while the CMFB brings the I2 common mode in from its precharge level and
from the kick of the RST switches; when HOLD falls the loop starts from
its balance on the error that is left. At ss the servo's second stage
reaches only about -42 to +33 mV of VCMR (signoff/pending).

4 Characteristics
=================

The characteristics are listed in the README's results table, each with the
run that made it and whether it comes from the schematic or the model. The
curves below come from design runs of the servo loop of Sevdel design
notes, section 48, on 26 December 2026: the sine bench at tt
(build/signoff/b-sine) and the wake bench at ss and -40 C
(build/signoff/b-wt-ss), drawn by sevdel/plots.py.

.. image:: sine_spectrum.png
.. image:: wake.png

5 Blocks
========

The leaf blocks are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Contents
   * - bias
     - spice/bias.spice
     - constant-gm core on res_high_po, start-up, power-down, VCMI buffer
   * - ota
     - spice/ota.spice
     - folded cascode, lvt PMOS input pair, boosted NMOS cascodes, VBC replica and buffer (634 uA with its CMFB at tt on 10 uA, the current of OTA2; OTA1 runs on 15 uA)
   * - cmfb
     - spice/cmfb.spice
     - switched-capacitor CMFB with its wake precharge
   * - int1_sc, int2_sc
     - spice/int1_sc.spice, spice/int2_sc.spice
     - integrator switches and MIM capacitor arrays
   * - latch
     - spice/latch.spice
     - StrongARM with signal and reference pairs, buffered NAND SR latch
   * - string
     - spice/string.spice
     - 28 res_high_po segments and the disconnect switches
   * - dac1, dac3
     - spice/dac1.spice, spice/dac3.spice
     - DAC select gates, 1-of-8 decoder and tap switches
   * - clkgen
     - spice/clkgen.spice
     - enable synchronizer, non-overlapping phases, strobe, wake count
   * - cmservo
     - spice/cmservo.spice
     - stage-2 common-mode servo: I2 common mode sampled at the end of P2 against TAP14, moves the CMFB reference VCMR of stage 2 (about 20 uA at tt)

6 Core layout
=============

The first integrator is drawn as one cell, int1, by layout/int1.py
(`make layout`) with gdstk. It places the three leaf cells, each drawn from
the kit's own device generators run in Magic, wires them and labels every
port. int1_sc is flipped so that its switches and tracks face the OTA
above it, and the OTA is mirrored so that its OUTP and OUTN trunks stand
over the output tracks. The summing nodes leave the INN and INP trunks,
jog out past the OTA's edge and drop straight onto the SP and SN tracks,
so no output runs beside them. The CMFB sits to the right of the OTA and
takes OUTP and OUTN from the output tracks below it. A channel of met3
tracks between the array and the OTA carries IB and PD to the left edge
and CMC, VBC, VCM, P1B and P2B to the CMFB, crossed by met4 drops. The summing-node,
output and OTA supply routes of the P and N halves are mirror images about
the array's axis.

signoff/core.toml checks int1 and each leaf with the kit's KLayout and
Magic rules and matches each against its schematic. Its settle bench
simulates int1 from Magic's extraction with the fingers of each transistor
merged into one multiplied instance (layout/merge.py), routing included.
The whole-part benches of signoff/sevdel.toml and signoff/mismatch.toml
simulate the same extracted int1. In CI18 the wiring of int1 adds
119 fF to the 2693 fF of wiring capacitance that the leaves' extractions
hold. In CI19 the settle bench gives 22.312 ns on int1 alone at ss and
85 C and 22.313 ns in the whole part, against 22.139 ns on the leaves in
CI18. The plot below (int1, 175.5 x
289.6 um) is written by the same script and copied from
build/layout/core_layout.png.

.. image:: core_layout.png

The matching measures of each cell are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Floorplan and matching
   * - int1
     - 175.5 x 289.6 um
     - The three leaves below, wired. Each summing node and each output
       reaches the OTA on one met4 drop, the P drops the mirror image of
       the N drops.
   * - int1_sc
     - 175.5 x 104.2 um
     - Cs1 and Cf1 of both sides in one 6 x 2 common-centroid array of
       0.5 pF units inside a full ring of 18 dummy units tied to VSS. The
       P and N halves are mirrored about the array's axis, with the
       bottom-plate lines between the two top-plate lines of each channel.
       The switches sit in one mirrored row below the array.
   * - ota
     - 72.5 x 178.5 um
     - Input pair in two mirrored common-centroid islands with dummy
       islands at both ends. Folding sinks, CMC sinks, boosters and top
       sources interdigitated ABBA with two dummy fingers at each end.
       The replica and the VBC buffer have rows of their own, and the
       0.5 pF hold capacitor sits beside the bias row.
   * - cmfb
     - 27.2 x 33.7 um
     - Main and refresh capacitor pairs side by side with mirrored
       wiring, one NMOS and one PMOS switch row, each in one guard ring,
       and the P half the mirror of the N half.
