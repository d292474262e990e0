================================================
Sevdel 1-1 dual-quantization delta-sigma modulator
================================================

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

Cycle n starts when P2 falls. STB rises after P2D and one delay cell have
fallen, and every latch decides on the integrator outputs left by the
previous P2. In P1 stage 1 samples the input on Cs1 and stage 2 samples I1
on Ca. In P2 Cs1 and Cb take TAP28 or TAP0 by y1, and Cc takes the tap pair
that the flash code selects. Summing nodes sit at VCMI (about 0.4 V) and
open before the input-side switches.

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
charge.

4 Characteristics
=================

The characteristics are listed in the README's results table, each with the
run that made it and whether it comes from the schematic or the model. The
curves below come from the same run (commit 901539f): the sine bench at tt
and the wake bench at ss, drawn by sevdel/plots.py.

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
     - folded cascode, lvt PMOS input pair, boosted NMOS cascodes, VBC replica and buffer (634 uA with its CMFB at tt)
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
