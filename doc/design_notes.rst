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
=========================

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

28 Stage-2 common-mode servo
============================

The stage-2 CMFB sets the I2 common mode to its reference plus the error
of the OTA's 1/28 replica and VBC buffer, one for one, and under mismatch
that error put I2 30.5 mV above the taps in the failing sample of note 27.
spice/cmservo.spice now gives the stage-2 CMFB its reference VCMR in place
of VCM. A differential-difference stage compares I2P and I2N each with
TAP14 (through a 95 kohm, 0.29 pF filter that keeps its gate kick off the
tap) and integrates the common-mode error on 3.2 pF; a second stage turns
that voltage into a current through 11 kohm from VCM, so VCMR moves by up
to 90 mV either way at tt (about +23 mV at ss, below) and the integrating
node carries no load. The servo
is the last block of the core netlist, so every earlier mismatch draw is
unchanged and the samples of note 27 are the same draws.

Design runs of the servo alone with an ideal unity plant closing its loop
(scratch decks in build/scratch/srv, 12 to 24 fixed seeds at tt 27 C,
ss -40 C 1.62 V and ff 85 C 1.98 V; not a bench of the product): a
1 x 8 um pfet_01v8 mirror needed 1.2 V of gate drive at ss, left the
input pairs in triode and railed the loop. With a 2 x 4 um lvt mirror and
1 x 4 um input gates the offset was 3.4 to 4.6 mV sigma (six seeds).
With 2 x 4 um gates, a 2 x 8 um lvt mirror left X at 0.35 V at ss and an
offset of -2 to -11 mV there, and a 4 x 4 um one, with an NMOS second
stage against VCM, left the two drains of stage 1 up to 0.4 V apart and
gave -2 to +3 mV of systematic offset; the second stage now compares Y
with X, which removed it. With 2 x 4 um input gates and an 8 x 8 um lvt mirror the offset is
1.7 to 2.0 mV sigma (24 seeds), and 3 x 6 um gates gave 1.4 to 1.5 mV but
made c 0.03% shorter at ss in settle2 through their gate load, so the
2 x 4 um gates were kept.

The servo holds the cycle mean of the I2 common mode at TAP14; the CMFB's
share ripple leaves I2 4 to 5 mV higher in P1 than in P2, so at the strobe,
at the end of P2, the gap to the taps is a few mV below that mean. While
the servo is held, VCMR sits at VCM, and the CMFB brings I2 in from its
precharge level as before; the servo then removes the replica's offset.
Whole-part dc runs on the extracted core (signoff sim, 20 December 2026,
22:53 to 23:46 UTC) gave the figures below, against those of the CI run of
commit 8168b9c without the servo:

- tt: cm_gap 3.36 mV (1.30), stage2 0, worst wrong flash decision 4.3 mV.
- ss: cm_gap 3.02 mV (6.29), stage2 0, VCMR 7.7 mV below VCM.
- ff: cm_gap 5.05 mV (5.05), stage2 0: at ff the replica's offset is
  under 1 mV and the gap is the share ripple and its change with the code
  (-2.9 to -5.1 mV over the record), which a servo of the cycle mean does
  not remove; row cm_gap stays open.
- ss, the two fixed-seed mismatch samples of row stage2_mismatch: stage2 0
  and 0 (1 and 0 before), worst wrong flash decision 15.4 and 23.9 mV
  (37.9 mV before), rms 7.6 and 11.7 mV (18.3 mV before). In sample 1
  the servo moved VCMR by -28.5 mV and left I2 2.6 mV below the taps. In
  sample 2 the replica needs VCMR about 50 mV above VCM, and the servo
  stopped at +23 mV, the end of its range at ss, where its second stage
  runs out of tail headroom with X near 0.6 V and IB at 7 uA: I2 stayed
  26 mV below the taps, which the flash tolerated. A wider second-stage
  pair and a larger R0 give more range (a DC run of the servo alone at ss
  with 10 uA of IB:
  +45 mV as drawn, +59 mV with 8 um pair gates, +68 mV with 16 kohm too)
  but also more loop gain. With 8 um pair gates and 22 kohm, the second
  ss sample alone (signoff sim, build/signoff/g-dc-ss, 21 December 2026,
  00:00 to 01:12 UTC, niced beside CI) ended with a gap of -2.5 mV over
  the last 100 cycles (-14.3 mV at the first), stage2 0 and the wrong
  decisions at 13.1 mV worst and 5.9 mV rms. That variant doubles the
  loop gain and has not been run at tt, ff or on the other samples, so it
  is not in the design; the item is listed in signoff/pending.
- Wake bench (signoff sim, 23:49 to 23:58 UTC; ss at 22:53): wake 0.327,
  0.680 and 0.242 us at tt, ss and ff (0.666 us at ss before); power
  3.03 mW at tt (2.99 mW before), the servo drawing about 20 uA;
  power-down current 0.85, 0.66 and 2.46 uA (2.11 uA at ff before).
- settle2 at ss: c 0.59 to 0.66% short, with the servo's input gates on
  I2 and the narrower XMPCQ of note 30 (0.68% before).

29 Servo design failures
========================

Each of these was found in a whole-part run at ss or ff and is mended in
spice/cmservo.spice:

- Wind-up at wake: released when RST fell, the servo integrated the
  200 mV that the CMFB still had to remove after the precharge, and the
  I2 common mode undershot by 36 mV and took 1.54 us to settle (wake
  bench, ss). HOLD now ties the integrator to its balance until six P1
  edges after RST.
- Integrator held at VDDA in power-down: at wake only the 8 uA of the
  input tails brought 3.2 pF down, too slowly, and the wake at ss took
  1.81 us.
- Integrator held at VSS in power-down: the input pairs then conduct
  backwards from the I2 outputs, and the power-down current was 21 uA.
- Integrator held at VDDA in power-down with a weak sink during RST: the
  wake was 0.76 us, but the charge that the pull-up put on 3.2 pF showed as
  4.5 uA in the wake bench's power-down window. It now keeps its charge in
  power-down, and a weak sink during RST brings it below its balance
  whatever level it drifted to.
- Integration gated to the end of P2: meant to hold the I2 common mode at
  the strobe rather than over the whole cycle, it tied the stage-1 output
  to the mirror node X in P1, and X, which the second stage compares
  against, then moved with the P1 error. The servo held about the cycle
  mean anyway, converged over more than 10 us in one mismatch sample at
  ss, and left a gap of 61.8 mV at the start of that record. The gating
  was removed.
- 45 kohm from VCM to VCMR: the CMFB's refresh charge moved VCMR by 16 to
  21 mV while the servo was held (tt and ff). The second stage now runs
  8 uA through 11 kohm.

