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
* res_high_po 1.41 x 1.0 um, about 508 ohm each (14.2 kohm, 35 uA at 0.5 V).
* The 1.41 um width keeps the head resistance (about 220 ohm) a fixed part
* of every segment, so the ratios hold over temperature.
xr0  TAP0  TAP1  VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr1  TAP1  TAP2  VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr2  TAP2  TAP3  VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr3  TAP3  TAP4  VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr4  TAP4  TAP5  VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr5  TAP5  TAP6  VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr6  TAP6  TAP7  VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr7  TAP7  TAP8  VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr8  TAP8  TAP9  VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr9  TAP9  TAP10 VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr10 TAP10 TAP11 VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr11 TAP11 TAP12 VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr12 TAP12 TAP13 VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr13 TAP13 TAP14 VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr14 TAP14 TAP15 VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr15 TAP15 TAP16 VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr16 TAP16 TAP17 VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr17 TAP17 TAP18 VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr18 TAP18 TAP19 VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr19 TAP19 TAP20 VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr20 TAP20 TAP21 VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr21 TAP21 TAP22 VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr22 TAP22 TAP23 VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr23 TAP23 TAP24 VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr24 TAP24 TAP25 VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr25 TAP25 TAP26 VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr26 TAP26 TAP27 VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
xr27 TAP27 TAP28 VSS sky130_fd_pr__res_high_po w=1.41 l=1.0

* ---------------------------------------------------------------- wiring estimate
cwt28 TAP28 VSS 20f
cwt0  TAP0  VSS 20f
.ends string
