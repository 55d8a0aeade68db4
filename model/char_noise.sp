char_noise
* --------------------------------------------------------------------------
* char_noise.sp    Comparator input-referred noise density, integration phase
* --------------------------------------------------------------------------

* ---- Supplies ----------------------------------------------------------------
vdd    vdd    0  {vdd}
vload  vddl   0  {vdd}
vss    vss    0  0

* ---- Evaluation, fast tail segment on or off -------------------------------
.param fast = 1
vclk   clks   0  0
rclk   clks   clk    50
vfire  fires  0  {vdd}
rfire  fires  fire   50
vspd   spds   0  {fast*vdd}
rspd   spds   speed  50

* ---- Inputs at VCM through the top-plate capacitance --------------------------
* The source resistors are noiseless. In the core the top plates float during
* a conversion, and their sampled kT/C noise is not the comparator's.
* Mismatch is drawn device by device in netlist order. The four capacitors
* and the comparator are the first drawn devices, in the order of
* comparator_offset, so the comparator carries the same draw as there.
vinp   inps   0  dc {vcm} ac 1
vinn   inns   0  dc {vcm}
rinp   inps   inp    500 noisy=0
rinn   inns   inn    500 noisy=0
xcsp   inp    vss    sky130_fd_pr__cap_mim_m3_1 w=44.65 l=44.65
xcgp   inp    vss    sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xcsn   inn    vss    sky130_fd_pr__cap_mim_m3_1 w=44.65 l=44.65
xcgn   inn    vss    sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* ---- Device under test -------------------------------------------------------
xdut   inp inn clk fire speed outp outn vdd vss  comparator

* ---- Integration phase held at its start -------------------------------------
* With CLK low the comparator has no operating point but a decided latch with
* its tail current stopped. The pair drains and latch nodes are held at VDD,
* as they stand when en rises, so the tail and pair carry their integration
* current and the latch stays off. The holding resistors are noiseless and
* far below the drain impedance, so the output is the pair's drain noise.
vholdn holdn  0  {vdd}
rholdn holdn  xdut.dn  100 noisy=0
vholdp holdp  0  {vdd}
rholdp holdp  xdut.dp  100 noisy=0
vlatch latch  0  {vdd}
rlatn  latch  xdut.xn  100 noisy=0
rlatp  latch  xdut.xp  100 noisy=0

* ---- Core inverter and wire on each output -----------------------------------
xldpn  ldp    outp   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xldpp  ldp    outp   vddl   vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xldnn  ldn    outn   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xldnp  ldn    outn   vddl   vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cwp    outp   vss    5f
cwn    outn   vss    5f

* KLU gives wrong .noise results, so this deck uses the Sparse solver.
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- Fast mode, then slow mode on the base tail alone --------------------------
foreach mode 1 0
  if $mode > 0
    set speed = fast
  else
    set speed = slow
    alterparam fast = 0
    reset
  end

  op
  let drain_n = v(xdut.dn)
  let drain_p = v(xdut.dp)
  let tail = v(xdut.tail)
  let latch_n = v(xdut.xn)
  let latch_p = v(xdut.xp)
  let pair_current = -i(vholdn)*1e6
  echo "{$speed}_drain_n_v = $&drain_n"
  echo "{$speed}_drain_p_v = $&drain_p"
  echo "{$speed}_tail_v = $&tail"
  echo "{$speed}_latch_n_v = $&latch_n"
  echo "{$speed}_latch_p_v = $&latch_p"
  echo "{$speed}_pair_current_ua = $&pair_current"

  * ---- Gain from the comparator inputs to the drains --------------------------
  ac dec 10 1k 100g
  let gain = mag((v(xdut.dn) - v(xdut.dp))/(v(inp) - v(inn)))
  set ac_plot = $curplot

  * ---- Output noise at the drains ----------------------------------------------
  * Frequency, gain and output noise go to char_noise_fast.txt and
  * char_noise_slow.txt, where model/characterise.py refers the noise to the
  * input and integrates it over each speed's own integration time.
  noise v(xdut.dn, xdut.dp) vinp dec 10 1k 100g
  * noise leaves the integrated plot current, and the spectrum is the one before
  setplot previous
  let output = onoise_spectrum
  let gain = {$ac_plot}.gain
  wrdata char_noise_{$speed}.txt gain output
end
.endc

.end
