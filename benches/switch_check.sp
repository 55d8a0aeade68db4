switch check
* --------------------------------------------------------------------------
* switch_check.sp    VCM switch resistance, boost, stress and leakage
* --------------------------------------------------------------------------

* ---- Supplies --------------------------------------------------------------

vdd  vdd 0 {vdd}
vcms vcm 0 {vcm}

* ---- VCM switches ----------------------------------------------------------

* closed from 10 ns to 200 ns, then open
von  on_s 0 pwl(0 0 10n 0 11n {vdd} 200n {vdd} 201n 0)
ron  on_s on 50

* resistance, boost and opening, 9 uA drawn from TOP
xv1  top1 vcm on vdd 0 vcm_switch
rt1  top1 0 100k

* leakage, 7.9 pF on TOP moved to 0.15 V and to 1.65 V after opening
xv2  top2 vcm on vdd 0 vcm_switch
xc2  top2 bot2 sky130_fd_pr__cap_mim_m3_1 w=62.9 l=62.9
vb2  bot2_s 0 pwl(0 0 250n 0 251n -0.75)
rb2  bot2_s bot2 500
xv3  top3 vcm on vdd 0 vcm_switch
xc3  top3 bot3 sky130_fd_pr__cap_mim_m3_1 w=62.9 l=62.9
vb3  bot3_s 0 pwl(0 0 250n 0 251n 0.75)
rb3  bot3_s bot3 500

* same capacitor charged by a 1 V step, for its value at this corner
vcal cal_s 0 pwl(0 0 10n 0 11n 1)
rcal cal_s cal 500
xcal cal 0 sky130_fd_pr__cap_mim_m3_1 w=62.9 l=62.9

.control
set num_threads=1

* ---- Transient -------------------------------------------------------------

* 20 ps steps, because the pull-down mid node GM floats while closed and keeps
* any integration error
tran 1n 3u 0 20p

* ---- VCM switch ------------------------------------------------------------

let c_cal = -1
let t_off = -1
let t_open = -1
let v_top1 = -1
meas tran q_cal integ i(vcal) from=0 to=190n
meas tran v_cal find v(cal) at=190n
let c_cal = -q_cal/v_cal

meas tran v_vcm  find v(vcm) at=190n
meas tran v_top1 find v(top1) at=190n
let ron_vcm = (v_vcm - v_top1)/(v_top1/100e3)

meas tran gate_max max v(xv1.g) from=10n to=200n
meas tran v_vdd find v(vdd) at=190n
let v_half = v_vdd/2
meas tran t_off when v(on)=v_half fall=1
meas tran t_open when v(xv1.g)=v_vcm fall=1 from=150n
let open_ns = (t_open - t_off)*1e9

* drift from 1 us to 3 us, after the opening transients have died out
meas tran v2a find v(top2) at=1u
meas tran v2b find v(top2) at=3u
meas tran v3a find v(top3) at=1u
meas tran v3b find v(top3) at=3u
let leak_low  = c_cal*(v2b - v2a)/2e-6
let leak_high = c_cal*(v3b - v3a)/2e-6
let leak_vcm_pa = max(abs(leak_low), abs(leak_high))*1e12

* largest voltage across any two terminals of a bootstrap device
let n_g = v(xv1.g)
let n_t = v(xv1.t)
let n_b = v(xv1.b)
let n_n = v(xv1.n)
let n_gm = v(xv1.gm)
let n_onb = v(xv1.onb)
let n_onl = v(xv1.onl)
let n_dis = v(xv1.dis)
let n_vdd = v(vdd)
let n_vcm = v(vcm)
let n_top = v(top1)
let s1 = max(vecmax(abs(n_g - n_t)), vecmax(abs(n_g - n_vdd)))
let s2 = max(vecmax(abs(n_t - n_vdd)), vecmax(abs(n_n - n_g)))
let s3 = max(vecmax(abs(n_n - n_t)), vecmax(abs(n_n - n_b)))
let s4 = max(vecmax(abs(n_n - n_onl)), vecmax(abs(n_b - n_onl)))
let s5 = max(vecmax(abs(n_g - n_b)), vecmax(abs(n_g - n_vcm)))
let s6 = max(vecmax(abs(n_b - n_dis)), vecmax(abs(n_g - n_gm)))
let s7 = max(vecmax(abs(n_gm - n_vdd)), vecmax(abs(n_g - n_top)))
let s8 = max(vecmax(abs(n_b)), vecmax(abs(n_gm)))
let s9 = vecmax(abs(n_gm - n_onb))
let stress_v = max(max(max(s1, s2), max(s3, s4)), max(max(s5, s6), max(s7, max(s8, s9))))
let stress_excess = stress_v - v_vdd

if c_cal < 0 or v_top1 < 0 or t_off < 0 or t_open < 0
  echo "switch_check: a measure failed"
  quit 1
end
echo "ron_vcm_ohm = $&ron_vcm"
echo "vcm_gate_v = $&gate_max"
echo "leak_vcm_pa = $&leak_vcm_pa"
echo "open_ns = $&open_ns"
echo "stress_max_v = $&stress_v"
echo "stress_over_vdd_v = $&stress_excess"
let cal_cap_pf = c_cal*1e12
echo "cal_cap_pf = $&cal_cap_pf"
.endc
.end
