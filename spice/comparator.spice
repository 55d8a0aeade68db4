* --------------------------------------------------------------------------
* comparator.spice    StrongARM comparator with SR output latch
* --------------------------------------------------------------------------

.subckt comparator INP INN CLK FIRE SPEED OUTP OUTN VDD VSS

* ---- Clock gate: en high while CLK low and FIRE high ------------------------
xfiren   fireb  FIRE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ off the critical edge
xfirep   fireb  FIRE   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ off the critical edge
xgaten1  gate   CLK    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ falling gate only ends evaluation
xgaten2  gate   fireb  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ falling gate only ends evaluation
xgatep1  gmid   fireb  VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ series pair carries the CLK falling edge
xgatep2  gate   CLK    gmid   VDD  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ series pair carries the CLK falling edge
xbufn1   enb    gate   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86  ps=1.86  $ fanout of about three into the en stage
xbufp1   enb    gate   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ twice the nfet for equal edges
xbufn2   en     enb    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ resets within the CLK high half
xbufp2   en     enb    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ drives tails and resets; hvt as it is off in idle

* ---- Tail ------------------------------------------------------------------
* The base tail alone gives the slow mode. SPEED closes the series switch of
* the fast segment, which carries most of the fast-mode current.
xtail    tail   en     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ long and weak, so slow mode is slow and cheap
xtailf   tail   en     tailsw VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 1.8 ns decision at ss_cold with margin to 2.5 ns
xtailsw  tailsw SPEED  VSS    VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ twice the segment, so it drops little

* ---- Input pair ------------------------------------------------------------
xinp     dn     INP    tail   VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=1.5  nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ WL of 12 for 2.2 mV pair sigma; short L keeps triode R low
xinn     dp     INN    tail   VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=1.5  nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ WL of 12 for 2.2 mV pair sigma; short L keeps triode R low

* ---- Regenerative latch ----------------------------------------------------
xlatn1   xn     xp     dn     VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ L of 0.3 halves the mismatch of minimum L
xlatn2   xp     xn     dp     VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ L of 0.3 halves the mismatch of minimum L
xlatp1   xn     xp     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5  l=0.3  ad=0.435 as=0.435 pd=3.58  ps=3.58  $ regenerates near mid-rail at ss_cold
xlatp2   xp     xn     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5  l=0.3  ad=0.435 as=0.435 pd=3.58  ps=3.58  $ regenerates near mid-rail at ss_cold

* ---- Reset -----------------------------------------------------------------
xrstxn   xn     en     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum; 25 ns to reset
xrstxp   xp     en     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum; 25 ns to reset
xrstdn   dn     en     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum; 25 ns to reset
xrstdp   dp     en     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum; 25 ns to reset

* ---- Isolation buffers -----------------------------------------------------
* Two inverters on each latch node keep the SR latch state off xn and xp.
* Driven directly, the state-dependent NAND load made a 1.5 mV input repeat
* the previous decision.
xi1nn    an     xn     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ light load on the latch node
xi1pn    an     xn     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86  ps=1.86  $ rising edge is the decision; hvt as off in idle
xi2nn    sn     an     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86  ps=1.86  $ falling edge sets the NAND latch
xi2pn    sn     an     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86  ps=1.86  $ rises only in reset
xi1np    ap     xp     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ light load on the latch node
xi1pp    ap     xp     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86  ps=1.86  $ rising edge is the decision; hvt as off in idle
xi2np    sp     ap     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86  ps=1.86  $ falling edge sets the NAND latch
xi2pp    sp     ap     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86  ps=1.86  $ rises only in reset

* ---- SR NAND latch ---------------------------------------------------------
xsrpn1   OUTP   sn     mp     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ stacked pair of a NAND2
xsrpn2   mp     OUTN   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ stacked pair of a NAND2
xsrpp1   OUTP   sn     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives inverter and 5 fF; hvt cuts idle leakage
xsrpp2   OUTP   OUTN   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives inverter and 5 fF; hvt cuts idle leakage
xsrnn1   OUTN   sp     mn     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ stacked pair of a NAND2
xsrnn2   mn     OUTP   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ stacked pair of a NAND2
xsrnp1   OUTN   sp     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives inverter and 5 fF; hvt cuts idle leakage
xsrnp2   OUTN   OUTP   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives inverter and 5 fF; hvt cuts idle leakage

.ends comparator
