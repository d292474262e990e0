* ------------------------------------------------------------------
* int2.spice  Second integrator: switches, OTA and CMFB
* ------------------------------------------------------------------
.subckt int2 VDDA VSS IB PD I1P I1N TAP0 TAP28 D2P D2N VCM VCMI VCMR OUTP OUTN
+ D1P D1PB D1N D1NB P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB
xsc   VDDA VSS I1P I1N TAP0 TAP28 D2P D2N VCM VCMI sp sn OUTP OUTN
+     D1P D1PB D1N D1NB P1 P1D P1DB P2 P2D P2DB RST RSTB int2_sc
xota  VDDA VSS IB PD sn sp OUTP OUTN cmc vbc ota
xcmfb VDDA VSS OUTP OUTN cmc vbc VCMR P1 P1B P2 P2B RST cmfb
.ends int2
