* Biquad model: start-up with every node held at a rail
.include biquad.cir

* start voltage of every node, run length in periods of f0
.param start=1.2 span=8000
.csparam tstop={span/f0}

* The large-signal ring while the servo recovers costs most of the run, so the tolerance is
* relaxed tenfold here. The return time then moves by about 1 % from VDD and 4 % from VSS.
.options reltol=1e-5

Iin 0 xin dc 0
.ic v(n1)={start} v(n2)={start} v(n3)={start} v(ns)={start}

.control
set num_threads=1
echo "f0_hz = $&f0hz"
echo "q = $&qset"
echo "startup_stop_s = $&tstop"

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

  * report the worst integrator node at the end, in mV from VCM
  let worst = 0
  let drift = 0
  foreach node n1 n2 n3
    let here = 1e3 * abs(v($node)[last] - vmid)
    if here > worst
      let worst = here
    end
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

  * time after which every integrator node stays within 1 % of its 0.6 V start
  let band = 0.01 * vmid
  let away = (abs(v(n1) - vmid) gt band) + (abs(v(n2) - vmid) gt band) + (abs(v(n3) - vmid) gt band)
  let lastaway = vecmax((away gt 0) * index)
  let back = time[lastaway]
  echo "startup_{$rail}_return_s = $&back"
  destroy all
  let r = r + 1
end
.endc
.end
