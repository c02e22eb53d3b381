* Servo start-up and DC step on node 3
.param ib=10.1n
.param vcm=0.7
.param c3=5p
.param step=0.4
.param tstop=1
.param tmax=1m

* Feed the supplies and follow the thermal voltage
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vib ibv 0 {ib}
Vstep stepv 0 {step}
But ut 0 V = 8.617333262e-5 * (temper + 273.15)
Bts ts 0 V = 4.5 * v(ut)

* Bias the tail cascodes as the bank's bench does, one line for each servo
* A shared vct line would carry one servo's transient into the others through the cascode gates.
Ictl vdd vctl {ib}
Xctl1 vctl vctl ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Xctl2 vctl vctl ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Icth vdd vcth {ib}
Xcth1 vcth vcth ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Xcth2 vcth vcth ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Icts vdd vcts {ib}
Xcts1 vcts vcts ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Xcts2 vcts vcts ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Ictr vdd vctr {ib}
Xctr1 vctr vctr ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Xctr2 vctr vctr ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Icte vdd vcte {ib}
Xcte1 vcte vcte ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Xcte2 vcte vcte ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4

* Start the servo capacitor at ground, node 3 at VCM
Ibl vdd ibl {ib}
Ibol vdd ibol {ib}
Cl n3l 0 {c3}
Xlow vdd 0 vcm n3l ibl ibol vctl vsl servo

* Start the servo capacitor at VDD, node 3 at VCM
Ibh vdd ibh {ib}
Iboh vdd iboh {ib}
Ch n3h 0 {c3}
Xhigh vdd 0 vcm n3h ibh iboh vcth vsh servo

* Step the input into node 3 from rest
Ibs vdd ibs {ib}
Ibos vdd ibos {ib}
Cs3 n3s 0 {c3}
Is 0 n3s pwl(0 0 10u {step * ib})
Xstep vdd 0 vcm n3s ibs ibos vcts vsstep servo

* Hold the stepped input from the start, for the rest after the step
Ibr vdd ibr {ib}
Ibor vdd ibor {ib}
Cr n3r 0 {c3}
Ir 0 n3r {step * ib}
Xrest vdd 0 vcm n3r ibr ibor vctr vsr servo

* Hold node 3 50 mV either side of VCM, so the integral stage drives vs to the clamp's edges
* Without the clamp vs runs to a rail here.
Ibu vdd ibu {ib}
Ibou vdd ibou {ib}
Vn3u n3u 0 {vcm + 50m}
Xupper vdd 0 vcm n3u ibu ibou vcte vsu servo
Ibd vdd ibd {ib}
Ibod vdd ibod {ib}
Vn3d n3d 0 {vcm - 50m}
Xlower vdd 0 vcm n3d ibd ibod vcte vsd servo

.ic v(vsl)=0 v(n3l)={vcm} v(vsh)={vdd} v(n3h)={vcm}
.tran 100u {tstop} 0 {tmax}

.control
set num_threads=1
run
let ib = v(ibv)[0]
let vcm = v(vcm)[0]
let vdd = v(vdd)[0]

* Take the rests from the operating point: no input, and the stepped input held
let rest = v(n3s)[0]
let rest_step = v(n3r)[0]
let rest_vs = v(vsstep)[0]
let rest_vs_step = v(vsr)[0]
let edge_high = v(vsu)[0]
let edge_low = v(vsd)[0]

* Find when each node 3 last leaves 1 mV of its rest
let error_low = abs(v(n3l) - rest)
let error_high = abs(v(n3h) - rest)
let error_step = abs(v(n3s) - rest_step)
meas tran low_s when error_low=1m cross=last
meas tran high_s when error_high=1m cross=last
meas tran step_s when error_step=1m cross=last

* Read how far each servo capacitor is from its rest 2 ms after the start
let gap_low = rest_vs - v(vsl)
let gap_high = v(vsh) - rest_vs
meas tran gap_low_v find gap_low at=2m
meas tran gap_high_v find gap_high at=2m

* Print the figures, and how far each node 3 ends from its rest
let last = length(time) - 1
let end_low_mv = 1e3 * error_low[last]
let end_high_mv = 1e3 * error_high[last]
let end_step_mv = 1e3 * error_step[last]
let peak_low_mv = 1e3 * vecmax(error_low)
let peak_high_mv = 1e3 * vecmax(error_high)
let peak_step_mv = 1e3 * vecmax(error_step)
let stop_ms = 1e3 * time[last]
let ib_na = 1e9 * ib
let rest_mv = 1e3 * (rest - vcm)
let rest_step_mv = 1e3 * (rest_step - vcm)
let rest_vs_mv = 1e3 * (rest_vs - vcm)
let rest_vs_step_mv = 1e3 * (rest_vs_step - vcm)
let edge_high_mv = 1e3 * (edge_high - vcm)
let edge_low_mv = 1e3 * (edge_low - vcm)
let low_ms = 1e3 * low_s
let high_ms = 1e3 * high_s
let step_ms = 1e3 * step_s
let gap_low_mv = 1e3 * gap_low_v
let gap_high_mv = 1e3 * gap_high_v
echo "ib_na = $&ib_na"
echo "stop_ms = $&stop_ms"
echo "rest_mv = $&rest_mv"
echo "rest_step_mv = $&rest_step_mv"
echo "rest_vs_mv = $&rest_vs_mv"
echo "rest_vs_step_mv = $&rest_vs_step_mv"
echo "return_low_ms = $&low_ms"
echo "return_high_ms = $&high_ms"
echo "return_step_ms = $&step_ms"
echo "edge_high_mv = $&edge_high_mv"
echo "edge_low_mv = $&edge_low_mv"
echo "gap_low_mv = $&gap_low_mv"
echo "gap_high_mv = $&gap_high_mv"
echo "end_low_mv = $&end_low_mv"
echo "end_high_mv = $&end_high_mv"
echo "end_step_mv = $&end_step_mv"
echo "peak_low_mv = $&peak_low_mv"
echo "peak_high_mv = $&peak_high_mv"
echo "peak_step_mv = $&peak_step_mv"
.endc
.end
