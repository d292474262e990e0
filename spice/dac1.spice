* ------------------------------------------------------------------
* dac1.spice  Stage-1 DAC select gates
* ------------------------------------------------------------------
* Selects are gated by P2D so Cs1 and Cb see a tap only in P2. The latch
* holds Y1 through P2, so the selects are glitch-free.
.subckt dac1 VDDD VSS Y1 Y1B P2D D1P D1PB D1N D1NB
xnp  Y1  P2D VSS VSS VDDD VDDD D1PB sky130_fd_sc_hd__nand2_2
xnn  Y1B P2D VSS VSS VDDD VDDD D1NB sky130_fd_sc_hd__nand2_2
xip  D1PB    VSS VSS VDDD VDDD D1P  sky130_fd_sc_hd__inv_2
xin  D1NB    VSS VSS VDDD VDDD D1N  sky130_fd_sc_hd__inv_2
.ends dac1
