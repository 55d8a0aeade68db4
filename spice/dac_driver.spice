* --------------------------------------------------------------------------
* dac_driver.spice    Three-state bottom-plate driver with fast segment
* --------------------------------------------------------------------------

.subckt dac_driver BIT EN SPEED OUT VREF VDD VSS weight=1

* ---- Sizes -----------------------------------------------------------------

* widths in um, proportional to weight down to the kit minimum of 0.42 um;
* the PMOS are 2.8 to 5 times the NMOS because their triode resistance per um
* is six times higher at ss_cold (5.5 kOhm um against 0.9 kOhm um)
.param wpf = {max(0.42, 0.014*weight)}
.param wnf = {max(0.42, 0.005*weight)}
.param wpb = {max(0.42, 0.002*weight)}
.param wnb = {max(0.42, 0.0008*weight)}
.param wlf = {max(0.42, wpf/8)}
.param wlb = 0.42

* ---- Enable inverters ------------------------------------------------------

* minimum, each drives two to four minimum gates
xenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspp SPB SPEED VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xspn SPB SPEED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- Base segment ----------------------------------------------------------

* pull-up gate, NAND2(BIT, EN), minimum because the base pair is small
xbpa PGB BIT VDD VDD sky130_fd_pr__pfet_01v8 w={wlb} l=0.15 ad={0.29*wlb} as={0.29*wlb} pd={2*(wlb+0.29)} ps={2*(wlb+0.29)}
xbpb PGB EN  VDD VDD sky130_fd_pr__pfet_01v8 w={wlb} l=0.15 ad={0.29*wlb} as={0.29*wlb} pd={2*(wlb+0.29)} ps={2*(wlb+0.29)}
xbna PGB BIT BN1 VSS sky130_fd_pr__nfet_01v8 w={wlb} l=0.15 ad={0.29*wlb} as={0.29*wlb} pd={2*(wlb+0.29)} ps={2*(wlb+0.29)}
xbnb BN1 EN  VSS VSS sky130_fd_pr__nfet_01v8 w={wlb} l=0.15 ad={0.29*wlb} as={0.29*wlb} pd={2*(wlb+0.29)} ps={2*(wlb+0.29)}

* pull-down gate, NOR2(BIT, ENB), series PMOS doubled
xbqa BP1 BIT VDD VDD sky130_fd_pr__pfet_01v8 w={2*wlb} l=0.15 ad={0.58*wlb} as={0.58*wlb} pd={2*(2*wlb+0.29)} ps={2*(2*wlb+0.29)}
xbqb NGB ENB BP1 VDD sky130_fd_pr__pfet_01v8 w={2*wlb} l=0.15 ad={0.58*wlb} as={0.58*wlb} pd={2*(2*wlb+0.29)} ps={2*(2*wlb+0.29)}
xbma NGB BIT VSS VSS sky130_fd_pr__nfet_01v8 w={wlb} l=0.15 ad={0.29*wlb} as={0.29*wlb} pd={2*(wlb+0.29)} ps={2*(wlb+0.29)}
xbmb NGB ENB VSS VSS sky130_fd_pr__nfet_01v8 w={wlb} l=0.15 ad={0.29*wlb} as={0.29*wlb} pd={2*(wlb+0.29)} ps={2*(wlb+0.29)}

* output pair, 15 ns time constant with SPEED low at ss_cold (50 ns allowed);
* the PMOS body is VREF, which OUT never exceeds
xbop OUT PGB VREF VREF sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={0.29*wpb} as={0.29*wpb} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
xbon OUT NGB VSS  VSS  sky130_fd_pr__nfet_01v8 w={wnb} l=0.15 ad={0.29*wnb} as={0.29*wnb} pd={2*(wnb+0.29)} ps={2*(wnb+0.29)}

* ---- Fast segment ----------------------------------------------------------

* pull-up gate, NAND3(BIT, EN, SPEED), an eighth of the output PMOS
xfpa PGF BIT   VDD VDD sky130_fd_pr__pfet_01v8 w={wlf} l=0.15 ad={0.29*wlf} as={0.29*wlf} pd={2*(wlf+0.29)} ps={2*(wlf+0.29)}
xfpb PGF EN    VDD VDD sky130_fd_pr__pfet_01v8 w={wlf} l=0.15 ad={0.29*wlf} as={0.29*wlf} pd={2*(wlf+0.29)} ps={2*(wlf+0.29)}
xfpc PGF SPEED VDD VDD sky130_fd_pr__pfet_01v8 w={wlf} l=0.15 ad={0.29*wlf} as={0.29*wlf} pd={2*(wlf+0.29)} ps={2*(wlf+0.29)}
xfna PGF BIT   FN1 VSS sky130_fd_pr__nfet_01v8 w={wlf} l=0.15 ad={0.29*wlf} as={0.29*wlf} pd={2*(wlf+0.29)} ps={2*(wlf+0.29)}
xfnb FN1 EN    FN2 VSS sky130_fd_pr__nfet_01v8 w={wlf} l=0.15 ad={0.29*wlf} as={0.29*wlf} pd={2*(wlf+0.29)} ps={2*(wlf+0.29)}
xfnc FN2 SPEED VSS VSS sky130_fd_pr__nfet_01v8 w={wlf} l=0.15 ad={0.29*wlf} as={0.29*wlf} pd={2*(wlf+0.29)} ps={2*(wlf+0.29)}

* pull-down gate, NOR3(BIT, ENB, SPB), series PMOS tripled
xfqa FP1 BIT VDD VDD sky130_fd_pr__pfet_01v8 w={3*wlf} l=0.15 ad={0.87*wlf} as={0.87*wlf} pd={2*(3*wlf+0.29)} ps={2*(3*wlf+0.29)}
xfqb FP2 ENB FP1 VDD sky130_fd_pr__pfet_01v8 w={3*wlf} l=0.15 ad={0.87*wlf} as={0.87*wlf} pd={2*(3*wlf+0.29)} ps={2*(3*wlf+0.29)}
xfqc NGF SPB FP2 VDD sky130_fd_pr__pfet_01v8 w={3*wlf} l=0.15 ad={0.87*wlf} as={0.87*wlf} pd={2*(3*wlf+0.29)} ps={2*(3*wlf+0.29)}
xfma NGF BIT VSS VSS sky130_fd_pr__nfet_01v8 w={wlf} l=0.15 ad={0.29*wlf} as={0.29*wlf} pd={2*(wlf+0.29)} ps={2*(wlf+0.29)}
xfmb NGF ENB VSS VSS sky130_fd_pr__nfet_01v8 w={wlf} l=0.15 ad={0.29*wlf} as={0.29*wlf} pd={2*(wlf+0.29)} ps={2*(wlf+0.29)}
xfmc NGF SPB VSS VSS sky130_fd_pr__nfet_01v8 w={wlf} l=0.15 ad={0.29*wlf} as={0.29*wlf} pd={2*(wlf+0.29)} ps={2*(wlf+0.29)}

* output pair, with the base pair 2.4 ns at ss_cold (3 ns allowed)
xfop OUT PGF VREF VREF sky130_fd_pr__pfet_01v8 w={wpf} l=0.15 ad={0.29*wpf} as={0.29*wpf} pd={2*(wpf+0.29)} ps={2*(wpf+0.29)}
xfon OUT NGF VSS  VSS  sky130_fd_pr__nfet_01v8 w={wnf} l=0.15 ad={0.29*wnf} as={0.29*wnf} pd={2*(wnf+0.29)} ps={2*(wnf+0.29)}

.ends dac_driver
