* --------------------------------------------------------------------------
* vcm_switch.spice    Bootstrapped NMOS switch from VCM to the top plate
* --------------------------------------------------------------------------

.subckt vcm_switch TOP VCM ON VDD VSS

* ---- Control ---------------------------------------------------------------

* ONB rises fast for the opening; its slow fall keeps MG1 conducting through
* most of its gate swing, so less of the edge couples G below VSS
xinp ONB  ON   VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn ONB  ON   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.12 as=0.12 pd=1.42 ps=1.42

* The closing order is MG1 off, MNB on (ONL), G charged from T, then MB1 off
* (DIS). MB1 must hold B at VSS until G has turned MB2 on, because a floating
* B is pulled below VSS by the charge that T gives to G and then puts more
* than VDD across MNB. DIS rises directly with ON, so B falls with G at opening.
xilp ONL  ONB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xiln ONL  ONB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long channels, delay of DIS behind ONL
xiap ONLA ONL  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xian ONLA ONL  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xibp ONLB ONLA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xibn ONLB ONLA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
* NAND2(ON, ONLB), drives the 3 um MB1
xdpa DIS  ON   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdpb DIS  ONLB VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdna DIS  ON   DM  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnb DM   ONLB VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Bootstrap capacitor ---------------------------------------------------

* about 300 fF, ten times the load on T and G, for VCM + 0.9 VDD on G
xcb  T    B    sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ---- Charge path while off -------------------------------------------------

* recharges T to VDD during conversion, microseconds available
xmt  VDD  G    T   T   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* wide so that B, and T with it, fall as fast as G at opening
xmb1 B    DIS  VSS VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- Boost path while on ---------------------------------------------------

* weak, so the gate pull-down overrides it at opening
xmtg G    N    T   T   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum, so MNB overrides it at closing
xmn  N    G    T   T   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* more than twice MN
xmnb N    ONL  B   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lifts 300 fF on B to VCM well inside the 10 ns closing
xmb2 B    G    VCM VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Gate pull-down --------------------------------------------------------

* gate at VDD keeps the boost off MG1; twice MG1 so that GM does not fall far
* ahead of G, which would put more than VDD across MG2
xmg2 G    VDD  GM  VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sets the opening delay, 0.4 ns at ss_cold
xmg1 GM   ONB  VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Switch ----------------------------------------------------------------

* about 530 Ohm at ss_cold with body effect at VCM, narrow to keep G light
xsw  TOP  G    VCM VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends vcm_switch
