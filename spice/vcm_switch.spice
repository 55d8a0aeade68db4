* --------------------------------------------------------------------------
* vcm_switch.spice    Bootstrapped NMOS switch from VCM to the top plate
* --------------------------------------------------------------------------

.subckt vcm_switch TOP VCM ON VDD VSS

* ---- Control ---------------------------------------------------------------

* ONB rises fast for the opening; its slow fall keeps MG1 conducting through
* most of its gate swing, so less of the edge couples G below VSS. xinp and
* xdpa sit off across the supply while tracking, so they are high-Vt and
* widened to hold the opening edge. xinp is drawn as two 3 um fingers on one
* ONB drain; finger counts and junction areas below are as drawn.
xinp ONB  ON   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6    l=0.15 nf=2 ad=0.99 as=1.86 pd=6.66 ps=13.24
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
* NAND2(ON, ONLB), drives the 12 um MB1
xdpa DIS  ON   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdpb DIS  ONLB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdna DIS  ON   DM  VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnb DM   ONLB VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Bootstrap capacitor ---------------------------------------------------

* about 1.2 pF, ten times the load on T and G, for VCM + 0.9 VDD on G
xcb  T    B    sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* ---- Charge path while off -------------------------------------------------

* recharges T to VDD during conversion, microseconds available; high-Vt, as
* it leaks the boosted T back into VDD while tracking
xmt  VDD  G    T   T   sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* wide so that B, and T with it, fall as fast as G at opening; six 2 um fingers
xmb1 B    DIS  VSS VSS sky130_fd_pr__nfet_01v8 w=12   l=0.15 nf=6 ad=1.98 as=2.56 pd=13.98 ps=18.56

* ---- Boost path while on ---------------------------------------------------

* weaker than the gate pull-down, which overrides it at opening
xmtg G    N    T   T   sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
* minimum, so MNB overrides it at closing
xmn  N    G    T   T   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* more than twice MN
xmnb N    ONL  B   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lifts 1.2 pF on B to VCM well inside the 10 ns closing
xmb2 B    G    VCM VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- Gate pull-down --------------------------------------------------------

* gate at VDD keeps the boost off MG1; twice MG1 so that GM does not fall far
* ahead of G, which would put more than VDD across MG2; four 4 um fingers, G
* on the two shared drains
xmg2 G    VDD  GM  VSS sky130_fd_pr__nfet_01v8 w=16   l=0.15 nf=4 ad=2.64 as=3.8 pd=17.32 ps=25.9
* sets the opening delay, 0.42 ns at ss_cold as drawn; four 2 um fingers
xmg1 GM   ONB  VSS VSS sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=4 ad=1.32 as=1.9 pd=9.32 ps=13.9

* ---- Switch ----------------------------------------------------------------

* about 120 Ohm at every corner: with the whole top plate behind it the
* tracking lag is R C_DAC / alpha, 1.1 ns here against 4.3 ns at 2 um. Two
* 4 um fingers share the drain on TOP, so the top plate carries the least
* junction, which sets the off-leakage and the droop of a floating top plate.
xsw  TOP  G    VCM VSS sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2 ad=1.32 as=2.48 pd=8.66 ps=17.24

.ends vcm_switch
