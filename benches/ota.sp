* ota bench: loop gain, phase margin and DC gain of ota with cmfb

* ------------------------------------------------------------------
* ota.sp  OTA gain and loop stability testbench
* ------------------------------------------------------------------

* The bias cell stays schematic in the analog configuration of the drawn
* core, so the deck brings it itself (ignored where it is a listed cell).
.include spice/bias.spice

* ------------------------------------------------------------------
* Supplies, references and static phase levels
* ------------------------------------------------------------------
VDD      VDDA   0      {vdd}
VDDT     VDDAT  0      {vdd}
VVCM     VCMS   0      0.9
RVCM     VCMS   VCM    100
VPD      PDS    0      0
RPD      PDS    PDL    100
VHI      HIS    0      {vdd}
RHI      HIS    HI     100
VLO      LOS    0      0
RLO      LOS    LO     100

* Clocked operating point, set from the transient before the AC runs
VCMCREF  CMCREF 0      1.0
VOCMREF  OCMREF 0      0.9

* Bias cells, one for every OTA copy; the first also gives VCMI. Every
* copy runs on an IB1 output, the current of OTA1, whose configurations
* these are. OTA2 runs on the smaller IB2.
XBIAS1   VDDA   0      HI     IBT    IBX1   VCMI   bias
XBIAS2   VDDA   0      HI     IBP    IBX2   VCMI2  bias
XBIAS3   VDDA   0      HI     IB2    IBX3   VCMI3  bias
XBIAS4   VDDA   0      HI     IBG    IBX4   VCMI4  bias
XBIAS5   VDDA   0      HI     IB0    IBX5   VCMI5  bias
XBIAS6   VDDA   0      HI     IBM    IBX6   VCMI6  bias
XBIAS7   VDDA   0      HI     IB1    IBX7   VCMI7  bias
* spare IB2 outputs, each loaded like an OTA input
XMIBX1   IBX1   IBX1   0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBX2   IBX2   IBX2   0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBX3   IBX3   IBX3   0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBX4   IBX4   IBX4   0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBX5   IBX5   IBX5   0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBX6   IBX6   IBX6   0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBX7   IBX7   IBX7   0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------
* Clocked copy: integrator with wake precharge, finds CMC
* ------------------------------------------------------------------
VP1      P1S    0      PULSE(0 {vdd} 1.5n 150p 150p 28.5n 62.5n)
RP1      P1S    P1     100
VP1B     P1BS   0      PULSE({vdd} 0 1.5n 150p 150p 28.5n 62.5n)
RP1B     P1BS   P1B    100
VP2      P2S    0      PULSE(0 {vdd} 32.75n 150p 150p 28.5n 62.5n)
RP2      P2S    P2     100
VP2B     P2BS   0      PULSE({vdd} 0 32.75n 150p 150p 28.5n 62.5n)
RP2B     P2BS   P2B    100
VRST     RSTS   0      PULSE({vdd} 0 125n 150p 150p 10u 20u)
RRST     RSTS   RST    100
VRSTB    RSTBS  0      PULSE(0 {vdd} 125n 150p 150p 10u 20u)
RRSTB    RSTBS  RSTB   100

XOT      VDDAT  0      IBT    PDL    GTP    GTN    OTP    OTN    CMCT   VBCT   ota
XCT      VDDAT  0      OTP    OTN    CMCT   VBCT   VCM    P1     P1B    P2     P2B    RST    cmfb
XCFTP1   OTP    GTN    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFTP2   OTP    GTN    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFTP3   OTP    GTN    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFTP4   OTP    GTN    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFTN1   OTN    GTP    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFTN2   OTN    GTP    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFTN3   OTN    GTP    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFTN4   OTN    GTP    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSTP1   GTP    VCMI   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSTP2   GTP    VCMI   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSTN1   GTN    VCMI   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSTN2   GTN    VCMI   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCATP    OTP    VCMI   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCATN    OTN    VCMI   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
RGTP     GTP    VCMI   1G
RGTN     GTN    VCMI   1G
* precharge switches of the integrator
XWNOTP  OTP    RST    VCM    0      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWPOTP  OTP    RSTB   VCM    VDDAT  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWNOTN  OTN    RST    VCM    0      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWPOTN  OTN    RSTB   VCM    VDDAT  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWNGTP  GTP    RST    VCMI   0      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWNGTN  GTN    RST    VCMI   0      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------
* Open-loop copies: balanced, and 0.9 +/- 0.25 V a side
* ------------------------------------------------------------------
XO0      VDDA   0      IB0    PDL    G0P    G0N    O0P    O0N    CMC0   VBC0   ota
VG0P     G0P    SF0P   dc 0 ac 0.5
VG0N     G0N    SF0N   dc 0 ac 0.5 180
CW0P     O0P    0      100f  $ wire load estimate
CW0N     O0N    0      100f  $ wire load estimate
* DC servo, open above a few mHz
ES0P    SV0P   0      vol='V(VCMI) - 0.5*(V(O0P) - V(O0N) - (0))'
ES0N    SV0N   0      vol='V(VCMI) + 0.5*(V(O0P) - V(O0N) - (0))'
RS0P1   SV0P   SF0P   1G
RS0N1   SV0N   SF0N   1G
CS0P    SF0P   0      1
CS0N    SF0N   0      1
ES0C    SV0C   0      vol='V(CMCREF) + 10*((V(O0P) + V(O0N))/2 - V(OCMREF))'
RS0C1   SV0C   SF0C   1G
CS0C    SF0C   0      1
RS0C2   SF0C   CMC0   1G

