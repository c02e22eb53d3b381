* Biquad model: 1 nA offset current on every integrator node
.include biquad.cir

.param ioff=1n
.csparam offset={ioff}

Iin 0 xin dc 0

.control
set num_threads=1
echo "f0_hz = $&f0hz"
echo "q = $&qset"
let nanoamps = 1e9 * offset
echo "offset_na = $&nanoamps"

* read each node's DC in mV from VCM
op
let d1 = 1e3 * (v(n1) - vmid)
let d2 = 1e3 * (v(n2) - vmid)
let d3 = 1e3 * (v(n3) - vmid)
let ds = 1e3 * (v(ns) - vmid)
let drive = (gprop * (v(n3) - vmid) + gout * (v(ns) - vmid)) / ilimit
let balance = (2 * offset - ilimit * tanh(drive)) / offset
echo "offset_v1_mv = $&d1"
echo "offset_v2_mv = $&d2"
echo "offset_v3_mv = $&d3"
echo "offset_vs_mv = $&ds"
echo "offset_servo_balance = $&balance"
.endc
.end