30 Swing gain at ss with low resistors
======================================

At the crossed corner ss_rclo (ss transistors, low resistors and
capacitors, 1.62 V) the OTA missed row ota_swing_gain (doc/corners.rst).
The cascode gate line VCP is set by XMPCQ, a triode device, under the
XMPCP diode. A narrower XMPCQ lowers VCP and gives the top sources more
drain voltage. The swing gain of the schematic OTA at ss_rclo and 85 C
was 57.34 dB with XMPCQ 2.8 um wide (the drawn size), 54.87 dB at 4.2 um,
58.23 dB at 2.1 um, 58.62 dB at 1.6 um, 58.92 dB at 1.2 um and 59.21 dB
at 0.84 um, the narrowest the kit draws with two fingers, and at ss_hot
it rose from 62.72 to 65.48 dB (ota bench, build/scratch/cross/o_v*,
20 December 2026). XMPCQ is now 0.84 um in ota.spice and in the drawn OTA
(layout/ota.py). On the extracted OTA the swing gain at ss_rclo is 63.82,
62.71 and 61.63 dB at -40, 27 and 85 C (58.93 dB at 85 C before), the
DC gain at ss 85 C rose from 66.42 to 69.69 dB, and signoff/core.toml
passes with DRC clean, LVS matched and the settling time at ss 85 C at
23.82 ns (23.16 ns before; limit 25 ns; signoff run signoff/core.toml,
21:55 to 21:59 UTC, with the servo of that hour in the settle bench's
load; 23.89 ns in the CI run of 306008f).

31 Settling read against the end of P2
======================================

The settle bench took I1 0.2 ns before P2 fell as the final value of each
step. At ss and 85 C the last 11 ns of a step are one exponential with a
time constant near 4 ns, so I1 was still 0.7 to 0.8 mV short of its
settled value when P2 ended, and the row printed 23.89 ns where the step
took about 25 ns. The 2 ns guard could not see it, because the last exit
from a band about the end value always lies more than one time constant
before the end. The settle and settle2 benches now hold two P2 phases,
one step of each sign, for two more clock periods: two series sources
cancel two CLK pulses edge for edge, so the real clock generator makes
the long phase. The settling time is read against I1 (I2 in settle2) at
the end of those phases, and the script fails when I1 still moves by more
than a quarter of the band over the last 60 ns. With OTA1 on 10 uA the
drawn core then settled in 25.02 ns at ss and 85 C (signoff sim
signoff/core.toml, build/signoff/hb-before-core, 21 December 2026).

OTA1's mirror in the bias cell (XMO1) now gives 15 uA, three fingers of
XMP2 in place of two, and OTA2 keeps 10 uA. The drawn core settles in
21.27 to 22.22 ns at ss and at most 15.32 ns at tt and ff over -40, 27
and 85 C (build/signoff/hb-after-core). 17.5 uA gave 21.22 ns but cost the
folded cascode its headroom at 1.62 V: 56.30 dB of swing gain at ss and
85 C. The plan's 17 ns at ss therefore needs a redrawn OTA. The ota bench
now runs every copy on an IB1 output, the current of OTA1; at ss it gives
64.08 dB of gain and 60.56 dB of swing gain at 85 C (build/signoff/hd-ota-ss).

32 Input steps in a held integrator
===================================

The first long-P2 settle bench let the input square wave change twice
more inside each long P2. Each 1 V differential input step moved I1 by
about 0.4 mV through the open input switches, so I1 was not flat at the
end of the long phase and the check on the settled value failed
(build/signoff/hb-new-ss85). The input and y1 are now held through each
long P2, which then sees exactly one input change, as a normal P2 does. I1
then stays within 2 uV over the last 100 ns (build/signoff/hb-new2-ss85).

33 P2 edge under way at the end-of-P2 reading
=============================================

At ss and 85 C, 0.2 ns before P2 crosses mid-supply, P2 is already at
1.43 V and the summing-node switch has moved I1 by 0.1 to 0.4 mV,
depending on the level of I1 (build/signoff/hb-new2-ss85). The settled
value of a long P2 is therefore read 1 ns before that crossing. The step
error of the settle bench and the coefficient c of settle2 are still read
0.2 ns before it, because that is the charge that the next phase takes.

34 Settle bench operating point at ss with KLU
==============================================

With OTA1 on 15 uA the settle bench of signoff/sevdel.toml found no
operating point at ss and -40 C (dynamic gmin, true gmin and source
stepping all failed, build/signoff/hd-settle-ssm40), while the same
circuit in signoff/core.toml, whose deck lists the blocks in another
order, converged. The same deck without KLU converges without any
stepping (build/signoff/hd-op). The settle and settle2 benches are short,
so they now use ngspice's default sparse solver.

35 Wake precharge that does not hold
====================================

The wake bench now prints the worst distance of each integrator output
common mode from VCM while RST is high (rst_cm1_mv, rst_cm2_mv, from 20 ns
after RST rises to its fall). In the nominal wake of the extracted core it
is 393 and 468 mV at ss and 347 and 419 mV at tt (build/signoff/
hc-wake-ss-base, hc-wake-tt-base, OTA1 on 10 uA). Probing the OTA and the
CMFB in those runs shows two causes, both inside the drawn cells.

- Start-up order. PD falls about 0.09 us after EN. The top source line
  VBT and the cascode line VCP reach their levels 0.16 to 0.2 us after EN,
  the replica's VBR follows at 0.2 to 0.25 us and the VBC buffer at 0.25
  to 0.33 us. For about 100 ns the top sources conduct while CMC, tied to
  VBC by RST, is near 0.1 V, so the CMC sinks are off and the outputs rise
  to 1.29 V (I1) and 1.37 V (I2) against the RST switches.
- Static error. With every line settled, VBC sits about 6 mV below the CMC
  that balances the OTA at ss, and the RST output switches cannot sink the
  current that the CMC sinks then lack. The outputs stay 55 to 90 mV above
  VCM to the end of RST, and the CMFB walks that in at 0.62 of the error a
  cycle, which is most of the 0.68 us wake at ss. A VBC error reaches the
  outputs about three times over (+83 mV injected at the VBC buffer put I2
  at 1.153 V when RST fell, -83 mV at 0.644 V).

A VBC buffer tail four times larger left the excursion at 400 and 473 mV,
because the buffer waits for VBR, and one more cycle of RST left I2 at
0.955 V when RST fell and would add 62.5 ns to every wake (scratch copies,
build/scratch/hc/s1 and s2). The fix belongs to the drawn OTA and CMFB:
release VBT and VCP only once VBR and VBC are up, and stop forcing CMC to
VBC while the output switches hold the outputs. It is not drawn yet, and
the item is open in signoff/pending (wake-precharge).

