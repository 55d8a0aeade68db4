sample check
* --------------------------------------------------------------------------
* sample_check.sp    Sample switch resistance on one side's bit slices
* --------------------------------------------------------------------------

* ---- Supplies --------------------------------------------------------------

vdd   vdd 0 {vdd}
vrefs vref_s 0 {vref}
rref  vref_s vref 20
vlow  low 0 0

* ---- B9's switch at mid-rail -----------------------------------------------
* One side's bit slices with the drivers off: 10 uA through B9's closed
* switch from the 0.75 V input, every bit line on its own weight of MIM.

vin   in_s 0 0.75
rin   in_s in 500
vons  ons_s 0 {vdd}
rons  ons_s ons 50
xsl   in bp b8 b7 b6 b5 b4 b3 b2 b1 b0 bd
+     low low low low low low low low low low
+     ons low vdd low vdd vref vdd 0 bit_slices
rbp   bp 0 75k
xcbp  bp 0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=512
xcb8  b8 0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=256
xcb7  b7 0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=128
xcb6  b6 0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64
xcb5  b5 0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=32
xcb4  b4 0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=16
xcb3  b3 0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=8
xcb2  b2 0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=4
xcb1  b1 0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=2
xcb0  b0 0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
xcbd  bd 0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25

.control
set num_threads=1

* The switches are static, so the resistance is read at the operating point.
op
let v_in = v(in)
let v_bp = v(bp)
if v_bp < 0.1
  echo "sample_check: no current through the switch"
  quit 1
end
let ron_sample = (v_in - v_bp)/(v_bp/75e3)
let v_sample   = (v_in + v_bp)/2
echo "ron_sample_ohm = $&ron_sample"
echo "sample_level_v = $&v_sample"
.endc
.end
