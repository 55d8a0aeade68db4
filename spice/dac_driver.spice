* --------------------------------------------------------------------------
* dac_driver.spice    Three-state bottom-plate driver with fast segment
* --------------------------------------------------------------------------

.subckt dac_driver IN EN ENB FAST FASTB OUT VREF VDD VSS weight=1

.param wpf = {max(0.42, 0.028*weight)}
.param wnf = {max(0.42, 0.010*weight)}
.param wpb = {max(0.42, 0.004*weight)}
.param wnb = {max(0.42, 0.0016*weight)}

* ---- Base segment ----------------------------------------------------------
xbpe pb  ENB VREF VREF sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={0.29*wpb} as={0.29*wpb} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
xbpi OUT IN  pb   VREF sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={0.29*wpb} as={0.29*wpb} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
xbni OUT IN  nb   VSS  sky130_fd_pr__nfet_01v8 w={wnb} l=0.15 ad={0.29*wnb} as={0.29*wnb} pd={2*(wnb+0.29)} ps={2*(wnb+0.29)}
xbne nb  EN  VSS  VSS  sky130_fd_pr__nfet_01v8 w={wnb} l=0.15 ad={0.29*wnb} as={0.29*wnb} pd={2*(wnb+0.29)} ps={2*(wnb+0.29)}

* ---- Fast segment ----------------------------------------------------------
xfpe pf  FASTB VREF VREF sky130_fd_pr__pfet_01v8 w={wpf} l=0.15 ad={0.29*wpf} as={0.29*wpf} pd={2*(wpf+0.29)} ps={2*(wpf+0.29)}
xfpi OUT IN    pf   VREF sky130_fd_pr__pfet_01v8 w={wpf} l=0.15 ad={0.29*wpf} as={0.29*wpf} pd={2*(wpf+0.29)} ps={2*(wpf+0.29)}
xfni OUT IN    nf   VSS  sky130_fd_pr__nfet_01v8 w={wnf} l=0.15 ad={0.29*wnf} as={0.29*wnf} pd={2*(wnf+0.29)} ps={2*(wnf+0.29)}
xfne nf  FAST  VSS  VSS  sky130_fd_pr__nfet_01v8 w={wnf} l=0.15 ad={0.29*wnf} as={0.29*wnf} pd={2*(wnf+0.29)} ps={2*(wnf+0.29)}
.ends dac_driver
