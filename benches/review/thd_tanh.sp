* Behavioural biquad with tanh-limited OTAs: THD per mode and frequency
.param tau=6.283185307179586 c=5p f0=5k q=2 n=1.31 ut=0.025865
.param g={tau*f0*c} vl={2*n*ut} ib={g*vl} ibq={ib/q}
.param range=1 amp={0.2*ib} fin=500 m1=0 m2=1 m3=0

* keep every product in its own parameter, because a B-source pastes {a*b} in as text
.param vr={range*vl} ir={range*ib} iqr={range*ibq} w={tau*fin}
.param a1={m1*amp} a2={m2*amp} a3={m3*amp}

* integrator nodes
C1 1 0 {c}
C2 2 0 {c}
C3 3 0 {c}

* OTAs, range widens the linear input at a fixed gm
B1 1 0 I = ir*tanh(v(2)/vr) - iqr*tanh(v(3)/vr)
B2 0 2 I = ir*tanh(v(1)/vr)
B3 3 0 I = iqr*tanh(v(3)/vr) - ir*tanh(v(2)/vr)

* cosine inputs, so the floating state C1 V1 + C3 V3 has no mean
Bin1 0 3 I = a1*cos(w*time)
Bin2 0 1 I = a2*cos(w*time)
Bout out 0 V = a3*cos(w*time) + ir*tanh(v(2)/vr) - iqr*tanh(v(3)/vr)

.ic v(1)=0 v(2)=0 v(3)=0
.options reltol=1e-6 abstol=1e-18 vntol=1e-12

.control
set num_threads=1

* run each mode in its passband and AP at f0/10, f0 and 10 f0, at the plain, a 3.5x and a 10x linear range
foreach range 1 3.5 10
  alterparam range = $range
  foreach mode 1 2 3 4 5
    if $mode = 1
      set name = lp
      set freqs = ( 500 )
      alterparam m1 = 0
      alterparam m2 = 1
      alterparam m3 = 0
    end
    if $mode = 2
      set name = hp
      set freqs = ( 50000 )
      alterparam m1 = 1
      alterparam m2 = -1
      alterparam m3 = 1
    end
    if $mode = 3
      set name = bp
      set freqs = ( 5000 )
      alterparam m1 = 1
      alterparam m2 = 0
      alterparam m3 = 0
    end
    if $mode = 4
      set name = br
      set freqs = ( 500 )
      alterparam m1 = 1
      alterparam m2 = 0
      alterparam m3 = 1
    end
    if $mode = 5
      set name = ap
      set freqs = ( 500 5000 50000 )
      alterparam m1 = 2
      alterparam m2 = 0
      alterparam m3 = 1
    end
    foreach fin $freqs
      alterparam fin = $fin
      reset
      let period = 1 / $fin
      let step = period / 1000
      let stop = 4e-3 + 4 * period
      tran $&step $&stop 0 $&step uic

      * take the last period on a uniform grid and sum ten harmonics
      linearize v(out)
      let points = length(time)
      let first = points - 1001
      let last = points - 2
      let y = v(out)[$&first,$&last]
      let t = time[$&first,$&last]
      let w = 2 * pi * $fin
      let power = 0
      let h = 1
      repeat 10
        let a = 2 * mean(y * cos(h * w * t))
        let b = 2 * mean(y * sin(h * w * t))
        if h = 1
          let fundamental = a^2 + b^2
        else
          let power = power + a^2 + b^2
        end
        let h = h + 1
      end
      let thd = 100 * sqrt(power / fundamental)
      echo "thd_range{$range}_{$name}_{$fin}hz_pct = $&thd"
      destroy all
    end
  end
end
.endc
.end
