char_speed
* --------------------------------------------------------------------------
* char_speed.sp    Comparator decision time at two overdrives per speed
* --------------------------------------------------------------------------

* ---- Stimulus ---------------------------------------------------------------
* model/characterise.py sets offset, in volts at the comparator inputs, from
* comparator_offset before this deck runs. Every input is centred on it, so
* each level is an overdrive past the threshold at any mismatch seed. The
* fit uses the input measured at each clock edge, not this nominal divider.
* The small level is 3 mV because the threshold in slow mode and under this
* deck's clocking sits up to a few tenths of a mV away from comparator_offset's.
.param period      = 50n
.param fast        = 1
.param attenuation = 0.506
.param small       = 3m
.param large       = 30m
.param bottom      = {0.5/attenuation}
.param level1      = {large}
.param level2      = {-small}
.param level3      = {small}
.param level4      = {-large}
.param level5      = {large}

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

* ---- Top-plate capacitance ---------------------------------------------------
* Mismatch is drawn device by device in netlist order. The four capacitors
* and the comparator are the first drawn devices, in the order of
* comparator_offset, so the comparator carries the same draw as there.
xcsp   botp   inp    sky130_fd_pr__cap_mim_m3_1 w=44.65 l=44.65
xcgp   inp    vss    sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xcsn   botn   inn    sky130_fd_pr__cap_mim_m3_1 w=44.65 l=44.65
xcgn   inn    vss    sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* ---- Device under test -------------------------------------------------------
xdut   inp inn clk fire speed outp outn vdd vss  comparator

* ---- Top-plate reset to VCM --------------------------------------------------
vcm    vcms   0  {vcm}
rcm    vcms   vcmn   100
vsw    sws    0  pwl(0 {vdd} {0.4*period} {vdd} {0.4*period+1n} 0)
rsw    sws    sw     50
xswp   inp    sw     vcmn   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn   inn    sw     vcmn   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- Bottom plates -----------------------------------------------------------
* Each level is applied 0.4 periods before its clock edge, in the reset half.
vbotp  botps  0  pwl(0 {vcm}
+  {0.6*period}  {vcm}                          {0.6*period+1n}  {vcm+bottom*(offset+level1)}
+  {1.6*period}  {vcm+bottom*(offset+level1)}   {1.6*period+1n}  {vcm+bottom*(offset+level2)}
+  {2.6*period}  {vcm+bottom*(offset+level2)}   {2.6*period+1n}  {vcm+bottom*(offset+level3)}
+  {3.6*period}  {vcm+bottom*(offset+level3)}   {3.6*period+1n}  {vcm+bottom*(offset+level4)}
+  {4.6*period}  {vcm+bottom*(offset+level4)}   {4.6*period+1n}  {vcm+bottom*(offset+level5)})
vbotn  botns  0  pwl(0 {vcm}
+  {0.6*period}  {vcm}                          {0.6*period+1n}  {vcm-bottom*(offset+level1)}
+  {1.6*period}  {vcm-bottom*(offset+level1)}   {1.6*period+1n}  {vcm-bottom*(offset+level2)}
+  {2.6*period}  {vcm-bottom*(offset+level2)}   {2.6*period+1n}  {vcm-bottom*(offset+level3)}
+  {3.6*period}  {vcm-bottom*(offset+level3)}   {3.6*period+1n}  {vcm-bottom*(offset+level4)}
+  {4.6*period}  {vcm-bottom*(offset+level4)}   {4.6*period+1n}  {vcm-bottom*(offset+level5)})
rbotp  botps  botp   1k
rbotn  botns  botn   1k

* ---- Core output inverters and wire ------------------------------------------
* Sizes of spice/inverter.spice at its defaults, as xout1 and xoutn in the core.
xldpn  ldp    outp   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xldpp  ldp    outp   vddl   vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xldnn  ldn    outn   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xldnp  ldn    outn   vddl   vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cwp    outp   vss    5f
cwn    outn   vss    5f

* Gear integration, as in comparator_speed. The slow run leaves the step to
* these tolerances instead of a 50 ps limit over 5.5 us, which took 28 to
* 31 s of CPU. Its decision times stayed within 0.5 % of the 50 ps run at tt,
* ss_cold and ff_hot.
.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
save v(vdd) v(clk) v(outp) v(outn) v(inp) v(inn) v(xdut.en) v(xdut.dn) v(xdut.dp)

* ---- Five decisions per speed --------------------------------------------------
* Signs alternate, so each decision turns the previous one over. The first
* only sets the output latch, and the next four are measured.
foreach mode 1 0
  if $mode > 0
    set speed = fast
    tran 20p 280n 0 50p
  else
    set speed = slow
    alterparam fast = 0
    alterparam period = 976.5625n
    reset
    tran 1n 5.47u 0 5n
  end
  let vsup = -1
  meas tran vsup find v(vdd) at=1n
  let half = vsup/2

  foreach edge 2 3 4 5
    let tclk = -1
    let tend = -1
    let tout = -1
    let vp = -1
    let vn = -1
    meas tran tclk when v(clk)=$&half fall=$edge
    if tclk > 0
      meas tran tend when v(clk)=$&half rise=1 td=$&tclk
      if $edge % 2 > 0
        meas tran tout when v(outp)=$&half rise=1 td=$&tclk
      else
        meas tran tout when v(outp)=$&half fall=1 td=$&tclk
      end
      meas tran vp find v(inp) at=$&tclk
      meas tran vn find v(inn) at=$&tclk
    end
    * a missed crossing, or one after the clock has risen again, reads -1
    let decision = -1
    let input = (vp - vn)*1e3
    if (tclk > 0) & (tout > tclk) & (tout < tend)
      let decision = (tout - tclk)*1e9
    end
    echo "{$speed}_input_mv_$edge = $&input"
    echo "{$speed}_decision_ns_$edge = $&decision"
  end

  * ---- Integration time --------------------------------------------------------
  * From en rising through vdd/2 to the common mode of the pair drains falling
  * through vdd/2, at the two small inputs.
  let drains = (v(xdut.dn) + v(xdut.dp))/2
  foreach edge 2 3
    let tclk = -1
    let ten = -1
    let tdrain = -1
    meas tran tclk when v(clk)=$&half fall=$edge
    if tclk > 0
      meas tran ten when v(xdut.en)=$&half rise=1 td=$&tclk
    end
    if ten > 0
      meas tran tdrain when drains=$&half fall=1 td=$&ten
    end
    let integration = -1
    if (ten > 0) & (tdrain > ten)
      let integration = (tdrain - ten)*1e9
    end
    echo "{$speed}_integration_ns_$edge = $&integration"
  end
end
.endc

.end
