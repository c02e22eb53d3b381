Ideal biquad with the measured g1-g2 loop lag, BP Q at Q of 4 and 8
* behavioural elements only: g = 2 pi 5 kHz 5 pF, BP mode from in1

.param c = 5p
.param g = {2*3.14159265*5e3*c}
.param qset = 4
.param lag = 0.0245
.param rlag = 1meg
* each of the two integrators carries half of the loop lag as a pole at f0/(lag/2)
.param clag = {lag/2/(2*3.14159265*5e3*rlag)}

Iin 0 n3 dc 0 ac 1
C1 n1 0 {c}
C2 n2 0 {c}
C3 n3 0 {c}
E1 l1i 0 n1 0 1
R1 l1i l1 {rlag}
Cl1 l1 0 {clag}
E2 l2i 0 n2 0 1
R2 l2i l2 {rlag}
Cl2 l2 0 {clag}
* into node 2: +g1 V1, into node 1: -g2 V2 + g3 V3, into node 3: +g2 V2 - g3 V3
G1 0 n2 l1 0 {g}
G2 n1 0 l2 0 {g}
G3 0 n1 n3 0 {g/qset}
G4 0 n3 l2 0 {g}
G5 n3 0 n3 0 {g/qset}
Rdc1 n1 0 1e15
Rdc3 n3 0 1e15
* BP output current g2 V2 - g3 V3 as a voltage
Bout o 0 v = {g}*v(l2) - {g}/{qset}*v(n3)

.control
set num_threads=1
let qs = vector(2)
foreach lg 0 0.0209 0.0245
  alterparam lag = $lg
  let k = 0
  foreach q 4 8
    alterparam qset = $q
    reset
    ac lin 20001 3k 7k
    meas ac pk max vm(o)
    let thr = pk/sqrt(2)
    meas ac flo when vm(o)=$&thr rise=1
    meas ac fhi when vm(o)=$&thr fall=1
    let qbp = sqrt(flo*fhi)/(fhi - flo)
    echo "case = lag_rad $lg q_set $q q_bp $&qbp"
    let qs[k] = qbp
    let k = k + 1
    destroy
  end
  let herr = abs(qs[1]/qs[0] - 2)/2*100
  echo "halving_err_pct = $&herr"
end
.endc
.end
