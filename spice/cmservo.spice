* ------------------------------------------------------------------
* cmservo.spice  Stage-2 common-mode servo to the flash taps' mid-point
* ------------------------------------------------------------------
* The switched-capacitor CMFB of the second integrator sets its output
* common mode to VCMR plus the error of the 1/28 replica that makes VBC,
* one for one. Under mismatch that error has a sigma of 20.9 mV at ss, and
* the two-pair flash latches move their outer thresholds by 0.6 to 0.8 mV
* for each mV of gap between I2 and the taps. This servo compares the I2
* common mode at the end of P2, where the flash strobes, with the taps'
* mid-point, and moves the CMFB's reference VCMR until the two agree, so
* that only the offset of its own stage 1 is left.
*
* Sense: two switched-capacitor samplers alike. In P2 one pair of caps
* tracks I2P and I2N and the other pair the mid-point; in P1 each pair is
* shorted onto its node, CMS (the I2 common mode at the end of P2) or RMS
* (the mid-point). The differential swing of I2 never reaches a gate, and
* the switch charge of the two samplers cancels in CMS - RMS. Input pairs
* on each I2 output, at about 0.14 V of overdrive at ss -40 C, were
* steered fully by about 0.19 V, against up to 0.23 V a side of I2 with no
* input, and the common mode that they reported moved with the I2 pattern
* (Sevdel design notes, section 46).
*
* Stage 1 is a transconductor from CMS - RMS into Y, which carries CY and,
* behind RZ, CH: a proportional and integral loop. Stage 2 turns Y - X
* into a current through R0, so VCMR = VCM + R0 * I2; it feeds the CMFB's
* refresh charge, so CH carries no load current and the loop has no
* static error beyond the offset and finite gain of stage 1.
.subckt cmservo VDDA VDDD VSS IB PDB CK CKB P2 P2B RST RSTB INP INN TAPM VCM VCMR

* ---------------------------------------------------------------- mid-point filter
* Keeps the sampler's kick off the string tap that the flash uses.
XRF   TAPM  REF   VSS sky130_fd_pr__res_high_po w=0.35 l=100   $ about 95 kohm
XCF   REF   VSS   sky130_fd_pr__cap_mim_m3_1 w=12 l=12         $ 0.29 pF, 27 ns with XRF

* ---------------------------------------------------------------- samplers
* The caps load each I2 output in P2 only; with them the c error of
* settle2 at ss -40 C is 0.712% (CI20) against 0.691%. The stage-1 gates on
* CMS are light beside them, so CMS takes nearly all of each sample in P1
* and the sampler adds no lag beyond the half cycle. The switches are the
* smallest lvt NMOS and PMOS at one width, so that their gate charges
* nearly cancel near 0.9 V: at ss -40 C CMS and RMS read within 2 mV of
* their inputs, against 55 mV low with the NMOS twice as wide and 20 mV
* high with the PMOS twice as wide.
XSPN  INP   P2    SMP   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tracks I2P in P2
XSPP  INP   P2B   SMP   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSNN  INN   P2    SMN   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tracks I2N in P2
XSNP  INN   P2B   SMN   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCSP  SMP   VSS   sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9       $ 30 fF
XCSN  SMN   VSS   sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9       $ 30 fF
XAPN  SMP   CK    CMS   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ shares onto CMS in P1
XAPP  SMP   CKB   CMS   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XANN  SMN   CK    CMS   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XANP  SMN   CKB   CMS   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The mid-point's sampler, the same in every device
XRPN  REF   P2    SRP   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPP  REF   P2B   SRP   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRNN  REF   P2    SRN   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRNP  REF   P2B   SRN   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCRP  SRP   VSS   sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCRN  SRN   VSS   sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XBPN  SRP   CK    RMS   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBPP  SRP   CKB   RMS   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBNN  SRN   CK    RMS   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBNP  SRN   CKB   RMS   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- stage 1
* Two pairs, each CMS against RMS, on the tails and mirror of the earlier
* differential-difference stage. CMS and RMS stay within tens of mV of
* each other, so the pairs never leave their linear range. Long lvt gates
* for matching and for headroom at 1.62 V and -40 C.
XMT1  T1    IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.84 ps=2.84 $ 4 uA from the 10 uA diode of the stage-2 OTA
XM1A  Y     CMS   T1    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=2     ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 2 um2 of gate keeps CMS light against the 30 fF caps; at L=4 the wake with the replica offset at +35 mV and an input took 0.885 us against 0.830 us
XM1B  X     RMS   T1    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=2     ad=0.29  as=0.29  pd=2.58 ps=2.58 $ matches XM1A
XMT2  T2    IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.84 ps=2.84 $ matches XMT1
XM2A  Y     CMS   T2    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=2     ad=0.29  as=0.29  pd=2.58 ps=2.58 $ matches XM1A
XM2B  X     RMS   T2    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=2     ad=0.29  as=0.29  pd=2.58 ps=2.58 $ matches XM1A
XMPX  X     X     VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=8    l=8    ad=2.32  as=2.32  pd=16.58 ps=16.58 $ lvt: pfet_01v8 needs 1.2 V at ss -40 C; X about 0.67 V there
XMPY  Y     X     VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=8    l=8    ad=2.32  as=2.32  pd=16.58 ps=16.58 $ matches XMPX
* Proportional and integral: the stage-1 current through RZ is the
* proportional part, its charge on CH the integral. The CMFB leaves 0.6 of
* an error each cycle (about 0.12 us), and the CMFB's transient after RST
* is still tens of mV when HOLD falls; whatever the integral takes of it
* must be given back at the integral's own slow rate, while what the
* proportional step leaves must be taken by it before the flash record
* starts 1 us after EN. With 1.6 pF and 93 kohm a part whose error was
* mostly that transient took 1.006 us; with 2.4 pF the slow tail still
* held the I2 common mode 5.6 mV off the taps at the first strobes of the
* dc record at ss (row cm_gap, 5 mV); with 1.2 pF and 93 kohm a part whose
* stage-2 tail mirror is 60 mV stronger took 1.002 us. CH of 2.0 pF and
* RZ of 78 kohm hold all three (Sevdel design notes, section 48).
XRZ   Y     H     VSS sky130_fd_pr__res_high_po w=0.35 l=78    $ about 78 kohm; RZ * CH = 0.16 us
XCH   H     VSS   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6     $ 2.0 pF
XCY   Y     VSS   sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1     $ 0.4 pF, smooths the once-a-cycle steps of CMS before stage 2; 31 ns with RZ

