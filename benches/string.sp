reference string tap voltages at DC, loaded by the latches and the 3-bit DAC
* ------------------------------------------------------------------
* string.sp  Reference string INL and span at DC
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply, reference and power-down
* ------------------------------------------------------------------
vddd  vddd_s 0 {vdd}
rddd  vddd_s vddd 0.5
vrefp refp_s 0 1.15
rrefp refp_s refp 10
vrefn refn_s 0 0.65
rrefn refn_s refn 10
vpd   pd_s   0 0
rpd   pd_s   pd 100
vpdb  pdb_s  0 {vdd}
rpdb  pdb_s  pdb 100
vvcm  vcm_s  0 0.9
rvcm  vcm_s  vcm 20

* ------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------
xstr vddd 0 refp refn pd pdb
+    tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+    tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 string

* ------------------------------------------------------------------
* Latches on the flash and stage-1 taps, strobe low
* ------------------------------------------------------------------
* At DC the taps see only the gate and junction leakage of their loads,
* which is what this bench includes them for.
vstb  stb_s 0 0
rstb  stb_s stb 100
vi    i_s 0 0.9
ri    i_s i 200
xq1   vddd 0 stb i i tap14 tap14 q1 q1b latch
xq21  vddd 0 stb i i tap8  tap20 t1l t1b latch
xq22  vddd 0 stb i i tap10 tap18 t2l t2b latch
xq23  vddd 0 stb i i tap12 tap16 t3l t3b latch
xq24  vddd 0 stb i i tap14 tap14 t4l t4b latch
xq25  vddd 0 stb i i tap16 tap12 t5l t5b latch
xq26  vddd 0 stb i i tap18 tap10 t6l t6b latch
xq27  vddd 0 stb i i tap20 tap8  t7l t7b latch

* ------------------------------------------------------------------
* 3-bit DAC on the even-by-four taps, code 3, selects enabled
* ------------------------------------------------------------------
vhi   hi_s 0 {vdd}
rhi   hi_s hi 1k
vlo   lo_s 0 0
rlo   lo_s lo 1k
xdac3 vddd 0 hi hi hi lo lo lo lo hi lo
+     tap0 tap4 tap8 tap12 tap16 tap20 tap24 tap28 d2p d2n dac3
xccp  d2p vcm sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xccn  d2n vcm sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vrefp 1.15 1.15 0.01
wrdata string_taps.txt v(refp) v(refn) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6)
+ v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16)
+ v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26)
+ v(tap27) v(tap28)
.endc
.end
