cap_dac_alone
* --------------------------------------------------------------------------
* cap_dac_alone.sp    Bit-line capacitances of both drawn DAC arrays
* --------------------------------------------------------------------------
* The cap_dac_match bench of the drawn DAC's own configuration. Its top
* plates carry kit devices only, standing for the comparator's input
* transistor and the open vcm switch, so that the bench holds no undrawn
* cell of the project. The figures that the rows judge (bit lines, DNL,
* INL, the side's capacitance) do not depend on the load; alpha does.

* ---- Supplies ----------------------------------------------------------------
vdd    vdd    0  {vdd}
vss    vss    0  0
vcms   vcms   0  {vcm}
rcm    vcms   vcm  200

.include $ROOT/benches/cap_dac_arrays.spice

* ---- Top-plate load ------------------------------------------------------------
* input transistor of the comparator's pair, its drain and tail held at VSS
* as in reset
xinp   vss  topp  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=1.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn   vss  topn  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=1.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* open vcm switch, gate at VSS
xswp   topp  vss  vcm  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn   topn  vss  vcm  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.end
