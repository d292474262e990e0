* ------------------------------------------------------------------
* ota.spice  Folded cascode with boosted NMOS cascodes
* ------------------------------------------------------------------
.subckt ota VDDA VSS IB PD INP INN OUTP OUTN CMC VBC

* ------------------------------------------------------------------
* Bias lines
* ------------------------------------------------------------------
* Sizes come from gm/ID sweeps (W = 10 um, tt 27 C, ss -40 C, ff 85 C)
* of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt. The top
* side uses pfet_01v8 because its gm/gds at L = 0.5 to 1 is 60 to 200,
* against 11 to 40 for pfet_01v8_lvt. The currents beside the devices
* are those of OTA2, on IB = 10 uA; OTA1 takes 15 uA, so every branch
* of OTA1 carries 1.5 times the figure given.
XMNB    IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=2      l=0.5  nf=1  ad=0.58     as=0.58     pd=4.58     ps=4.58      $ 10 uA diode, 5 uA/um, Vgs close to the folding node level

XMNS1   VBP   IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=2      l=0.5  nf=1  ad=0.58     as=0.58     pd=4.58     ps=4.58      $ 10 uA for the tail gate
XMPB    VBP   VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=6.4    l=1    nf=2  ad=0.928    as=1.856    pd=6.98     ps=13.96     $ two fingers of XMPT

XMNS2   VBT   IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=8      l=0.5  nf=4  ad=1.16     as=1.74     pd=9.16     ps=13.74     $ 40 uA: slews the 2.6 pF of the top gates 1.25 V down from the rail in 80 ns after PD (10 uA took 320 ns)
XMPBT   VBT   VBT   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=26.4   l=1    nf=8  ad=3.828    as=4.785    pd=28.72    ps=35.9      $ 40 uA at 1.5 uA/um, sets XMPTOP above half the tail

XMNS3   VCP   IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=4      l=0.5  nf=2  ad=0.58     as=1.16     pd=4.58     ps=9.16      $ 20 uA: slews the 1.2 pF of the cascode gates from the rail in 90 ns
XMPCQ   NCP   VCP   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.84   l=1    nf=2  ad=0.122    as=0.244    pd=1.42     ps=2.84      $ triode at the narrowest width: VCP low enough that XMPTOP keeps its Vsd at ss, 1.62 V, 85 C with low resistors (2.8 um lost 1.9 dB of swing gain there)
XMPCP   VCP   VCP   NCP   VDDA sky130_fd_pr__pfet_01v8     w=16     l=0.5  nf=2  ad=2.32     as=4.64     pd=16.58    ps=33.16     $ XMPC density at 20 uA

* ------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------
XMPT    TAIL  VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=179.2  l=1    nf=56 ad=25.984   as=26.912   pd=195.44   ps=202.42    $ 294 uA tt, 160 uA at ss -40 C with 6.5 uA IB, so 80 uA a side of slew
XMP1    FN    INP   TAIL  VDDA sky130_fd_pr__pfet_01v8_lvt w=30     l=0.35 nf=6  ad=5.8      as=4.35     pd=42.32    ps=31.74     $ gm 1.18 mS tt, >= 0.65 mS at ss -40 C with 80 uA
XMP2    FP    INN   TAIL  VDDA sky130_fd_pr__pfet_01v8_lvt w=30     l=0.35 nf=6  ad=5.8      as=4.35     pd=42.32    ps=31.74     $ matches XMP1

* ------------------------------------------------------------------
* Folding sinks
* ------------------------------------------------------------------
* Each side sinks 28 units from IB and 28 units from CMC, so the
* one-unit replica below carries 1/28 of a side by unit count. The top
* current must exceed half the tail current at every corner. Otherwise a
* fully steered tail cuts its cascode off, the booster drives the cascode
* gate to VSS, and only the booster load can pull it back (18 ns at ss
* -40 C, with a 0.7 V overshoot).
XMNF1   FN    IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=49     l=0.5  nf=28 ad=7.105    as=7.612    pd=57.12    ps=61.2      $ fixed part, 8.75 uA a unit at 5 uA/um like XMNB
XMNF2   FP    IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=49     l=0.5  nf=28 ad=7.105    as=7.612    pd=57.12    ps=61.2      $ matches XMNF1
XMNK1   FN    CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=17.5   l=0.5  nf=28 ad=2.537    as=2.719    pd=25.62    ps=27.45     $ CMC part, 0.36 of XMNF1 by width, CMC near Vgs(XMNB)
XMNK2   FP    CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=17.5   l=0.5  nf=28 ad=2.537    as=2.719    pd=25.62    ps=27.45     $ matches XMNK1

