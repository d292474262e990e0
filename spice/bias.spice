* ------------------------------------------------------------------
* bias.spice  Constant-gm bias with start-up and VCMI buffer
* ------------------------------------------------------------------
.subckt bias VDDA VSS EN IB1 IB2 VCMI

* ------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------
XMI1 ENB  EN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ logic only
XMI2 ENB  EN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ logic only

* ------------------------------------------------------------------
* Beta-multiplier core, 5 uA a branch
* ------------------------------------------------------------------
XMN1 NG   NG   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ Vgs 0.66 V at 5 uA, tt
XMN2 PG   NG   NR   VSS  sky130_fd_pr__nfet_01v8 w=16   l=1    nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ K = 4 fingers of XMN1
XRS  NR   VSS  VSS  sky130_fd_pr__res_high_po w=1.41 l=52.5 $ 12 k, 5 uA a branch at tt
XMP1 NG   PG   VDDA VDDA sky130_fd_pr__pfet_01v8 w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ Vsg 1.2 V at ss -40 C leaves XMN2 0.36 V
XMP2 PG   PG   VDDA VDDA sky130_fd_pr__pfet_01v8 w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ matches XMP1

* ------------------------------------------------------------------
* Output mirrors, 15 uA for OTA1 and 10 uA for OTA2
* ------------------------------------------------------------------
XMO1 IB1  PG   VDDA VDDA sky130_fd_pr__pfet_01v8 w=30   l=1    nf=3 ad=8.7  as=8.7  pd=61.16 ps=61.16 $ 3 x XMP2, 15 uA: OTA1 settles in 22.1 ns at ss 85 C, and 17.5 uA cost its swing gain (56 dB)
XMO2 IB2  PG   VDDA VDDA sky130_fd_pr__pfet_01v8 w=20   l=1    nf=2 ad=5.8  as=5.8  pd=41.16 ps=41.16 $ 2 x XMP2

* ------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------
* SU is pulled up weakly while enabled. With the core at zero current NG
* is low, SU rises and XMS3 pulls PG down until NG turns XMS2 on.
XMS1 SU   ENB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=10   ad=0.122 as=0.122 pd=1.42  ps=1.42  $ about 1 uA, L = 20 has no valid ss model bin
XMS2 SU   NG   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 8 x XMN1 density, holds SU near VSS
XMS3 PG   SU   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ injection, tens of uA
XMS4 SU   ENB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ keeps XMS3 off in power-down

* ------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------
XMD1 PG   EN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ every PMOS gate to VDDA
XMD2 NG   ENB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ every NMOS gate to VSS

* ------------------------------------------------------------------
* VCMI reference, 5/23 of VDDA
* ------------------------------------------------------------------
* The ratio is centred on 0.35 V at 1.62 V and 0.45 V at 1.98 V, with the
* buffer's 8 mV of systematic offset taken off.
XMD3 DT   ENB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ about 1 k on, under 0.5% of the string
XRD1  DT   D1   VSS  sky130_fd_pr__res_high_po w=0.69 l=26 $ 12 k units, 6.5 uA at tt
XRD2  D1   D2   VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD3  D2   D3   VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD4  D3   D4   VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD5  D4   D5   VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD6  D5   D6   VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD7  D6   D7   VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD8  D7   D8   VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD9  D8   D9   VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD10 D9   D10  VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD11 D10  D11  VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD12 D11  D12  VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD13 D12  D13  VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD14 D13  D14  VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD15 D14  D15  VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD16 D15  D16  VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD17 D16  D17  VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD18 D17  VREF VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD19 VREF D19  VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD20 D19  D20  VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD21 D20  D21  VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD22 D21  D22  VSS  sky130_fd_pr__res_high_po w=0.69 l=26
XRD23 D22  VSS  VSS  sky130_fd_pr__res_high_po w=0.69 l=26

* ------------------------------------------------------------------
* VCMI buffer, unity gain, 10 uA tail
* ------------------------------------------------------------------
XMB0 BT   PG   VDDA VDDA sky130_fd_pr__pfet_01v8     w=20   l=1    nf=2 ad=5.8  as=5.8  pd=41.16 ps=41.16 $ 2 x XMP2
XMB1 BD   VREF BT   VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ lvt keeps BT below VDDA - 0.4 V at ss
XMB2 VCMI VCMI BT   VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ matches XMB1
XMB3 BD   BD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 5 uA mirror
XMB4 VCMI BD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ matches XMB3
XCD1 VCMI VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF decoupling
XCD2 VCMI VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF decoupling
XCD3 VCMI VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF decoupling
.ends bias
