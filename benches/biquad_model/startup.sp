* Biquad model: start-up with every node held at a rail
.include biquad.cir

* start voltage of every node, run length in periods of f0
.param start=1.2 span=400
.csparam tstop={span/f0}

* The large-signal ring while the servo recovers costs most of the run, so the tolerance is
* relaxed tenfold here.
.options reltol=1e-5

Iin 0 xin dc 0
.ic v(n1)={start} v(n2)={start} v(n3)={start} v(ns)={start}

.control
set num_threads=1
echo "f0_hz = $&f0hz"
echo "q = $&qset"
let picoamps = 1e12 * leak
echo "leak_pa = $&picoamps"
echo "startup_stop_s = $&tstop"

* read the operating point that every start must return to
op
let restmv = 1e3 * (v(n3) - vmid)
echo "startup_rest_v3_mv = $&restmv"
set rest1 = $&v(n1)
set rest2 = $&v(n2)
set rest3 = $&v(n3)
destroy all
let rest1 = $rest1
let rest2 = $rest2
let rest3 = $rest3

let tmax = tstop / 4000
set rails = ( vdd vss )
let r = 1
repeat 2
  set rail = $rails[$&r]
  if r = 1
    alterparam start = $&vtop
  else
    alterparam start = 0
  end
  reset

  * release the nodes and run without input
  tran $&tmax $&tstop 0 $&tmax uic
  let first = v(n1)[0]
  echo "startup_{$rail}_start_v = $&first"
  let points = length(time)
  let last = points - 1
  let index = vector(points)
  let late = vecmax((time lt 0.9 * tstop) * index)

  * report the worst integrator node at the end, in mV from its operating point
  let drift = 0
  let d1 = 1e3 * abs(v(n1)[last] - rest1)
  let d2 = 1e3 * abs(v(n2)[last] - rest2)
  let d3 = 1e3 * abs(v(n3)[last] - rest3)
  let worst = d1
  if d2 > worst
    let worst = d2
  end
  if d3 > worst
    let worst = d3
  end
  foreach node n1 n2 n3 ns
    let change = 1e3 * abs(v($node)[last] - v($node)[late])
    if change > drift
      let drift = change
    end
  end
  let ds = 1e3 * (v(ns)[last] - vmid)
  echo "startup_{$rail}_worst_mv = $&worst"
  echo "startup_{$rail}_vs_mv = $&ds"
  echo "startup_{$rail}_drift_mv = $&drift"

  * time after which every integrator node stays within 6 mV (1 % of VCM) of its operating point
  let band = 0.01 * vmid
  let away = (abs(v(n1) - rest1) gt band) + (abs(v(n2) - rest2) gt band) + (abs(v(n3) - rest3) gt band)
  let lastaway = vecmax((away gt 0) * index)
  let back = time[lastaway]
  echo "startup_{$rail}_return_s = $&back"
  destroy all
  let r = r + 1
end
.endc
.end
