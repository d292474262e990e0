second-integrator DAC step and settling, loaded by the flash
* ------------------------------------------------------------------
* settle2.sp  Second-integrator 3-bit DAC step and settling
* ------------------------------------------------------------------
.include spice/int2.spice

* ------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------
* As in the settle bench: CLK rises at tfirst + k tclk, EN rises between
* the first two falling CLK edges and RST falls at cycle kwake. The code
* of T changes 5 ns into each cycle, after the strobe, as the flash would.
*
* P2 of cycle klong1 (a negative step, k = 6) and of cycle klong2 (a
* positive step, k = 1) is held for two more clock periods. I2 at the end
* of a long P2 is the value that its step settles to, and the settling
* time is read against it. The coefficient c is taken from normal P2
* phases only, at their end, because that is what the flash sees.
.param tclk   = 62.5n
.param tedge  = 150p
.param tfirst = 10n
.param ten    = 60n
.param kwake  = 7
.param klong1 = 17
.param klong2 = 22
.param twake  = {tfirst + kwake*tclk}
.param tsel   = {twake + 5n}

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
* Stage-1 side held still
* ------------------------------------------------------------------
* I1 sits at VCM and both stage-1 DAC selects stay off, so Cb floats in
* P2 and every I2 step is the 3-bit DAC term alone: -c (2k - 7)/7 of the
* reference.
vi1p i1p_s 0 0.9
ri1p i1p_s i1p 100
vi1n i1n_s 0 0.9
ri1n i1n_s i1n 100
vd1p  d1p_s  0 0
rd1p  d1p_s  d1p 100
vd1n  d1n_s  0 0
rd1n  d1n_s  d1n 100
vd1pb d1pb_s 0 {vdd}
rd1pb d1pb_s d1pb 100
vd1nb d1nb_s 0 {vdd}
rd1nb d1nb_s d1nb 100

* ------------------------------------------------------------------
* Code of T: k = 1 and k = 6 in turn
* ------------------------------------------------------------------
vt1  t1_s 0 {vdd}
vt26 t26_a 0 pulse(0 {vdd} {tsel} {tedge} {tedge} {tclk - tedge} {2*tclk})
vt7  t7_s 0 0
rt1  t1_s  t1_d  1k
rt26 t26_s t26_d 1k
rt7  t7_s  t7_d  1k
xbt1 t1_d  0 0 vddd vddd t1  sky130_fd_sc_hd__buf_1
xbt2 t26_d 0 0 vddd vddd t2  sky130_fd_sc_hd__buf_1
xbt3 t26_d 0 0 vddd vddd t3  sky130_fd_sc_hd__buf_1
xbt4 t26_d 0 0 vddd vddd t4  sky130_fd_sc_hd__buf_1
xbt5 t26_d 0 0 vddd vddd t5  sky130_fd_sc_hd__buf_1
xbt6 t26_d 0 0 vddd vddd t6  sky130_fd_sc_hd__buf_1
xbt7 t7_d  0 0 vddd vddd t7  sky130_fd_sc_hd__buf_1

* Code held through each long P2
* dac3 follows T while P2D is high, so the one period of the other code
* inside each long P2 is cancelled edge for edge. klong1 is odd (k = 6)
* and klong2 even (k = 1).
vht1 t26_b t26_a pulse(0 {vdd}  {tsel + (klong1 - 6)*tclk} {tedge} {tedge} {tclk - tedge} 10u)
vht2 t26_s t26_b pulse(0 {-vdd} {tsel + (klong2 - 6)*tclk} {tedge} {tedge} {tclk - tedge} 10u)

* ------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------
xbias vdda 0 ben ib1 ib2 vcmi bias
xclk  vddd 0 clk en p1 p1b p1d p1db p2 p2b p2d p2db stb pd pdb rst rstb ben clkgen
xstr  vddd 0 refp refn pd pdb
+     tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+     tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 string
xdac3 vddd 0 t1 t2 t3 t4 t5 t6 t7 p1d p2d tap0 tap4 tap8 tap12 tap16 tap20 tap24 tap28 d2p d2n dac3
xint2 vdda 0 ib2 pd i1p i1n tap0 tap28 d2p d2n vcm vcmi vcmr i2p i2n
+     d1p d1pb d1n d1nb p1 p1b p1d p1db p2 p2b p2d p2db rst rstb int2
xsrv  vdda vddd 0 ib2 pdb p1 p1b p2 p2b rst rstb i2p i2n tap14 vcm vcmr cmservo

* ------------------------------------------------------------------
* Flash latches on I2, as in the modulator core
* ------------------------------------------------------------------
xq21  vddd 0 stb i2p i2n tap8  tap20 q1 q1b latch
xq22  vddd 0 stb i2p i2n tap10 tap18 q2 q2b latch
xq23  vddd 0 stb i2p i2n tap12 tap16 q3 q3b latch
xq24  vddd 0 stb i2p i2n tap14 tap14 q4 q4b latch
xq25  vddd 0 stb i2p i2n tap16 tap12 q5 q5b latch
xq26  vddd 0 stb i2p i2n tap18 tap10 q6 q6b latch
xq27  vddd 0 stb i2p i2n tap20 tap8  q7 q7b latch

* ------------------------------------------------------------------
* Wiring estimates, as in the modulator core
* ------------------------------------------------------------------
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
save v(i2p) v(i2n) v(p2) v(p2d) v(rst) v(t2) v(tap28) v(tap0) v(vddd)
tran 0.5n 1.59u
wrdata settle2_wave.txt v(i2p) v(i2n) v(p2) v(p2d) v(rst) v(t2) v(tap28) v(tap0) v(vddd)
.endc
.end
