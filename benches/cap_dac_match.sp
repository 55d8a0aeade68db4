cap_dac_match
* --------------------------------------------------------------------------
* cap_dac_match.sp    Bit-line capacitances of both DAC arrays
* --------------------------------------------------------------------------

* ---- Supplies ----------------------------------------------------------------
vdd    vdd    0  {vdd}
vss    vss    0  0
vcms   vcms   0  {vcm}
rcm    vcms   vcm  200

.include $ROOT/benches/cap_dac_arrays.spice

* ---- Top-plate load, as in the core ------------------------------------------
* Comparator in reset (CLK high) and both vcm switches open, as while the DAC
* settles.
vclk   clks   0  {vdd}
rclk   clks   clk    50
vfire  fires  0  {vdd}
rfire  fires  fire   50
vspd   spds   0  {vdd}
rspd   spds   speed  50
von    ons    0  0
ron    ons    on     50
xcmp   topn topp clk fire speed outp outn vdd vss  comparator
* output wire and gate
xldp   outp   vss  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xldn   outn   vss  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xvp    topp vcm on vdd vss  vcm_switch
xvn    topn vcm on vdd vss  vcm_switch
* route from the DAC's TOP port, as in the core
cwtp   topp   vss  10f
cwtn   topn   vss  10f

.end
