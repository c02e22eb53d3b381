* Servo gains, clamp edges and reach
.param ib=1.7n
.param vcm=0.7

* Feed the supplies and follow the thermal voltage
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vib ibv 0 {ib}
But ut 0 V = 8.617333262e-5 * (temper + 273.15)

* Bias the tail cascodes as the bank's bench does
* The diode is like a tail cascode of the output side, and its source sits 4.5 Ut above
* ground, where the tails' drains must sit.
Bts ts 0 V = 4.5 * v(ut)
Ict vdd vct {ib}
Xct1 vct vct ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Xct2 vct vct ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4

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

* Hold node 3 and vs by sources to read the gains
Ibo vdd ibo_ {ib}
Iboo vdd iboo {ib}
Vn3 n3o 0 {vcm}
Vvs vsrc 0 {vcm}
Rvs vsrc vso 1
Xopen vdd 0 vcm n3o ibo_ iboo vct vso servo

.control
set num_threads=1

* Every figure comes from operating points, because under the sign-off's compatibility mode
* every point of a DC sweep through this servo starts gmin stepping afresh

* Read gi and gp 1 mV either side of VCM, and g from the reference device
op
let value = v(ut)
set ut = "$&value"
let value = v(vcm)
set vcm = "$&value"
let value = v(ibv)
set ib = "$&value"
let value = abs(i(Vsup) - i(Vsdown)) / 4e-3
set g = "$&value"
let value = $vcm + 1m
set hi = "$&value"
let value = $vcm - 1m
set lo = "$&value"
alter Vn3 dc = $hi
op
let value = i(Vvs)
set ivs_up = "$&value"
let value = i(Vn3)
set in3_up = "$&value"
alter Vn3 dc = $lo
op
let value = (i(Vvs) - $ivs_up) / -2e-3
set gi = "$&value"
let value = (i(Vn3) - $in3_up) / 2e-3
set gp = "$&value"
let value = (i(Vn3) + $in3_up) / 2
set in3_rest = "$&value"

* Read go with vs 1 mV above VCM against the mean of the two points at VCM
alter Vn3 dc = $vcm
alter Vvs dc = $hi
op
let value = -(i(Vn3) - $in3_rest) / 1e-3
set go = "$&value"

* Free vs and drive node 3 50 mV off, so that the clamp holds vs at its edge
alter Rvs = 1e15
let value = $vcm + 50m
set off = "$&value"
alter Vn3 dc = $off
op
let value = v(vso)
set edge_hi = "$&value"
let value = $vcm - 50m
set off = "$&value"
alter Vn3 dc = $off
op
let value = v(vso)
set edge_lo = "$&value"

* Hold vs at each edge and read what the output stage carries there and gi, node 3 1 mV
* either side of VCM
alter Rvs = 1
alter Vvs dc = $edge_hi
alter Vn3 dc = $hi
op
let value = i(Vvs)
set ivs_up = "$&value"
let value = i(Vn3)
set in3_up = "$&value"
alter Vn3 dc = $lo
op
let gi_hi = ($ivs_up - i(Vvs)) / 2e-3
let carry_hi = abs(i(Vn3) + $in3_up) / 2
set gi_hi = "$&gi_hi"
set carry_hi = "$&carry_hi"
alter Vvs dc = $edge_lo
alter Vn3 dc = $hi
op
let value = i(Vvs)
set ivs_up = "$&value"
let value = i(Vn3)
set in3_up = "$&value"
alter Vn3 dc = $lo
op
let gi_lo = ($ivs_up - i(Vvs)) / 2e-3
let carry_lo = abs(i(Vn3) + $in3_up) / 2

* Print the figures against the unit counts' shares of g (gi 2/29, gp 1/29, go 1.1)
* min(a, b) is (a + b - |a - b|) / 2
let gi_err_pct = 100 * ($gi / ($g * 2 / 29) - 1)
let gp_err_pct = 100 * ($gp / ($g / 29) - 1)
let go_err_pct = 100 * ($go / ($g * 1.1) - 1)
let reach_pct = 100 * ($carry_hi + carry_lo - abs($carry_hi - carry_lo)) / 2 / $ib
let gi_edge_pct = 100 * ($gi_hi + gi_lo - abs($gi_hi - gi_lo)) / 2 / $gi
let edge_hi_mv = 1e3 * ($edge_hi - $vcm)
let edge_lo_mv = 1e3 * ($vcm - $edge_lo)
let g_ns = 1e9 * $g
echo "g_ns = $&g_ns"
echo "gi_err_pct = $&gi_err_pct"
echo "gp_err_pct = $&gp_err_pct"
echo "go_err_pct = $&go_err_pct"
echo "reach_pct = $&reach_pct"
echo "edge_hi_mv = $&edge_hi_mv"
echo "edge_lo_mv = $&edge_lo_mv"
echo "gi_edge_pct = $&gi_edge_pct"
.endc
.end
