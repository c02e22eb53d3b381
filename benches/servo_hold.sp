* Servo holding node 3 against its leaks and a DC input
.param ib=1.7n
.param vcm=0.7
.param leak=10p

* Feed the supplies and follow the thermal voltage
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vib ibv 0 {ib}
But ut 0 V = 8.617333262e-5 * (temper + 273.15)

* Bias the tail cascodes as the bank's bench does
Bts ts 0 V = 4.5 * v(ut)
Ict vdd vct {ib}
Xct1 vct vct ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Xct2 vct vct ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4

* Close the loop on node 3, with a leak onto vs and a DC input into node 3
Ibh vdd ibh {ib}
Iboh vdd iboh {ib}
* The sweeps scale the leak by v(leakscale) and the input by v(drive), in units of ibias
Vleakscale leakscale 0 0
Vdrive drive 0 0
Bleak 0 vsh I = v(leakscale) * {leak}
Bin 0 n3h I = v(drive) * {ib}
Xhold vdd 0 vcm n3h ibh iboh vct vsh servo

.control
set num_threads=1

* Hold node 3 against -0.76 ibias, none and 0.76 ibias, with the leak drawn out and then
* pushed in. 0.76 ibias is the servo's whole need (finding P9), AP's 0.4 ibias included.
* Six points only, because under the sign-off's compatibility mode every point of a DC sweep
* through this servo starts gmin stepping afresh.
dc Vdrive -0.76 0.76 0.76 Vleakscale -1 1 2
let ut = v(ut)[0]
let vcm = v(vcm)[0]
let v3 = v(n3h) - vcm
let vs = v(vsh) - vcm
let points = length(v3)

* Read the least room of the saturated devices with no input
let room = vector(20)
let room[0] = v(ibh)[1] - v(xhold.diode_m1)[1]
let room[1] = v(xhold.diode_m1)[1]
let room[2] = v(xhold.integral_tail_m1)[1]
let room[3] = v(xhold.it)[1] - v(xhold.integral_tail_m1)[1]
let room[4] = v(xhold.im)[1] - v(xhold.it)[1]
let room[5] = v(vsh)[1] - v(xhold.it)[1]
let room[6] = v(vdd)[1] - v(vsh)[1]
let room[7] = v(xhold.output_diode_m1)[1]
let room[8] = v(iboh)[1] - v(xhold.output_diode_m1)[1]
let room[9] = v(xhold.output_tail_m1)[1]
let room[10] = v(xhold.ot)[1] - v(xhold.output_tail_m1)[1]
let room[11] = v(n3h)[1] - v(xhold.ot)[1]
let room[12] = v(vdd)[1] - v(n3h)[1]
let room[13] = v(xhold.output_sink_m1)[1]
let room[14] = v(xhold.lr)[1] - v(xhold.output_sink_m1)[1]
let room[15] = v(xhold.proportional_tail_m1)[1]
let room[16] = v(xhold.pt)[1] - v(xhold.proportional_tail_m1)[1]
let room[17] = v(n3h)[1] - v(xhold.pt)[1]
let room[18] = v(xhold.proportional_sink_m1)[1]
let room[19] = v(xhold.lr)[1] - v(xhold.proportional_sink_m1)[1]
let room_ut = vecmin(room) / ut

* Points 1 and 4 have no input, the others carry 0.76 ibias
let window_mv = 1e3 * abs(v3[1])
if abs(v3[4]) > abs(v3[1])
  let window_mv = 1e3 * abs(v3[4])
end
let carry_mv = 1e3 * vecmax(abs(v3))
let vs_pull_mv = 1e3 * vs[0]
let vs_push_mv = 1e3 * vs[2]

* Print the figures, none if the sweep did not give its 6 points
if points = 6
  echo "window_mv = $&window_mv"
  echo "carry_mv = $&carry_mv"
  echo "vs_push_mv = $&vs_push_mv"
  echo "vs_pull_mv = $&vs_pull_mv"
  echo "room_ut = $&room_ut"
else
  echo "the input sweep gave $&points points, not 6"
end
.endc
.end
