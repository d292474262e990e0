* ------------------------------------------------------------------
* clkgen.spice  Enable sync, non-overlapping phases, strobe, wake count
* ------------------------------------------------------------------
* Delays of the cells used here are in build/tables/delay_CORNER.csv (make tables).
* dlygate4sd3_1 is avoided because its 0.42/0.5 hvt PMOS bin fails the ss model check.
.subckt clkgen VDDD VSS CLK EN P1 P1B P1D P1DB P2 P2B P2D P2DB STB PD PDB RST RSTB BEN

* ---------------------------------------------------------------- enable synchronizer
* Both flops take the falling CLK edge, so en_s moves while CLK is low and
* the clock gate below can never cut a pulse short.
xckin   CLK  VSS VSS VDDD VDDD clkb  sky130_fd_sc_hd__clkinv_2
xsync1  clkb EN    VSS VSS VDDD VDDD sync1 sky130_fd_sc_hd__dfxtp_1
xsync2  clkb sync1 VSS VSS VDDD VDDD ens   sky130_fd_sc_hd__dfxtp_1
xpd     ens  VSS VSS VDDD VDDD PD    sky130_fd_sc_hd__inv_2
* A light copy of PD for the phase gates below. PD itself drives every
* block's power-down and rises about 1 ns after ens falls, after P1D and one
* delay cell have opened the P2 gate, which gave a 0.7 ns runt P2 at each
* power-down at tt and ff.
xpdl    ens  VSS VSS VDDD VDDD pdl   sky130_fd_sc_hd__inv_1
xpdb    ens  VSS VSS VDDD VDDD PDB   sky130_fd_sc_hd__buf_2
* bias runs from the raw EN at once and stops only after the synchronized EN
xben    EN ens VSS VSS VDDD VDDD BEN sky130_fd_sc_hd__or2_1

* ---------------------------------------------------------------- clock gate
xgate   CLK ens VSS VSS VDDD VDDD ckg  sky130_fd_sc_hd__and2_1
xckgb   ckg     VSS VSS VDDD VDDD ckgb sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- wake count
* Five flops on the rising edge hold RST for 4.5 cycles (281 ns) after en_s
* rises, then RST falls at a cycle boundary. Reset by en_s in power-down.
xw1 ckg ens ens VSS VSS VDDD VDDD w1 sky130_fd_sc_hd__dfrtp_1
xw2 ckg w1  ens VSS VSS VDDD VDDD w2 sky130_fd_sc_hd__dfrtp_1
xw3 ckg w2  ens VSS VSS VDDD VDDD w3 sky130_fd_sc_hd__dfrtp_1
xw4 ckg w3  ens VSS VSS VDDD VDDD w4 sky130_fd_sc_hd__dfrtp_1
xw5 ckg w4  ens VSS VSS VDDD VDDD w5 sky130_fd_sc_hd__dfrtp_1
xrst   w5 ens VSS VSS VDDD VDDD RST  sky130_fd_sc_hd__and2b_1
xrstb  RST    VSS VSS VDDD VDDD RSTB sky130_fd_sc_hd__inv_2

* ---------------------------------------------------------------- phase 1 branch
* P1 may rise only after P2D and five delay cells have fallen. The strobe
* fires after the first, so every latch has decided before P1D switches
* Ca onto I1 and enables the 3-bit DAC selects on the taps.
xn1    ckgb fb2 VSS VSS VDDD VDDD n1 sky130_fd_sc_hd__nor2_1
xp1    n1  VSS VSS VDDD VDDD P1   sky130_fd_sc_hd__buf_4
xp1b   P1  VSS VSS VDDD VDDD P1B  sky130_fd_sc_hd__inv_4
xd1    n1  VSS VSS VDDD VDDD d1   sky130_fd_sc_hd__clkdlybuf4s50_1
xp1d   d1  VSS VSS VDDD VDDD P1D  sky130_fd_sc_hd__buf_4
xp1db  P1D VSS VSS VDDD VDDD P1DB sky130_fd_sc_hd__inv_4
xf1a   P1D VSS VSS VDDD VDDD fb1  sky130_fd_sc_hd__clkdlybuf4s50_1

* ---------------------------------------------------------------- phase 2 branch
* P2 may rise one delay cell after P1D has fallen, which keeps the two
* phases apart by construction and gives stage 2 the rest of the half
* cycle to settle (three cells cost c about 0.1% at ss, design note 24).
xn2    ckg fb1 pdl VSS VSS VDDD VDDD n2 sky130_fd_sc_hd__nor3_1
xp2    n2  VSS VSS VDDD VDDD P2   sky130_fd_sc_hd__buf_4
xp2b   P2  VSS VSS VDDD VDDD P2B  sky130_fd_sc_hd__inv_4
xd2    n2  VSS VSS VDDD VDDD d2   sky130_fd_sc_hd__clkdlybuf4s50_1
xp2d   d2  VSS VSS VDDD VDDD P2D  sky130_fd_sc_hd__buf_4
xp2db  P2D VSS VSS VDDD VDDD P2DB sky130_fd_sc_hd__inv_4
xf2a   P2D VSS VSS VDDD VDDD f2a  sky130_fd_sc_hd__clkdlybuf4s50_1
xf2b   f2a VSS VSS VDDD VDDD f2b  sky130_fd_sc_hd__clkdlybuf4s50_1
xf2c   f2b VSS VSS VDDD VDDD f2c  sky130_fd_sc_hd__clkdlybuf4s50_1
xf2d   f2c VSS VSS VDDD VDDD f2d  sky130_fd_sc_hd__clkdlybuf4s50_1
xf2e   f2d VSS VSS VDDD VDDD fb2  sky130_fd_sc_hd__clkdlybuf4s50_1

* ---------------------------------------------------------------- strobe
* STB waits for P2D itself plus one delay cell, so no DAC select can move
* while a bottom plate is still on the reference (review R5), and it fires
* well before P1, while I1 and the taps are quiet. The latches carry their
* own strobe drivers, so this buffer sees only their inputs.
xsn    P2 f2a pdl VSS VSS VDDD VDDD sn sky130_fd_sc_hd__nor3_1
xstb   sn  VSS VSS VDDD VDDD STB  sky130_fd_sc_hd__buf_4
.ends clkgen
