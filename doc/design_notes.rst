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
common mode is within 1 mV at tt. At ss and ff the wake bench still finds
it about 16 mV low and 18 mV high, of which the VBC buffer's own offset is
6 mV and 1 mV. No row covers it, and the cause of the rest is not found.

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

8 Wake-up over 1 us at ss
========================

The wake bench gave 1.0085 us at ss. VBC was the drain of the 1/28 replica,
which charged from 0 V with 2 to 3 uA, so it was still 0.26 V short when RST
fell. CMC was tied to that low VBC during RST, the sinks were starved and
the OTA pulled the outputs up to 1.18 V through the RST switches. VBC also
drooped by 0.3 V on every refresh. VBC is now a unity-gain buffer of the
replica node with 0.5 pF on its output, and the wake bench gives 0.74 us at
ss.

9 First integrator not settled at ss
====================================

At ss -40 C and ss 27 C the step was still moving at the end of P2, and tt
-40 C took 25.8 ns. The PMOS top sources gave less current than half the
tail (111 against 124 uA at tt). When the bottom-plate kick steered the
whole tail into one folding node, the booster drove its cascode gate to
VSS, the cascode cut off, and the 10 uA booster load needed about 18 ns to
bring the gate back while the output overshot by 0.6 to 0.9 V. The top
sources now carry 1.16 to 1.3 times the tail half at every corner, with
the sinks and cascodes scaled to match, and the worst settling time is
21.2 ns (ss 85 C).

10 Flash thresholds pulled in by kickback
=========================================

The first whole-modulator dc run found flash codes wrong by up to 120 mV,
with the outer latches worst. When STB rose, the input devices took their
channel charge from their gates. I2, on about 0.5 pF, fell by 60 mV, while
each tap, with little capacitance behind up to 3.6 kohm, fell by 250 mV,
so the reference pair saw a lower common mode than the signal pair. The
latch now has a dummy device on each input whose source and drain are on
STB, which gives back that charge on the strobe edge, and a wider tail
switch so that both happen within the edge. In a flash bench with the real
string the thresholds are within 10 mV of ideal at tt, ss and ff, and the
stage-1 offset sigma is 7.47 mV.

11 Planted start-up fault read as a crash
=========================================

With the start-up disconnected, the start bench's post script raised an
error, and signoff does not count a crash as a caught fault. A current that
never starts is now given the whole window after the ramp as its start-up
time, a lower bound that fails the 1 us row.

12 Decoder selects shorted to the adder sums
============================================

The first ones counter in dac3 named its full-adder sums s1 and s2, the
names of two decoder selects, so each pair of outputs fought on one net
and the counter read 0.2 V for a one. The new dac3 bench found 104 of 128
codes wrong at tt. The adder nets are now sum1, sum2, carry1 to carry3.

13 DAC bench sampled after the enable fell
==========================================

The dac3 bench first sampled D2P 44 ns into each code, while its P1D pulse
ended at 40 ns plus a buffer delay. At ss the switches had opened and
their charge had moved the floating D2P by 6.6 mV, so 16 codes failed the
5 mV check. P1D now lasts from 12 to 44 ns of each code and the sample is
taken at 42 ns.

14 Stage-2 DAC coefficient short at ss
======================================

The settle2 bench gave c = 0.495 at ss (1.0% short) with I2 still
creeping at the end of P2, and 0.4983 when the lvt gates in series with Cc
were made four times wider. Doubling OTA2's bias gave only 0.496 and a
three times stronger booster changed nothing. The Cc and Ca gates in
int2_sc and the tap switches of dac3 now have the stage-1 size, and c is
within 0.35% at ss (settle2 bench at -40, 27 and 85 C).

15 Flash decisions that depended on the tolerance
=================================================

With the sharp per-latch strobe and the tap decoupling, a 64-cycle dc run
at ss still had 9 cycles that failed the stage-2 check at reltol 1e-3,
with flash decisions up to 147 mV wrong and 8 bubbles. The same circuit
at 3e-4 and 1e-4 made no stage-2 error and no wrong decision beyond
10 mV, so the errors were the integration's. The whole-modulator decks
and the flash bench run at 3e-4 (doc/timing.rst).

16 Latch input resistors
========================

A 19 kohm res_high_po resistor in front of each of the four latch gates
was tried, so that the strobe kickback would land alike on the signal and
reference pairs whatever the source behind them. At tt the worst wrong
decision fell from 23 to 4 mV, but at ss the kick stayed on the small gate
nodes and brought the inputs close to threshold, and 25 of 64 cycles
failed (5 kohm: 3 of 24). The resistors were removed.

