Translinear loops with one shared raised source, Q law over the Q and tuning sweeps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param wd=16 ld=4

* grounded output, iref on the raised partner of the shared ibias diode (four loop devices and a sink)
.subckt grounded_out vdd ib iq iref out
X1 va va 0 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
X2 d2 va vx 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
X3 vb vb vx 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
X4 out vb 0 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
X5 vx d2 0 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
B1 vdd va i = v(ib)
B2 vdd d2 i = v(iref)
B3 vdd vb i = v(iq)
.ends

* raised output, iref and ibias on the grounded diodes, iq and the output on the raised pair
* the output unit carries half the tail current, the turn-around restores the factor 2
.subckt raised_out vdd ib iq iref out
X1 va va 0 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
Xr vr vr 0 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
Xq1 dq vr vx 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
Xq2 dq vr vx 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
Xo1 out va vx 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
* a narrow sink lifts dq so that the iq device stays saturated at the lowest iq
X5 vx dq 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=8
B1 vdd va i = v(ib)
B2 vdd vr i = v(iref)
B3 vdd dq i = v(iq)
.ends

* raised ibias, iref and iq on the grounded diodes, an ibias copy and the output on the raised pair
.subckt raised_ibias vdd ib iq iref out
Xr vr vr 0 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
Xq vq vq 0 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
Xb1 db vr vx 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
Xb2 db vr vx 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
Xo1 out vq vx 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
X5 vx db 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=8
B1 vdd db i = v(ib)
B2 vdd vr i = v(iref)
B3 vdd vq i = v(iq)
.ends

Vdd vdd 0 1.2
Vbias ib 0 10.6n
Vq iq 0 20n
Vref iref 0 40n

Xc vdd ib iq iref oc grounded_out
Voc oc_h 0 0.6
Vc oc_h oc 0
Xd vdd ib iq iref od raised_out
Vod od_h 0 0.8
Vd od_h od 0
Xe vdd ib iq iref oe raised_ibias
Voe oe_h 0 0.8
Ve oe_h oe 0

.control
set num_threads=1

* Q is proportional to ibias over the loop output, so the q vectors hold Q in relative units
let qc = vector(6)
let qd = vector(6)
let tc = vector(6)
let td = vector(6)
let qe = vector(6)
let te = vector(6)
let xc = vector(6)
let xd = vector(6)
foreach t -20 27 85
  option temp=$t
  echo "temp = $t"

  * Q sweep at the 5 kHz main bias, 48 nA first for the q_low end
  alter Vbias dc = 10.6n
  let k = 0
  foreach iqv 48n 40n 20n 10n 5n 2.5n
    alter Vq dc = $iqv
    op
    let qc[k] = v(ib)/i(Vc)
    let qd[k] = v(ib)/i(Vd)/2
    let qe[k] = v(ib)/i(Ve)/2
    let xc[k] = v(xc.vx)*1000
    let xd[k] = v(xd.vx)*1000
    let k = k + 1
  end
  let sc = qc[2,5]/qc[1,4]
  let sd = qd[2,5]/qd[1,4]
  let hc = vecmax(abs(sc - 2))/2*100
  let hd = vecmax(abs(sd - 2))/2*100
  let lawd = qd[1]
  let se = qe[2,5]/qe[1,4]
  let he = vecmax(abs(se - 2))/2*100
  echo "grounded_out_step_ratios = $&sc"
  echo "grounded_out_halving_err_pct = $&hc"
  echo "grounded_out_vx_mv = $&xc"
  echo "raised_out_step_ratios = $&sd"
  echo "raised_out_halving_err_pct = $&hd"
  echo "raised_out_vx_mv = $&xd"
  echo "raised_out_q_rel_at_iq40 = $&lawd"
  echo "raised_ibias_step_ratios = $&se"
  echo "raised_ibias_halving_err_pct = $&he"

  * tuning sweep at iq = 20 nA
  alter Vq dc = 20n
  let k = 0
  foreach ibv 1.5n 2.5n 5n 10.6n 20n 30n
    alter Vbias dc = $ibv
    op
    let tc[k] = v(ib)/i(Vc)
    let td[k] = v(ib)/i(Vd)/2
    let te[k] = v(ib)/i(Ve)/2
    let k = k + 1
  end
  let dc = vecmax(abs(tc/tc[3] - 1))*100
  let dd = vecmax(abs(td/td[3] - 1))*100
  let de = vecmax(abs(te/te[3] - 1))*100
  echo "grounded_out_q_rel_tune = $&tc"
  echo "grounded_out_q_tune_dev_pct = $&dc"
  echo "raised_out_q_rel_tune = $&td"
  echo "raised_out_q_tune_dev_pct = $&dd"
  echo "raised_ibias_q_tune_dev_pct = $&de"
end
.endc
.end
