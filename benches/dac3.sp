3-bit DAC: every thermometer and bubble code against its ones count
* ------------------------------------------------------------------
* dac3.sp  3-bit DAC level for all 128 codes of T
* ------------------------------------------------------------------
* Code n (0 to 127) is held for 50 ns from 5 ns + n * 50 ns, with T(j)
* bit j-1 of n, so every bubble code is applied. P1D is high from 12 ns to
* 44 ns into each code and P2D stays low, as after the strobe.
.param tcode = 50n
.param tedge = 150p
.param t0    = 5n

* ---------------------------------------------------------------- supplies and reference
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

* ---------------------------------------------------------------- code bits, through kit buffers
vt1 t1_s 0 pulse(0 {vdd} {t0 + 1*tcode}  {tedge} {tedge} {1*tcode - tedge}  {2*tcode})
vt2 t2_s 0 pulse(0 {vdd} {t0 + 2*tcode}  {tedge} {tedge} {2*tcode - tedge}  {4*tcode})
vt3 t3_s 0 pulse(0 {vdd} {t0 + 4*tcode}  {tedge} {tedge} {4*tcode - tedge}  {8*tcode})
vt4 t4_s 0 pulse(0 {vdd} {t0 + 8*tcode}  {tedge} {tedge} {8*tcode - tedge}  {16*tcode})
vt5 t5_s 0 pulse(0 {vdd} {t0 + 16*tcode} {tedge} {tedge} {16*tcode - tedge} {32*tcode})
vt6 t6_s 0 pulse(0 {vdd} {t0 + 32*tcode} {tedge} {tedge} {32*tcode - tedge} {64*tcode})
vt7 t7_s 0 pulse(0 {vdd} {t0 + 64*tcode} {tedge} {tedge} {64*tcode - tedge} {128*tcode})
vp1 p1_s 0 pulse(0 {vdd} {t0 + 12n} {tedge} {tedge} 32n {tcode})
vp2 p2_s 0 0
rt1 t1_s t1_d 1k
rt2 t2_s t2_d 1k
rt3 t3_s t3_d 1k
rt4 t4_s t4_d 1k
rt5 t5_s t5_d 1k
rt6 t6_s t6_d 1k
rt7 t7_s t7_d 1k
rp1 p1_s p1_d 1k
rp2 p2_s p2_d 1k
xbt1 t1_d 0 0 vddd vddd t1  sky130_fd_sc_hd__buf_1
xbt2 t2_d 0 0 vddd vddd t2  sky130_fd_sc_hd__buf_1
xbt3 t3_d 0 0 vddd vddd t3  sky130_fd_sc_hd__buf_1
xbt4 t4_d 0 0 vddd vddd t4  sky130_fd_sc_hd__buf_1
xbt5 t5_d 0 0 vddd vddd t5  sky130_fd_sc_hd__buf_1
xbt6 t6_d 0 0 vddd vddd t6  sky130_fd_sc_hd__buf_1
xbt7 t7_d 0 0 vddd vddd t7  sky130_fd_sc_hd__buf_1
xbp1 p1_d 0 0 vddd vddd p1d sky130_fd_sc_hd__buf_4
xbp2 p2_d 0 0 vddd vddd p2d sky130_fd_sc_hd__buf_4

* ---------------------------------------------------------------- string and DAC
xstr vddd 0 refp refn pd pdb
+    tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+    tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 string
xdut vddd 0 t1 t2 t3 t4 t5 t6 t7 p1d p2d tap0 tap4 tap8 tap12 tap16 tap20 tap24 tap28 d2p d2n dac3

* ---------------------------------------------------------------- Cc load, as in stage 2
xccp d2p vcm sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xccn d2n vcm sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9

.control
set num_threads=1
option klu
save v(d2p) v(d2n) v(tap0) v(tap4) v(tap8) v(tap12) v(tap16) v(tap20) v(tap24) v(tap28) v(vddd)
tran 1n 6.41u
linearize v(d2p) v(d2n) v(tap0) v(tap4) v(tap8) v(tap12) v(tap16) v(tap20) v(tap24) v(tap28) v(vddd)
set wr_singlescale
set wr_vecnames
wrdata dac3_wave.txt v(d2p) v(d2n) v(tap0) v(tap4) v(tap8) v(tap12) v(tap16) v(tap20) v(tap24) v(tap28) v(vddd)
.endc
.end
