* --------------------------------------------------------------------------
* nor2.spice    Two-input NOR for the phase generator
* --------------------------------------------------------------------------

.subckt nor2 A B Y VDD VSS wn=0.42 wp=1.68 l=0.15
* series pair shares one diffusion; high-Vt, because with one input high a
* single PMOS sits off across the supply
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l={l} ad={0.15*wp} as={0.29*wp} pd={wp} ps={2*(wp+0.29)}
xpb Y B mid VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l={l} ad={0.29*wp} as={0.15*wp} pd={2*(wp+0.29)} ps={wp}

xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends nor2