36 Stage-2 servo with more range at ss
======================================

A fixed-seed Monte Carlo of the extracted OTA with its bias cell at ss
(30 seeds, outputs held at 0.9 V, scratch decks in build/scratch/hc/mc)
gives the CMC that balances the outputs less the VBC that the buffer
delivers, the error that the servo must remove: mean +2.6 mV, sigma
20.9 mV. The servo's second stage, a PMOS pair on a saturated 8 uA tail,
has a gain of 0.21 and a range of -41 to +29 mV at ss (DC sweep,
build/scratch/hc/dc2), because the tail is left 0.13 to 0.17 V there.

A second stage built as two PMOS mirrors of the stage-1 load, one from X
and one from Y, on a 64 uA tail that only limits the current, gave -316
to +114 mV and a gain of 0.85 to 1.06. With it the loop gain rose three to
four times, and even with CH doubled to 6.4 pF, equal RST sinks on X and
Y, 1 um hold switches and HOLD ended four P1 edges after RST, VCMR stepped
by 64 to 80 mV when HOLD fell and I2 undershot: the nominal wake at ss
took 1.312 us (build/scratch/hc/mm1-ss-nominal). The change was
withdrawn (kept as build/scratch/hc/cmservo_v2.spice). The next attempt
is a loop with about a third of that unity-gain frequency. With the servo
of note 28 the two fixed-seed mismatch samples at ss wake in 0.982 and
0.940 us and the nominal run in 0.692 us, but a replica offset of four
sigma (+83.4 and -83.4 mV, set with the wake deck's replica_offset)
takes the wake to 1.065 and 1.002 us with the servo at the end of its
range (signoff sim, build/signoff/hc-wake-offset and hc-wake-mm, 21
December 2026, OTA1 on 15 uA).

37 Latch bench run time
=======================

The latch bench spent 80 to 103 s on 800 decisions over +/-50 mV at
0.25 mV a cycle with a 1 ns step limit, 91 CPU-minutes over the 90 runs of
CI. A coarse ramp of 2 mV a cycle now finds the threshold, and a ramp of
0.25 mV a cycle over 12 mV around it, up and down, measures it in the
same sample, with no step limit. Only the sources are altered between the
two, so the mismatch draw is kept. A run takes 9 to 15 s, and the offsets
agree with the whole ramp within 0.02 mV at tt, ss and ff
(build/signoff/ha-latch). post_latch fails when the ramp moves by more
than 0.26 mV between decisions.

38 Option comparison voided by a circuit change
===============================================

A full dc run at ss with bypass and trtol 14 (build/signoff/ha-dc-ss-cut)
was compared with a baseline started 47 minutes earlier, but the servo
netlist changed in between and cm_gap went from 3.0 to 27.6 mV. Two runs
that compare simulator options now take one copy of the cells and header
(section 5 of the run-time notes).

39 Whole-modulator runs held up by the kit cells of the logic
==============================================================

A whole-modulator run at ss took 93 minutes on the CI machine, and CI
could not finish within its limit. The clock generator, built of kit
cells, was the cause. Run alone at ss with its loads for 24 cycles
(build/scratch/rt, clkgen alone), it needed 281 time points a cycle, as
many as the whole modulator. Its kit delay cells put four stages in each
of nine cells, 36 transitions one after another on every clock edge. Its
393 transistors and those of the other kit cells (the servo's six
flip-flops, the latches' output cells and the 3-bit DAC's adders and
decoder) were 1000 of the modulator's 1448 transistors, and device
evaluation was 76% of a run (Whole-modulator run times, section 5). For
one measurement only, the clock generator was replaced by sources at its
ss edge times: the 24-cycle cut then took 179 s of analysis instead of 366
s. No product netlist has such sources. The 3-bit DAC keeps its kit cells.

The logic now uses the project's own gates, one file each: ginv, gnand2,
gnor2, gnor3 and gdffr. Each has one device for each input in each
network, with junction areas, and hvt PMOS as in the kit cells. A driver
is one device of the summed width, not four parallel fingers. gdffr is a
static master-slave flip-flop with a reset. Its master PMOS takes CK
itself, so a flip-flop fed by another flip-flop of the same register
takes the old value, and each register shares one pair of clock
inverters. In the clock generator, each kit delay cell is now an RC
element (rdly): an inverter, a res_high_po resistor, a MIM capacitor and
a second inverter. The five-cell chain before P1 is a single element. The
synchronizer, the wake count and the servo's HOLD count use gdffr. The
latch's strobe driver keeps the kit buf_4's sizes, in two explicit
stages. Its SR latch is now two inverters on OL and OR and two NOR gates.
As with the old buffers, the inverters keep the load that depends on Q
off the regenerative nodes.

The edges stay within 0.15 ns of the old ones. The table lists the
intervals in ns, from the clock generator alone with its loads, at each
corner (old, then new).

.. list-table::
   :header-rows: 1

   * - Interval
     - ss
     - tt
     - ff
   * - P1D fall after P1 fall
     - 0.63, 0.65
     - 0.41, 0.42
     - 0.32, 0.31
   * - P2 rise after P1D fall
     - 2.37, 2.30
     - 1.33, 1.36
     - 1.05, 1.17
   * - STB rise after P2D fall
     - 1.61, 1.59
     - 0.91, 0.95
     - 0.67, 0.73
   * - P1 rise after STB rise
     - 2.68, 2.82
     - 1.61, 1.79
     - 1.32, 1.46
   * - P2 width
     - 28.25, 28.35
     - 29.50, 29.52
     - 29.89, 29.82
   * - P1 width
     - 26.32, 26.14
     - 28.35, 28.05
     - 28.93, 28.70

One failure was met on the way. With svt PMOS in the gates, the clock
generator alone drew 2.19 uA in power-down at ff and 85 C, against 0.63 uA
for the kit cells, because its drivers' PMOS leaked. With hvt PMOS it
draws 0.52 uA. The synchronizer's flip-flops have no reset, and their
operating point may hold a one: in a run whose EN rises before the first
falling clock edge, the synchronized enable can then rise one edge early.
The benches that time the wake raise EN only after the synchronizer has
taken a zero, and the dc and sine records start 16 cycles after EN.

Mismatch is drawn device by device in netlist order, so with the new
devices every fixed-seed sample is a different part. Latch offset sigma
is 9.28 mV on the new 30 samples at tt, against 7.69 mV on the old ones.
The nominal offset is -0.01 mV, and the input stage is unchanged. Thirty
samples estimate sigma within about 13%, and the two figures are two
draws of the same latch.

40 Common-mode gap met on the new logic
=======================================

Three attempts left the I2 common mode 5.05 mV from the taps' mid-point
at the ff strobe, against 5 mV (doc/attempts/cm_gap_1.rst to
cm_gap_3.rst), and the row carried out_of_reach records. The fresh-clone
run of the logic on the project's own gates (section 39) gives 3.27,
4.19 and 4.96 mV at tt, ss and ff. The servo, the CMFB and the
integrators are unchanged. What changed is the clock generator, whose
strobe comes 0.06 ns later after the P2D fall at ff, and the latches'
output stages. Which of the two moved the gap by 0.09 mV was not traced.
The row is met with 0.04 mV to spare at ff, so its out_of_reach records
and its pending row are removed. The attempt records stay as its
history.

41 Stage-2 servo range, third attempt
=====================================

The servo's second stage was given one tail for each side of its PMOS
pair (pfet_01v8 16/1, 16 uA each at tt and 11 uA at ss) and a 29 kohm
res_high_po between the two sources, and the pair was widened to 32/1
lvt. The resistor carries no current at balance, so the tails keep their
headroom at ss, and it sets the gain of the stage. R0, CH, stage 1 and
the hold count were unchanged, and the servo stayed the last block of
the netlist. The netlist is kept as build/scratch/hA/cmservo_v3.spice.

DC runs of the servo alone with IB2 at its corner value (scratch deck
build/scratch/hA/dc.py, not a bench of the product) gave the range and
gain below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range of VCMR about VCM, mV
     - Gain at balance
   * - ss -40 C
     - -116 to +103
     - 0.40
   * - ss 27 C
     - -136 to +120
     - 0.39
   * - ss 85 C
     - -152 to +133
     - 0.39
   * - tt 27 C
     - -245 to +198
     - 0.46
   * - ff, -40 to 85 C
     - -293 to +208 at the least
     - 0.46 to 0.49

The range covers four sigma of the replica offset at every corner, and
the loop gain is about 1.8 times that of section 28. The wake bench on
the extracted core (signoff sim, 21 December 2026, 18:00 to 18:50 UTC,
build/signoff/hA-wake-mm, hA-wake-offset, hA-wake-tt and hA-wake-ff)
gave the wakes below. No run rang.

.. list-table::
   :header-rows: 1

   * - Run
     - Wake, us
     - Same run on the servo of section 28
   * - ss, nominal
     - 0.615
     - 0.655
   * - tt, nominal
     - 0.312
     - 0.323
   * - ff, nominal
     - 0.242
     - 0.242
   * - ss, replica offset +83.4 mV
     - 1.264
     - 0.988
   * - ss, replica offset -83.4 mV
     - 1.268
     - 0.984
   * - ss, mismatch sample 1
     - 1.124
     - 0.964
   * - ss, mismatch sample 2
     - 1.330
     - 0.732

With the offset moved by four sigma, VCMR ended inside its range (0.803
and 0.978 V) and the I2 common mode 2.0 mV above and 5.9 mV below the
taps, so the range is no longer the limit. The wake is. HOLD falls about
0.74 us after EN, the loop then removes the error with a time constant
near 0.5 us, and the CMFB alone needs about five cycles to bring I2 within
10 mV after a step of VCMR. A servo that moved VCMR at once when HOLD
fell would still end just short of 1 us. The servo of section 28 wakes
within 1 us on the offset runs only because it stops at the end of its
range. The change was not kept, because it misses the binding wake row
on both fixed-seed samples.

This is the third recorded attempt, after those of sections 28 and 36.
The item stays open in signoff/pending (servo-range-ss). Its way out is
an earlier end of HOLD, which needs the wake precharge to hold first
(section 35), and then a loop fast enough to remove four sigma within
the time that is left.

42 The flow bench under a parallel make
=======================================

make check now runs the tables and the tests beside the sign-off with
make -j3 (doc/timing.rst, section 13). In the fresh-clone run CI14 of
commit bbbb728 the flow bench then failed: its make of the
OpenROAD-flow-scripts Makefile inherited the job settings of the calling
make through MAKEFLAGS and MFLAGS, ran its steps in parallel, and asked
for the floorplan's SDC before synthesis had written it ("No rule to make
target ... 2_1_floorplan.sdc"). Rows flow_drc, flow_setup and flow_hold
gave no value and signoff/sevdel.toml ended SIGNOFF FAIL.

The bench now gives the flow the caller's environment less MAKEFLAGS,
MFLAGS, MAKELEVEL and MAKEOVERRIDES (sevdel.bench_flow.flow_environment,
with a test); the flow takes its parallelism from NUM_CORES alone. Run by
signoff sim with MAKEFLAGS=-j3 set, the old bench failed in the same way
(build/signoff/flow-j3-old) and the new one passed with 0 violations and
33.403 and 0.152 ns of setup and hold slack, CI11's figures
(build/signoff/flow-j3 and flow-j3-old, 21 December 2026, 23:12 to
23:16 UTC).

43 CI cut off at its limit
==========================

The project's CI run of commit 4a9c00d ended after 7199 s, one second
inside CI's limit of 120 minutes, with signoff/core.toml failed on its
spec runs; the lines that CI kept do not say which run failed or why.
Two causes can add up to that. The niced core's benches had 100 minutes
a run, counted from the run's start, so a settle run that waits for cores
behind the whole part's runs can time out while it waits (in CI15, on
this machine, the last took 99.0 minutes). And the whole sign-off is
bound by its work: a model of the runs on eight cores gives 70 to 74
minutes for every
split of the cores between the three configurations, against 77 measured
in CI14, and this machine runs the same deck half as fast again at some
times as at others (doc/timing.rst, section 14).

