* Transconductor bank DC figures
.param ib=11n
.param vcm=0.7

* Feed the supplies and the bias current
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias vdd ib {ib}

* Split the input about the common mode, which Vcmstep can move
Vdiff vd 0 0
Vcmstep vc 0 0
Binp inp 0 V = v(vcm) + v(vc) + v(vd) / 2
Binn inn 0 V = v(vcm) + v(vc) - v(vd) / 2

* Bias the cascode gates from diodes of the cascodes' own size
* Each diode carries ib with its source where the cascode's source must sit, so the gate
* voltage follows corner, temperature and body effect. The nfet diode's source is set in the
* control section to 4 Ut above the pair's common source.
Vns ns 0 0.45
Icn vdd vcn {ib}
Xcn1 vcn vcn ns 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
Xcn2 vcn vcn ns 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
Vps vdd ps 0.2
Icp vcp 0 {ib}
Xcp1 vcp vcp ps vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
Xcp2 vcp vcp ps vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1

* The tail cascodes' diode is like the shared diode's cascode, and its source sits 4.5 Ut
* above ground, where the tails' drains must sit.
Bts ts 0 V = 4.5 * v(ut)
Ict vdd vct {ib}
Xct1 vct vct ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Xct2 vct vct ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4

* Follow the thermal voltage at the run's temperature
But ut 0 V = 8.617333262e-5 * (temper + 273.15)

* Hold every output of the bank at the common mode
Xdut vdd 0 vcn vcp vct ib inp inn outp1 outp2 outn1 outn2 mo_ota
Vp1 outp1 vcm 0
Vp2 outp2 vcm 0
Vn1 outn1 vcm 0
Vn2 outn2 vcm 0

.control
set num_threads=1

* Lift the nfet diode's source to 4 Ut above the pair's common source
* The lift stays fixed through the sweeps, as a bias line would. Read back from the pair's
* source during a sweep, it made ngspice fall back to gmin stepping at every point.
op
let lift = v(xdut.s1) + 4 * v(ut)
alter Vns dc = $&lift
op
let lift = v(xdut.s1) + 4 * v(ut)
alter Vns dc = $&lift

* Read the gate drive of the diodes and the cascodes' room at balance
op
let ib_a = @Ibias[dc]
set ib_s = "$&ib_a"
let drive_ib = v(ib) / v(ut)
let drive_x = (v(vdd) - v(xdut.x)) / v(ut)
let drive_ut = (drive_ib + drive_x - abs(drive_ib - drive_x)) / 2
let ncascode_room = (v(vcm) - v(xdut.da1)) / v(ut)
let pcascode_room = (v(xdut.la1) - v(vcm)) / v(ut)
let tail_vds = v(xdut.t1) / v(ut)
let tail_cascode = (v(xdut.s1) - v(xdut.t1)) / v(ut)
let tail_room = (tail_vds + tail_cascode - abs(tail_vds - tail_cascode)) / 2
let diode_cascode = (v(ib) - v(xdut.z)) / v(ut)
let source_v = v(xdut.s1)
let vcn_v = v(vcn)
let vcp_v = v(vcp)
let vct_v = v(vct)
echo "drive_ut = $&drive_ut"
echo "drive_ib_ut = $&drive_ib"
echo "drive_x_ut = $&drive_x"
echo "ncascode_room_ut = $&ncascode_room"
echo "pcascode_room_ut = $&pcascode_room"
echo "tail_room_ut = $&tail_room"
echo "tail_vds_ut = $&tail_vds"
echo "tail_cascode_room_ut = $&tail_cascode"
echo "diode_cascode_room_ut = $&diode_cascode"
echo "source_v = $&source_v"
echo "vcn_v = $&vcn_v"
echo "vcp_v = $&vcp_v"
echo "vct_v = $&vct_v"

* Take the large-signal current at the ends of the input range
* Past about 35 mV every point needs gmin stepping under sign-off, so these steps are coarse.
dc Vdiff -100m 100m 20m
let end_p1 = 100 * i(Vp1)[10] / $ib_s
let end_p2 = 100 * i(Vp2)[10] / $ib_s
let end_n1 = -100 * i(Vn1)[10] / $ib_s
let end_n2 = -100 * i(Vn2)[10] / $ib_s
echo "full_scale_pct = $&end_p1"
echo "full_scale_pct = $&end_p2"
echo "full_scale_pct = $&end_n1"
echo "full_scale_pct = $&end_n2"

* Sweep the differential input finely about balance
dc Vdiff -30m 30m 0.1m

* Take each output's slope, negated for an inverting output
let slope_p1 = deriv(i(Vp1))
let slope_p2 = deriv(i(Vp2))
let slope_n1 = -deriv(i(Vn1))
let slope_n2 = -deriv(i(Vn2))
meas dc gm_p1 find slope_p1 at=0
meas dc gm_p2 find slope_p2 at=0
meas dc gm_n1 find slope_n1 at=0
meas dc gm_n2 find slope_n2 at=0
meas dc out_p1 find i(Vp1) at=0
meas dc out_p2 find i(Vp2) at=0
meas dc out_n1 find i(Vn1) at=0
meas dc out_n2 find i(Vn2) at=0

