latch offset from a slow differential ramp, up then down
* ------------------------------------------------------------------
* latch.sp  Latch offset from a slow input ramp
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply and strobe
* ------------------------------------------------------------------
VDD   VDDD 0 {vdd}
VSTB  STBS 0 PULSE(0 {vdd} 38n 150p 150p 25n 62.5n)
RSTB  STBS STB 100

* ------------------------------------------------------------------
* Reference pair at the string midpoint
* ------------------------------------------------------------------
VREF  VREF 0 0.9
RRP   VREF RP 3.5k
RRN   VREF RN 3.5k

* ------------------------------------------------------------------
* Input ramp, -50 mV to +50 mV and back, 0.25 mV a cycle
* ------------------------------------------------------------------
VINP  INPS 0 PWL(0 0.875 25u 0.925 50u 0.875)
VINN  INNS 0 PWL(0 0.925 25u 0.875 50u 0.925)
RINP  INPS INP 200
RINN  INNS INN 200

* ------------------------------------------------------------------
* Device under test and kit-cell loads
* ------------------------------------------------------------------
XDUT  VDDD 0 STB INP INN RP RN Q QB latch
XLDQ  Q  0 0 VDDD VDDD QLOAD  sky130_fd_sc_hd__inv_1
XLDQB QB 0 0 VDDD VDDD QBLOAD sky130_fd_sc_hd__inv_1

* At the default reltol the decisions chatter over 30 mV of input, an error
* of the integration and not of the latch, so the tolerance is tightened.
.options reltol=1e-4
.tran 62.5n 50u 0 1n

.control
set num_threads=1
run
let vin = v(INPS) - v(INNS)
let qout = v(Q)
let supply = v(VDDD)
linearize vin qout supply
wrdata latch_ramp.txt vin qout supply
.endc
.end
