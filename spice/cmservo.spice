* ------------------------------------------------------------------
* cmservo.spice  Stage-2 common-mode servo to the flash taps' mid-point
* ------------------------------------------------------------------
* The switched-capacitor CMFB of the second integrator sets its output
* common mode to VCMR plus the error of the 1/28 replica that makes VBC,
* one for one. Under mismatch that error reached 30 mV at ss, and the
* two-pair flash latches move their outer thresholds by 0.6 to 0.8 mV for
* each mV of gap between I2 and the taps. This servo compares the I2
* common mode with the taps' mid-point and moves the CMFB's reference VCMR
* until the two agree, so that only the offset of its own input pairs is
* left. It holds the cycle mean of the I2 common mode at the mid-point;
* the CMFB's share ripple, 4 to 5 mV higher in P1 than in P2, puts the
* strobe, at the end of P2, a few mV below that mean. It is held at its
* balance through the wake (below), while the CMFB itself brings the
* common mode in, and then removes the replica's offset over some cycles.
*
* Stage 1 is a differential-difference transconductor into CH: each input
* pair compares one output of the integrator with the mid-point, so the
* two pairs' currents cancel for the differential signal and add for the
* common mode. Stage 2 turns the held voltage into a current through R0,
* so VCMR = VCM + R0 * I2; it is the stage that feeds the CMFB's refresh
* charge, so CH carries no load current and the loop has no static error
* beyond the offset of stage 1 (its pairs and mirror).
.subckt cmservo VDDA VDDD VSS IB PDB CK RST RSTB INP INN TAPM VCM VCMR

* ---------------------------------------------------------------- mid-point filter
* Keeps the input pairs' gate kick off the string tap that the flash uses.
XRF   TAPM  REF   VSS sky130_fd_pr__res_high_po w=0.35 l=100   $ about 95 kohm
XCF   REF   VSS   sky130_fd_pr__cap_mim_m3_1 w=12 l=12         $ 0.29 pF, 27 ns with XRF

* ---------------------------------------------------------------- stage 1
* The I2 outputs swing +/-0.125 V about the mid-point a side, so the pairs
* run in strong inversion (Vov about 0.2 V) and stay linear over it; a
* saturated pair would let its tail's mismatch set the common mode. Long
* lvt gates for matching and for headroom at 1.62 V and -40 C.
XMT1  T1    IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.84 ps=2.84 $ 4 uA from the 10 uA diode of the stage-2 OTA
XM1A  Y     INP   T1    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ offset sigma about 1.8 mV (24 seeds); 3 x 6 um cost c 0.03% more at ss in settle2
XM1B  X     REF   T1    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ matches XM1A
XMT2  T2    IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.84 ps=2.84 $ matches XMT1
XM2A  Y     INN   T2    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ matches XM1A
XM2B  X     REF   T2    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ matches XM1A
XMPX  X     X     VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=8    l=8    ad=2.32  as=2.32  pd=16.58 ps=16.58 $ lvt: pfet_01v8 needs 1.2 V at ss -40 C; X about 0.67 V there
XMPY  Y     X     VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=8    l=8    ad=2.32  as=2.32  pd=16.58 ps=16.58 $ matches XMPX
XCH   Y     VSS   sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6     $ 2.4 pF, sets the loop's unity gain: 3.2 pF was too slow at ss, 1.6 pF rang

* Wake: while HOLD is high, Y is tied to X, where both stages are
* balanced and VCMR sits at VCM. HOLD rises with RST and falls three P1
* edges after it (about 0.53 us after EN at ss), once the CMFB has brought
* the I2 common mode in from its precharge level: integrating that
* transient winds the servo up, and six edges left it too little of the
* microsecond. In power-down the tails are off, HOLD is low and Y keeps
* its charge: CH is not moved, so entering power-down draws no charge from
* VDDA (pulling it to VDDA showed as 4.5 uA in the power-down window of the
* wake bench, and Y held at VSS drew 21 uA through the input pairs).
* During RST a weak sink pulls Y and X below their balance wherever Y
* drifted to, and in the rest of HOLD the mirror brings them up to it with
* a time constant near 0.1 us; left to the 8 uA of the tails, CH came down
* from VDDA too late and the wake at ss took 1.81 us.
* The count is a register of three gdffr on one pair of clock inverters,
* reset by RST; HOLD = not H3 and not PD.
XHCN  CK   hckn VDDD VSS ginv
XHCP  hckn hckp VDDD VSS ginv
XH1   VDDD H1 RST CK hckn hckp VDDD VSS gdffr
XH2   H1   H2 RST CK hckn hckp VDDD VSS gdffr
XH3   H2   H3 RST CK hckn hckp VDDD VSS gdffr
XHP   PDB  hpd  VDDD VSS ginv
XHA   H3   hpd  HOLD VDDD VSS gnor2
XHI   HOLD HOLDB VDDD VSS ginv
XSHN  Y     HOLD  X     VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ lvt: a 0.42 um standard-Vt NMOS barely conducted at 0.55 V at ss -40 C and left Y 0.12 V below X
XSHP  Y     HOLDB X     VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ passes X near 1.1 V at ff

* ---------------------------------------------------------------- stage 2
* Stage 2 compares Y with X, so the loop settles with the two drains of
* stage 1 at one voltage and the pairs and mirror at equal bias: an NMOS
* pair against VCM left Y at 0.9 V while X sat at 0.65 V (ss) to 1.08 V
* (ff), and gave -2 to +3 mV of systematic offset. X is that low at ss,
* so stage 2 takes a PMOS pair. A high I2 common mode pulls Y down, more
* current in XM3A and in its mirror, so VCMR falls: negative feedback.
XMB3  VB3   IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 2 uA for the PMOS tail
XMPD  VB3   VB3   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ diode
XMT3  T3    VB3   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 8 uA at tt: +/-8 uA through R0 covers +/-90 mV; at ss, where X sits near 0.6 V, it leaves about +23 mV (signoff/pending)
XM3A  Z     Y     T3    VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ offset is inside the loop
XM3B  VCMR  X     T3    VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ matches XM3A
XMNZ  Z     Z     VSS   VSS  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58 ps=8.58 $ mirror
XMNR  VCMR  Z     VSS   VSS  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58 ps=8.58 $ matches XMNZ
XR0   VCMR  VCM   VSS sky130_fd_pr__res_high_po w=0.35 l=11    $ about 11 kohm: the CMFB's refresh charge moved VCMR by 16 mV on 45 kohm
XCR   VCMR  VSS   sky130_fd_pr__cap_mim_m3_1 w=20 l=20         $ 0.8 pF, takes the refresh charge; 9 ns with R0

* ---------------------------------------------------------------- power-down
XRY   Y     RST   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 10 uA: takes CH 0.9 V down within RST
XDB   VB3   PDB   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ PMOS tail off

.ends cmservo
