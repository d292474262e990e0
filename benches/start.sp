bias start-up from a supply ramp with EN high
* ------------------------------------------------------------------
* start.sp  Bias start-up from a supply ramp
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply ramp, 0 to vdd in 1 us from 0.1 us
* ------------------------------------------------------------------
VRAMP SUPPLY 0 PWL(0 0 0.1u 0 1.1u {vdd})
RSUP  SUPPLY VDDA 10
REN   VDDA   EN   10k

* ------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------
XDUT  VDDA 0 EN IB1 IB2 VCMI bias

* ------------------------------------------------------------------
* OTA bias inputs, NMOS diodes through ammeters
* ------------------------------------------------------------------
VAM1  IB1 IBL1 0
VAM2  IB2 IBL2 0
XML1  IBL1 IBL1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2  IBL2 IBL2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Summing-node switches and their junctions
CVCMI VCMI 0 1p

* The default reltol lets the mirror currents drift by 2% over microseconds
* with every node voltage fixed, which reads as slow settling.
.options reltol=1e-5
.tran 2n 6u 0 5n

.control
set num_threads=1
run
let ib1 = i(VAM1)
let ib2 = i(VAM2)
let vcmi = v(VCMI)
let isupply = -i(VRAMP)
wrdata start_wave.txt ib1 ib2 vcmi isupply
.endc
.end
