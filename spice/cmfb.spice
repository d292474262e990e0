* ------------------------------------------------------------------
* cmfb.spice  Switched-capacitor common-mode feedback
* ------------------------------------------------------------------
.subckt cmfb VDDA VSS OUTP OUTN CMC VBC VCM P1 P1B P2 P2B RST

* ------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------
* Main 150 fF, refresh 100 fF (ratio 0.66), about 2 fF/um2
XCMP   OUTP  CMC   sky130_fd_pr__cap_mim_m3_1  w=8.5  l=8.5
XCMN   OUTN  CMC   sky130_fd_pr__cap_mim_m3_1  w=8.5  l=8.5
XCRP   RPT   RPB   sky130_fd_pr__cap_mim_m3_1  w=6.9  l=6.9
XCRN   RNT   RNB   sky130_fd_pr__cap_mim_m3_1  w=6.9  l=6.9

* ------------------------------------------------------------------
* Refresh in P1 or RST: top plates to VCM, bottom plates to VBC
* ------------------------------------------------------------------
XSAP1  RPT  P1    VCM   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ lvt so VCM passes at 1.62 V, -40 C
XSAP2  RPT  P1B   VCM   VDDA sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
XSAN1  RNT  P1    VCM   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XSAN2  RNT  P1B   VCM   VDDA sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
XSBP1  RPB  P1    VBC   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XSBP2  RPB  P1B   VBC   VDDA sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
XSBN1  RNB  P1    VBC   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XSBN2  RNB  P1B   VBC   VDDA sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58

XRAP1  RPT  RST   VCM   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XRAP2  RPT  RSTB  VCM   VDDA sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
XRAN1  RNT  RST   VCM   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XRAN2  RNT  RSTB  VCM   VDDA sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
XRBP1  RPB  RST   VBC   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XRBP2  RPB  RSTB  VBC   VDDA sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
XRBN1  RNB  RST   VBC   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XRBN2  RNB  RSTB  VBC   VDDA sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------
* Share in P2: refresh caps across the main caps
* ------------------------------------------------------------------
* Left enabled during RST because the outputs then sit at VCM and CMC at
* VBC, the same levels the refresh switches apply.
XTAP1  RPT  P2    OUTP  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XTAP2  RPT  P2B   OUTP  VDDA sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
XTAN1  RNT  P2    OUTN  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XTAN2  RNT  P2B   OUTN  VDDA sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
XTBP1  RPB  P2    CMC   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XTBP2  RPB  P2B   CMC   VDDA sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
XTBN1  RNB  P2    CMC   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XTBN2  RNB  P2B   CMC   VDDA sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------
* Wake precharge: CMC to VBC while RST is high
* ------------------------------------------------------------------
XRC1   CMC   RST   VBC   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ discharges the CMC gates in one phase
XRC2   CMC   RSTB  VBC   VDDA sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58
XRIN   RSTB  RST   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XRIP   RSTB  RST   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58

.ends cmfb
