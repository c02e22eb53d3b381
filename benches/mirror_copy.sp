* Mirror copy ratio at 5 nA, outputs held at mid-supply
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* pfet mirror: the diode sinks 5 nA to ground
Xp vdd pin pout1 pout2 pout3 mirror_pfet
Ip pin 0 5n
Vp1 pout1 mid 0
Vp2 pout2 mid 0
Vp3 pout3 mid 0

* nfet mirror: the diode is fed 5 nA from the supply
Xn 0 nin nout1 nout2 nout3 mirror_nfet
In vdd nin 5n
Vn1 mid nout1 0
Vn2 mid nout2 0
Vn3 mid nout3 0

.control
op
let p1 = 100 * (i(Vp1) / 5n - 1)
let p2 = 100 * (i(Vp2) / 5n - 1)
let p3 = 100 * (i(Vp3) / 5n - 1)
let n1 = 100 * (i(Vn1) / 5n - 1)
let n2 = 100 * (i(Vn2) / 5n - 1)
let n3 = 100 * (i(Vn3) / 5n - 1)
let pdiode = v(vdd) - v(pin)
let ndiode = v(nin)
echo "pfet_copy_err_pct = $&p1"
echo "pfet_copy_err_pct = $&p2"
echo "pfet_copy_err_pct = $&p3"
echo "nfet_copy_err_pct = $&n1"
echo "nfet_copy_err_pct = $&n2"
echo "nfet_copy_err_pct = $&n3"
echo "pfet_diode_v = $&pdiode"
echo "nfet_diode_v = $&ndiode"
.endc
.end
