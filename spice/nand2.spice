* --------------------------------------------------------------------------
* nand2.spice    Two-input NAND for the phase generator
* --------------------------------------------------------------------------

.subckt nand2 A B Y VDD VSS wn=0.84 wp=0.84 l=0.15
* high-Vt PMOS, off across the supply in idle
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}

* series pair shares one diffusion
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.15*wn} pd={2*(wn+0.29)} ps={wn}
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.15*wn} as={0.29*wn} pd={wn} ps={2*(wn+0.29)}
.ends nand2