XOP      VDDA   0      IBP    PDL    GPP    GPN    OPP    OPN    CMCP   VBCP   ota
VGPP     GPP    SFPP   dc 0 ac 0.5
VGPN     GPN    SFPN   dc 0 ac 0.5 180
CWPP     OPP    0      100f  $ wire load estimate
CWPN     OPN    0      100f  $ wire load estimate
* DC servo, open above a few mHz
ESPP    SVPP   0      vol='V(VCMI) - 0.5*(V(OPP) - V(OPN) - (0.5))'
ESPN    SVPN   0      vol='V(VCMI) + 0.5*(V(OPP) - V(OPN) - (0.5))'
RSPP1   SVPP   SFPP   1G
RSPN1   SVPN   SFPN   1G
CSPP    SFPP   0      1
CSPN    SFPN   0      1
ESPC    SVPC   0      vol='V(CMCREF) + 10*((V(OPP) + V(OPN))/2 - V(OCMREF))'
RSPC1   SVPC   SFPC   1G
CSPC    SFPC   0      1
RSPC2   SFPC   CMCP   1G

XOM      VDDA   0      IBM    PDL    GMP    GMN    OMP    OMN    CMCM   VBCM   ota
VGMP     GMP    SFMP   dc 0 ac 0.5
VGMN     GMN    SFMN   dc 0 ac 0.5 180
CWMP     OMP    0      100f  $ wire load estimate
CWMN     OMN    0      100f  $ wire load estimate
* DC servo, open above a few mHz
ESMP    SVMP   0      vol='V(VCMI) - 0.5*(V(OMP) - V(OMN) - (-0.5))'
ESMN    SVMN   0      vol='V(VCMI) + 0.5*(V(OMP) - V(OMN) - (-0.5))'
RSMP1   SVMP   SFMP   1G
RSMN1   SVMN   SFMN   1G
CSMP    SFMP   0      1
CSMN    SFMN   0      1
ESMC    SVMC   0      vol='V(CMCREF) + 10*((V(OMP) + V(OMN))/2 - V(OCMREF))'
RSMC1   SVMC   SFMC   1G
CSMC    SFMC   0      1
RSMC2   SFMC   CMCM   1G