17 String INL under mismatch
============================

With 1.41 um segments, 4 of 5 mismatch samples of the string bench gave a
tap INL over 0.3% of the span (0.66% at worst), because the kit gives the
resistor head 6.3%/sqrt(w) of mismatch and the head was 220 of each
508 ohm. The segments are now 5.64 x 7.55 um (head 74 ohm), and the
worst of five samples is 0.10% at ss.

18 Replica error from the kit's finger-count corner shift
=========================================================

At ss the kit's model gives a single finger of nfet_01v8 (W 1.75, L 0.5)
5.1% less current than one finger of a 28-finger device at the same bias,
and 2.3% less for the lvt tail finger. At tt the two agree. The 1/28
replica is built of single fingers, so on the schematic it set VBR
18.6 mV above the CMC that the main branches need, and the common mode
ended 13 mV low at ss and 14 mV high at ff. The extraction of the drawn
OTA gives every finger as its own device, and on it the error is 1.4,
5.6 and 2.0 mV at tt, ss and ff, most of it the VBC buffer's own offset
(its pair works at drains 0.4 V apart at ss). With the buffer's pair and
mirror at L 2 um the extracted error is 1.2, 4.3 and 1.2 mV (DC sweeps of
CMC with the outputs held at VCM). L 4 um would give less but broke the
wide-metal spacing rule of the drawn buffer, so it was not kept.

19 Two sign-off runs side by side ran out of memory
====================================================

make check first ran the two configurations at the same time. That made
sixteen ngspice jobs, and the OTA bench on the extracted core needs about
2 GB, so the kernel killed five OTA runs and the core's rows had no value.
The configurations now run one after the other.

20 Core benches that named undrawn cells
========================================

signoff/core.toml first listed the blocks around the core (bias, clkgen,
string, latch, dac1, int2_sc) as cells without layout, and signoff of kind
analog then judged the settle and OTA rows on the schematic only. The
configuration lists the three drawn cells, and the settle and ota decks
include the other blocks as schematic fixtures.

21 Whole-modulator runs on the extracted core
=============================================

With the drawn core's layout key in signoff/sevdel.toml, the dc and sine
runs were still going after 66 CPU-minutes, against about 45 on the
schematic core, and ended at their 70-minute limit. The same run gave
c = 0.67% short at ss and 27 C in the settle2 bench on the extracted OTA,
against 0.35% on the schematic, because the extracted folding nodes carry
about 67 fF of wiring each. The whole-part benches simulate the schematic
core again until both are mended, and the core's own rows are signed off
extracted in signoff/core.toml.

22 Extracted fingers that doubled the run time
==============================================

Magic writes each finger of a drawn transistor as its own instance: the
extracted OTA has 368 transistors where the schematic has 49. A 40-cycle
stretch of the dc deck at ss took 331 s with the extracted core against
161 s with the schematic core, 75% of it in device evaluation, and the OTA
bench took 167 s and 2.6 GB. layout/merge.py now joins the fingers that
share model, nets, width and length into one instance with m and mult set
to their count (the kit scales mismatch by 1/sqrt(l w mult)), averages
their junction areas, drops transistors with every terminal on one net,
and keeps every wiring capacitor. signoff matches the merged netlist
against the schematic again. On it the OTA bench took 34 s and 0.55 GB
and gave the same gain, phase margins and settling time as the unmerged
netlist to the last digit printed (ss, three temperatures), and settle2
gave 2.1192% against 2.1203%.

23 Bias lines that slewed for 300 ns after power-down
=====================================================

In the settle2 bench at ss the second-integrator common mode rose to
1.52 V when RST fell and took 600 ns to come back, the first DAC step
after wake was 2.1% short, and the wake bench gave 0.98 us on the
extracted core. Probing the OTA showed the cause: power-down pulls the
top gate line VBT to VDDA, and on enable only the 10 uA of XMNS2 pulls
its 2.6 pF (the gates of XMPTOP1 and XMPTOP2) down 1.25 V, which took
about 250 ns at ss -40 C; the cascode line VCP took about 150 ns. Until
VBT arrived, the replica had no top current, so VBR and VBC sat near
VSS, and RST fell with the CMFB holding CMC far below its level. The
VBT branch now carries 40 uA and the VCP branch 20 uA, with their diodes
widened in proportion so that both lines keep their levels. On the
extracted core at ss the wake fell from 0.983 us to 0.662 us, and the
first DAC step after wake is no longer the worst (settle2, ss -40 C:
0.77% against 2.12%).

