vcm switch check
* --------------------------------------------------------------------------
* vcm_switch_check.sp    VCM switch on-resistance, boost and opening delay
* --------------------------------------------------------------------------

* ---- Supplies ----------------------------------------------------------------

vdd   vdd   0  {vdd}
vcms  vcm_s 0  {vcm}
rvcm  vcm_s vcm 200

* ---- ON ----------------------------------------------------------------------

* closed from 10 ns to 200 ns, then open
von   on_s  0  pwl(0 0 10n 0 11n {vdd} 200n {vdd} 201n 0)
ron   on_s  on 50

* ---- Device under test -------------------------------------------------------

xdut  top vcm on vdd 0 vcm_switch

* ---- Top-plate load ----------------------------------------------------------

* The array's bottom plates sit at the input through the sample switches
* while tracking, and the attenuation capacitor goes to VSS.
vin   bot_s 0  0.75
rin   bot_s bot 500
xcs   top   bot sky130_fd_pr__cap_mim_m3_1 w=44.65 l=44.65
xcg   top   0   sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* 9 uA read current
rread top   0  100k

.control
set num_threads=1
save v(top) v(vcm) v(on) v(vdd) v(xdut.g)

* ---- Transient ---------------------------------------------------------------

* 20 ps steps, because the pull-down mid node floats while the switch is
* closed and keeps any integration error
tran 1n 250n 0 20p

* ---- Measures ----------------------------------------------------------------

let v_vcm  = -1
let v_top  = -1
let gate_v = -1
let v_vdd  = -1
let t_off  = -1
let t_open = -1
meas tran v_vcm  find v(vcm) at=190n
meas tran v_top  find v(top) at=190n
meas tran gate_v find v(xdut.g) at=190n
meas tran v_vdd  find v(vdd) at=190n
let v_half = v_vdd/2
meas tran t_off  when v(on)=v_half fall=1
meas tran t_open when v(xdut.g)=v_vcm fall=1 from=150n

if v_vcm < 0 or v_top < 0 or gate_v < 0 or v_vdd < 0 or t_off < 0 or t_open < 0
  echo "vcm_switch_check: a measure failed"
  quit 1
end

* ---- Figures -----------------------------------------------------------------

let ron_ohm = (v_vcm - v_top)/(v_top/100e3)
let open_ns = (t_open - t_off)*1e9
echo "ron_ohm = $&ron_ohm"
echo "gate_v = $&gate_v"
echo "open_ns = $&open_ns"
.endc
.end