* ------------------------------------------------------------------
* Regulated NMOS cascodes
* ------------------------------------------------------------------
* The boosters hold the folding nodes at their own Vgs (0.39 V at ff
* 85 C, higher at ss -40 C), which sets the output floor. The cascodes are
* short so that each booster sees only about 0.15 pF, which puts its
* unity-gain frequency (estimate, near 300 MHz) above the 80 to 130 MHz
* loop crossover of the integrator in P2, so the doublet settles within
* the phase.
XMNC1   OUTN  GN    FN    VSS  sky130_fd_pr__nfet_01v8     w=54     l=0.25 nf=12 ad=7.83     as=9.135    pd=57.48    ps=67.06     $ 155 uA tt, short to keep the booster load small
XMNC2   OUTP  GP    FP    VSS  sky130_fd_pr__nfet_01v8     w=54     l=0.25 nf=12 ad=7.83     as=9.135    pd=57.48    ps=67.06     $ matches XMNC1
XMB1    GN    FN    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=40     l=0.35 nf=4  ad=5.8      as=8.7      pd=41.16    ps=61.74     $ booster, 11 uA tt at 0.28 uA/um, weak inversion for a low Vgs
XMB2    GP    FP    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=40     l=0.35 nf=4  ad=5.8      as=8.7      pd=41.16    ps=61.74     $ matches XMB1
XML1    GN    VBT   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=10     l=1    nf=2  ad=1.45     as=2.9      pd=10.58    ps=21.16     $ booster load, two fingers of XMPTOP, 11 uA tt
XML2    GP    VBT   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=10     l=1    nf=2  ad=1.45     as=2.9      pd=10.58    ps=21.16     $ matches XML1

* ------------------------------------------------------------------
* PMOS top sources and cascodes
* ------------------------------------------------------------------
XMPTOP1 NT1   VBT   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=140    l=1    nf=28 ad=20.3     as=21.75    pd=148.12   ps=158.7     $ 155 uA tt, 1.16 to 1.3 times half the tail over the corners, gm/gds 38 to 44
XMPTOP2 NT2   VBT   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=140    l=1    nf=28 ad=20.3     as=21.75    pd=148.12   ps=158.7     $ matches XMPTOP1
XMPC1   OUTN  VCP   NT1   VDDA sky130_fd_pr__pfet_01v8     w=144    l=0.5  nf=12 ad=20.88    as=24.36    pd=147.5    ps=172.1     $ 155 uA tt, XMPCP density
XMPC2   OUTP  VCP   NT2   VDDA sky130_fd_pr__pfet_01v8     w=144    l=0.5  nf=12 ad=20.88    as=24.36    pd=147.5    ps=172.1     $ matches XMPC1