* ------------------------------------------------------------------
* Loop copies: P2, P1 driving Ca, and the hold gap
* ------------------------------------------------------------------
* The differential loop is broken at the gates (VT, IT) and the
* common-mode loop at CMC (VTC, ITC), for the two-injection method.
XO2      VDDA   0      IB2    PDL    G2P    G2N    O2P    O2N    CB2    VBC2   ota
XC2      VDDA   0      O2P    O2N    CA2    VBC2   VCM    LO     HI     HI     LO     LO     cmfb
VT2P     G2P    S2P    dc 0 ac 0
VT2N     G2N    S2N    dc 0 ac 0
IT2P     0      G2P    dc 0 ac 0
IT2N     0      G2N    dc 0 ac 0
VTC2     CB2    CA2    dc 0 ac 0
ITC2     0      CB2    dc 0 ac 0
XCF2P1   O2P    S2N    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCF2P2   O2P    S2N    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCF2P3   O2P    S2N    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCF2P4   O2P    S2N    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCF2N1   O2N    S2P    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCF2N2   O2N    S2P    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCF2N3   O2N    S2P    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCF2N4   O2N    S2P    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCS2P1   S2P    VCMI   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCS2P2   S2P    VCMI   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCS2N1   S2N    VCMI   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCS2N2   S2N    VCMI   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
CW2P     O2P    0      80f   $ wire load estimate, latch input and switch junctions
CW2N     O2N    0      80f   $ wire load estimate, latch input and switch junctions
* DC servo, open above a few mHz
ES2P    SV2P   0      vol='V(VCMI) - 0.5*(V(O2P) - V(O2N) - (0))'
ES2N    SV2N   0      vol='V(VCMI) + 0.5*(V(O2P) - V(O2N) - (0))'
RS2P1   SV2P   SF2P   1G
RS2N1   SV2N   SF2N   1G
CS2P    SF2P   0      1
CS2N    SF2N   0      1
ES2C    SV2C   0      vol='V(CMCREF) + 10*((V(O2P) + V(O2N))/2 - V(OCMREF))'
RS2C1   SV2C   SF2C   1G
CS2C    SF2C   0      1
RS2C2   SF2C   CB2   1G
RS2P2   SF2P   S2P   1G
RS2N2   SF2N   S2N   1G

XO1      VDDA   0      IB1    PDL    G1P    G1N    O1P    O1N    CB1    VBC1   ota
XC1      VDDA   0      O1P    O1N    CA1    VBC1   VCM    HI     LO     LO     HI     LO     cmfb
VT1P     G1P    S1P    dc 0 ac 0
VT1N     G1N    S1N    dc 0 ac 0
IT1P     0      G1P    dc 0 ac 0
IT1N     0      G1N    dc 0 ac 0
VTC1     CB1    CA1    dc 0 ac 0
ITC1     0      CB1    dc 0 ac 0
XCF1P1   O1P    S1N    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCF1P2   O1P    S1N    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCF1P3   O1P    S1N    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCF1P4   O1P    S1N    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCF1N1   O1N    S1P    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCF1N2   O1N    S1P    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCF1N3   O1N    S1P    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCF1N4   O1N    S1P    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
CJ1P     S1P    0      10f   $ wire load estimate, summing-node switch
CJ1N     S1N    0      10f   $ wire load estimate, summing-node switch
XCA1P    O1P    VCMI   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCA1N    O1N    VCMI   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
CW1P     O1P    0      80f   $ wire load estimate, latch input and switch junctions
CW1N     O1N    0      80f   $ wire load estimate, latch input and switch junctions
* DC servo, open above a few mHz
ES1P    SV1P   0      vol='V(VCMI) - 0.5*(V(O1P) - V(O1N) - (0))'
ES1N    SV1N   0      vol='V(VCMI) + 0.5*(V(O1P) - V(O1N) - (0))'
RS1P1   SV1P   SF1P   1G
RS1N1   SV1N   SF1N   1G
CS1P    SF1P   0      1
CS1N    SF1N   0      1
ES1C    SV1C   0      vol='V(CMCREF) + 10*((V(O1P) + V(O1N))/2 - V(OCMREF))'
RS1C1   SV1C   SF1C   1G
CS1C    SF1C   0      1
RS1C2   SF1C   CB1   1G
RS1P2   SF1P   S1P   1G
RS1N2   SF1N   S1N   1G

XOG      VDDA   0      IBG    PDL    GGP    GGN    OGP    OGN    CBG    VBCG   ota
XCG      VDDA   0      OGP    OGN    CAG    VBCG   VCM    LO     HI     LO     HI     LO     cmfb
VTGP     GGP    SGP    dc 0 ac 0
VTGN     GGN    SGN    dc 0 ac 0
ITGP     0      GGP    dc 0 ac 0
ITGN     0      GGN    dc 0 ac 0
VTCG     CBG    CAG    dc 0 ac 0
ITCG     0      CBG    dc 0 ac 0
XCFGP1   OGP    SGN    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFGP2   OGP    SGN    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFGP3   OGP    SGN    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFGP4   OGP    SGN    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFGN1   OGN    SGP    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFGN2   OGN    SGP    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFGN3   OGN    SGP    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFGN4   OGN    SGP    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
CJGP     SGP    0      10f   $ wire load estimate, summing-node switch
CJGN     SGN    0      10f   $ wire load estimate, summing-node switch
CWGP     OGP    0      80f   $ wire load estimate, latch input and switch junctions
CWGN     OGN    0      80f   $ wire load estimate, latch input and switch junctions
* DC servo, open above a few mHz
ESGP    SVGP   0      vol='V(VCMI) - 0.5*(V(OGP) - V(OGN) - (0))'
ESGN    SVGN   0      vol='V(VCMI) + 0.5*(V(OGP) - V(OGN) - (0))'
RSGP1   SVGP   SFGP   1G
RSGN1   SVGN   SFGN   1G
CSGP    SFGP   0      1
CSGN    SFGN   0      1
ESGC    SVGC   0      vol='V(CMCREF) + 10*((V(OGP) + V(OGN))/2 - V(OCMREF))'
RSGC1   SVGC   SFGC   1G
CSGC    SFGC   0      1
RSGC2   SFGC   CBG   1G
RSGP2   SFGP   SGP   1G
RSGN2   SFGN   SGN   1G