* Find where the first slope falls 1 % below its value at balance
* The least ratio over the outputs is formed pairwise, and every point where it is still
* above 0.99 is pushed out of reach before the smallest |vd| is taken.
let ratio_p1 = slope_p1 / gm_p1
let ratio_p2 = slope_p2 / gm_p2
let ratio_n1 = slope_n1 / gm_n1
let ratio_n2 = slope_n2 / gm_n2
let least_p = (ratio_p1 + ratio_p2 - abs(ratio_p1 - ratio_p2)) / 2
let least_n = (ratio_n1 + ratio_n2 - abs(ratio_n1 - ratio_n2)) / 2
let least = (least_p + least_n - abs(least_p - least_n)) / 2
let reach = abs(v(vd)) + 1 * (least ge 0.99)
let linear_mv = 1e3 * vecmin(reach)

* Print gm and its spread
let gm_mean = (gm_p1 + gm_p2 + gm_n1 + gm_n2) / 4
let dev_p1 = abs(gm_p1 / gm_mean - 1)
let dev_p2 = abs(gm_p2 / gm_mean - 1)
let dev_n1 = abs(gm_n1 / gm_mean - 1)
let dev_n2 = abs(gm_n2 / gm_mean - 1)
let dev_p = (dev_p1 + dev_p2 + abs(dev_p1 - dev_p2)) / 2
let dev_n = (dev_n1 + dev_n2 + abs(dev_n1 - dev_n2)) / 2
let gm_spread_pct = 100 * (dev_p + dev_n + abs(dev_p - dev_n)) / 2
let gm_ns_p1 = 1e9 * gm_p1
let gm_ns_p2 = 1e9 * gm_p2
let gm_ns_n1 = 1e9 * gm_n1
let gm_ns_n2 = 1e9 * gm_n2
echo "gm_ns = $&gm_ns_p1"
echo "gm_ns = $&gm_ns_p2"
echo "gm_ns = $&gm_ns_n1"
echo "gm_ns = $&gm_ns_n2"
echo "gm_outp1_ns = $&gm_ns_p1"
echo "gm_outp2_ns = $&gm_ns_p2"
echo "gm_outn1_ns = $&gm_ns_n1"
echo "gm_outn2_ns = $&gm_ns_n2"
echo "gm_spread_pct = $&gm_spread_pct"

* Print each output's current at balance over ib
let offset_p1 = 100 * out_p1 / $ib_s
let offset_p2 = 100 * out_p2 / $ib_s
let offset_n1 = 100 * out_n1 / $ib_s
let offset_n2 = 100 * out_n2 / $ib_s
echo "offset_pct = $&offset_p1"
echo "offset_pct = $&offset_p2"
echo "offset_pct = $&offset_n1"
echo "offset_pct = $&offset_n2"
echo "offset_outp1_pct = $&offset_p1"
echo "offset_outp2_pct = $&offset_p2"
echo "offset_outn1_pct = $&offset_n1"
echo "offset_outn2_pct = $&offset_n2"
echo "linear_mv = $&linear_mv"

* Keep gm for the conductance ratios, which are taken in other plots
set gm_p1_s = "$&gm_p1"
set gm_p2_s = "$&gm_p2"
set gm_n1_s = "$&gm_n1"
set gm_n2_s = "$&gm_n2"

* Step each output alone about the common mode
* An output's current falls as its voltage rises, so the conductance is the negated slope.
dc Vp1 -10m 10m 10m
let gout_p1 = 100 * (i(Vp1)[0] - i(Vp1)[2]) / (20m * $gm_p1_s)
echo "gout_pct = $&gout_p1"
echo "gout_outp1_pct = $&gout_p1"
dc Vp2 -10m 10m 10m
let gout_p2 = 100 * (i(Vp2)[0] - i(Vp2)[2]) / (20m * $gm_p2_s)
echo "gout_pct = $&gout_p2"
echo "gout_outp2_pct = $&gout_p2"
dc Vn1 -10m 10m 10m
let gout_n1 = 100 * (i(Vn1)[0] - i(Vn1)[2]) / (20m * $gm_n1_s)
echo "gout_pct = $&gout_n1"
echo "gout_outn1_pct = $&gout_n1"
dc Vn2 -10m 10m 10m
let gout_n2 = 100 * (i(Vn2)[0] - i(Vn2)[2]) / (20m * $gm_n2_s)
echo "gout_pct = $&gout_n2"
echo "gout_outn2_pct = $&gout_n2"

* Step both inputs together about the common mode
* Each output's change is taken over its own gm, unsigned, because the leak of either sign
* moves an integrator node alike.
dc Vcmstep -10m 10m 10m
let leak_p1 = 100 * abs(i(Vp1)[2] - i(Vp1)[0]) / (20m * $gm_p1_s)
let leak_p2 = 100 * abs(i(Vp2)[2] - i(Vp2)[0]) / (20m * $gm_p2_s)
let leak_n1 = 100 * abs(i(Vn1)[2] - i(Vn1)[0]) / (20m * $gm_n1_s)
let leak_n2 = 100 * abs(i(Vn2)[2] - i(Vn2)[0]) / (20m * $gm_n2_s)
let leak_p = (leak_p1 + leak_p2 + abs(leak_p1 - leak_p2)) / 2
let leak_n = (leak_n1 + leak_n2 + abs(leak_n1 - leak_n2)) / 2
let leak_pct = (leak_p + leak_n + abs(leak_p - leak_n)) / 2
echo "leak_pct = $&leak_pct"
echo "leak_outp1_pct = $&leak_p1"
echo "leak_outp2_pct = $&leak_p2"
echo "leak_outn1_pct = $&leak_n1"
echo "leak_outn2_pct = $&leak_n2"
.endc
.end
