first-integrator settling on a 0.5 V differential step, loaded by stage 2 and the latch
* ------------------------------------------------------------------
* settle.sp  First-integrator settling and strobe timing
* ------------------------------------------------------------------
.include spice/int1.spice
.include spice/int2.spice

* The blocks around the core stay schematic in the analog configuration of
* the drawn core, which lists only int1 and its leaves, so the deck brings
* them itself. Where they are cells of the configuration, its copies come
* first and these are ignored.
.include spice/bias.spice
.include spice/clkgen.spice
.include spice/string.spice
.include spice/dac1.spice
.include spice/latch.spice
.include spice/int2_sc.spice
.include spice/cmservo.spice
.include spice/ginv.spice
.include spice/gnand2.spice
.include spice/gnor2.spice
.include spice/gnor3.spice
.include spice/gdffr.spice

* ------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------
* CLK rises at tfirst + k tclk, which ends P2 of cycle k-1. EN rises
* between the first two falling CLK edges, so the synchronizer is flushed
* to zero before it is set and RST falls at the rising edge of cycle kwake.
* Raising EN at time zero would leave the synchronizer masters in their
* operating-point states and RST a cycle early or late.
*
* P2 of cycle klong1 (a negative step) and of cycle klong2 (a positive
* step) is held for two more clock periods, so I1 has 150 ns to reach the
* value that the step settles to. That value is I1 at the end of the long
* P2, and the settling time is read against it. Every other P2 is normal.
* Two periods are dropped, not one, so the input and y1 keep their pairing
* after each long P2, and both are held through it.
.param tclk   = 62.5n
.param tedge  = 150p
.param tfirst = 10n
.param ten    = 60n
.param kwake  = 7
.param klong1 = 17
.param klong2 = 22
.param twake  = {tfirst + kwake*tclk}
.param tin    = {twake + 0.75*tclk}
.param tsel   = {twake + tclk + 5n}

* ------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------
vdda  vdda_s 0 {vdd}
rdda  vdda_s vdda 0.5
vddd  vddd_s 0 {vdd}
rddd  vddd_s vddd 0.5
vrefp refp_s 0 1.15
rrefp refp_s refp 10
vrefn refn_s 0 0.65
rrefn refn_s refn 10
vvcm  vcm_s 0 0.9
rvcm  vcm_s vcm 20

* ------------------------------------------------------------------
* Clock and enable
* ------------------------------------------------------------------
vclk  clk_a 0     pulse(0 {vdd} {tfirst} {tedge} {tedge} 31.1n {tclk})
rclk  clk_s clk   50
ven   en_s  0     pulse(0 {vdd} {ten} {tedge} {tedge} 10u 20u)
ren   en_s  en    50

* Long P2 phases
* Each source below cancels exactly one CLK pulse, edge for edge, so CLK
* stays low through two periods and clkgen holds P2 high.
vcut1 clk_b clk_a pulse(0 {-vdd} {tfirst + (klong1 + 1)*tclk} {tedge} {tedge} 31.1n 10u)
vcut2 clk_c clk_b pulse(0 {-vdd} {tfirst + (klong1 + 2)*tclk} {tedge} {tedge} 31.1n 10u)
vcut3 clk_d clk_c pulse(0 {-vdd} {tfirst + (klong2 + 1)*tclk} {tedge} {tedge} 31.1n 10u)
vcut4 clk_s clk_d pulse(0 {-vdd} {tfirst + (klong2 + 2)*tclk} {tedge} {tedge} 31.1n 10u)

* ------------------------------------------------------------------
* Input, changed in the middle of P2
* ------------------------------------------------------------------
* Each side is VCM plus a 0.5 V square and a -0.25 V step, both from tin.
* The input is zero for the cycle after RST, which with y1 = 1 takes I1
* to -0.25 V, and then alternates +0.5 V and -0.5 V differential.
vinpc inp_c 0     0.9
vinpa inp_a inp_c pulse(0 0.5 {tin} {tedge} {tedge} {tclk - tedge} {2*tclk})
vinpb inp_s inp_b pulse(0 -0.25 {tin} {tedge} {tedge} 10u 20u)
rinp  inp_s inp   100
vinnc inn_c 0     0.9
vinna inn_a inn_c pulse(0 -0.5 {tin} {tedge} {tedge} {tclk - tedge} {2*tclk})
vinnb inn_s inn_b pulse(0 0.25 {tin} {tedge} {tedge} 10u 20u)
rinn  inn_s inn   100

* Input held through each long P2
* A 1 V input step couples about 0.4 mV into I1 through the open input
* switches, so the input changes only once in a long P2, as in a normal
* one. The period of the other sign is cancelled edge for edge.
vhip1 inp_d inp_a pulse(0 0.5  {tin + (klong1 - 6)*tclk} {tedge} {tedge} {tclk - tedge} 10u)
vhip2 inp_b inp_d pulse(0 -0.5 {tin + (klong2 - 6)*tclk} {tedge} {tedge} {tclk - tedge} 10u)
vhin1 inn_d inn_a pulse(0 -0.5 {tin + (klong1 - 6)*tclk} {tedge} {tedge} {tclk - tedge} 10u)
vhin2 inn_b inn_d pulse(0 0.5  {tin + (klong2 - 6)*tclk} {tedge} {tedge} {tclk - tedge} 10u)

