* ------------------------------------------------------------------
* int1.spice  First integrator: switches, OTA and CMFB
* ------------------------------------------------------------------
.subckt int1 VDDA VSS IB PD INP INN TAP0 TAP28 VCM VCMI OUTP OUTN
+ D1P D1PB D1N D1NB P1 P1B P1D P1DB P2 P2B RST RSTB
xsc   VDDA VSS INP INN TAP0 TAP28 VCM VCMI sp sn OUTP OUTN
+     D1P D1PB D1N D1NB P1 P1D P1DB P2 RST RSTB int1_sc
* SP sums the P half and feeds the inverting input of OUTP
xota  VDDA VSS IB PD sn sp OUTP OUTN cmc vbc ota
xcmfb VDDA VSS OUTP OUTN cmc vbc VCM P1 P1B P2 P2B RST cmfb
.ends int1