* ---------------------------------------------------------------- wake
* While HOLD is high, CH is tied to X, VCMR to VCM, and CMS to RMS (the
* sense hold, at the end), so stage 1 sees no error and X stands at its
* balance. The CMFB meanwhile brings the I2 common mode in from its
* precharge level and from the kick of the RST switches of int2_sc.
* HOLD falls three P1 edges after RST (about 0.53 us after EN at ss),
* and the loop starts from its balance on the error that is left. In
* power-down the tails are off, HOLD is low and CH keeps its charge, so
* entering power-down draws no charge from VDDA. During RST, Y is tied to
* H as well, so both PMOS of the mirror act as diodes and stage 1 pulls
* X, Y and H to its balance; in the wake runs CH starts from the
* power-down operating point, and a CH that a long power-down left far
* from the balance was not simulated.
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
XSHN  H     HOLD  X     VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ lvt: a 0.42 um standard-Vt NMOS barely conducted at 0.55 V at ss -40 C
XSHP  H     HOLDB X     VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ passes X near 1.1 V at ff
* Y to H through RST: with RZ shorted, stage 2 sees Y = X and leaves
* VCMR at VCM while the I2 precharge holds.
XSZN  Y     RST   H     VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XSZP  Y     RSTB  H     VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
* VCMR to VCM through HOLD, so that the I2 precharge and the CMFB see VCM.
XSVN  VCMR  HOLD  VCM   VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XSVP  VCMR  HOLDB VCM   VDDA sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58

* ---------------------------------------------------------------- stage 2
* Stage 2 compares Y with X, so the loop settles with the two drains of
* stage 1 at one voltage and the pairs and mirror at equal bias: an NMOS
* pair against VCM left Y at 0.9 V while X sat at 0.65 V (ss) to 1.08 V
* (ff), and gave -2 to +3 mV of systematic offset. X is that low at ss,
* so stage 2 takes a PMOS pair. A high I2 common mode pulls Y down, more
* current in XM3A and in its mirror, so VCMR falls: negative feedback.
XMB3  VB3   IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 2 uA for the PMOS tail
XMPD  VB3   VB3   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ diode
XMT3  T3    VB3   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 8 uA at tt: +/-8 uA through R0 covers +/-90 mV; at ss, where X sits near 0.68 V, VCMR reaches -42 to +33 mV (signoff/pending)
XM3A  Z     Y     T3    VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ offset is inside the loop
XM3B  VCMR  X     T3    VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ matches XM3A
XMNZ  Z     Z     VSS   VSS  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58 ps=8.58 $ mirror
XMNR  VCMR  Z     VSS   VSS  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58 ps=8.58 $ matches XMNZ
XR0   VCMR  VCM   VSS sky130_fd_pr__res_high_po w=0.35 l=11    $ about 11 kohm: the CMFB's refresh charge moved VCMR by 16 mV on 45 kohm
XCR   VCMR  VSS   sky130_fd_pr__cap_mim_m3_1 w=20 l=20         $ 0.8 pF, takes the refresh charge; 9 ns with R0

* ---------------------------------------------------------------- power-down
XDB   VB3   PDB   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ PMOS tail off

* ---------------------------------------------------------------- sense hold
* CMS to RMS through HOLD. Without it stage 1 took the CMFB's transient
* after RST (CM2 30 to 110 mV above the taps in HOLD) as error, and its
* current through RZ moved X, where CH is held, by that current over the
* gm of the diode XMPX (about 70 kohm at ss -40 C): CH was left up to
* 50 mV off the balance when HOLD fell, in the direction of the answer,
* and the integral gave it back slowly. A sink that pulled CH down during
* RST left it another 30 mV short, as XMPX refilled 1.6 pF with about
* 1 uA. Minimum lvt switches of one width, as in the samplers.
XSCN  CMS   HOLD  RMS   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSCP  CMS   HOLDB RMS   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends cmservo
