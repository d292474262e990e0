* ------------------------------------------------------------------
* latch.spice  StrongARM comparator with signal and reference pairs
* ------------------------------------------------------------------
.subckt latch VDDD VSS STB INP INN RP RN Q QB

* ------------------------------------------------------------------
* Local strobe driver
* ------------------------------------------------------------------
* Each latch drives its own tail, dummies and precharge gates (about
* 70 fF), so the strobe edge stays under 0.3 ns at ss and the kickback
* balance below sees the same edge in every latch and at every corner.
* Two stages at the kit buf_4's sizes and hvt PMOS, on which that balance
* was set; the four output fingers are one device of the summed width.
XS1N STBI STB  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XS1P STBI STB  VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XS2N STBL STBI VSS  VSS  sky130_fd_pr__nfet_01v8     w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XS2P STBL STBI VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58

* ------------------------------------------------------------------
* Tail and input pairs
* ------------------------------------------------------------------
* Left drain DL is pulled by INP and RN, right drain DR by INN and RP.
* Input devices are sized for offset only.
XM0  TAIL STBL VSS  VSS sky130_fd_pr__nfet_01v8     w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ tail, pulls TAIL down within the strobe edge so the pairs take their charge while XD1 to XD4 release theirs
XM1  DL   INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4   l=0.7  ad=1.16  as=1.16  pd=8.58 ps=8.58 $ 2.8 um2, sigma Vt 3.3 mV at 5.46 mV um, 4 devices give about 6.5 mV
XM2  DL   RN  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4   l=0.7  ad=1.16  as=1.16  pd=8.58 ps=8.58 $ matches XM1
XM3  DR   INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4   l=0.7  ad=1.16  as=1.16  pd=8.58 ps=8.58 $ matches XM1
XM4  DR   RP  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4   l=0.7  ad=1.16  as=1.16  pd=8.58 ps=8.58 $ matches XM1

* ------------------------------------------------------------------
* Kickback cancellation
* ------------------------------------------------------------------
* When TAIL falls from about 0.6 V at the strobe, each input device draws
* channel charge from its gate. The taps are decoupled in the string, but
* I2 is shared by seven latches and holds its common mode on a few hundred
* fF, so the outer flash thresholds moved inward by up to 150 mV before
* these dummies were added. Each dummy holds an inverted channel under its
* input while STBL is low and gives it back as STBL rises. Their width is a
* timing balance against XM0 (flash threshold error +56 mV at 1.5 um,
* +22 mV at 2.0 um and -30 mV at 2.7 um, tt), so XM0 and the dummies must
* be changed together.
XD1  STBL INP STBL VSS sky130_fd_pr__nfet_01v8_lvt w=2.3 l=0.7  ad=0.667 as=0.667 pd=5.18 ps=5.18 $ cancels the charge of XM1, source and drain on STBL
XD2  STBL RN  STBL VSS sky130_fd_pr__nfet_01v8_lvt w=2.3 l=0.7  ad=0.667 as=0.667 pd=5.18 ps=5.18 $ matches XD1 for XM2
XD3  STBL INN STBL VSS sky130_fd_pr__nfet_01v8_lvt w=2.3 l=0.7  ad=0.667 as=0.667 pd=5.18 ps=5.18 $ matches XD1 for XM3
XD4  STBL RP  STBL VSS sky130_fd_pr__nfet_01v8_lvt w=2.3 l=0.7  ad=0.667 as=0.667 pd=5.18 ps=5.18 $ matches XD1 for XM4

* ------------------------------------------------------------------
* Regenerative pair
* ------------------------------------------------------------------
XM5  OL   OR   DL   VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ regenerates before OL and OR both fall
XM6  OR   OL   DR   VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ matches XM5
XM7  OL   OR   VDDD VDDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ restores the high output
XM8  OR   OL   VDDD VDDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ matches XM7

* ------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------
* DL and DR are precharged too, so no charge from the last decision is
* left to bias the next one.
XM9  OL   STBL  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets OL within 2 ns
XM10 OR   STBL  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XM9
XM11 DL   STBL  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets DL within 2 ns
XM12 DR   STBL  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XM11

* ------------------------------------------------------------------
* Output SR latch
* ------------------------------------------------------------------
* A NAND input loads OL differently with Q high and with Q low, which
* gave 20 mV of hysteresis. An inverter keeps that load off each
* regenerative node, with the input devices of the kit's buf_1 that did
* it before. OL falls for a one, so SET rises and the NOR pair sets Q.
XINL   OL SET VDDD VSS ginv wn=0.52 wp=0.79
XINR   OR RES VDDD VSS ginv wn=0.52 wp=0.79
XSET   RES QB Q  VDDD VSS gnor2
XRESET SET Q  QB VDDD VSS gnor2
.ends latch
