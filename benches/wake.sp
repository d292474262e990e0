Sevdel wake-up from power-down, converting power and power-down current
* ------------------------------------------------------------------
* wake.sp  Whole modulator from power-down to converting and back
* ------------------------------------------------------------------
.include spice/mod.spice

* ---------------------------------------------------------------- timing
* CLK rises at 10 ns + k * tclk. EN rises 5 ns after edge 8, after the
* synchronizer has flushed, and falls 5 ns after edge 48, 2.5 us later.
* With en_half = 1 both EN edges come half a cycle later, about 5 ns after
* the falling CLK edge, the other phase at which the synchronizer sees EN.
.param tclk    = 62.5n
.param en_half = 0
.param tphase  = {en_half*tclk/2}
.param ton     = {10n + 8*tclk + 5n + tphase}
.param toff    = {10n + 48*tclk + 5n + tphase}
.param tedge   = 150p

* ---------------------------------------------------------------- design runs
* A one-off run sets replica_offset (V, --at replica_offset=0.08) to move
* the stage-2 common mode by that much through a threshold shift of the
* VBC buffer's input device (XMNB1 of the OTA, X105 of the merged
* extraction). CI runs leave it at zero and alter nothing.
.param replica_offset = 0
.csparam replica_offset = {replica_offset}

* servo_tail (V) lowers the threshold of XMB3 in cmservo, the mirror that
* sets the tail current of the servo's second stage, by that much: a part
* whose second stage has more current and more gain than nominal
* (--at servo_tail=0.04). CI's locked rows leave it at zero.
.param servo_tail = 0
.csparam servo_tail = {servo_tail}

* vdiff (V) sets a differential DC input about 0.9 V, within the 1 Vpp
* full scale: the wake with the integrators swinging (--at vdiff=0.35).
* CI's locked rows leave it at zero.
.param vdiff = 0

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
vclk clk_s 0 pulse(0 {vdd} 10n {tedge} {tedge} 31.1n {tclk})
rclk clk_s clk 50
ven  en_s 0 pwl(0 0 {ton} 0 {ton+tedge} {vdd} {toff} {vdd} {toff+tedge} 0)
ren  en_s en 50
vinp inp_s 0 {0.9 + vdiff/2}
rinp inp_s inp 100
vinn inn_s 0 {0.9 - vdiff/2}
rinn inn_s inn 100

* ---------------------------------------------------------------- device under test
* Zero-volt ammeters carry the bias currents into the OTA diodes
xbias vdda 0 ben ib1 ib2 vcmi bias
vib1  ib1 ib1m 0
vib2  ib2 ib2m 0
xmod  vdda vddd 0 clk en inp inn refp refn vcm ib1m ib2m vcmi ben
+     y1 t1 t2 t3 t4 t5 t6 t7 mod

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
set wr_singlescale
set wr_vecnames
option klu
save v(clk) v(en) v(vdda) v(vddd) i(vdda) i(vddd) i(vib1) i(vib2)
save v(xmod.i1p) v(xmod.i1n) v(xmod.i2p) v(xmod.i2n) v(xmod.p1) v(xmod.p2) v(xmod.rst)
save v(xmod.vcmr)

* A higher threshold of XMNB1 lowers VBC, which raises the I2 common mode.
if replica_offset ne 0
  let threshold = @m.xmod.xint2.xota.x105.msky130_fd_pr__nfet_01v8_lvt[delvto]
  alter @m.xmod.xint2.xota.x105.msky130_fd_pr__nfet_01v8_lvt[delvto] = threshold + replica_offset
end
if servo_tail ne 0
  let tail = @m.xmod.xsrv.xmb3.msky130_fd_pr__nfet_01v8[delvto]
  alter @m.xmod.xsrv.xmb3.msky130_fd_pr__nfet_01v8[delvto] = tail - servo_tail
end

* No .ic is given. The operating point can leave the synchronizer enabled,
* in which case the first falling CLK edge powers the modulator down.
tran 1n 3.52u

let clock     = v(clk)
let enable    = v(en)
let ibias1    = i(vib1)
let ibias2    = i(vib2)
let i1p       = v(xmod.i1p)
let i1n       = v(xmod.i1n)
let i2p       = v(xmod.i2p)
let i2n       = v(xmod.i2n)
let p1        = v(xmod.p1)
let p2        = v(xmod.p2)
let reset     = v(xmod.rst)
let vcmr      = v(xmod.vcmr)
let analog_v  = v(vdda)
let digital_v = v(vddd)
let analog_i  = -i(vdda)
let digital_i = -i(vddd)
wrdata wake.dat clock enable ibias1 ibias2 i1p i1n i2p i2n p1 p2 reset vcmr analog_v digital_v analog_i digital_i
.endc
.end
