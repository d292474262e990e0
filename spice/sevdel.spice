* ------------------------------------------------------------------
* sevdel.spice  Sevdel top level: bias and modulator
* ------------------------------------------------------------------
.include spice/mod.spice
.subckt sevdel VDDA VDDD VSS CLK EN INP INN REFP REFN VCM
+ Y1 T1 T2 T3 T4 T5 T6 T7
xbias VDDA VSS ben ib1 ib2 vcmi bias
xmod  VDDA VDDD VSS CLK EN INP INN REFP REFN VCM ib1 ib2 vcmi ben
+     Y1 T1 T2 T3 T4 T5 T6 T7 mod
.ends sevdel
