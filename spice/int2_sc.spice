* ------------------------------------------------------------------
* int2_sc.spice  Stage-2 switches and Ca, Cb, Cc, Cf2 array
* ------------------------------------------------------------------
* I2[n+1] = I2[n] + a I1[n] - b y1[n] - c y2[n], a = 1, b = c = 1/2.
* 0.2 pF cap_mim_m3_1 units (9.9 um square). Ca, Cb and Cc share one top
* plate a side, switched to VCMI in P1 and to the summing node in P2. In P1
* the bottom plates take I1 (Ca) and VCM (Cb, Cc); in P2 they take VCM (Ca),
* the stage-1 DAC taps (Cb) and the 3-bit DAC output (Cc).
.subckt int2_sc VDDA VSS I1P I1N TAP0 TAP28 D2P D2N VCM VCMI SP SN OUTP OUTN
+ D1P D1PB D1N D1NB P1 P1D P1DB P2 P2D P2DB RST RSTB

* ---------------------------------------------------------------- capacitors
xcap1 tpp bap sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcap2 tpp bap sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcan1 tpn ban sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcan2 tpn ban sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcbp  tpp bbp sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcbn  tpn bbn sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xccp  tpp bcp sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xccn  tpn bcn sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcfp1 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcfp2 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcfn1 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcfn2 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9

* ---------------------------------------------------------------- Ca: I1 in P1D, VCM in P2D
* lvt TG at the stage-1 size. Ca and Cc carry the signal and the 3-bit
* level at mid-rail, where narrower gates at ss -40 C left a and c short.
xmap  I1P P1D  bap VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmapp I1P P1DB bap VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xman  I1N P1D  ban VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmanp I1N P1DB ban VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmacp VCM P2D  bap VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmacpp VCM P2DB bap VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmacn VCM P2D  ban VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmacnp VCM P2DB ban VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- Cb: VCM in P1D, y1 taps in P2D
xmbcp VCM P1D  bbp VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbcpp VCM P1DB bbp VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbcn VCM P1D  bbn VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbcnp VCM P1DB bbn VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp1 TAP28 D1P  bbp VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp1p TAP28 D1PB bbp VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp0 TAP0  D1N  bbp VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp0p TAP0  D1NB bbp VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn0 TAP0  D1P  bbn VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn0p TAP0  D1PB bbn VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn1 TAP28 D1N  bbn VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn1p TAP28 D1NB bbn VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- Cc: VCM in P1D, DAC3 in P2D
* The P2D gates are as wide as those of Ca, for the same reason.
xmccp VCM P1D  bcp VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmccpp VCM P1DB bcp VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmccn VCM P1D  bcn VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmccnp VCM P1DB bcn VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcdp D2P P2D  bcp VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcdpp D2P P2DB bcp VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcdn D2N P2D  bcn VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcdnp D2N P2DB bcn VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- summing-node switches
xmtp1 tpp P1 VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtn1 tpn P1 VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtp2 tpp P2 SP   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtn2 tpn P2 SN   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- wake precharge, RST
xmrsp SP  RST  VCMI VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrsn SN  RST  VCMI VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The output switches hold I2 at VCM against the OTA while VBC comes up.
* At ss and -40 C the NMOS is nearly off at VCM, so the PMOS carries it:
* at 2 um I2 sat 115 mV above VCM when RST fell and the CMFB walked it in
* over 0.4 us; at 16 um it is within 26 mV at ss in eight mismatch samples.
* The slowest ss sample woke in 0.976 us with the 8 um NMOS, and in 0.989
* us with a 1 um NMOS and the PMOS in two fingers.
xmrop OUTP RST  VCM VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmropp OUTP RSTB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmron OUTN RST  VCM VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmronp OUTN RSTB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---------------------------------------------------------------- parasitic estimates
* MIM bottom plates to substrate and wiring, until drawn
cwap bap VSS 16f
cwan ban VSS 16f
cwbp bbp VSS 8f
cwbn bbn VSS 8f
cwcp bcp VSS 8f
cwcn bcn VSS 8f
cwtp tpp VSS 10f
cwtn tpn VSS 10f
cwsp SP  VSS 8f
cwsn SN  VSS 8f
cwop OUTP VSS 16f
cwon OUTN VSS 16f
.ends int2_sc
