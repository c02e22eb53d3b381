* Mirror pole of 64 um2 lvt mirrors at the biquad's weak-inversion currents
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option temp=27
.param side=5.3n w=8 l=8

Vdd vdd 0 1.2
Vcm cm 0 0.6

* diodes and copies, every copy drain held at VCM
.subckt pdiode d vdd
Xd d d vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
.ends
.subckt pcopy d vdd out
Xc out d vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
.ends
.subckt ndiode d
Xd d d 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
.ends
.subckt ncopy d out
Xc out d 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
.ends

* OTA1 pfet load, 2 gates
Xp2d p2 vdd pdiode
Xp2c p2 vdd o_p2 pcopy
Vp2 o_p2 cm 0
Ip2 p2 0 dc {side} ac 1

* OTA2 pfet load, 4 gates
Xp4d p4 vdd pdiode
Xp4c1 p4 vdd o_p4 pcopy
Xp4c2 p4 vdd cm pcopy
Xp4c3 p4 vdd cm pcopy
Vp4 o_p4 cm 0
Ip4 p4 0 dc {side} ac 1

* Q OTA pfet load, 4 gates, side current side/2 (Q = 2) and side/8 (Q = 8)
Xq2d q2 vdd pdiode
Xq2c1 q2 vdd o_q2 pcopy
Xq2c2 q2 vdd cm pcopy
Xq2c3 q2 vdd cm pcopy
Vq2 o_q2 cm 0
Iq2 q2 0 dc {side/2} ac 1
Xq8d q8 vdd pdiode
Xq8c1 q8 vdd o_q8 pcopy
Xq8c2 q8 vdd cm pcopy
Xq8c3 q8 vdd cm pcopy
Vq8 o_q8 cm 0
Iq8 q8 0 dc {side/8} ac 1

* nfet turn-around, 2 gates
Xn2d n2 ndiode
Xn2c n2 o_n2 ncopy
Vn2 cm o_n2 0
In2 vdd n2 dc {side} ac 1

* single gates driven from DC-only diodes, drains at VCM
Xpref pref vdd pdiode
Ipref pref 0 {side}
Epg pg1 0 pref 0 1
Vpg pg pg1 dc 0 ac 1
Xpg cm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
Xnref nref ndiode
Inref vdd nref {side}
Eng ng1 0 nref 0 1
Vng ng ng1 dc 0 ac 1
Xng cm ng 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}

* long pfet of the loads (W/L = 0.1)
Xlref lref lref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
Ilref lref 0 {side}
Elg lg1 0 lref 0 1
Vlg lg lg1 dc 0 ac 1
Xlg cm lg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20

.control
set num_threads=1
op
let gm_p = @m.xp2d.xd.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e9
let gm_n = @m.xn2d.xd.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e9
let cgg_op_p = @m.xpg.msky130_fd_pr__pfet_01v8_lvt[cgg] * 1e15
let cgg_op_n = @m.xng.msky130_fd_pr__nfet_01v8_lvt[cgg] * 1e15
let ut = 1.380649e-23 * 300.15 / 1.602177e-19
let n_p = @m.xp2d.xd.msky130_fd_pr__pfet_01v8_lvt[id] * 1e9 / (gm_p * ut)
let n_n = @m.xn2d.xd.msky130_fd_pr__nfet_01v8_lvt[id] * 1e9 / (gm_n * ut)
echo "pfet_diode_gm_ns = $&gm_p"
echo "nfet_diode_gm_ns = $&gm_n"
echo "pfet_n = $&n_p"
echo "nfet_n = $&n_n"
echo "pfet_cgg_op_ff = $&cgg_op_p"
echo "nfet_cgg_op_ff = $&cgg_op_n"

ac lin 1 5k 5k
let w0 = 2 * pi * 5e3
let cgg_p = abs(imag(i(Vpg))) / w0 * 1e15
let cgg_n = abs(imag(i(Vng))) / w0 * 1e15
echo "pfet_cgg_ac_ff = $&cgg_p"
let cgg_l = abs(imag(i(Vlg))) / w0 * 1e15
echo "nfet_cgg_ac_ff = $&cgg_n"
echo "pfet_long_cgg_ac_ff = $&cgg_l"

* node admittance and copy phase of each mirror
foreach m p2 p4 q2 q8 n2
  let y = 1 / v($m)
  let cnode = abs(imag(y)) / w0 * 1e15
  let gnode = abs(real(y)) * 1e9
  let fp = gnode / (2 * pi * cnode) * 1e6
  let r = i(V$m)
  let lag = abs(atan(imag(r) / real(r)))
  echo "mirror_{$m}_gm_ns = $&gnode"
  echo "mirror_{$m}_cnode_ff = $&cnode"
  echo "mirror_{$m}_pole_hz = $&fp"
  echo "mirror_{$m}_lag_rad = $&lag"
end
.endc
.end
