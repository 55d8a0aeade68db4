* --------------------------------------------------------------------------
* adc_harness.spice    Whole-ADC test fixture around the core
* --------------------------------------------------------------------------

* ---- Supplies and references ----------------------------------------------
* VREF comes from a buffered reference of 20 ohm, VCM from a 200 ohm divider.
* The stimulus holds the sources vdd_src, vref_src and vcm_src, held or
* ramped from 0 V.

rref     vref_in vref 20
rcm      vcm_in  vcm  200

* ---- Inputs and clock -----------------------------------------------------

rinp vinp_in vinp 500
rinn vinn_in vinn 500
rclk clk_src clk  50
rrst rst_src rst  50
rspd spd_src spd  50
rord ord_src ord  50

* ---- Analog core ------------------------------------------------------------

xcore vinp vinn vref vcm clk track fire speed
+     c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 decision vdd 0 cietrak_core

* ---- Controller -------------------------------------------------------------
* The controller runs in Icarus. Bridges stand for its pins, with a
* clock-to-output delay close to a sky130_fd_sc_hd flip-flop's.

ain    [clk rst spd ord decision] [dclk drst dspd dord ddecision] pin_in
.model pin_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)

actrl  [dclk drst dspd dord ddecision]
+      [dtrack dfire dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+       dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid dspeed] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cietrak_cosim.vvp"]

aout   [dtrack dfire dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dspeed]
+      [track fire c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 speed] pin_out
.model pin_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)

* observation only, in 0 V and 1 V
aobs   [dtrack dvalid dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+      [o_track o_valid o_d9 o_d8 o_d7 o_d6 o_d5 o_d4 o_d3 o_d2 o_d1 o_d0] observe
.model observe dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)

* ---- Run --------------------------------------------------------------------
* adc_measure.py reads adc.dat and judges every sample, and
* reset_measure.py judges the reset deck from the same table. The input is
* taken at the pins, after the source resistance.
*
* KLU factors the matrix faster than Sparse 1.3 and gave the same codes on a
* 5 us probe ("Core and whole-ADC bench design notes", section 4).

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option numdgt=9
save vinp vinn xcore.vcm_on o_track o_valid o_d9 o_d8 o_d7 o_d6 o_d5 o_d4 o_d3 o_d2 o_d1 o_d0
+    xcore.topp xcore.topn vdd_src#branch vref_src#branch vcm_src#branch rst
run
let vin = v(vinp) - v(vinn)
wrdata adc.dat vin v(o_track) v(o_valid) v(o_d9) v(o_d8) v(o_d7) v(o_d6) v(o_d5)
+ v(o_d4) v(o_d3) v(o_d2) v(o_d1) v(o_d0) v(xcore.vcm_on) v(xcore.topp) v(xcore.topn)
+ i(vdd_src) i(vref_src) i(vcm_src) v(rst)
.endc