* ------------------------------------------------------------------
* Quantizer bit, changed just after STB rises
* ------------------------------------------------------------------
* y1 = 1 up to the first plus cycle, then 0 with a positive input and 1
* with a negative one, so every P2 moves I1 by 0.5 V differential.
vy1   y1_a  0     pulse({vdd} 0 {tsel} {tedge} {tedge} {tclk - tedge} {2*tclk})
ry1   y1_s  y1    100
vy1b  y1b_a 0     pulse(0 {vdd} {tsel} {tedge} {tedge} {tclk - tedge} {2*tclk})
ry1b  y1b_s y1b   100

* y1 held through each long P2
* The selects follow y1 while P2D is high, so the one period of the
* opposite bit inside each long P2 is cancelled edge for edge. klong1 is
* odd (y1 high) and klong2 even (y1 low).
vhy1  y1_b  y1_a  pulse(0 {vdd}  {tsel + (klong1 - 7)*tclk} {tedge} {tedge} {tclk - tedge} 10u)
vhy2  y1_s  y1_b  pulse(0 {-vdd} {tsel + (klong2 - 7)*tclk} {tedge} {tedge} {tclk - tedge} 10u)
vhy1b y1b_b y1b_a pulse(0 {-vdd} {tsel + (klong1 - 7)*tclk} {tedge} {tedge} {tclk - tedge} 10u)
vhy2b y1b_s y1b_b pulse(0 {vdd}  {tsel + (klong2 - 7)*tclk} {tedge} {tedge} {tclk - tedge} 10u)

* ------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------
xbias vdda 0 ben ib1 ib2 vcmi bias
xclk  vddd 0 clk en p1 p1b p1d p1db p2 p2b p2d p2db stb pd pdb rst rstb ben clkgen
xstr  vddd 0 refp refn pd pdb
+     tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+     tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 string
xint1 vdda 0 ib1 pd inp inn tap0 tap28 vcm vcmi i1p i1n
+     d1p d1pb d1n d1nb p1 p1b p1d p1db p2 p2b rst rstb int1
xdac1 vddd 0 y1 y1b p2d d1p d1pb d1n d1nb dac1

* ------------------------------------------------------------------
* Loads of I1
* ------------------------------------------------------------------
* Stage 2 takes its 3-bit DAC levels from VCM through 300 ohm, so I2
* holds near -0.25 V while I1 alternates.
rd2p  vcm d2p 300
rd2n  vcm d2n 300
xint2 vdda 0 ib2 pd i1p i1n tap0 tap28 d2p d2n vcm vcmi vcmr i2p i2n
+     d1p d1pb d1n d1nb p1 p1b p1d p1db p2 p2b p2d p2db rst rstb int2
xsrv  vdda vddd 0 ib2 pdb p1 p1b p2 p2b rst rstb i2p i2n tap14 vcm vcmr cmservo
xq1   vddd 0 stb i1p i1n tap14 tap14 q1 q1b latch
xlq   q1  0 0 vddd vddd q1l  sky130_fd_sc_hd__inv_1
xlqb  q1b 0 0 vddd vddd q1bl sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------
* Flash latches on I2, taps and STB, as in the modulator core
* ------------------------------------------------------------------
xq21  vddd 0 stb i2p i2n tap8  tap20 t1 t1b latch
xq22  vddd 0 stb i2p i2n tap10 tap18 t2 t2b latch
xq23  vddd 0 stb i2p i2n tap12 tap16 t3 t3b latch
xq24  vddd 0 stb i2p i2n tap14 tap14 t4 t4b latch
xq25  vddd 0 stb i2p i2n tap16 tap12 t5 t5b latch
xq26  vddd 0 stb i2p i2n tap18 tap10 t6 t6b latch
xq27  vddd 0 stb i2p i2n tap20 tap8  t7 t7b latch

* ------------------------------------------------------------------
* Wiring estimates, as in the modulator core
* ------------------------------------------------------------------
cwi1p i1p 0 20f
cwi1n i1n 0 20f
cwi2p i2p 0 40f
cwi2n i2n 0 40f
cwstb stb 0 60f
cwp1  p1  0 40f
cwp2  p2  0 40f
cwp1d p1d 0 40f
cwp2d p2d 0 40f

.control
set num_threads=1
* Default sparse solver: with KLU the operating point at ss and -40 C
* failed in one netlist order (Sevdel design notes, section 34).
set wr_singlescale
set wr_vecnames
save v(i1p) v(i1n) v(p1d) v(p2) v(p2d) v(stb) v(rst) v(inp) v(inn) v(tap28) v(tap0) v(d1p) v(d1n) v(vddd)
tran 0.5n 1.59u
wrdata settle_wave.txt v(i1p) v(i1n) v(p1d) v(p2) v(p2d) v(stb) v(rst) v(inp) v(inn) v(tap28) v(tap0) v(d1p) v(d1n) v(vddd)
.endc
.end
