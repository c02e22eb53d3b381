* Pair input offset at a 5 nA tail
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Vdiff diff 0 0

* Split the input about the common mode
Ea ga cm diff 0 0.5
Eb gb cm diff 0 -0.5

* Bias the nfet pair
* The drains sit 0.3 V below the supply, where a pfet diode load would hold them.
Xn 0 ns ga gb nda ndb pair_nfet
In ns 0 5n
Vnload nload 0 {vdd - 0.3}
Vna nload nda 0
Vnb nload ndb 0

* Bias the pfet pair
* The drains sit 0.3 V above ground, where an nfet diode load would hold them.
Xp vdd ps ga gb pda pdb pair_pfet
Ip vdd ps 5n
Vpload pload 0 0.3
Vpa pda pload 0
Vpb pdb pload 0

.control
set num_threads=1
dc Vdiff -60m 60m 0.5m

* Take the drain current of A less that of B
let nfet_split = i(Vna) - i(Vnb)
let pfet_split = i(Vpa) - i(Vpb)

* Differentiate against the input
* A higher gate turns a pfet off, so its slope is negated to give a positive gm.
let nfet_slope = deriv(nfet_split)
let pfet_slope = -deriv(pfet_split)

* Find the balance and read gm and the source there
meas dc nfet_offset when nfet_split=0
meas dc pfet_offset when pfet_split=0
meas dc nfet_gm find nfet_slope at=$&nfet_offset
meas dc pfet_gm find pfet_slope at=$&pfet_offset
meas dc nfet_source find v(ns) at=$&nfet_offset
meas dc pfet_source find v(ps) at=$&pfet_offset

* Print the figures
let nfet_offset_mv = 1e3 * nfet_offset
let pfet_offset_mv = 1e3 * pfet_offset
let nfet_gm_ns = 1e9 * nfet_gm
let pfet_gm_ns = 1e9 * pfet_gm
echo "nfet_offset_mv = $&nfet_offset_mv"
echo "pfet_offset_mv = $&pfet_offset_mv"
echo "nfet_gm_ns = $&nfet_gm_ns"
echo "pfet_gm_ns = $&pfet_gm_ns"
echo "nfet_source_v = $&nfet_source"
echo "pfet_source_v = $&pfet_source"
.endc
.end
