* Behavioural biquad with a single-pole lag on each OTA
.param tau=6.283185307179586 c=5p f0=5k g={tau*f0*c} q=2 gb={g/q}
.param fp1=68.22k fp2=33.75k fq2=17.95k fq8=4.954k fp3={q < 4 ? fq2 : fq8}
.param lag1=1 lag2=1 lag3=1

* integrator nodes
C1 1 0 {c}
C2 2 0 {c}
C3 3 0 {c}
R1 1 0 1e15
R3 3 0 1e15

* lag of each OTA, unity gain into 1 ohm
G1 0 x1 1 0 1
Rx1 x1 0 1
Cx1 x1 0 {lag1/(tau*fp1) + 1e-15}
G2 0 x2 2 0 1
Rx2 x2 0 1
Cx2 x2 0 {lag2/(tau*fp2) + 1e-15}
G3 0 x3 3 0 1
Rx3 x3 0 1
Cx3 x3 0 {lag3/(tau*fp3) + 1e-15}

* node equations: C1 V1' = -g2 V2 + g3 V3, C2 V2' = g1 V1, C3 V3' = g2 V2 - g3 V3
Ga 1 0 x2 0 {g}
Gb 0 1 x3 0 {gb}
Gc 0 2 x1 0 {g}
Gd 0 3 x2 0 {g}
Ge 3 0 x3 0 {gb}

.ic v(2)=1 v(1)=0 v(3)=0 v(x1)=0 v(x2)=0 v(x3)=0
.options reltol=1e-6 abstol=1e-18 vntol=1e-12

.control
set num_threads=1

* ring from V2 = 1 V and read the decrement over two cycles
foreach qq 2 8
  foreach l12 0 1
    foreach l3 0 1
      alterparam q = $qq
      alterparam lag1 = $l12
      alterparam lag2 = $l12
      alterparam lag3 = $l3
      reset
      tran 1u 3m 0 1u uic
      meas tran ta when v(2)=0 rise=3
      meas tran tb when v(2)=0 rise=4
      meas tran tc when v(2)=0 rise=5
      meas tran td when v(2)=0 rise=6
      meas tran aa max v(2) from=$&ta to=$&tb
      meas tran ac max v(2) from=$&tc to=$&td
      let delta = ln(aa / ac) / 2
      let qread = sqrt(4 * pi^2 + delta^2) / (2 * delta)
      let fring = 1 / (tb - ta)
      let fnat = fring / sqrt(1 - 1 / (4 * qread^2))
      echo "lag_q{$qq}_loop{$l12}_qota{$l3}_q = $&qread"
      echo "lag_q{$qq}_loop{$l12}_qota{$l3}_f0_hz = $&fnat"
      destroy all
    end
  end
end
.endc
.end
