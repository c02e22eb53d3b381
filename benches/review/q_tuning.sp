* Behavioural biquad: BP Q over the f0 tuning range at a fixed Q bias
.param tau=6.283185307179586 c=5p f0=5k g={tau*f0*c} gb={tau*5k*c/2}

* integrator nodes
C1 1 0 {c}
C2 2 0 {c}
C3 3 0 {c}
R1 1 0 1e15
R3 3 0 1e15

* OTAs
Ga 1 0 2 0 {g}
Gb 0 1 3 0 {gb}
Gc 0 2 1 0 {g}
Gd 0 3 2 0 {g}
Ge 3 0 3 0 {gb}

* BP: Iin1 = Iin, output copies g2 V2 - g3 V3 into 1 ohm
Iin 0 3 dc 0 ac 1
Gf 0 out 2 0 {g}
Gg out 0 3 0 {gb}
Rout out 0 1

.control
set num_threads=1

* gb stays at g(5 kHz)/2 while g follows f0
foreach f 1k 5k 10k
  alterparam f0 = $f
  reset
  ac dec 2000 50 500k
  let m = mag(v(out))
  let level = vecmax(m) / sqrt(2)
  meas ac fl when m=$&level rise=1
  meas ac fh when m=$&level fall=1
  let fc = sqrt(fl * fh)
  let qread = fc / (fh - fl)
  echo "tune_f0_{$f}_center_hz = $&fc"
  echo "tune_f0_{$f}_q = $&qread"
  destroy all
end
.endc
.end
