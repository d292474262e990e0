* ------------------------------------------------------------------
* gdffr.spice  Flip-flop with reset of the clock, DAC and servo logic
* ------------------------------------------------------------------
* Static master-slave flip-flop on the rising edge of CK, Q low while R is
* high. The clock comes as CK, CKN (CK inverted) and CKP (CKN inverted)
* from one pair of inverters shared by every flip-flop of a register. The
* master's PMOS takes CK itself, so the master is shut one inverter delay
* after the edge at the latest, when the slave begins to open: a flip-flop
* fed by another of the same register takes the old value.
.subckt gdffr D Q R CK CKN CKP VDD VSS
XTMN D   CKN a   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTMP D   CK  a   VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIA  a   b   VDD VSS ginv wn=0.42 wp=0.42
XIB  b   af  VDD VSS ginv wn=0.42 wp=0.42
XFMN af  CKP a   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFMP af  CKN a   VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTSN b   CKP c   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTSP b   CKN c   VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ   c   R   Q   VDD VSS gnor2 wn=0.42 wp=0.84
XIC  Q   cf  VDD VSS ginv wn=0.42 wp=0.42
XFSN cf  CKN c   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFSP cf  CKP c   VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends gdffr
