* Servo loop impedance on node 3 against its gains
.param ib=10.6n
.param vcm=0.7
.param c3=5p

* Feed the supplies and follow the thermal voltage
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vib ibv 0 {ib}
Vc3 c3v 0 {c3}
But ut 0 V = 8.617333262e-5 * (temper + 273.15)
Bts ts 0 V = 4.5 * v(ut)

* Bias the tail cascodes as the bank's bench does, one pair of diodes for each servo
* Each servo takes its own vct line, so no AC current couples one instance into another.
Ictg vdd vctg {ib}
Xctg1 vctg vctg ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Xctg2 vctg vctg ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Ictn vdd vctn {ib}
Xctn1 vctn vctn ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Xctn2 vctn vctn ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Ictl vdd vctl {ib}
Xctl1 vctl vctl ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Xctl2 vctl vctl ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4

* Take g = ibias/(2 n Ut) from a lone main input device at ibias, gm from two copies 1 mV apart
Iref sref 0 {ib}
Xmain dref vcm sref 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=2
Eref drefx 0 sref 0 1
Vdref dref drefx 0.15
Esrc srcx 0 sref 0 1
Edrn drnx 0 sref 0 1
Vdrn drn drnx 0.15
Bup gup 0 V = v(vcm) + 1m
Bdown gdown 0 V = v(vcm) - 1m
Vsup sup srcx 0
Vsdown sdown srcx 0
Xup drn gup sup 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=2
Xdown drn gdown sdown 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=2

* Hold node 3 and drive vs, for the gains and the capacitance on vs
Ibg vdd ibg {ib}
Ibog vdd ibog {ib}
Vn3g n3g 0 {vcm}
Vvsg vsg 0 dc {vcm} ac 1
Xgain vdd 0 vcm n3g ibg ibog vctg vsg servo

* Hold vs and drive node 3, for the servo's own capacitance on node 3
Ibn vdd ibn {ib}
Ibon vdd ibon {ib}
Vn3n n3n 0 dc {vcm} ac 1
Vvsn vsn 0 {vcm}
Xnode vdd 0 vcm n3n ibn ibon vctn vsn servo

* One unit of the servo capacitor at VCM
Vunit unit 0 dc {vcm} ac 1
Xunit 0 unit 0 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=20

* Close the loop on C at node 3 and put a unit AC current into it
Ibl vdd ibl {ib}
Ibol vdd ibol {ib}
C3 n3l 0 {c3}
Iac 0 n3l dc 0 ac 1
Xloop vdd 0 vcm n3l ibl ibol vctl vsl servo

.control
set num_threads=1
op
let value = v(ut)
set ut = "$&value"
let value = v(vcm)
set vcm = "$&value"
let value = v(ibv)
set ib = "$&value"
let value = v(c3v)
set c3 = "$&value"
let value = abs(i(Vsup) - i(Vsdown)) / 4e-3
set g = "$&value"
let value = 1e3 * (v(n3l) - v(vcm))
set rest_mv = "$&value"

* Read the gains at 10 mHz, node 3 inside and vs outside
ac lin 1 10m 10m
let value = real(i(Vvsn))
set gi = "$&value"
let value = -real(i(Vn3n))
set gp = "$&value"
let value = -real(i(Vn3g))
set go = "$&value"

* Read the capacitances at 10 Hz, where each held node's current is almost all reactive
ac lin 1 10 10
let value = abs(imag(i(Vvsg))) / (2 * pi * 10)
set cvs = "$&value"
let value = abs(imag(i(Vn3n))) / (2 * pi * 10)
set cn3 = "$&value"
let value = abs(imag(i(Vunit))) / (2 * pi * 10)
set cunit = "$&value"

* Sweep the loop's impedance and find its peak and half-power edges
* Node 3 alone looks like a parallel resonator, so the phase of V3/I crosses zero at the peak.
ac dec 100 1 10k
let z = vm(n3l)
let zpeak = vecmax(z)
let zedge = zpeak / sqrt(2)
meas ac fc_hz when vp(n3l)=0 fall=1
meas ac flo_hz when z=zedge rise=1
meas ac fhi_hz when z=zedge fall=last

* Read the gains at the peak against their DC values
let yi = i(Vvsn) / $gi
let yo = -i(Vn3g) / $go
let yp = -i(Vn3n) / $gp
meas ac gi_ratio find vm(yi) at=$&fc_hz
meas ac gi_phase find vp(yi) at=$&fc_hz
meas ac go_ratio find vm(yo) at=$&fc_hz
meas ac go_phase find vp(yo) at=$&fc_hz
meas ac gp_ratio find vm(yp) at=$&fc_hz

* Print the figures
let g_ns = 1e9 * $g
let f0_hz = $g / (2 * pi * $c3)
let gi_ns = 1e9 * $gi
let gp_ns = 1e9 * $gp
let go_ns = 1e9 * $go
let cvs_pf = 1e12 * $cvs
let cn3_pf = 1e12 * $cn3
let cunit_pf = 1e12 * $cunit
let c3_pf = 1e12 * $c3
let zpeak_gohm = 1e-9 * zpeak
let rest_mv = $rest_mv
let ib_na = 1e9 * $ib
echo "ib_na = $&ib_na"
echo "g_ns = $&g_ns"
echo "f0_hz = $&f0_hz"
echo "gi_ns = $&gi_ns"
echo "gp_ns = $&gp_ns"
echo "go_ns = $&go_ns"
echo "c3_pf = $&c3_pf"
echo "cvs_pf = $&cvs_pf"
echo "cn3_pf = $&cn3_pf"
echo "cunit_pf = $&cunit_pf"
echo "rest_mv = $&rest_mv"
echo "zpeak_gohm = $&zpeak_gohm"
.endc
.end
