integrator capacitor ratios from the charge of one capacitor at a time into a held summing node
* ------------------------------------------------------------------
* caps.sp  Capacitor ratios of int1_sc and int2_sc by charge
* ------------------------------------------------------------------
* Each summing node is held at VCMI by a source with the P2 switch closed,
* so its parasitics take no charge. One plate at a time steps by 0.25 V
* through its own closed switch, and the post script integrates the
* holding source's current over that step.

* ------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------
.param tedge = 1n
.param tstep = 40n
.param t1    = 10n
.param t2    = {t1 + tstep}
.param t3    = {t2 + tstep}
.param t4    = {t3 + tstep}
.param tstop = {t4 + tstep}

* ------------------------------------------------------------------
* Supplies and bias levels
* ------------------------------------------------------------------
vdda  vdda_s 0 {vdd}
rdda  vdda_s vdda 0.5
vvcmi vcmi_s 0 0.4
rvcmi vcmi_s vcmi 100
vvcm  vcm_s  0 0.9
rvcm  vcm_s  vcm 20

* ------------------------------------------------------------------
* Summing nodes held at VCMI
* ------------------------------------------------------------------
vsp1 sp1 0 0.4
vsn1 sn1 0 0.4
vsp2 sp2 0 0.4
vsn2 sn2 0 0.4

* ------------------------------------------------------------------
* Switch levels, stage 1
* ------------------------------------------------------------------
* P2 and P1D closed, P1, RST and both DAC selects open: Cs1 sits between
* the input pin and the held summing node, Cf1 between it and the output.
vhi1  hi1_s 0 {vdd}
rhi1  hi1_s hi1 1k
vlo1  lo1_s 0 0
rlo1  lo1_s lo1 1k

* ------------------------------------------------------------------
* Switch levels, stage 2
* ------------------------------------------------------------------
* P2, P2D and D1P closed, P1, P1D, D1N and RST open: Ca sits on VCM, Cb on
* TAP28 and TAP0, Cc on D2P and D2N, each through its own switch.
vhi2  hi2_s 0 {vdd}
rhi2  hi2_s hi2 1k
vlo2  lo2_s 0 0
rlo2  lo2_s lo2 1k

* ------------------------------------------------------------------
* Plate steps, one capacitor pair at a time
* ------------------------------------------------------------------
* Every plate steps down from 0.9 V to 0.65 V, where the NMOS of its
* switch is strongest, so the charge settles well inside a window at ss.
* Stage 1: Cs1 at t1, Cf1 at t2
vinp  inp_s  0 pwl(0 0.9 {t1} 0.9 {t1 + tedge} 0.65)
rinp  inp_s  inp 100
vinn  inn_s  0 pwl(0 0.9 {t1} 0.9 {t1 + tedge} 0.65)
rinn  inn_s  inn 100
vo1p  o1p_s  0 pwl(0 0.9 {t2} 0.9 {t2 + tedge} 0.65)
ro1p  o1p_s  o1p 100
vo1n  o1n_s  0 pwl(0 0.9 {t2} 0.9 {t2 + tedge} 0.65)
ro1n  o1n_s  o1n 100
vt28a t28a_s 0 1.15
rt28a t28a_s t28a 10
vt0a  t0a_s  0 0.65
rt0a  t0a_s  t0a 10

* Stage 2: Ca at t1, Cb at t2, Cc at t3, Cf2 at t4
vvcm2 vcm2_s 0 pwl(0 0.9 {t1} 0.9 {t1 + tedge} 0.65)
rvcm2 vcm2_s vcm2 20
vt28b t28b_s 0 pwl(0 0.9 {t2} 0.9 {t2 + tedge} 0.65)
rt28b t28b_s t28b 10
vt0b  t0b_s  0 pwl(0 0.9 {t2} 0.9 {t2 + tedge} 0.65)
rt0b  t0b_s  t0b 10
vd2p  d2p_s  0 pwl(0 0.9 {t3} 0.9 {t3 + tedge} 0.65)
rd2p  d2p_s  d2p 300
vd2n  d2n_s  0 pwl(0 0.9 {t3} 0.9 {t3 + tedge} 0.65)
rd2n  d2n_s  d2n 300
vo2p  o2p_s  0 pwl(0 0.9 {t4} 0.9 {t4 + tedge} 0.65)
ro2p  o2p_s  o2p 100
vo2n  o2n_s  0 pwl(0 0.9 {t4} 0.9 {t4 + tedge} 0.65)
ro2n  o2n_s  o2n 100
vi1   i1_s   0 0.9
ri1   i1_s   i1 100

* ------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------
*     VDDA VSS INP INN TAP0 TAP28 VCM VCMI SP SN OUTP OUTN
*     D1P D1PB D1N D1NB P1 P1D P1DB P2 RST RSTB
xs1   vdda 0 inp inn t0a t28a vcm vcmi sp1 sn1 o1p o1n
+     lo1 hi1 lo1 hi1 lo1 hi1 lo1 hi1 lo1 hi1 int1_sc
*     VDDA VSS I1P I1N TAP0 TAP28 D2P D2N VCM VCMI SP SN OUTP OUTN
*     D1P D1PB D1N D1NB P1 P1D P1DB P2 P2D P2DB RST RSTB
xs2   vdda 0 i1 i1 t0b t28b d2p d2n vcm2 vcmi sp2 sn2 o2p o2n
+     hi2 lo2 lo2 hi2 lo2 lo2 hi2 hi2 hi2 lo2 lo2 hi2 int2_sc

.options reltol=1e-4
.tran 10p {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsp1) i(vsn1) i(vsp2) i(vsn2) v(inp) v(inn) v(o1p) v(o1n)
+ v(vcm2) v(t28b) v(t0b) v(d2p) v(d2n) v(o2p) v(o2n)
run
wrdata caps_wave.txt i(vsp1) i(vsn1) i(vsp2) i(vsn2) v(inp) v(inn) v(o1p) v(o1n)
+ v(vcm2) v(t28b) v(t0b) v(d2p) v(d2n) v(o2p) v(o2n)
.endc
.end
