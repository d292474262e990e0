flash thresholds and stage-1 latch offset with the real strobe timing
* ------------------------------------------------------------------
* flash.sp  Flash thresholds and stage-1 offset from slow ramps
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------
* CLK rises 1 ns after each multiple of tclk, so the data file, sampled
* at the multiples, reads every input just before its strobe and every
* decision about 60 ns after it. EN rises between the first two falling
* CLK edges, as in the settle bench, and the string is connected and
* settled before the ramp starts at cycle kramp.
.param tclk   = 62.5n
.param tedge  = 150p
.param tfirst = 1n
.param ten    = 60n
.param kramp  = 5

* ------------------------------------------------------------------
* Ramp
* ------------------------------------------------------------------
* Every latch gets its own copy of the integrator output, its ideal
* threshold plus one common ramp, so all eight are swept at once in
* nramp cycles. A shared I2 would need a window per threshold, seven
* times as long. The ramp rises by 2 mV of differential input a cycle over
* +/-30 mV, which holds a 4 sigma latch offset.
.param span   = 0.498
.param wide   = 30m
.param nramp  = 30
.param tramp  = {kramp*tclk}
.param tend   = {tramp + nramp*tclk}
.param tstop  = {tend + 2*tclk}

* ------------------------------------------------------------------
* Supply, reference and common mode
* ------------------------------------------------------------------
vddd  vddd_s 0 {vdd}
rddd  vddd_s vddd 0.5
vrefp refp_s 0 1.15
rrefp refp_s refp 10
vrefn refn_s 0 0.65
rrefn refn_s refn 10

* ------------------------------------------------------------------
* Clock and enable
* ------------------------------------------------------------------
vclk clk_s 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} 31.1n {tclk})
rclk clk_s clk 50
ven  en_s 0 pulse(0 {vdd} {ten} {tedge} {tedge} 1 2)
ren  en_s en 50

* ------------------------------------------------------------------
* Integrator outputs: VCM, half the threshold and half the ramp a side
* ------------------------------------------------------------------
* Each side is driven through the output resistance of an integrator in
* its hold phase onto about 0.5 pF.
vrp   rp 0 pwl(0 {-wide/2} {tramp} {-wide/2} {tend} {wide/2})
vrn   rn 0 pwl(0 {wide/2}  {tramp} {wide/2}  {tend} {-wide/2})
vi1p  i1p_s rp 0.9
vi1n  i1n_s rn 0.9
ri1p i1p_s i1p 2k
xci1p i1p 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
ri1n i1n_s i1n 2k
xci1n i1n 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
vi21p i21p_s rp {0.9 - 1.5*span/7}
vi21n i21n_s rn {0.9 + 1.5*span/7}
vi22p i22p_s rp {0.9 - 1.0*span/7}
vi22n i22n_s rn {0.9 + 1.0*span/7}
vi23p i23p_s rp {0.9 - 0.5*span/7}
vi23n i23n_s rn {0.9 + 0.5*span/7}
vi24p i24p_s rp 0.9
vi24n i24n_s rn 0.9
vi25p i25p_s rp {0.9 + 0.5*span/7}
vi25n i25n_s rn {0.9 - 0.5*span/7}
vi26p i26p_s rp {0.9 + 1.0*span/7}
vi26n i26n_s rn {0.9 - 1.0*span/7}
vi27p i27p_s rp {0.9 + 1.5*span/7}
vi27n i27n_s rn {0.9 - 1.5*span/7}
ri21p i21p_s i21p 2k
xci21p i21p 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
ri21n i21n_s i21n 2k
xci21n i21n 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
ri22p i22p_s i22p 2k
xci22p i22p 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
ri22n i22n_s i22n 2k
xci22n i22n 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
ri23p i23p_s i23p 2k
xci23p i23p 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
ri23n i23n_s i23n 2k
xci23n i23n 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
ri24p i24p_s i24p 2k
xci24p i24p 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
ri24n i24n_s i24n 2k
xci24n i24n 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
ri25p i25p_s i25p 2k
xci25p i25p 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
ri25n i25n_s i25n 2k
xci25n i25n 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
ri26p i26p_s i26p 2k
xci26p i26p 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
ri26n i26n_s i26n 2k
xci26n i26n 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
ri27p i27p_s i27p 2k
xci27p i27p 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
ri27n i27n_s i27n 2k
xci27n i27n 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* ------------------------------------------------------------------
* Clocks and string
* ------------------------------------------------------------------
xclk  vddd 0 clk en p1 p1b p1d p1db p2 p2b p2d p2db stb pd pdb rst rstb ben clkgen
xstr  vddd 0 refp refn pd pdb
+     tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+     tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 string

