* Biquad model: DC step of 0.2 ibias in each mode
.include biquad.cir

* step height as a fraction of ibias, run length in periods of f0
.param level=0.2 span=400
.csparam stepfrac={level} tstop={span/f0}

* relax the tolerance tenfold, as in the start-up deck
.options reltol=1e-5

Iin 0 xin dc {level*ib} pwl(0 0 {0.01/f0} {level*ib})
.ic v(n1)={vcm} v(n2)={vcm} v(n3)={vcm} v(ns)={vcm}

.control
set num_threads=1
echo "f0_hz = $&f0hz"
echo "q = $&qset"
let picoamps = 1e12 * leak
echo "leak_pa = $&picoamps"
echo "step_level = $&stepfrac"
echo "step_stop_s = $&tstop"

let tmax = tstop / 4000
let height = stepfrac * ibias
let k = 1
repeat 5
  set mode = $modes[$&k]
  alterparam m1 = $weight1[$&k]
  alterparam m2 = $weight2[$&k]
  alterparam m3 = $weight3[$&k]
  reset

  * run the step from every node at VCM
  tran $&tmax $&tstop 0 $&tmax uic
  let points = length(time)
  let last = points - 1
  let index = vector(points)
  let late = vecmax((time lt 0.9 * tstop) * index)

  * report where each node ends, in mV from VCM
  let d1 = 1e3 * (v(n1)[last] - vmid)
  let d2 = 1e3 * (v(n2)[last] - vmid)
  let d3 = 1e3 * (v(n3)[last] - vmid)
  let ds = 1e3 * (v(ns)[last] - vmid)
  echo "{$mode}_step_v1_mv = $&d1"
  echo "{$mode}_step_v2_mv = $&d2"
  echo "{$mode}_step_v3_mv = $&d3"
  echo "{$mode}_step_vs_mv = $&ds"

  * find the closest approach to a rail at the end
  let margin = vtop
  foreach node n1 n2 n3 ns
    let here = v($node)[last]
    if here < margin
      let margin = here
    end
    if vtop - here < margin
      let margin = vtop - here
    end
  end
  echo "{$mode}_step_rail_margin_v = $&margin"

  * check that the run has settled over its last tenth
  let drift = 0
  foreach node n1 n2 n3 ns
    let change = 1e3 * abs(v($node)[last] - v($node)[late])
    if change > drift
      let drift = change
    end
  end
  echo "{$mode}_step_drift_mv = $&drift"

  * time to settle the output within 1 % of the step, and for the nodes to enter +-2 n Ut
  let final = i(vout)[last]
  let outside = abs(i(vout) - final) gt 0.01 * height
  let lastout = vecmax(outside * index)
  let settle = time[lastout]
  let away = (abs(v(n1) - vmid) gt vlin) + (abs(v(n2) - vmid) gt vlin) + (abs(v(n3) - vmid) gt vlin)
  let lastaway = vecmax((away gt 0) * index)
  let enter = time[lastaway]
  let gain = final / height
  let drive = (gprop * (v(n3)[last] - vmid) + gout * (v(ns)[last] - vmid)) / ilimit
  let peak = 1e3 * maximum(abs(v(n3) - vmid))
  let balance = (stepfrac * ($weight1[$&k] + $weight2[$&k]) * ibias + leak - ilimit * tanh(drive)) / height
  echo "{$mode}_step_settle_s = $&settle"
  echo "{$mode}_step_window_s = $&enter"
  echo "{$mode}_step_gain = $&gain"
  echo "{$mode}_step_servo_drive = $&drive"
  echo "{$mode}_step_v3_peak_mv = $&peak"
  echo "{$mode}_step_servo_balance = $&balance"
  destroy all
  let k = k + 1
end
.endc
.end
