comparator_speed
* --------------------------------------------------------------------------
* comparator_speed.sp    Comparator decision time and energy per decision
* --------------------------------------------------------------------------

* ---- Stimulus ---------------------------------------------------------------
* The divider 4.0 / (4.0 + 3.9 + inputs) sets the attenuation from bottom to
* top plate. The input actually seen by the comparator is printed.
.param period      = 50n
.param fast        = 1
.param attenuation = 0.506
.param large       = {0.1/attenuation}
.param small       = {1.5m/attenuation}

* ---- Supplies ----------------------------------------------------------------
vdd    vdd    0  {vdd}
vload  vddl   0  {vdd}
vss    vss    0  0

* ---- Clock, fire and speed ---------------------------------------------------
vclk   clks   0  pulse({vdd} 0 {period} 1n 1n {period/2-1n} {period})
rclk   clks   clk    50
vfire  fires  0  {vdd}
rfire  fires  fire   50
vspd   spds   0  {fast*vdd}
rspd   spds   speed  50

* ---- Top-plate reset to VCM --------------------------------------------------
vcm    vcms   0  {vcm}
rcm    vcms   vcmn   100
vsw    sws    0  pwl(0 {vdd} {0.4*period} {vdd} {0.4*period+1n} 0)
rsw    sws    sw     50
xswp   inp    sw     vcmn   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn   inn    sw     vcmn   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- Bottom plates -----------------------------------------------------------
* Large input of one sign, then the small one of the other, twice mirrored.
vbotp  botps  0  pwl(0 {vcm}
+  {0.6*period} {vcm}           {0.6*period+1n} {vcm-large/2}
+  {1.6*period} {vcm-large/2}   {1.6*period+1n} {vcm+small/2}
+  {2.6*period} {vcm+small/2}   {2.6*period+1n} {vcm+large/2}
+  {3.6*period} {vcm+large/2}   {3.6*period+1n} {vcm-small/2})
vbotn  botns  0  pwl(0 {vcm}
+  {0.6*period} {vcm}           {0.6*period+1n} {vcm+large/2}
+  {1.6*period} {vcm+large/2}   {1.6*period+1n} {vcm-small/2}
+  {2.6*period} {vcm-small/2}   {2.6*period+1n} {vcm-large/2}
+  {3.6*period} {vcm-large/2}   {3.6*period+1n} {vcm+small/2})
rbotp  botps  botp   1k
rbotn  botns  botn   1k

* ---- Top-plate capacitance ---------------------------------------------------
xcsp   botp   inp    sky130_fd_pr__cap_mim_m3_1 w=44.65 l=44.65
xcgp   inp    vss    sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xcsn   botn   inn    sky130_fd_pr__cap_mim_m3_1 w=44.65 l=44.65
xcgn   inn    vss    sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* ---- Device under test -------------------------------------------------------
xdut   inp inn clk fire speed outp outn vdd vss  comparator

* ---- Core inverter and wire on each output -----------------------------------
xldpn  ldp    outp   vss    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xldpp  ldp    outp   vddl   vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldnn  ldn    outn   vss    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xldnp  ldn    outn   vddl   vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwp    outp   vss    5f
cwn    outn   vss    5f

* Gear integration: the trapezoidal rule stopped with a too-small timestep at
* a slow-mode clock edge at ss_cold.
.option method=gear

.control
set num_threads=1
save v(vdd) v(clk) v(outp) v(outn) v(inp) v(inn) i(vdd)

* ---- Fast mode -----------------------------------------------------------------
tran 20p 222n 0 50p
meas tran vsup find v(vdd) at=1n
let half = vsup/2

let tfall2 = -1
let tfall3 = -1
let tfall4 = -1
let trise2 = -1
let tfall4out = -1
meas tran tfall2 when v(clk)=$&half fall=2
meas tran tfall3 when v(clk)=$&half fall=3
meas tran tfall4 when v(clk)=$&half fall=4
meas tran trise2 when v(outp)=$&half rise=1 td=$&tfall2
meas tran tfall4out when v(outp)=$&half fall=1 td=$&tfall4
meas tran vinp2 find v(inp) at=$&tfall2
meas tran vinn2 find v(inn) at=$&tfall2
meas tran vinp4 find v(inp) at=$&tfall4
meas tran vinn4 find v(inn) at=$&tfall4
meas tran qdd integ i(vdd) from=$&tfall2 to=$&tfall3

let positive_ns = (trise2 - tfall2)*1e9
let negative_ns = (tfall4out - tfall4)*1e9
let decision = positive_ns
if negative_ns > decision
  let decision = negative_ns
end
let window = (tfall3 - tfall2)/2*1e9
if decision > window
  let decision = 999
end
if (tfall2 < 0) | (tfall3 < 0) | (tfall4 < 0) | (trise2 < 0) | (tfall4out < 0)
  let decision = 999
end
let energy = -qdd*vsup*1e15
let input_positive = (vinp2-vinn2)*1e3
let input_negative = (vinp4-vinn4)*1e3
echo "input_positive_mv = $&input_positive"
echo "input_negative_mv = $&input_negative"
echo "decision_ns = $&decision"
echo "energy_fj = $&energy"

* ---- Slow mode -----------------------------------------------------------------
* The slow clock gives a slow decision the whole 488 ns low half. Keep the
* 50 ps step limit: with 1 ns the latch was resolved wrongly at ss_cold.
alterparam fast = 0
alterparam period = 976.5625n
reset
tran 100p 4.38u 0 50p
meas tran vsup find v(vdd) at=1n
let half = vsup/2

let tfall2 = -1
let tfall3 = -1
let tfall4 = -1
let trise2 = -1
let tfall4out = -1
meas tran tfall2 when v(clk)=$&half fall=2
meas tran tfall3 when v(clk)=$&half fall=3
meas tran tfall4 when v(clk)=$&half fall=4
meas tran trise2 when v(outp)=$&half rise=1 td=$&tfall2
meas tran tfall4out when v(outp)=$&half fall=1 td=$&tfall4
meas tran vinp2 find v(inp) at=$&tfall2
meas tran vinn2 find v(inn) at=$&tfall2
meas tran vinp4 find v(inp) at=$&tfall4
meas tran vinn4 find v(inn) at=$&tfall4
meas tran qdd integ i(vdd) from=$&tfall2 to=$&tfall3

let positive_ns = (trise2 - tfall2)*1e9
let negative_ns = (tfall4out - tfall4)*1e9
let decision = positive_ns
if negative_ns > decision
  let decision = negative_ns
end
let window = (tfall3 - tfall2)/2*1e9
if decision > window
  let decision = 999
end
if (tfall2 < 0) | (tfall3 < 0) | (tfall4 < 0) | (trise2 < 0) | (tfall4out < 0)
  let decision = 999
end
let energy = -qdd*vsup*1e15
let input_positive = (vinp2-vinn2)*1e3
let input_negative = (vinp4-vinn4)*1e3
echo "decision_slow_ns = $&decision"
echo "energy_slow_fj = $&energy"
.endc

.end