* ------------------------------------------------------------------
* Stage-1 latch and flash on the taps of the modulator core
* ------------------------------------------------------------------
xq1   vddd 0 stb i1p i1n tap14 tap14 y1 y1b latch
xq21  vddd 0 stb i21p i21n tap8  tap20 t1 t1b latch
xq22  vddd 0 stb i22p i22n tap10 tap18 t2 t2b latch
xq23  vddd 0 stb i23p i23n tap12 tap16 t3 t3b latch
xq24  vddd 0 stb i24p i24n tap14 tap14 t4 t4b latch
xq25  vddd 0 stb i25p i25n tap16 tap12 t5 t5b latch
xq26  vddd 0 stb i26p i26n tap18 tap10 t6 t6b latch
xq27  vddd 0 stb i27p i27n tap20 tap8  t7 t7b latch

* ------------------------------------------------------------------
* Next stages and wiring
* ------------------------------------------------------------------
* Each output drives one inverter, the input of the ones counter or of
* the stage-1 DAC gates. The 3-bit DAC itself is left out, because it
* switches its taps only outside the decision window and would double the
* run time.
xly1  y1 0 0 vddd vddd y1l sky130_fd_sc_hd__inv_1
xlt1  t1 0 0 vddd vddd t1l sky130_fd_sc_hd__inv_1
xlt2  t2 0 0 vddd vddd t2l sky130_fd_sc_hd__inv_1
xlt3  t3 0 0 vddd vddd t3l sky130_fd_sc_hd__inv_1
xlt4  t4 0 0 vddd vddd t4l sky130_fd_sc_hd__inv_1
xlt5  t5 0 0 vddd vddd t5l sky130_fd_sc_hd__inv_1
xlt6  t6 0 0 vddd vddd t6l sky130_fd_sc_hd__inv_1
xlt7  t7 0 0 vddd vddd t7l sky130_fd_sc_hd__inv_1
cwstb stb 0 60f
cwp1  p1  0 40f
cwp2  p2  0 40f
cwp1d p1d 0 40f
cwp2d p2d 0 40f

* The tolerance of the whole-modulator benches, at which the flash
* decisions came out as at 1e-4 (doc/timing.rst).
.options reltol=3e-4
.tran {tclk} {tstop}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(i1p) v(i1n) v(i21p) v(i21n) v(i22p) v(i22n) v(i23p) v(i23n) v(i24p) v(i24n)
+ v(i25p) v(i25n) v(i26p) v(i26n) v(i27p) v(i27n) v(tap0) v(tap28)
+ v(y1) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(pd) v(vddd)
run
linearize v(i1p) v(i1n) v(i21p) v(i21n) v(i22p) v(i22n) v(i23p) v(i23n) v(i24p) v(i24n)
+ v(i25p) v(i25n) v(i26p) v(i26n) v(i27p) v(i27n) v(tap0) v(tap28)
+ v(y1) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(pd) v(vddd)
wrdata flash_cycles.txt v(i1p) v(i1n) v(i21p) v(i21n) v(i22p) v(i22n) v(i23p) v(i23n)
+ v(i24p) v(i24n) v(i25p) v(i25n) v(i26p) v(i26n) v(i27p) v(i27n) v(tap0) v(tap28)
+ v(y1) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(pd) v(vddd)
.endc
.end
