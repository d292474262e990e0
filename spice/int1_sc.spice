* ------------------------------------------------------------------
* int1_sc.spice  Stage-1 switches and Cs1, Cf1 capacitor array
* ------------------------------------------------------------------
* Bottom-plate sampling. Summing-node switches (P1, P2) open before the
* input-side switches (P1D, D1x gated by P2D). Cs1 and Cf1 are built of
* 0.5 pF cap_mim_m3_1 units (15.65 um square), top plate (c0) on the
* summing side. SP feeds the OTA's INN, so OUTP = I1P rises with INP.
.subckt int1_sc VDDA VSS INP INN TAP0 TAP28 VCM VCMI SP SN OUTP OUTN
+ D1P D1PB D1N D1NB P1 P1D P1DB P2 RST RSTB

* ---------------------------------------------------------------- capacitors
* Cs1 = 1.0 pF and Cf1 = 2.0 pF each side, g1 = 1/2
xcsp1 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsp2 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsn1 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsn2 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcfp1 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcfp2 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcfp3 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcfp4 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcfn1 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcfn2 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcfn3 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcfn4 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* ---------------------------------------------------------------- input switches, P1D
* lvt TG: Ron under 400 ohm over 0.65-1.15 V at ss, so 1 pF tracks in 28 ns
* to far below 0.1% with signal-dependent Ron kept off the summing node.
* The PMOS is drawn as two fingers with the plate on the shared middle
* diffusion, so its plate-side junction is half that of the other side.
xmip  INP P1D  bpp VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmipp INP P1DB bpp VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=1.16 pd=17.16 ps=8.58
xmin  INN P1D  bpn VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xminp INN P1DB bpn VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=1.16 pd=17.16 ps=8.58

* ---------------------------------------------------------------- DAC switches, P2D
* D1P selects TAP28 on the P plate and TAP0 on the N plate; D1N the reverse.
* Same TG as the input, so the DAC settles as fast as the input tracks.
xmdp1  TAP28 D1P  bpp VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdp1p TAP28 D1PB bpp VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=1.16 pd=17.16 ps=8.58
xmdp0  TAP0  D1N  bpp VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdp0p TAP0  D1NB bpp VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=1.16 pd=17.16 ps=8.58
xmdn0  TAP0  D1P  bpn VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn0p TAP0  D1PB bpn VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=1.16 pd=17.16 ps=8.58
xmdn1  TAP28 D1N  bpn VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn1p TAP28 D1NB bpn VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=1.16 pd=17.16 ps=8.58

* ---------------------------------------------------------------- summing-node switches
* NMOS at VCMI (0.4 V) with the full 1.8 V gate drive: about 150 ohm at W 4
xmtp1 tpp P1 VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtn1 tpn P1 VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtp2 tpp P2 SP   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtn2 tpn P2 SN   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- wake precharge, RST
* Summing nodes to VCMI and outputs to VCM, so each Cf1 holds its operating
* charge VCM - VCMI when RST falls and the OTA starts inside its input range.
xmrsp SP  RST  VCMI VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrsn SN  RST  VCMI VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrop OUTP RST  VCM VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmropp OUTP RSTB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmron OUTN RST  VCM VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmronp OUTN RSTB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends int1_sc
