* ------------------------------------------------------------------
* clkgen.spice  Enable sync, non-overlapping phases, strobe, wake count
* ------------------------------------------------------------------
* The gates are the project's own (ginv, gnand2, gnor2, gnor3, gdffr), and
* the delays are RC elements (rdly, below) rather than chains of kit delay
* cells: the kit cells' 36 stages an edge set the time steps of every
* whole-modulator run (Sevdel design notes, section 39). The edges sit
* within 0.15 ns of those of the kit-cell generator at ss, tt and ff.
.subckt clkgen VDDD VSS CLK EN P1 P1B P1D P1DB P2 P2B P2D P2DB STB PD PDB RST RSTB BEN

* ---------------------------------------------------------------- enable synchronizer
* Both flip-flops take the falling CLK edge, so en_s moves while CLK is low
* and the clock gate below can never cut a pulse short.
xckin   CLK clkb VDDD VSS ginv
xckn    clkb ckfn VDDD VSS ginv
xckp    ckfn ckfp VDDD VSS ginv
xsync1  EN    sync1 VSS clkb ckfn ckfp VDDD VSS gdffr
xsync2  sync1 ens   VSS clkb ckfn ckfp VDDD VSS gdffr
* PD drives every block's power-down; twice the unit inverter, as the kit's
* inv_2 it replaces. A light copy of PD (pdl) goes to the phase gates below:
* PD itself rises about 1 ns after ens falls, after P1D and one delay have
* opened the P2 gate, which gave a 0.7 ns runt P2 at power-down (note 26).
xpd     ens PD  VDDD VSS ginv wn=1.3 wp=2
xpdl    ens pdl VDDD VSS ginv
xpdb    PD  PDB VDDD VSS ginv wn=1.3 wp=2
* bias runs from the raw EN at once and stops only after the synchronized EN
xben    EN ens benb VDDD VSS gnor2
xbeni   benb BEN VDDD VSS ginv

* ---------------------------------------------------------------- clock gate
xgate   CLK ens ckgn VDDD VSS gnand2
xckg    ckgn ckg VDDD VSS ginv
xckgb   ckg ckgb VDDD VSS ginv

* ---------------------------------------------------------------- wake count
* Five flip-flops on the rising edge hold RST for 4.5 cycles (281 ns) after
* en_s rises, then RST falls at a cycle boundary. Reset by pdl in
* power-down, when ckg is held low and the register is still.
xwn ckg wckn VDDD VSS ginv
xwp wckn wckp VDDD VSS ginv
xw1 ens w1 pdl ckg wckn wckp VDDD VSS gdffr
xw2 w1  w2 pdl ckg wckn wckp VDDD VSS gdffr
xw3 w2  w3 pdl ckg wckn wckp VDDD VSS gdffr
xw4 w3  w4 pdl ckg wckn wckp VDDD VSS gdffr
xw5 w4  w5 pdl ckg wckn wckp VDDD VSS gdffr
xrst   w5 pdl RST VDDD VSS gnor2
xrstb  RST RSTB VDDD VSS ginv wn=1.3 wp=2

* ---------------------------------------------------------------- phase 1 branch
* P1 may rise only after P2D and the two delays f2a and fb2 have fallen.
* The strobe fires after the first, so every latch has decided before P1D
* switches Ca onto I1 and enables the 3-bit DAC selects on the taps.
* Drivers: 2.6/4 um, the summed fingers of the kit's buf_4 and inv_4.
xn1    ckgb fb2 n1 VDDD VSS gnor2 wp=2
xp1a   n1  p1i VDDD VSS ginv
xp1    p1i P1  VDDD VSS ginv wn=2.6 wp=4
xp1b   P1  P1B VDDD VSS ginv wn=2.6 wp=4
* P1D falls 0.31 to 0.65 ns after P1 (ff to ss): bottom-plate sampling
xd1    n1  d1 VDDD VSS rdly rl=6 cw=4
xp1da  d1  p1di VDDD VSS ginv
xp1d   p1di P1D VDDD VSS ginv wn=2.6 wp=4
xp1db  P1D P1DB VDDD VSS ginv wn=2.6 wp=4
* P2 rises 1.2 to 2.3 ns after P1D falls (ff to ss): the non-overlap
xf1a   P1D fb1 VDDD VSS rdly rl=8 cw=4

* ---------------------------------------------------------------- phase 2 branch
* P2 may rise only after P1D and fb1 have fallen, which keeps the two
* phases apart by construction and gives stage 2 the rest of the half
* cycle to settle. Three series PMOS: wp=3 keeps the P2 edge on time at ss.
xn2    ckg fb1 pdl n2 VDDD VSS gnor3 wp=3
xp2a   n2  p2i VDDD VSS ginv
xp2    p2i P2  VDDD VSS ginv wn=2.6 wp=4
xp2b   P2  P2B VDDD VSS ginv wn=2.6 wp=4
xd2    n2  d2 VDDD VSS rdly rl=6 cw=4
xp2da  d2  p2di VDDD VSS ginv
xp2d   p2di P2D VDDD VSS ginv wn=2.6 wp=4
xp2db  P2D P2DB VDDD VSS ginv wn=2.6 wp=4
* f2a sets the strobe 0.73 to 1.59 ns after the P2D fall (ff to ss)
xf2a   P2D f2a VDDD VSS rdly rl=6 cw=4
* fb2 sets P1 1.46 to 2.82 ns after the strobe (ff to ss), the decision
* window of the slowest latch
xf2e   f2a fb2 VDDD VSS rdly rl=32 cw=5

* ---------------------------------------------------------------- strobe
* STB waits for P2D itself plus f2a, so no DAC select can move while a
* bottom plate is still on the reference (review R5), and it fires well
* before P1, while I1 and the taps are quiet. The latches carry their own
* strobe drivers, so this driver sees only their inputs.
xsn    P2 f2a pdl sn VDDD VSS gnor3 wp=3
xstba  sn  stbi VDDD VSS ginv
xstb   stbi STB VDDD VSS ginv wn=2.6 wp=4
.ends clkgen

* ---------------------------------------------------------------- delay element
* Inverter, res_high_po and MIM capacitor, inverter: one smooth ramp and two
* edges, where a kit delay cell switched four stages in turn. Falling
* output, the edge that each use times: rl=6 cw=4 (about 8.5 kohm, 32 fF)
* 0.23 ns at ff and 0.54 ns at ss, rl=8 0.27 and 0.60 ns, rl=32 cw=5
* (about 37 kohm, 50 fF) 1.0 and 2.0 ns. The first inverter is larger than
* the unit so that the RC, not its drive, sets the delay.
.subckt rdly A X VDD VSS rl=36 cw=5
Xi1 A ri VDD VSS ginv wn=1 wp=2
Xr  ri m VSS sky130_fd_pr__res_high_po w=0.35 l={rl}
Xc  m VSS sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
Xi2 m X VDD VSS ginv
.ends rdly