The core's benches now have CI's own limit of 120 minutes and the wake
bench 60, so a slow machine fails only at CI's own wall. That does not
shorten CI: the whole-modulator runs, two thirds of the CPU time, must
take about a third less, and the 854 transistors of the logic (latches,
3-bit DAC decoder, clock generator, servo hold register) are where that
cut lies: an ideal stand-in for the 3-bit DAC, for one measurement only,
took 28% off a 16-cycle cut (doc/timing.rst, section 14). The run time
stays open (signoff/pending, ci-time).

44 The core drawn as unwired leaves
===================================

The first-integrator core was written as a placement of ota, cmfb and
int1_sc with no wiring between them and no port labels, and
signoff/core.toml judged the three leaves one by one. Nothing matched the
core against spice/int1.spice, and every bench joined the extracted leaves
by ideal wires, so the routing capacitance of the summing nodes and outputs
was in no figure. With int1 added to signoff/core.toml as a drawn cell, its
LVS failed for want of labelled ports.

int1 is now drawn and wired by layout/int1.py and passes both DRC decks and
LVS. In a first routing the SP and SN drops ran beside the OUTP and OUTN
drops at a 0.9 um pitch. That added 8.4 fF across each Cf1 (Magic's
extraction, make layout) and raised the worst step error of the settle
bench at tt from 0.14% to 0.37%. The summing-node drops now jog out past
the OTA's edge, which leaves under 0.6 fF across each Cf1 and a step error
of 0.11% (signoff sim at tt, build/signoff/w-settle-base-tt,
w-settle-int1-tt and w-settle-final-tt, 22 December 2026).