* ------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* clocked operating point over the last cycle
tran 100p 375n 312.5n
linearize v(cmct) v(otp) v(otn) i(vddt)
let cmc_clocked = mean(v(cmct))
let ocm_clocked = mean((v(otp) + v(otn))/2)
let idd_clocked = -mean(i(vddt))
echo clocked CMC $&cmc_clocked V, output CM $&ocm_clocked V, OTA and CMFB supply $&idd_clocked A
alter vcmcref dc = $&cmc_clocked
alter vocmref dc = $&ocm_clocked

* run 1: differential voltage injection and open-loop gain
alter vt2p ac = 0.5
alter vt2n ac = -0.5
alter vt1p ac = 0.5
alter vt1n ac = -0.5
alter vtGp ac = 0.5
alter vtGn ac = -0.5
ac dec 10 1 10G
let gain_balanced = v(o0p) - v(o0n)
let gain_high = v(opp) - v(opn)
let gain_low = v(omp) - v(omn)
let tv_2 = -(v(s2p) - v(s2n))/(v(g2p) - v(g2n))
let tv_1 = -(v(s1p) - v(s1n))/(v(g1p) - v(g1n))
let tv_g = -(v(sGp) - v(sGn))/(v(gGp) - v(gGn))
wrdata ota_vinj.txt real(gain_balanced) imag(gain_balanced) real(gain_high) imag(gain_high) real(gain_low) imag(gain_low) real(tv_2) imag(tv_2) real(tv_1) imag(tv_1) real(tv_g) imag(tv_g)

* run 2: differential current injection
alter vt2p ac = 0
alter vt2n ac = 0
alter it2p ac = 0.5
alter it2n ac = -0.5
alter vt1p ac = 0
alter vt1n ac = 0
alter it1p ac = 0.5
alter it1n ac = -0.5
alter vtGp ac = 0
alter vtGn ac = 0
alter itGp ac = 0.5
alter itGn ac = -0.5
ac dec 10 1 10G
let i_2 = i(vt2p) - i(vt2n)
let i_1 = i(vt1p) - i(vt1n)
let i_g = i(vtGp) - i(vtGn)
wrdata ota_iinj.txt real(i_2) imag(i_2) real(i_1) imag(i_1) real(i_g) imag(i_g)

* runs 3 and 4: common-mode injection at CMC
alter it2p ac = 0
alter it2n ac = 0
alter vtc2 ac = 1
alter it1p ac = 0
alter it1n ac = 0
alter vtc1 ac = 1
alter itGp ac = 0
alter itGn ac = 0
alter vtcG ac = 1
ac dec 10 1 10G
let tv_2 = -v(ca2)/v(cb2)
let tv_1 = -v(ca1)/v(cb1)
let tv_g = -v(caG)/v(cbG)
wrdata ota_cm_vinj.txt real(tv_2) imag(tv_2) real(tv_1) imag(tv_1) real(tv_g) imag(tv_g)
alter vtc2 ac = 0
alter itc2 ac = 1
alter vtc1 ac = 0
alter itc1 ac = 1
alter vtcG ac = 0
alter itcG ac = 1
ac dec 10 1 10G
let i_2 = i(vtc2)
let i_1 = i(vtc1)
let i_g = i(vtcG)
wrdata ota_cm_iinj.txt real(i_2) imag(i_2) real(i_1) imag(i_1) real(i_g) imag(i_g)
.endc

.end
