* ------------------------------------------------------------------
* string.spice  28-segment reference string and disconnect switches
* ------------------------------------------------------------------
* One string serves as the flash thresholds (even taps TAP8 to TAP20) and
* both DACs (TAP0, TAP4 .. TAP28). TAP0 and TAP28 lie inside the switches,
* so every feedback level shares one scale and a switch drop is only a
* full-scale gain error (review R1).
.subckt string VDDD VSS REFP REFN PD PDB
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28

* ---------------------------------------------------------------- disconnect switches
* Under 50 ohm each at ss -40 C with 36 uA of string current (45 and 34 ohm
* in a DC sweep), so full scale shrinks by less than 0.7%. The top switch
* passes 1.15 V, so the PMOS carries it; the bottom one passes 0.65 V on the NMOS.
xstp  REFP PD   TAP28 VDDD sky130_fd_pr__pfet_01v8_lvt w=192 l=0.35 nf=16 ad=13.9 as=13.9 pd=216 ps=216
xstn  REFP PDB  TAP28 VSS  sky130_fd_pr__nfet_01v8_lvt w=16  l=0.15 nf=4  ad=1.16 as=1.16 pd=20  ps=20
xsbn  REFN PDB  TAP0  VSS  sky130_fd_pr__nfet_01v8_lvt w=64  l=0.15 nf=8  ad=4.64 as=4.64 pd=75  ps=75
xsbp  REFN PD   TAP0  VDDD sky130_fd_pr__pfet_01v8_lvt w=32  l=0.35 nf=4  ad=2.32 as=2.32 pd=37  ps=37

* ---------------------------------------------------------------- segments
* res_high_po 5.64 x 7.55 um, about 508 ohm each (14.2 kohm, 35 uA at 0.5 V).
* The kit gives the head 6.3%/sqrt(w) of mismatch. At 1.41 um the heads were
* 220 ohm of each segment and the mid-string INL sigma 0.24% of the span,
* so 4 of 5 mismatch samples missed 0.3%. At 5.64 um the head is 74 ohm.
xr0  TAP0  TAP1  VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr1  TAP1  TAP2  VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr2  TAP2  TAP3  VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr3  TAP3  TAP4  VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr4  TAP4  TAP5  VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr5  TAP5  TAP6  VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr6  TAP6  TAP7  VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr7  TAP7  TAP8  VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr8  TAP8  TAP9  VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr9  TAP9  TAP10 VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr10 TAP10 TAP11 VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr11 TAP11 TAP12 VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr12 TAP12 TAP13 VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr13 TAP13 TAP14 VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr14 TAP14 TAP15 VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr15 TAP15 TAP16 VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr16 TAP16 TAP17 VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr17 TAP17 TAP18 VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr18 TAP18 TAP19 VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr19 TAP19 TAP20 VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr20 TAP20 TAP21 VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr21 TAP21 TAP22 VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr22 TAP22 TAP23 VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr23 TAP23 TAP24 VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr24 TAP24 TAP25 VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr25 TAP25 TAP26 VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr26 TAP26 TAP27 VSS sky130_fd_pr__res_high_po w=5.64 l=7.55
xr27 TAP27 TAP28 VSS sky130_fd_pr__res_high_po w=5.64 l=7.55

* ---------------------------------------------------------------- tap decoupling
* 1 pF on every tap that a latch or the 3-bit DAC uses. A strobe draws
* about 25 fC from a flash tap and Cc about 50 fC from a DAC tap, which
* moved an undecoupled tap by up to 250 mV behind its 3.6 kohm. With 1 pF
* the kick is a few mV and recovers with a 4 ns time constant.
xd4  TAP4  VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xd8  TAP8  VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xd10 TAP10 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xd12 TAP12 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xd14 TAP14 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xd16 TAP16 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xd18 TAP18 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xd20 TAP20 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xd24 TAP24 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ---------------------------------------------------------------- wiring estimate
cwt28 TAP28 VSS 20f
cwt0  TAP0  VSS 20f
.ends string
