Stacked four-nfet translinear loop, Q law over the Q and tuning sweeps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param wd=16 ld=4

* ideal sinks stand in for the input copies that a real loop needs
.subckt stack vdd i1 i2 i3 out
X1 vc va 0 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
X2 vdd vc va 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
X4 vdd vc vb 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
X3 out vb 0 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
B1 vdd vc i = v(i1)
B2 va 0 i = v(i2)
B3 vb 0 i = v(i3)
.ends

Vdd vdd 0 1.2
Vbias ib 0 10.6n
Vq iq 0 20n
Vref iref 0 40n

* a: ibias on the grounded left device, iq and iref on the followers
Xa vdd ib iq iref oa stack
Voa oa_h 0 0.6
Va oa_h oa 0
* b: iq on the grounded left device, ibias and iref on the followers
Xb vdd iq ib iref ob stack
Vob ob_h 0 0.6
Vb ob_h ob 0

.control
set num_threads=1

* Q is proportional to ibias over the loop output, so the q vectors hold Q in relative units
let qa = vector(5)
let qb = vector(5)
let ta = vector(6)
let tb = vector(6)
foreach t -20 27 85
  option temp=$t

  * halving series at the 5 kHz main bias
  alter Vbias dc = 10.6n
  let k = 0
  foreach iqv 40n 20n 10n 5n 2.5n
    alter Vq dc = $iqv
    op
    let qa[k] = v(ib)/i(Va)
    let qb[k] = v(ib)/i(Vb)
    let k = k + 1
  end
  let ha = abs(qa[1,4]/qa[0,3] - 2)/2*100
  let hb = abs(qb[1,4]/qb[0,3] - 2)/2*100
  let ha_max = vecmax(ha)
  let hb_max = vecmax(hb)
  let ra = qa[4]/qa[0]
  let rb = qb[4]/qb[0]
  let sa = qa[1,4]/qa[0,3]
  let sb = qb[1,4]/qb[0,3]
  echo "temp = $t"
  echo "stack_a_step_ratios = $&sa"
  echo "stack_b_step_ratios = $&sb"
  echo "stack_a_q16_over_q1 = $&ra"
  echo "stack_a_halving_err_pct = $&ha_max"
  echo "stack_b_q16_over_q1 = $&rb"
  echo "stack_b_halving_err_pct = $&hb_max"

  * tuning sweep at iq = 20 nA
  alter Vq dc = 20n
  let k = 0
  foreach ibv 1.5n 2.5n 5n 10.6n 20n 30n
    alter Vbias dc = $ibv
    op
    let ta[k] = v(ib)/i(Va)
    let tb[k] = v(ib)/i(Vb)
    let k = k + 1
  end
  let da = vecmax(abs(ta/ta[3] - 1))*100
  let db = vecmax(abs(tb/tb[3] - 1))*100
  echo "stack_a_q_tune_dev_pct = $&da"
  echo "stack_b_q_tune_dev_pct = $&db"
end
.endc
.end
