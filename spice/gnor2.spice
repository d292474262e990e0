* ------------------------------------------------------------------
* gnor2.spice  Two-input NOR of the clock, DAC and servo logic
* ------------------------------------------------------------------
* One device a gate input in each network, sized per use at the instance.
* Drain and source areas are those of a single-finger device with 0.29 um
* contacted diffusion (ad = 0.29 w, pd = 2 w + 0.58).
.subckt gnor2 A B Y VDD VSS wn=0.65 wp=1
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMPA pm A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB Y B pm VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gnor2
