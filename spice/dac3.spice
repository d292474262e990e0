* ------------------------------------------------------------------
* dac3.spice  3-bit string DAC: ones counter, decoder, tap switches
* ------------------------------------------------------------------
* Level k (the number of ones in T) puts TAP(4k) on D2P and TAP(28-4k) on
* D2N, so D2P - D2N = (2k - 7)/7 of the reference. The level is the count
* itself, so a bubble in T gives the level that the cancellation logic
* counts and never selects two taps at once.
.subckt dac3 VDDD VSS T1 T2 T3 T4 T5 T6 T7 P1D P2D
+ TAP0 TAP4 TAP8 TAP12 TAP16 TAP20 TAP24 TAP28 D2P D2N

* ---------------------------------------------------------------- ones counter
* Wallace tree of four full adders: k = 4 k2 + 2 k1 + k0
xfa1 T1 T2 T3     VSS VSS VDDD VDDD carry1 sum1 sky130_fd_sc_hd__fa_1
xfa2 T4 T5 T6     VSS VSS VDDD VDDD carry2 sum2 sky130_fd_sc_hd__fa_1
xfa3 sum1 sum2 T7 VSS VSS VDDD VDDD carry3 k0 sky130_fd_sc_hd__fa_1
xfa4 carry1 carry2 carry3 VSS VSS VDDD VDDD k2 k1 sky130_fd_sc_hd__fa_1
xk0n k0           VSS VSS VDDD VDDD k0n sky130_fd_sc_hd__inv_1
xk1n k1           VSS VSS VDDD VDDD k1n sky130_fd_sc_hd__inv_1
xk2n k2           VSS VSS VDDD VDDD k2n sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- select enable
* The selects are on while P1D or P2D is high and off from the fall of P2D
* to the rise of P1D, so no tap is switched while a flash latch decides on
* it. D2P and D2N settle in P1D and Cc takes them in P2D.
xen  P1D P2D      VSS VSS VDDD VDDD en sky130_fd_sc_hd__or2_1

* ---------------------------------------------------------------- decoder
xs0 en k2n k1n k0n VSS VSS VDDD VDDD s0 sky130_fd_sc_hd__and4_1
xs1 en k2n k1n k0  VSS VSS VDDD VDDD s1 sky130_fd_sc_hd__and4_1
xs2 en k2n k1  k0n VSS VSS VDDD VDDD s2 sky130_fd_sc_hd__and4_1
xs3 en k2n k1  k0  VSS VSS VDDD VDDD s3 sky130_fd_sc_hd__and4_1
xs4 en k2  k1n k0n VSS VSS VDDD VDDD s4 sky130_fd_sc_hd__and4_1
xs5 en k2  k1n k0  VSS VSS VDDD VDDD s5 sky130_fd_sc_hd__and4_1
xs6 en k2  k1  k0n VSS VSS VDDD VDDD s6 sky130_fd_sc_hd__and4_1
xs7 en k2  k1  k0  VSS VSS VDDD VDDD s7 sky130_fd_sc_hd__and4_1
xb0 s0 VSS VSS VDDD VDDD b0 sky130_fd_sc_hd__inv_1
xb1 s1 VSS VSS VDDD VDDD b1 sky130_fd_sc_hd__inv_1
xb2 s2 VSS VSS VDDD VDDD b2 sky130_fd_sc_hd__inv_1
xb3 s3 VSS VSS VDDD VDDD b3 sky130_fd_sc_hd__inv_1
xb4 s4 VSS VSS VDDD VDDD b4 sky130_fd_sc_hd__inv_1
xb5 s5 VSS VSS VDDD VDDD b5 sky130_fd_sc_hd__inv_1
xb6 s6 VSS VSS VDDD VDDD b6 sky130_fd_sc_hd__inv_1
xb7 s7 VSS VSS VDDD VDDD b7 sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- tap switches
* lvt TG as wide as the stage-1 input switches. At ss -40 C a mid-string
* level leaves both devices near threshold, and with W 1 and 2 um the
* switches in series with Cc left c 1% short at the end of P2.
xp0  TAP0  s0 D2P VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0p TAP0  b0 D2P VDDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1  TAP4  s1 D2P VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1p TAP4  b1 D2P VDDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2  TAP8  s2 D2P VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2p TAP8  b2 D2P VDDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3  TAP12 s3 D2P VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3p TAP12 b3 D2P VDDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4  TAP16 s4 D2P VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4p TAP16 b4 D2P VDDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp5  TAP20 s5 D2P VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp5p TAP20 b5 D2P VDDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp6  TAP24 s6 D2P VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp6p TAP24 b6 D2P VDDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp7  TAP28 s7 D2P VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp7p TAP28 b7 D2P VDDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn0  TAP28 s0 D2N VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0p TAP28 b0 D2N VDDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn1  TAP24 s1 D2N VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1p TAP24 b1 D2N VDDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2  TAP20 s2 D2N VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2p TAP20 b2 D2N VDDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn3  TAP16 s3 D2N VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3p TAP16 b3 D2N VDDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn4  TAP12 s4 D2N VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4p TAP12 b4 D2N VDDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn5  TAP8  s5 D2N VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn5p TAP8  b5 D2N VDDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn6  TAP4  s6 D2N VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn6p TAP4  b6 D2N VDDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn7  TAP0  s7 D2N VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn7p TAP0  b7 D2N VDDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- wiring estimate
cwdp D2P VSS 15f
cwdn D2N VSS 15f
.ends dac3
