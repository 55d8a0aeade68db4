Cietrak controller wrapper bit order check
* --------------------------------------------------------------------------
* cosim_check.cir    Bit order check of the d_cosim wrapper
* --------------------------------------------------------------------------

* The vvp path is relative, so ngspice is run from the project root.

* ------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------

* 20 MHz clock, reset released between edges, fast mode
vclk   clk   0  PULSE(0 1.8 25n 1n 1n 24n 50n)
vrst   rstn  0  PWL(0 0 210n 0 211n 1.8)
vspd   spd   0  1.8

* Input in code units, at code 666 (1010011010), then 345 (0101011001)
vin    vin   0  PWL(0 666.2 3.5u 666.2 3.501u 345.3)

* ------------------------------------------------------------------------
* Comparator on the DAC code
* ------------------------------------------------------------------------

* Decision is 1 when vin is above the threshold of code D (D - 0.5).
bdac   vdac  0  V = 512*v(k9) + 256*v(k8) + 128*v(k7) + 64*v(k6) + 32*v(k5)
+                 + 16*v(k4) + 8*v(k3) + 4*v(k2) + 2*v(k1) + v(k0)
bcmp   vcmp  0  V = v(vin) - v(vdac) + 0.5
bdata  vdata 0  V = 512*v(q9) + 256*v(q8) + 128*v(q7) + 64*v(q6) + 32*v(q5)
+                 + 16*v(q4) + 8*v(q3) + 4*v(q2) + 2*v(q1) + v(q0)

* ------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------

ain    [clk rstn spd] [dclk drstn dspd] inbridge
acmp   [vcmp] [ddec] cmpbridge
.model inbridge  adc_bridge in_low=0.9 in_high=0.9
.model cmpbridge adc_bridge in_low=0   in_high=0

* Node order is in[3:0] and out[23:0], most significant bit first.
actrl  [dclk drstn dspd ddec]
+      [dtrack dfire dk9 dk8 dk7 dk6 dk5 dk4 dk3 dk2 dk1 dk0
+       dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dvalid dspq] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/cietrak_cosim.vvp"]

aout   [dtrack dfire dk9 dk8 dk7 dk6 dk5 dk4 dk3 dk2 dk1 dk0
+       dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dvalid dspq]
+      [track fire k9 k8 k7 k6 k5 k4 k3 k2 k1 k0
+       q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 valid spq] outbridge
.model outbridge dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* ------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------

.control
tran 5n 6.5u
* first sample is a plain SAR: D = 512, then 768, then 640
meas tran dac_first  find v(vdac)  at=0.40u
meas tran dac_second find v(vdac)  at=0.45u
meas tran dac_third  find v(vdac)  at=0.50u
meas tran data_a     find v(vdata) at=1.50u
meas tran data_b     find v(vdata) at=3.40u
meas tran data_c     find v(vdata) at=5.30u
meas tran data_d     find v(vdata) at=6.40u
meas tran speed_q    find v(spq)   at=1.50u
let expected = vector(8)
let expected[0] = 512
let expected[1] = 768
let expected[2] = 640
let expected[3] = 666
let expected[4] = 666
let expected[5] = 345
let expected[6] = 345
let expected[7] = 1
let measured = vector(8)
let measured[0] = dac_first
let measured[1] = dac_second
let measured[2] = dac_third
let measured[3] = data_a
let measured[4] = data_b
let measured[5] = data_c
let measured[6] = data_d
let measured[7] = speed_q
let worst = vecmax(abs(measured - expected))
if worst lt 0.1
  echo "cosim_check PASS"
else
  echo "cosim_check FAIL"
  quit 1
end
quit 0
.endc

.end
