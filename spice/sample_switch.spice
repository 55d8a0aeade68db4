* --------------------------------------------------------------------------
* sample_switch.spice    Weighted transmission gate onto a bottom plate
* --------------------------------------------------------------------------

.subckt sample_switch IN BP ON VDD VSS weight=1

* ---- Sizes -----------------------------------------------------------------

* widths in um, proportional to weight down to the kit minimum of 0.42 um
.param wn   = {max(0.42, 0.024*weight)}
.param wp   = {max(0.42, 0.064*weight)}
.param winv = {max(0.42, wp/8)}

* ---- Gate inverter ---------------------------------------------------------

* an eighth of the PMOS switch, well under a nanosecond into its gate; the
* pull-up is high-Vt because it sits off across the supply while tracking
xinvp ONB ON  VDD VDD sky130_fd_pr__pfet_01v8_hvt w={2*winv} l=0.15 ad={0.58*winv} as={0.58*winv} pd={2*(2*winv+0.29)} ps={2*(2*winv+0.29)}
xinvn ONB ON  VSS VSS sky130_fd_pr__nfet_01v8     w={winv}   l=0.15 ad={0.29*winv} as={0.29*winv} pd={2*(winv+0.29)}   ps={2*(winv+0.29)}

* ---- Transmission gate -----------------------------------------------------

* LVT for overdrive at mid-rail; with the PMOS, about 340 Ohm at 0.75 V for
* weight 512 at ss_cold. Twice the width that 1 kOhm needs, because the
* tracking lag read 1 LSB on the 240 kHz burst at 800 kS/s at ss_cold.
xsn   BP  ON  IN  VSS sky130_fd_pr__nfet_01v8_lvt w={wn}     l=0.15 ad={0.29*wn}   as={0.29*wn}   pd={2*(wn+0.29)}     ps={2*(wn+0.29)}
* LVT at its 0.35 um minimum length; 2.7 times the NMOS because it carries the
* upper half of the range and its mobility is lower
xsp   BP  ONB IN  VDD sky130_fd_pr__pfet_01v8_lvt w={wp}     l=0.35 ad={0.29*wp}   as={0.29*wp}   pd={2*(wp+0.29)}     ps={2*(wp+0.29)}

.ends sample_switch