The wired int1 was also tried in the whole-part benches in place of the
leaves, and was left out as a failed attempt. With the replica offset at +4
sigma (make wake-offset) the wake at ss took 1.161 us against 0.988 us on
the leaves, over a tenth worse on a listed miss (servo-range-ss). The two
ss samples of wake_mismatch took 1.057 and 1.133 us against 0.964 and 0.732
us on the same draws (a scratch copy of the netlist with its devices in the
leaves' order), and 0.94 and 1.69 us in Magic's device order, which draws
other parts. The nominal wake at ss moved only from 0.655 (CI16) to 0.661
us. In every slow case CM2 settles last and comes in at a few mV a cycle
near the edge of its 10 mV band. The 12 to 18 fF that the routes add to the
summing nodes and outputs move the final CM2 by up to 2 mV on the same
draws, and that moves its crossing by several cycles (signoff sim at ss,
build/signoff/w-wake-offset-base, w-wake-offset-int1, w-wake-ss-int1,
w-wake-mm-base, w-wake-mm-ordered2 and w-wake-mm-ss2, 22 December 2026).
The whole part keeps the leaves until the wake precharge (wake-precharge)
brings CM2 in faster, and signoff/pending lists the gap (int1-whole-part).

The first fresh-clone run of the wired cell (CI17) failed on the planted
layout fault cf1_unit_swapped. The patched array has one P-side Cf1 unit
fewer on the right, so the OUTP track of int1_sc ends short of the CMFB's
OUTP drop, and layout/int1.py refused to draw a drop that missed its track.
The build then failed, which is no catch. The router now lengthens a track
on its own layer where it ends short of a drop. The clean int1 is unchanged
shape for shape, and the planted fault builds and fails the LVS of both
int1_sc and int1.

45 Wake under mismatch on the wired int1
========================================

With the whole-part benches on the wired int1 (section 44), the wake at
ss failed under mismatch. make wake-mismatch (eight fixed-seed samples,
build/signoff/x-wake-mm8-int1, 23 December 2026) gave 0.941, 1.688,
1.192, 0.732, 0.718, 0.789, 0.743 and 0.857 us, two samples over 1 us,
with CM2 last in each of them.

Probes of the servo in scratch copies of the runs of samples 2 and 3
(build/scratch/w) show three causes.

- The hold switch does not hold at ss. HOLD ties Y to X through a
  minimum-width standard-Vt NMOS and PMOS. At ss and -40 C, with both
  nodes near 0.55 V, the NMOS barely conducts and the PMOS is off, so Y
  sat 0.11 to 0.13 V below X through HOLD and VCMR 27 mV below VCM
  before the servo was released.
- The precharge of I2 does not hold. The RST output switches of int2_sc
  (a 1 um lvt NMOS, off at VCM at ss, and a 2 um lvt PMOS) left I2 115
  mV above VCM when RST fell in sample 2, so the CMFB walked CM2 in with
  a time constant near 0.25 us after RST.
- The servo is slow. With CH at 3.2 pF its loop removes an error with a
  time constant near 0.5 us at ss, and HOLD falls six P1 edges after RST,
  0.74 us after EN.

Three circuits were run on the eight samples of make wake-mismatch, each
with the same two fixes of the hold and the precharge. The hold switch is
now a 1 um lvt NMOS with a 1 um lvt PMOS, which holds Y within a few mV of
X. The RST output switches of int2_sc are 8 um lvt NMOS and 16 um lvt
PMOS, which leave I2 within 26 mV of VCM when RST falls (115 mV before,
in sample 2). The outputs of int1, whose switches are drawn, still stand
up to 253 mV above VCM then, and wake-precharge stays open. HOLD falls
three P1 edges after RST, about 0.53 us after EN at ss, and the servo's
hold register has three flip-flops instead of six. The table lists the
loops and the wakes at ss (signoff sim signoff/mismatch.toml wake --corner
ss --samples 8, 23 December 2026).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Loop
     - Wakes of samples 1 to 8, us
     - Run
   * - 1
     - CH 1.6 pF behind 84 kohm, 0.5 pF on Y, a proportional and
       integral loop
     - 0.739, 0.736, 1.252, 0.733, 0.621, 1.636, 0.745, 0.674
     - build/signoff/y-wake-mm8
   * - 2
     - as 1, with 25 kohm in each source of stage 1, CH 1.0 pF behind
       134 kohm and 0.3 pF on Y
     - 0.752, 0.737, 0.811, 0.735, 0.671, 1.462, 0.753, 0.690
     - build/signoff/y2-wake-mm8
   * - 3
     - CH 2.4 pF on Y, an integrating loop as before
     - 0.976, 0.741, 0.904, 0.739, 0.620, 0.768, 0.741, 0.691
     - build/signoff/y3-wake-mm8

Attempt 3 is kept. Its slowest sample (1) carries a replica offset of
-14 mV, and CM2 comes within 10 mV of its final value 0.976 us after EN,
so the margin is 24 ns. With CH at 3.2 pF the same sample took 1.168 us,
and with 1.6 pF sample 6 rang and took 1.312 us (scratch copies of the
runs, build/scratch/w). Attempts 1 and 2 did not fail on the loop's
speed. In sample 6 of attempt 1 the I2 outputs swung up to 0.2 V a side
after 1 us, and from then on the servo drove the cycle mean of CM2 down to
20 mV below the mid-point, as if stage 1 had that much offset. Its input
pairs are linear over little more than that swing at ss, so the common
mode that they report moves with the I2 pattern, and the degeneration of
attempt 2 left CM2 wandering by 10 mV. A loop with a proportional path
passes that error to VCMR at once, and the integrating loop averages it.

The nominal wake of attempt 3 is at most 0.627 us over tt, ss and ff at
-40, 27 and 85 C (build/signoff/y3-wake-temps), and the first two
mismatch samples at tt and ff wake in 0.803 and 0.627 us and in 0.713 and
0.545 us (corners, section 7). The same servo with the old RST switches
of int2_sc put four of the eight ss samples over 1 us, the worst at 1.660
us (build/signoff/alt-mm8 in a scratch copy of the project), so both
fixes are needed. The larger switches add about 10 fF to each I2 output, and
the error of c at ss and -40 C rises from 0.663% to 0.691% (settle2,
build/signoff/y3-settle2, and alt-settle2-oldrst in the scratch copy), a
row that is out of reach. A 1 um NMOS with a two-finger 16 um PMOS gave 0.684% and a worst
wake of 0.989 us (build/signoff/alt2-settle2 and alt2-mm8, in a second
scratch copy). The crossed
corners of the block benches (corners, sections 2 to 6) were not run
again.

The fresh-clone run CI19 of this circuit gave the same wakes on the two
samples of row wake_mismatch (0.976 and 0.741 us) and nominally (0.627 us
at ss). In it the sine record at tt gave 58.67 dB against 51.74 dB in
CI18, and the I2 common mode 4.87 mV from the taps' mid-point at ff
against 4.96 mV. Which of the changes since CI18 (the wired int1 in the
whole part, the servo or the RST switches) moved them was not traced.

46 Wake under mismatch where the servo must move far
=====================================================

The eight samples of section 45 all woke within 1 us at ss, but none of
them needed a large correction of the stage-2 servo inside its range.
make wake-mismatch now runs 24 samples at ss, in the wake bench's
conditions and again with a 0.35 V differential DC input and EN 5 ns
after a falling CLK edge (bench parameters vdiff and en_half). Samples 10
and 15 wake in 1.886 and 1.611 us, and with the input samples 6, 10 and
12 wake in 1.083, 1.803 and 1.286 us (build/signoff/p1-wake-mm24 and
p1-wake-mm24-in, 23 December 2026). Rows wake_offset and
wake_offset_input of signoff/mismatch.toml set the replica offset to -25
and +35 mV on nominal devices: 0.919 and 1.193 us, and 1.155 and 0.963 us
with the input (build/signoff/p1-wake-off0, p1-wake-off).

Probes of the servo in a scratch copy of sample 10 (build/scratch/w)
show two causes.

- The servo starts every wake at its balance, with VCMR at VCM, so when
  HOLD falls, about 0.53 us after EN, CM2 stands the part's replica
  offset away from its final value, and the integrating loop removes it
  with a time constant near 0.5 us.
- Stage 1 compares each I2 output with the taps' mid-point in its own
  pair. At ss and -40 C those pairs are fully steered by about 0.24 V, and
  I2 swings up to 0.23 V a side with no input. Once a pair is steered its
  share of the common-mode gain is lost and the pairs' mismatch sets the
  common mode: in sample 10 the servo drove CM2 from 5 mV to 40 mV
  below the mid-point and back over 1.5 us as the I2 pattern changed.

The servo now samples its input, and its loop is proportional and
integral (spice/cmservo.spice).

- Sense. Two alike switched-capacitor samplers take I2P and I2N, and the
  mid-point twice, on 30 fF caps in P2, and short each pair onto its node
  in P1: CMS, the I2 common mode at the end of P2, where the flash
  strobes, and RMS, the mid-point. Stage 1 compares CMS with RMS, which
  stay within tens of mV of each other, so no gate sees the differential
  swing. Its pairs are 1 x 2 um, light enough that CMS takes nearly all
  of each sample. The sampling switches are lvt NMOS and PMOS of one
  width, and CMS and RMS read within 2 mV of their inputs at ss -40 C;
  with the NMOS twice as wide they read 55 mV low, with the PMOS twice as
  wide 20 mV high.
- Loop. CY of 0.5 pF on Y, and CH of 1.6 pF behind RZ of 62 kohm. At
  84 kohm, the loop of attempt 1 of section 45, the proportional step
  also answered the CMFB's own transient after RST and overshot: two of
  the 48 ss samples woke in 0.946 and 0.980 us, against 0.725 and 0.720
  us at 62 kohm. At 150 kohm the nominal wake at ss took 0.729 us.
- Wake. Through HOLD, CH, not Y, is tied to X, and VCMR to VCM; through
  RST, Y is tied to H. The proportional answer to the replica's error then
  stands on Y when HOLD falls and VCMR takes it at once. With CH held at Y
  it lagged 50 mV behind Y and cancelled that step (a sample with a
  replica error of -14 mV: 0.857 us against 0.615 us). Without the two
  other switches the sink on CH during RST drew its current through RZ,
  held Y 0.5 V above X, and stage 2 put VCMR up to 88 mV above VCM, which
  the I2 precharge followed (another sample: 0.937 us against 0.730 us).

These steps were taken in scratch copies of the wake runs (build/scratch,
23 December 2026). The servo's devices in their new order draw new
mismatch samples, so the samples below are parts of the new circuit, not
the parts of the same number before. The table gives the runs of the
circuit as it now stands (signoff sim, build/signoff/f-wake-*), beside
those of the circuit before.

.. list-table::
   :header-rows: 1

   * - Run at ss
     - Before, us
     - Now, us
   * - 24 samples, bench conditions, slowest
     - 1.886 (2 of 24 over 1 us)
     - 0.953
   * - 24 samples, 0.35 V input, EN after a falling edge, slowest
     - 1.803 (3 of 24 over 1 us)
     - 0.888
   * - replica offset -25 / +35 mV
     - 0.919 / 1.193
     - 0.718 / 0.800
   * - the same with the input
     - 1.155 / 0.963
     - 0.749 / 0.830
   * - replica offset +83.4 / -83.4 mV
     - 0.870 / 0.864
     - 0.794 / 0.787
   * - nominal, worst of -40, 27 and 85 C
     - 0.627
     - 0.627

The nominal wake is at most 0.627 us over tt, ss and ff at the three
temperatures, and two samples each wake in 0.524 and 0.625 us at tt and
0.560 and 0.545 us at ff. The servo's second stage is unchanged, and at
ss VCMR reaches 33 mV above and 42 mV below VCM (servo-range-ss). The
sampling caps load I2 in P2. In design runs of settle2 at ss with RZ at
84 kohm, the c error at -40, 27 and 85 C moved from 0.691, 0.629 and
0.658% (build/signoff/old-settle2-ss, in a copy of the earlier commit) to
0.695, 0.640 and 0.699% without the two wake switches and 0.714, 0.658 and
0.695% with them, a row that is out of reach; a dc run at ff without the
wake switches, which are off while converting, left the I2 common mode
3.93 mV from the taps' mid-point (cm_gap, 4.87 mV in CI19), since the
servo now holds the I2 common mode at the strobe rather than its cycle
mean. The folders of those two runs were removed before the final runs;
On the circuit as it stands the fresh-clone run CI20 gives a c error of
0.712, 0.657 and 0.689% at ss and -40, 27 and 85 C, and the I2 common
mode 0.99, 2.98 and 1.42 mV from the taps' mid-point at tt, ss and ff.
In the same run the sine record at tt gave 50.08 dB against 58.67 dB in
CI19 and 51.74 dB in CI18, 0.08 dB inside its row; the fall was not
traced.

47 Wake under mismatch where the servo overshoots
=================================================

A part at ss drawn outside make wake-mismatch woke in 1.06 to 1.24 us,
with CM2 last: its servo overshot when HOLD fell. The project's bench did
not show such a miss. In the wake bench's conditions the circuit of
section 46 woke within 1 us on 64 fixed-seed samples (build/signoff/w64,
26 December 2026; slowest 0.955, 0.953 and 0.933 us, samples 27, 14 and
47) and on 16 samples of another draw (build/signoff/ws1, signoff sim
--seed 1; slowest 0.985 us, sample 10005). Such a part was then set on
nominal devices, with a 0.35 V input and EN after a falling CLK edge: the
replica offset at +40 to +60 mV, so that VCMR must fall far, and the
threshold of XMB3, which mirrors the tail current of the servo's second
stage, 30 to 70 mV lower (bench parameter servo_tail), so that the second
stage has more gain. Of 18 such parts (build/signoff/sweep and sweep2, in
a copy of the earlier commit with the new bench parameter, 26 December
2026) six missed, those at +45 and +50 mV with XMB3 55, 60 and 70 mV
lower: 1.009, 1.006 and 1.004 us, and 1.022, 1.029 and 1.020 us. At +40
mV the slowest took 0.998 us, and with XMB3 only 30 to 50 mV lower none
missed. Row wake_servo_gain of signoff/mismatch.toml takes the part at
+50 and 60 mV.

Probes of the servo in scratch copies of these runs (build/scratch/w)
show two causes of the overshoot, both in what CH holds when HOLD falls.

- Stage 1 answered the CMFB's transient during HOLD. CM2 jumps by about
  65 mV when RST falls, as the RST output switches of int2_sc open, and
  the CMFB walks it in by 0.6 a cycle, so CM2 stood 30 to 110 mV above
  the taps through HOLD. The stage-1 current that this drove through RZ
  came out of X, where CH is held, and moved X by that current over the
  gm of the diode XMPX, about 70 kohm at ss and -40 C. When HOLD fell
  the diode let go, X rose 20 to 25 mV, and CH stood that far off the
  balance in the direction of the proportional answer.
- The sink that pulled CH down during RST left it short. It took X and
  CH to 0.42 V at ss; XMPX refills 1.6 pF with about 1 uA near the
  balance, so X and CH were still 25 to 30 mV low when HOLD fell.

Stage 2 read both as integral action: in sample 27, whose VCMR ends 3 mV
from VCM, CH stood 50 mV below the balance, VCMR fell 17 mV past its final
value and CM2 11 mV below its own, and the integral, with a time constant
near 0.5 us at ss, gave it back in 0.955 us. A part whose second stage
has more gain goes further for the same error.

Circuits tried in scratch copies of the same runs, in us (0.35 V input
and EN after a falling edge where marked):

.. list-table::
   :header-rows: 1

   * - Circuit
     - 10005
     - 27
     - 47
     - +35 mV, input
     - high-gain part
   * - section 46
     - 0.985
     - 0.955
     - 0.933
     - 0.830
     - 0.973
   * - CH 0.8 pF, RZ 124 kohm
     - 1.040
     - 0.643
     - 0.561
     -
     -
   * - CMS tied to RMS through HOLD (sense hold)
     - 0.973
     - 0.644
     - 0.595
     - 0.874
     -
   * - no sink
     - 1.163
     - 0.642
     - 0.567
     - 0.831
     -
   * - no sink, sense hold
     - 0.964
     - 0.644
     - 0.670
     - 0.893
     - 0.730
   * - the same, HOLD one P1 edge later
     - 0.705
     - 0.612
     -
     - 0.955
     -
   * - the same as row 5, RZ 124 kohm, CY 0.25 pF, CH 2.4 pF
     - 0.706
     - 0.644
     - 0.671
     - 0.812
     - 1.073
   * - the same as row 5, RZ 93 kohm, CY 0.33 pF, CH 2.4 pF (kept)
     - 0.685
     - 0.644
     - 0.579
     - 0.887
     - 0.716

The high-gain part is the replica offset at +45 mV with XMB3 40 mV lower,
in the bench's conditions. With RZ at 124 kohm its loop rang: VCMR swung
25 mV either side of its final value before it settled. The kept circuit
removes the sink, ties CMS to RMS through HOLD so that stage 1 sees no
error and X stands at its balance, and gives the loop CH 2.4 pF, RZ 93
kohm and CY 0.33 pF: a slower integral, which takes less of the
transient that is still left when HOLD falls, and a stronger proportional
path (section 48 sets them to 2.0 pF, 78 kohm and 0.4 pF). Through RST, Y is tied to H and H to X, so both PMOS of the mirror
act as diodes and stage 1 pulls the three nodes to its balance; CH starts
from the power-down operating point in these runs, and a CH that a long
power-down left far from the balance was not simulated. The new switches are the last devices of cmservo and the sink was
the last but one, so every device of the modulator but XDB, the switch
that turns the servo's stage-2 tail off in power-down, draws the mismatch
that it drew before, and the samples below are the same parts as above:
the final VCMR of each of samples 1 to 24 agrees within 1.3 mV.

The circuit as it stands, at ss (signoff sim, 26 December 2026):

.. list-table::
   :header-rows: 1

   * - Run
     - Before, us
     - Now, us
   * - samples 1 to 24, bench conditions, slowest
     - 0.953 (sample 14)
     - 0.918 (sample 21)
   * - samples 1 to 24, 0.35 V input, EN after a falling edge, slowest
     - 0.888 (sample 12)
     - 0.927 (sample 21)
   * - replica offset -25 / +35 mV
     - 0.718 / 0.800
     - 0.713 / 0.847
   * - the same with the input
     - 0.749 / 0.830
     - 0.744 / 0.887
   * - row wake_servo_gain
     - 1.029
     - 0.769
   * - replica offset +83.4 / -83.4 mV
     - 0.794 / 0.787
     - 0.803 / 0.820
   * - nominal, worst of tt, ss and ff at -40, 27 and 85 C
     - 0.627
     - 0.632

The runs are build/signoff/n-wake-mm64 (a 64-sample run stopped after
sample 24), n-wake-mm24-in, n-wake-rows, n-wake-gain50, n-wake-offset and
n-wake-temps; those before are build/signoff/w64 and, for 0.888 us and
the nominal wake, the runs of section 46. Sample 21 slowed from 0.684 to
0.918 us and samples 1, 9 and 16 by 50 to 110 ns, so the new loop has
less margin on some parts than the old one had on them; the cause in
sample 21 was not probed. At tt and ff the first two samples wake in
0.640 and 0.626 us at tt and 0.634 and 0.544 us at ff (build/signoff/n-wake-ttff-mm). settle2 at ss gives a c error of
0.714, 0.651 and 0.681% at -40, 27 and 85 C (build/signoff/n-settle2),
against 0.712, 0.657 and 0.689% in CI20.

The sine record at tt fell to 49.29 dB (build/signoff/n-sine), against
its row of 50 dB and 50.08 dB in CI20; it gave 58.67 dB in CI19, before
the sampled servo of section 46. The record moves by several dB with each
change of the stage-2 servo, and the cause was not traced. The two rows
were weighed by the specification: the wake-up from enable is a binding
row, and the part that the old servo missed is one its own mismatch
reaches, while the short record is a check on the transistors whose SNDR
the model holds at every corner. The repair is kept, and tran_sine is
listed in signoff/pending as missed, with its figure.

48 The servo's integral against the start of the flash record
==============================================================

The servo loop of section 47 lost row cm_gap at ss. The project's CI run
of commit fbbe4a7 gave the I2 common mode 5.631 mV from the taps'
mid-point at ss, against 5 mV and 2.98 mV in CI20, and a design run of
the same commit gave the same figure (build/signoff/g-dc-ss, signoff sim,
26 December 2026); the earlier commit gave 2.984 mV in the same bench
(build/signoff/g-old-dc-ss, in a copy of it). The gap was largest at the
first strobes of the record, 5.6 mV at the second, 1 us after EN, and
fell to 1.4 mV by the seventeenth; from the sixty-fourth on it stayed
within 1.1 mV, as before.

The cause is the slower integral. CH of 2.4 pF took less of the CMFB's
transient after HOLD, which made the parts of section 47 wake, but what
the proportional step leaves it removes more slowly, and at ss it was
still 5 mV when the dc bench's record starts, 16 cycles after EN. With
the loop of section 46 (62 kohm, 1.6 pF, 0.5 pF) beside the sense hold
and without the sink, the same record gave 1.77 mV, but sample 10005
woke in 0.964 us (section 47).

Loops tried in scratch copies, each with the sense hold and without the
sink: the gap at ss from a 2.3 us copy of the dc bench (5.34 mV for the
loop of section 47 in that copy), and the wakes of the slowest parts of
section 47 in us, at ss (0.35 V input and EN after a falling edge where
marked; the part of row wake_servo_gain has the input too).

.. list-table::
   :header-rows: 1

   * - RZ, CH, CY
     - gap, mV
     - 10005
     - 21
     - 21, input
     - +35 mV, input
     - wake_servo_gain
     - high-gain part
   * - 93 kohm, 2.4 pF, 0.33 pF (section 47)
     - 5.34
     - 0.685
     - 0.918
     - 0.927
     - 0.887
     - 0.769
     - 0.716
   * - 93 kohm, 1.6 pF, 0.33 pF
     - 1.54
     - 1.006
     - 0.709
     - 0.747
     - 0.839
     - 0.743
     - 0.732
   * - 93 kohm, 1.2 pF, 0.33 pF
     - 1.02
     - 1.009
     - 0.697
     - 0.740
     - 0.840
     - 1.002
     - 0.730
   * - 78 kohm, 2.0 pF, 0.4 pF (kept)
     - 3.45
     - 0.916
     - 0.817
     - 0.861
     - 0.885
     - 0.777
     - 0.774

The figures of section 47's loop for sample 21, with and without the
input, and for row wake_servo_gain come from its signoff runs
(build/signoff/n-wake-mm64, n-wake-mm24-in, n-wake-gain50), the rest from
the scratch copies (build/scratch/g and w, 26 December 2026). A faster
integral with the same proportional path gives the part of sample 10005
back to the CMFB's transient, and with 1.2 pF the part of row
wake_servo_gain, whose second stage has more gain, overshoots again.
The kept loop lies between: RZ * CH is 0.16 us, and RZ * CY stays 31 ns.

The circuit as it stands (signoff sim, 26 December 2026, build/signoff/b-*):

- dc bench: the I2 common mode 4.486, 3.65 and 1.416 mV from the taps'
  mid-point at tt, ss and ff, and the decoded error 0.0321, 0.0353 and
  0.0215% FS, with no stage-2 errors. At tt the gap rings from -4.3 mV at 0.57 us
  after EN to +5.8 mV at 0.82 us and is 4.5 mV at the first strobe of
  the record, so the row holds there by 0.5 mV.
- sine record at tt: 49.9996 dB against 50 dB, still missed
  (signoff/pending). The bench printed it with two decimals as 50.00,
  which signoff read as met; it now prints four.
- wake: every one of the 48 runs of make wake-mismatch within 1 us, the
  slowest 0.817 us (sample 21) and 0.861 us with the input (sample 21),
  against 0.918 and 0.927 us with the loop of section 47
  (build/signoff/b-wake-mm, b-wake-mm-in). Rows wake_offset and
  wake_offset_input: 0.713 and 0.865 us, 0.757 and 0.885 us; row wake_servo_gain 0.777 us; the
  replica offset at +83.4 and -83.4 mV 0.802 and 0.817 us
  (b-wake-offset). Nominal devices at tt, ss and ff, at -40, 27 and 85 C:
  0.627 us at most, at ss and -40 C (b-wt-*). Two samples at tt wake in
  0.612 and 0.624 us, two at ff in 0.639 and 0.544 us (b-wake-tt-mm,
  b-wake-ff-mm).

The samples draw the same random numbers as in section 47: only the
sizes of three passive devices changed. settle2 and the two mismatch dc
samples at ss were run only in CI22, the fresh-clone .ci/run of commit
17d65a1, which gave every figure above that it runs, as the design runs
did. settle2 at ss gives a c error of 0.719, 0.650 and 0.681% at -40, 27
and 85 C, against 0.712, 0.657 and 0.689% in CI20: it grew by 0.007
points, and stays listed as out of reach. The two mismatch samples at ss
have no stage-2 errors, their worst wrong flash decisions are 24.3 and
10.1 mV, and their I2 common mode stands at most 5.33 and 3.35 mV from
the taps' mid-point; row cm_gap judges the nominal part only, and no
figure of the gap under mismatch was kept from earlier runs to compare.
