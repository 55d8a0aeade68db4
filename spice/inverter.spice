* --------------------------------------------------------------------------
* inverter.spice    Static CMOS inverter for core buffers
* --------------------------------------------------------------------------

.subckt inverter A Y VDD VSS wn=0.42 wp=0.84 l=0.15
* high-Vt PMOS: at minimum length a regular-Vt PMOS that sits off leaks about
* 600 times more at ff and 85 C
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends inverter