* ------------------------------------------------------------------
* Replica of one side at 1/28, makes VBR
* ------------------------------------------------------------------
* VBR is the CMC at which the sinks balance the tail and top currents,
* so the CMFB settles the outputs at VCM. The replica inputs take half a
* unit from each input so the summing nodes stay balanced.
XMPTR   TR    VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=3.2    l=1    nf=1  ad=0.928    as=0.928    pd=6.98     ps=6.98      $ one finger of XMPT, half a side's tail share
XMPIR1  FR    INP   TR    VDDA sky130_fd_pr__pfet_01v8_lvt w=0.54   l=0.35 nf=1  ad=0.1566   as=0.1566   pd=1.66     ps=1.66      $ half of a 1/28 XMP1
XMPIR2  FR    INN   TR    VDDA sky130_fd_pr__pfet_01v8_lvt w=0.54   l=0.35 nf=1  ad=0.1566   as=0.1566   pd=1.66     ps=1.66      $ half of a 1/28 XMP1
XMNFR   FR    IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.75   l=0.5  nf=1  ad=0.5075   as=0.5075   pd=4.08     ps=4.08      $ one unit of XMNF1
XMNKR   FR    VBR   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.625  l=0.5  nf=1  ad=0.1812   as=0.1812   pd=1.83     ps=1.83      $ one unit of XMNK1
XMNCR   VBR   GR    FR    VSS  sky130_fd_pr__nfet_01v8     w=1.929  l=0.25 nf=1  ad=0.5593   as=0.5593   pd=4.437    ps=4.437     $ XMNC1 length, cascode only
XMBR    GR    FR    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=10     l=0.35 nf=1  ad=2.9      as=2.9      pd=20.58    ps=20.58     $ quarter of XMB1
XMLR    GR    VBT   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=2.5    l=1    nf=1  ad=0.725    as=0.725    pd=5.58     ps=5.58      $ quarter of XML1
XMPCR   VBR   VCP   NTR   VDDA sky130_fd_pr__pfet_01v8     w=5.143  l=0.5  nf=1  ad=1.491    as=1.491    pd=10.87    ps=10.87     $ XMPC1 length, cascode only
XMPTOPR NTR   VBT   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=5      l=1    nf=1  ad=1.45     as=1.45     pd=10.58    ps=10.58     $ one unit of XMPTOP1

* ------------------------------------------------------------------
* VBC buffer
* ------------------------------------------------------------------
* The replica sources only a few uA, too little to charge the CMC node
* and the refresh capacitors within the wake precharge, so VBC is a
* unity-gain copy of VBR with its own hold capacitor. BM sits 0.4 V below
* VBC at ss, which leaves a systematic offset of about 6 mV there. A 2 um
* pair and mirror halved it but loaded VBR four times more, and the wake at
* ss grew from 0.98 to 1.02 us, so the buffer stays at L 1 um for now.
XMNTB   TB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=4      l=0.5  nf=2  ad=0.58     as=1.16     pd=4.58     ps=9.16      $ 20 uA tail (two units of XMNB), 14 uA at ss -40 C with IB 7.1 uA
XMNB1   BM    VBR   TB    VSS  sky130_fd_pr__nfet_01v8_lvt w=8      l=1    nf=2  ad=1.16     as=2.32     pd=8.58     ps=17.16     $ lvt for tail headroom, TB 0.20 V at ss -40 C, 0.25 V at ff 85 C
XMNB2   VBC   VBC   TB    VSS  sky130_fd_pr__nfet_01v8_lvt w=8      l=1    nf=2  ad=1.16     as=2.32     pd=8.58     ps=17.16     $ matches XMNB1
XMPB1   BM    BM    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=10     l=1    nf=2  ad=1.45     as=2.9      pd=10.58    ps=21.16     $ 10 uA like XMPBT, BM 0.39 V at ss -40 C, 0.90 V at ff 85 C
XMPB2   VBC   BM    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=10     l=1    nf=2  ad=1.45     as=2.9      pd=10.58    ps=21.16     $ matches XMPB1
XCBC    VBC   VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                                                         $ 0.5 pF, takes the refresh charge and sets the buffer dominant pole

* ------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------
XMIN    PDB   PD    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 nf=1  ad=0.145    as=0.145    pd=1.58     ps=1.58      $ inverter
XMIP    PDB   PD    VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=1      l=0.35 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58      $ inverter
XMDN    IB    PD    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58      $ grounds every sink gate
XMDK    CMC   PD    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58      $ turns the CMC sinks off
XMDB    VBC   PD    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58      $ parks VBC and XCBC at VSS
XMDR    VBR   PD    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58      $ parks VBR at VSS
XMDP1   VBP   PDB   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=1      l=0.35 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58      $ turns the tail off
XMDP2   VBT   PDB   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=1      l=0.35 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58      $ turns the top sources and boosters off
XMDP3   VCP   PDB   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=1      l=0.35 nf=1  ad=0.29     as=0.29     pd=2.58     ps=2.58      $ turns the PMOS cascodes off

.ends ota
