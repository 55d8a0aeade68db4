driver settling
* --------------------------------------------------------------------------
* driver_settling.sp    B9 slice's driver edges into the drawn DAC
* --------------------------------------------------------------------------

* ---- Supplies and reference ------------------------------------------------

vdd   vdd     0 {vdd}
vrefs vref_in 0 {vref}
rref  vref_in vref 20
* on-chip reference decoupling
xdec  vref 0 sky130_fd_pr__cap_mim_m3_1 w=300 l=300

* ---- Controls --------------------------------------------------------------

* sample switches track until 20 ns, enable at 30 ns, fast toggles at 80
* and 130 ns, the fast segment drops out at 180 ns, slow toggles at 200 and
* 700 ns; the driver input is the complement of the bit. The slow windows
* of 500 ns hold 7.6 time constants of up to 65 ns.
von    on_s    0 pwl(0 {vdd} 20n {vdd} 21n 0)
ron    on_s    on 50
ven    en_s    0 pwl(0 0 30n 0 31n {vdd})
ren    en_s    en 50
venb   enb_s   0 pwl(0 {vdd} 30n {vdd} 31n 0)
renb   enb_s   enb 50
vfast  fast_s  0 pwl(0 0 30n 0 31n {vdd} 180n {vdd} 181n 0)
rfast  fast_s  fast 50
vfastb fastb_s 0 pwl(0 {vdd} 30n {vdd} 31n 0 180n 0 181n {vdd})
rfastb fastb_s fastb 50
vbit   bit_s   0 pwl(0 0 80n 0 81n {vdd} 130n {vdd} 131n 0 200n 0 201n {vdd} 700n {vdd} 701n 0)
rbit   bit_s   bitb 50

* ---- Input -----------------------------------------------------------------

vin  in_s 0 0.75
rin  in_s in 500

* ---- Slices and DAC --------------------------------------------------------

* The B9 slice drives B9 of the drawn DAC. The other slices hold their own
* bit lines through their drivers, B8 to B0 at VREF with their inputs tied
* low and the dummy at VSS, so the rows' coupling to B9 lands on driven
* lines as in the core.
xbs  in out b8 b7 b6 b5 b4 b3 b2 b1 b0 bd
+    bitb 0 0 0 0 0 0 0 0 0
+    on en enb fast fastb vref vdd 0 bit_slices
xdac top out b8 b7 b6 b5 b4 b3 b2 b1 b0 bd 0 cap_dac
* DC path for the floating top plate
rtop top 0 1e12

.control
set num_threads=1
* 0.1 ns at most a step: 20 ps steps over the flat stretches cost three
* times the CPU and moved tau_fast by 0.0005 ns at ss_cold
tran 0.1n 1200n

* settling error against the value at the end of each window
let lsb_half = 1.5/1024/2
meas tran v_en   find v(out) at=79n
meas tran v_f1   find v(out) at=129n
meas tran v_r1   find v(out) at=179n
meas tran v_f2   find v(out) at=699n
meas tran v_r2   find v(out) at=1199n
let e_en = abs(v(out) - v_en)
let e_f1 = abs(v(out) - v_f1)
let e_r1 = abs(v(out) - v_r1)
let e_f2 = abs(v(out) - v_f2)
let e_r2 = abs(v(out) - v_r2)

* last crossing of 0.5 LSB in each window
let t_en = -1
let t_f1 = -1
let t_r1 = -1
let t_f2 = -1
let t_r2 = -1
meas tran t_en when e_en=0.000732 fall=last from=31n  to=79n
meas tran t_f1 when e_f1=0.000732 fall=last from=81n  to=129n
meas tran t_r1 when e_r1=0.000732 fall=last from=131n to=179n
meas tran t_f2 when e_f2=0.000732 fall=last from=201n to=699n
meas tran t_r2 when e_r2=0.000732 fall=last from=701n to=1199n

let settle_fast_ns = (t_en - 30.5e-9)*1e9
let tau_fast_ns    = max(t_f1 - 80.5e-9, t_r1 - 130.5e-9)*1e9/7.6
let tau_slow_ns    = max(t_f2 - 200.5e-9, t_r2 - 700.5e-9)*1e9/7.6
let vout_high      = v_r1
let vout_low       = v_f1

* A fast edge that has not settled inside its 48 ns window reads 999, so the
* row fails with a figure rather than a void run.
if t_f1 < 0 or t_r1 < 0
  let tau_fast_ns = 999
end
if t_en < 0 or t_f2 < 0 or t_r2 < 0
  echo "driver_settling: a settling measure failed"
  quit 1
end
echo "settle_fast_ns = $&settle_fast_ns"
echo "tau_fast_ns = $&tau_fast_ns"
echo "tau_slow_ns = $&tau_slow_ns"
echo "vout_high_v = $&vout_high"
echo "vout_low_v = $&vout_low"
.endc
.end
