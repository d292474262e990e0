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
* Input ramps
* ------------------------------------------------------------------
* A coarse ramp of 2 mV a cycle from -50 to +50 mV finds the threshold
* within one step. The measured ramp then rises and falls at 0.25 mV a
* cycle over 12 mV around it, 48 decisions each way instead of 400 for the
* whole range (doc/timing.rst). Both runs keep the sample's mismatch, since
* only the sources are altered.
VINP  INPS 0 PWL(0 0.875 3.125u 0.925)
VINN  INNS 0 PWL(0 0.925 3.125u 0.875)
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

.control
set num_threads=1

* ---------------------------------------------------------------- coarse ramp
* No step limit is set. A 1 ns limit gave 50% more time points and the same
* threshold at tt (doc/timing.rst).
tran 62.5n 3.125u
let vin = v(INPS) - v(INNS)
meas tran tflip when v(Q)=0.9 rise=1
meas tran vflip find vin at=tflip
let plo = 0.9 + (vflip - 7m)/2
let nlo = 0.9 - (vflip - 7m)/2
let phi = 0.9 + (vflip + 5m)/2
let nhi = 0.9 - (vflip + 5m)/2

* ---------------------------------------------------------------- measured ramp
alter @VINP[pwl] = [ 0 $&plo 3u $&phi 6u $&plo ]
alter @VINN[pwl] = [ 0 $&nlo 3u $&nhi 6u $&nlo ]
tran 62.5n 6u
let vin = v(INPS) - v(INNS)
let qout = v(Q)
let supply = v(VDDD)
linearize vin qout supply
wrdata latch_ramp.txt vin qout supply
.endc
.end
