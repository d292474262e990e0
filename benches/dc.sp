Sevdel whole modulator, 256-cycle DC input
* ------------------------------------------------------------------
* dc.sp  Whole modulator on transistors, DC input
* ------------------------------------------------------------------
* Run by sevdel.bench_dc, which puts the corner's models and the cells in
* front of it. The input is 0.37 of full scale, off any simple fraction of
* the reference so that no idle tone lines up with the 256-cycle record.
.include spice/sevdel.spice

.param tclk = 62.5n
.param xdc  = 0.0925

* ---------------------------------------------------------------- supplies and reference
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

* ---------------------------------------------------------------- clock, enable, input
vclk clk_s 0 pulse(0 {vdd} 10n 150p 150p 31.1n {tclk})
rclk clk_s clk 50
ven  en_s 0 pwl(0 0 15n 0 15.15n {vdd})
ren  en_s en 50
vinp inp_s 0 {0.9+xdc}
rinp inp_s inp 100
vinn inn_s 0 {0.9-xdc}
rinn inn_s inn 100

* ---------------------------------------------------------------- device under test
xdut vdda vddd 0 clk en inp inn refp refn vcm y1 t1 t2 t3 t4 t5 t6 t7 sevdel

* ---------------------------------------------------------------- logic input load
xl0 y1 0 0 vddd vddd l0 sky130_fd_sc_hd__inv_1
xl1 t1 0 0 vddd vddd l1 sky130_fd_sc_hd__inv_1
xl2 t2 0 0 vddd vddd l2 sky130_fd_sc_hd__inv_1
xl3 t3 0 0 vddd vddd l3 sky130_fd_sc_hd__inv_1
xl4 t4 0 0 vddd vddd l4 sky130_fd_sc_hd__inv_1
xl5 t5 0 0 vddd vddd l5 sky130_fd_sc_hd__inv_1
xl6 t6 0 0 vddd vddd l6 sky130_fd_sc_hd__inv_1
xl7 t7 0 0 vddd vddd l7 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option klu
* A latch decision must not depend on the integration error: at the default
* reltol of 1e-3 some flash decisions at ss came out wrong by up to 45 mV,
* and at 3e-4 and 1e-4 none by more than 9 mV (doc/timing.rst).
option reltol=3e-4
set wr_singlescale
set wr_vecnames
save v(y1) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(inp) v(inn) v(xdut.xmod.tap0) v(xdut.xmod.tap28) v(xdut.xmod.i1p) v(xdut.xmod.i1n) v(xdut.xmod.i2p) v(xdut.xmod.i2n) v(xdut.xmod.tap8) v(xdut.xmod.tap20) v(xdut.xmod.stb) v(xdut.xmod.p1d)
tran 1n 17.2u
wrdata dc.dat v(y1) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(inp) v(inn) v(xdut.xmod.tap0) v(xdut.xmod.tap28) v(xdut.xmod.i1p) v(xdut.xmod.i1n) v(xdut.xmod.i2p) v(xdut.xmod.i2n) v(xdut.xmod.tap8) v(xdut.xmod.tap20) v(xdut.xmod.stb) v(xdut.xmod.p1d)
.endc
.end
