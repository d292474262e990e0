=====================
Sevdel design notes
=====================

Each note records a design failure met during the first transistor cut,
with its cause and the fix that is now in the sources.

1 OTA gain of 40 to 50 dB
=========================

The first folded cascode reached only 40.3 to 49.9 dB over the corners,
against the specification's 60 dB. The top PMOS current sources and
cascodes were lvt devices at L 0.35 to 0.5 um, whose gm/gds is only 11 to
15, and the folding node was loaded by the input pair's output resistance.
The top side now uses pfet_01v8 at L 1 and 0.5 um (gm/gds 60 to 260), and
the NMOS cascodes are gain-boosted by single lvt common-source boosters.
The ota bench now gives 67 to 72 dB.

2 OTA output common mode off VCM
================================

VBC was taken from a scaled copy of one top device, but the top current is
the sink current less half the tail, which that copy does not track. The
first cut settled 70 to 117 mV above VCM. VBC now comes from a 1/28 replica
of a whole output branch with its drain tied back to its CMC sink. The
common mode is within 1 mV at tt. At ss and ff it is still 36 to 51 mV low
and 24 to 27 mV high, which is listed in signoff/pending.

3 Delay cell without a valid ss model
=====================================

sky130_fd_sc_hd__dlygate4sd3_1 holds a 0.42/0.5 um hvt PMOS whose ss model
bin fails ngspice's BSIM4 parameter check (negative Dsub), so every bench
with clkgen aborted at ss. The clock generator uses clkdlybuf4s50_1, whose
long devices fall in another bin.

4 Wake counter held in reset
============================

The first clkgen netlist wired the reset of the first wake flop to VSS, so
RST never fell after enable. The flop now takes the synchronized enable on
both D and RESET_B, and RST falls 4.5 cycles after the enable is
synchronized.

5 Latch hysteresis from its SR load
===================================

With the NAND SR latch loading the StrongARM outputs directly, the load
depended on the held state and the latch showed 20 mV of hysteresis on an
up and down ramp. A buf_1 on each output isolates it, leaving 0 to 0.25 mV.

6 Latch decisions that chatter in simulation
============================================

At ngspice's default reltol the latch bench showed decisions chattering
over about 30 mV of input with no mismatch. The latch and start benches
set reltol to 1e-4 and 1e-5, at which one clean flip is seen at 0 mV.
The whole-modulator benches keep the default tolerance for run time, so a
decision within a few mV of a threshold there is as good as noise.

7 Bias start-up loop oscillation at -40 C
=========================================

The first start-up pull-up was stronger than the device that turns it off,
so the start-up oscillated at -40 C. XMS2 was widened to W 4 um, L 0.5 um.