24 Stage-2 DAC coefficient short on the extracted OTA
=====================================================

On the extracted core, settle2 gives c 0.59 to 0.77% short at ss
against 0.28 to 0.35% on the schematic. The summing-node error decays
with the closed-loop time constant, about 4.5 ns at ss, and ends near
0.15 mV, of which about half is the static error of the finite gain
(about 0.2% of c for 66 dB at a feedback factor near 0.3). Three attempts
are recorded in doc/design_review.rst (D4): the bias-line fix above
(0.77%), a longer P2, and more OTA current for stage 2. P2 now rises one
delay cell after P1D falls instead of three, which gives it about 1.5 ns
more at ss: 0.68%. With that, 1.5 times the stage-2 bias current gave
0.63% and twice gave 0.77% (at 85 C): the faster loop gains less than
the falling output resistance costs in static error, so the bias was
left as it was. The row settle2_c stays open in signoff/pending with
0.68% (ss, -40 C).

25 Common-mode gap on the extracted core
========================================

With every whole-part bench on the extracted core, the dc runs at tt, ss
and ff (signoff sim, 20 December 2026) put the I2 common mode at the
strobe 1.1, 5.7 and -3.2 mV from the mid-point of TAP8 and TAP20
(median over the record; worst 1.30, 6.29 and -5.05 mV). The mid-point
itself sits 1.34, 1.18 and 1.10 mV below VCM, so the integrator's own
common-mode error at the strobe is about -0.2, +4.5 and -4.3 mV, the VBC
buffer's offset with its sign change from ss to ff. Taking the CMFB's
reference from the taps' mid-point instead of VCM would move all three
by about -1.2 mV, which helps ss and tt and breaks ff. The 2 um buffer
would narrow the spread by about 2 mV, which still leaves ss near 5 mV.
Row cm_gap stays open; a buffer whose pair and mirror see equal drain
voltages at every corner is the fix still to be drawn.

26 Runt P2 at power-down
========================

With P2 opened one delay cell after P1D (note 24), the whole-part CI run
of commit 1fdb905 printed a shortest phase of 0.71 ns at tt and 0.85 ns
at ff in the wake bench: a runt P2 at each power-down, and one at tt when
the bench's first clock edges put the synchronizer into power-down. PD
drives the power-down of every block and rose about 1 ns after the
synchronized enable fell, later than P1D and the one delay cell opened
the P2 gate. The P2 and strobe gates now take a light copy of PD from
their own inv_1 (pdl). The wake bench then gave a shortest phase of
28.86 ns at tt and 29.37 ns at ff, and row phase_width holds it at 20 ns
at every corner. The extra inverter adds about 0.6 uA to the power-down
current at ff (2.11 uA, limit 5 uA).

27 Stage 2 under mismatch at ss
===============================

The CI run of commit 7592f45 found one cycle in the first fixed-seed
mismatch sample at ss whose flash decision was 37.9 mV from its threshold,
past the 36 mV guard of the stage-2 check. That sample made 74 wrong flash
decisions in 1799 at 18.3 mV rms, against the 15 mV budget of the
architecture's section 4, and its I2 common mode sat 30.5 mV above the
mid-point of TAP8 and TAP20 at every strobe (13.4 to 15.4 mV in the
second sample). The two-pair latches move their outer thresholds by 0.6 to
0.8 mV for each mV of that gap (review R10), so the random offset of the
VBC buffer and the replica, not the flash itself, set the miss. The run of
the previous commit drew other samples: adding one inverter to clkgen
moved the mismatch draws of every device after it in the netlist, and its
two ss samples, like the two at tt and two at ff run outside CI, gave 0.
The fix is the same as for row cm_gap: a common-mode reference that holds
I2 to the taps' mid-point without the buffer's offset. Row
stage2_mismatch stays open until then.

The same change moved the 256-cycle sine run at tt from 61.42 dB to
51.80 dB (limit 50 dB). Its output words agree with the previous run for
92 cycles and then differ, as two runs do once one flash decision near its
threshold comes out the other way. In a 256-point record the band holds
bins 1 to 8, and beside the Hann window's signal bins only a few are left
for the noise, which sevdel/spectrum.py scales up to the band: the noise
power of the second run is nine times that of the first, most of it one
bin (bin 7, 8 dB higher). The short record's SNDR therefore moves by this
much between runs whose decisions differ; the model of the next step
judges SNDR on a 4096-cycle record.
