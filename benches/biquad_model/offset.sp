* Biquad model: the servo's leaks alone, then 1 nA offset current on every integrator node
.include biquad.cir

.param ioff=1n
.csparam offset={ioff}

Iin 0 xin dc 0

.control
set num_threads=1
echo "f0_hz = $&f0hz"
echo "q = $&qset"
let each = offset
let nanoamps = 1e9 * each
let picoamps = 1e12 * leak
echo "offset_na = $&nanoamps"
echo "leak_pa = $&picoamps"

* read the nodes with the leaks alone, in mV from VCM
alterparam ioff = 0
reset
op
let d1 = 1e3 * (v(n1) - vmid)
let d2 = 1e3 * (v(n2) - vmid)
let d3 = 1e3 * (v(n3) - vmid)
let ds = 1e3 * (v(ns) - vmid)
echo "leak_v1_mv = $&d1"
echo "leak_v2_mv = $&d2"
echo "leak_v3_mv = $&d3"
echo "leak_vs_mv = $&ds"
destroy all

* add the offsets and read each node again
alterparam ioff = $&each
reset
op
let d1 = 1e3 * (v(n1) - vmid)
let d2 = 1e3 * (v(n2) - vmid)
let d3 = 1e3 * (v(n3) - vmid)
let ds = 1e3 * (v(ns) - vmid)
let drive = (gprop * (v(n3) - vmid) + gout * (v(ns) - vmid)) / ilimit
let balance = (2 * each + leak - ilimit * tanh(drive)) / each
echo "offset_v1_mv = $&d1"
echo "offset_v2_mv = $&d2"
echo "offset_v3_mv = $&d3"
echo "offset_vs_mv = $&ds"
echo "offset_servo_balance = $&balance"
.endc
.end
