* ------------------------------------------------------------------
* dac3.spice  3-bit string DAC: 1-of-8 decoder and tap switches
* ------------------------------------------------------------------
* Level j (j = number of ones in T) puts TAP(4j) on D2P and TAP(28-4j) on
* D2N, so D2P - D2N = (2j - 7)/7 of the reference. sel_j = T(j) and not
* T(j+1). The selects may overlap for a gate delay while T settles after
* STB, which only loads two taps together well before P2D.
.subckt dac3 VDDD VSS T1 T2 T3 T4 T5 T6 T7 TAP0 TAP4 TAP8 TAP12 TAP16 TAP20 TAP24 TAP28 D2P D2N

* ---------------------------------------------------------------- decoder
xs0 T1      VSS VSS VDDD VDDD s0 sky130_fd_sc_hd__inv_1
xs1 T2 T1   VSS VSS VDDD VDDD s1 sky130_fd_sc_hd__and2b_1
xs2 T3 T2   VSS VSS VDDD VDDD s2 sky130_fd_sc_hd__and2b_1
xs3 T4 T3   VSS VSS VDDD VDDD s3 sky130_fd_sc_hd__and2b_1
xs4 T5 T4   VSS VSS VDDD VDDD s4 sky130_fd_sc_hd__and2b_1
xs5 T6 T5   VSS VSS VDDD VDDD s5 sky130_fd_sc_hd__and2b_1
xs6 T7 T6   VSS VSS VDDD VDDD s6 sky130_fd_sc_hd__and2b_1
xs7 T7      VSS VSS VDDD VDDD s7 sky130_fd_sc_hd__buf_1
xb0 s0 VSS VSS VDDD VDDD b0 sky130_fd_sc_hd__inv_1
xb1 s1 VSS VSS VDDD VDDD b1 sky130_fd_sc_hd__inv_1
xb2 s2 VSS VSS VDDD VDDD b2 sky130_fd_sc_hd__inv_1
xb3 s3 VSS VSS VDDD VDDD b3 sky130_fd_sc_hd__inv_1
xb4 s4 VSS VSS VDDD VDDD b4 sky130_fd_sc_hd__inv_1
xb5 s5 VSS VSS VDDD VDDD b5 sky130_fd_sc_hd__inv_1
xb6 s6 VSS VSS VDDD VDDD b6 sky130_fd_sc_hd__inv_1
xb7 s7 VSS VSS VDDD VDDD b7 sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- tap switches
* lvt TG, about 1 kohm: Cc is 0.2 pF behind its own switch, and the tap
* impedance (up to 3.6 kohm mid-string) dominates anyway
xp0  TAP0  s0 D2P VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0p TAP0  b0 D2P VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1  TAP4  s1 D2P VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1p TAP4  b1 D2P VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2  TAP8  s2 D2P VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2p TAP8  b2 D2P VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3  TAP12 s3 D2P VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3p TAP12 b3 D2P VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4  TAP16 s4 D2P VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4p TAP16 b4 D2P VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp5  TAP20 s5 D2P VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5p TAP20 b5 D2P VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6  TAP24 s6 D2P VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp6p TAP24 b6 D2P VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp7  TAP28 s7 D2P VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp7p TAP28 b7 D2P VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn0  TAP28 s0 D2N VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0p TAP28 b0 D2N VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1  TAP24 s1 D2N VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1p TAP24 b1 D2N VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2  TAP20 s2 D2N VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2p TAP20 b2 D2N VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3  TAP16 s3 D2N VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3p TAP16 b3 D2N VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4  TAP12 s4 D2N VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4p TAP12 b4 D2N VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn5  TAP8  s5 D2N VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5p TAP8  b5 D2N VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn6  TAP4  s6 D2N VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6p TAP4  b6 D2N VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn7  TAP0  s7 D2N VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn7p TAP0  b7 D2N VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- wiring estimate
cwdp D2P VSS 15f
cwdn D2N VSS 15f
.ends dac3
