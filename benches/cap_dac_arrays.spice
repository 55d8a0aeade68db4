* --------------------------------------------------------------------------
* cap_dac_arrays.spice    Both DAC arrays, their sources and the measurement
* --------------------------------------------------------------------------
* Included by benches/cap_dac_match.sp, which loads the top plates as in the
* core, and by benches/cap_dac_alone.sp, which loads them with kit devices
* only for the drawn DAC's own configuration. The includer supplies vdd,
* vss and vcm, and the load.

* ---- Top plates --------------------------------------------------------------
* The only AC source. Each capacitance is taken as the admittance between the
* top plate and its own terminal, so the source resistances drop out.
vtopp  topps  0  dc {vcm} ac 1
rtopp  topps  topp  50
vtopn  topns  0  dc {vcm} ac 1
rtopn  topns  topn  50

* ---- Bit lines and attenuation returns ---------------------------------------
vpb9  pb9s  0  0.75
rpb9  pb9s  pb9  50
vpb8  pb8s  0  0.75
rpb8  pb8s  pb8  50
vpb7  pb7s  0  0.75
rpb7  pb7s  pb7  50
vpb6  pb6s  0  0.75
rpb6  pb6s  pb6  50
vpb5  pb5s  0  0.75
rpb5  pb5s  pb5  50
vpb4  pb4s  0  0.75
rpb4  pb4s  pb4  50
vpb3  pb3s  0  0.75
rpb3  pb3s  pb3  50
vpb2  pb2s  0  0.75
rpb2  pb2s  pb2  50
vpb1  pb1s  0  0.75
rpb1  pb1s  pb1  50
vpb0  pb0s  0  0.75
rpb0  pb0s  pb0  50
vpbd  pbds  0  0.75
rpbd  pbds  pbd  50
vpatt patts 0  0
rpatt patts patt 50

vnb9  nb9s  0  0.75
rnb9  nb9s  nb9  50
vnb8  nb8s  0  0.75
rnb8  nb8s  nb8  50
vnb7  nb7s  0  0.75
rnb7  nb7s  nb7  50
vnb6  nb6s  0  0.75
rnb6  nb6s  nb6  50
vnb5  nb5s  0  0.75
rnb5  nb5s  nb5  50
vnb4  nb4s  0  0.75
rnb4  nb4s  nb4  50
vnb3  nb3s  0  0.75
rnb3  nb3s  nb3  50
vnb2  nb2s  0  0.75
rnb2  nb2s  nb2  50
vnb1  nb1s  0  0.75
rnb1  nb1s  nb1  50
vnb0  nb0s  0  0.75
rnb0  nb0s  nb0  50
vnbd  nbds  0  0.75
rnbd  nbds  nbd  50
vnatt natts 0  0
rnatt natts natt 50

* ---- Arrays ------------------------------------------------------------------
* The attenuation return is brought out on its own terminal instead of VSS.
xdacp  topp pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 pbd patt cap_dac
xdacn  topn nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 nbd natt cap_dac

.control
set num_threads=1
ac lin 1 1meg 1meg

* ---- Capacitance of every terminal to its top plate -------------------------
* Written in fF to cap_dac_match.txt as "pb9 = value", with twelve digits
* because echo keeps only six.
set numdgt=12
let omega = 2*pi*1e6
* $side$load, because $sideload would read as one variable
set load = load
echo "* cap_dac_match, fF" > cap_dac_match.txt
foreach side p n
  let rest = -i(vtop$side)
  foreach line b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd att
    let $side$line = real(imag(i(v$side$line)/(v(top$side) - v($side$line)))/omega*1e15)
    print $side$line >> cap_dac_match.txt
    let rest = rest - i(v$side$line)
  end
  let $side$load = real(imag(rest/v(top$side))/omega*1e15)
  print $side$load >> cap_dac_match.txt
end
.endc
