* ------------------------------------------------------------------
* mod.spice  Modulator core: integrators, latches, string, DACs, clocks
* ------------------------------------------------------------------
.include spice/int1.spice
.include spice/int2.spice
.subckt mod VDDA VDDD VSS CLK EN INP INN REFP REFN VCM IB1 IB2 VCMI BEN
+ Y1 T1 T2 T3 T4 T5 T6 T7

* ---------------------------------------------------------------- clocks
xclk VDDD VSS CLK EN p1 p1b p1d p1db p2 p2b p2d p2db stb pd pdb rst rstb BEN clkgen

* ---------------------------------------------------------------- reference string
xstr VDDD VSS REFP REFN pd pdb
+    tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+    tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 string

* ---------------------------------------------------------------- stage 1
xint1 VDDA VSS IB1 pd INP INN tap0 tap28 VCM VCMI i1p i1n
+     d1p d1pb d1n d1nb p1 p1b p1d p1db p2 p2b rst rstb int1
xq1   VDDD VSS stb i1p i1n tap14 tap14 Y1 y1b latch
xdac1 VDDD VSS Y1 y1b p2d d1p d1pb d1n d1nb dac1

* ---------------------------------------------------------------- stage 2
xint2 VDDA VSS IB2 pd i1p i1n tap0 tap28 d2p d2n VCM VCMI vcmr i2p i2n
+     d1p d1pb d1n d1nb p1 p1b p1d p1db p2 p2b p2d p2db rst rstb int2
* flash latch k compares I2 against TAP(6+2k) - TAP(22-2k) = (k-4)/7 of the reference
xq21  VDDD VSS stb i2p i2n tap8  tap20 T1 t1b latch
xq22  VDDD VSS stb i2p i2n tap10 tap18 T2 t2b latch
xq23  VDDD VSS stb i2p i2n tap12 tap16 T3 t3b latch
xq24  VDDD VSS stb i2p i2n tap14 tap14 T4 t4b latch
xq25  VDDD VSS stb i2p i2n tap16 tap12 T5 t5b latch
xq26  VDDD VSS stb i2p i2n tap18 tap10 T6 t6b latch
xq27  VDDD VSS stb i2p i2n tap20 tap8  T7 t7b latch
xdac3 VDDD VSS T1 T2 T3 T4 T5 T6 T7 p1d p2d tap0 tap4 tap8 tap12 tap16 tap20 tap24 tap28 d2p d2n dac3
* the CMFB reference of stage 2, servoed so that the I2 common mode sits at
* the taps' mid-point whatever the replica's mismatch; last in the core so
* that its mismatch draws follow every other block's
xsrv  VDDA VDDD VSS IB2 pdb p1 p1b p2 p2b rst rstb i2p i2n tap14 VCM vcmr cmservo

* ---------------------------------------------------------------- wiring estimates
cwi1p i1p VSS 20f
cwi1n i1n VSS 20f
cwi2p i2p VSS 40f
cwi2n i2n VSS 40f
cwstb stb VSS 60f
cwp1  p1  VSS 40f
cwp2  p2  VSS 40f
cwp1d p1d VSS 40f
cwp2d p2d VSS 40f
.ends mod
