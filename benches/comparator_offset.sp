comparator_offset
* --------------------------------------------------------------------------
* comparator_offset.sp    Comparator offset by bisection trim search
* --------------------------------------------------------------------------

.param vdiff = 0

* ---- Supplies ----------------------------------------------------------------
vdd    vdd    0  {vdd}
vload  vddl   0  {vdd}
vss    vss    0  0

* ---- Clock, fire and speed ---------------------------------------------------
vclk   clks   0  pwl(0 {vdd} 20n {vdd} 21n 0)
rclk   clks   clk    50
vfire  fires  0  {vdd}
rfire  fires  fire   50
vspd   spds   0  {vdd}
rspd   spds   speed  50

* ---- Inputs through the source resistance and top-plate capacitance ---------
vinp   inps   0  {vcm+vdiff/2}
vinn   inns   0  {vcm-vdiff/2}
rinp   inps   inp    500
rinn   inns   inn    500
xcsp   inp    vss    sky130_fd_pr__cap_mim_m3_1 w=44.65 l=44.65
xcgp   inp    vss    sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xcsn   inn    vss    sky130_fd_pr__cap_mim_m3_1 w=44.65 l=44.65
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

.option method=gear

.control
set num_threads=1
save v(vdd) v(outp) v(outn)

* ---- Bisection on the differential input ------------------------------------
* Each step starts from its own operating point, so the inputs are settled and
* the previous decision leaves nothing behind. The mismatch draw stays fixed.
let low = -40m
let high = 40m
let step = 0
let valid = 1
while step < 14
  let middle = (low + high)/2
  alterparam vdiff = $&middle
  reset
  tran 20p 45n 0 50p
  let last = length(v(outp)) - 1
  let outp_end = v(outp)[last]
  let outn_end = v(outn)[last]
  let half = v(vdd)[last]/2
  if (outp_end > half) & (outn_end < half)
    let high = middle
  else
    if (outp_end < half) & (outn_end > half)
      let low = middle
    else
      let valid = 0
    end
  end
  let step = step + 1
end

let offset = (low + high)/2*1e3
if abs(offset) > 39.9
  let valid = 0
end
if valid < 1
  let offset = 999
end
echo "offset_mv = $&offset"
.endc

.end
