* Biquad model: the five modes, DC gain and AC response
.include biquad.cir

* DC gain input, a fraction of ibias
* The solver resolves about 1e-15 A next to the 0.6 V of VCM, so the input stays well above that.
.param dcin=10m
.csparam dcfrac={dcin}

Iin 0 xin dc {dcin*ib} ac 1

.control
set num_threads=1
echo "f0_hz = $&f0hz"
echo "q = $&qset"
echo "kp = $&kpset"
echo "ki = $&kiset"
echo "ko = $&koset"
echo "servo_limit = $&slimset"
echo "servo_clamp = $&clampv"
echo "cs = $&csset"
echo "tail2 = $&tail2set"
echo "tail3 = $&tail3set"

let k = 1
repeat 5
  set mode = $modes[$&k]
  alterparam m1 = $weight1[$&k]
  alterparam m2 = $weight2[$&k]
  alterparam m3 = $weight3[$&k]
  reset
  echo "{$mode}_in1 = $weight1[$&k]"
  echo "{$mode}_in2 = $weight2[$&k]"
  echo "{$mode}_in3 = $weight3[$&k]"

  * read the DC gain at a small input
  op
  let gain = i(vout) / (dcfrac * ibias)
  echo "{$mode}_dc_gain = $&gain"
  foreach node n1 n2 n3 ns
    let away = 1e3 * (v($node) - vmid)
    echo "{$mode}_op_{$node}_mv = $&away"
  end
  destroy all

  * read the gain at fixed fractions of f0
  foreach ratio 0.1 0.5 1 2 10
    let freq = $ratio * f0hz
    ac lin 1 $&freq $&freq
    let level = db(i(vout))
    echo "{$mode}_db_at_{$ratio} = $&level"
    destroy all
  end

  * sweep the band below f0/5, where the servo acts
  let low = 1e-5 * f0hz
  let high = 0.2 * f0hz
  ac dec 20 $&low $&high
  let level = db(i(vout))
  let hz = frequency
  let points = length(hz)
  echo "{$mode}_low_points = $&points"
  let j = 0
  while j < points
    let fj = real(hz[j])
    let lj = level[j]
    echo "{$mode}_low_hz_$&j = $&fj"
    echo "{$mode}_low_db_$&j = $&lj"
    let j = j + 1
  end
  destroy all

  * sweep the low-pass band from f0/1000 to f0/10
  if k = 1
    let low = 1e-3 * f0hz
    let high = 0.1 * f0hz
    ac dec 20 $&low $&high
    let level = db(i(vout))
    let hz = frequency
    let points = length(hz)
    echo "lp_pass_points = $&points"
    let j = 0
    while j < points
      let fj = real(hz[j])
      let lj = level[j]
      echo "lp_pass_hz_$&j = $&fj"
      echo "lp_pass_db_$&j = $&lj"
      let j = j + 1
    end
    destroy all
  end

  * measure f0 and Q from the band-pass -3 dB points
  if k = 3
    let low = 0.4 * f0hz
    let high = 2.5 * f0hz
    ac lin 4001 $&low $&high
    let gainmag = mag(i(vout))
    let peak = maximum(gainmag)
    let edge = peak / sqrt(2)
    meas ac flow when gainmag = $&edge rise = 1
    meas ac fhigh when gainmag = $&edge fall = last
    let fcentre = sqrt(flow * fhigh)
    let qread = fcentre / (fhigh - flow)
    echo "bp_f0_hz = $&fcentre"
    echo "bp_q = $&qread"
    destroy all
  end
  let k = k + 1
end
.endc
.end
