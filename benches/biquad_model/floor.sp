* Biquad model: off-current of the servo's smallest devices at fs, 85 C
* The runner includes the kit's fs section ahead of this deck.

.option temp=85
.param vdd=1.2
.csparam tempset=85 supply={vdd}

Vdd vdd 0 {vdd}

* nfet 4/16 um, gate, source and body at VSS, drain at VDD
Vn vdd dn 0
Xn dn 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=16

* pfet chain of four 3/20 um units, every gate and the body at VDD, bottom drain at VSS
Vp cp 0 0
Xp1 c1 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
Xp2 c2 vdd c1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
Xp3 c3 vdd c2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
Xp4 cp vdd c3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20

.control
set num_threads=1
op
let nfet = abs(i(Vn))
let pfet = abs(i(Vp))
echo "floor_temp_c = $&tempset"
echo "floor_vds_v = $&supply"
echo "floor_nfet_off_a = $&nfet"
echo "floor_pfet_off_a = $&pfet"
.endc
.end
