Phase lag of one pair output through its nfet cascode at f0, both output senses
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param wd=8 ld=8

* junction areas from a 0.29 um diffusion, 5 fF of wiring on each inner node
* outputs held at VCM, so the pfet loads carry no AC and are left out
Id vdd dg 10.6n
Xd dg dg 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xt1 vs dg 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xt2 vs dg 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xa da ga vs 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld} ad={0.29*wd} as={0.29*wd} pd={2*wd+0.58} ps={2*wd+0.58}
Xb db vcm vs 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld} ad={0.29*wd} as={0.29*wd} pd={2*wd+0.58} ps={2*wd+0.58}
Xca oa cn da 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
Xcb ob cn db 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
Cwa da 0 5f
Cwb db 0 5f
Cws vs 0 5f
Voa oa vcm 0
Vob ob vcm 0

Vdd vdd 0 1.2
Vcm vcm 0 0.6
Vcn cn vcm 0.2
Vga ga vcm dc 0 ac 1

.control
set num_threads=1
foreach t -20 27 85
  option temp=$t
  foreach f0 1k 5k 10k
    let ib = 2.12e-9*$f0/1e3
    alter Id dc = $&ib
    ac lin 1 $f0 $f0
    * inverting output: drain A current flows out of the output node
    let lag_inv = -ph(-i(Voa))
    let lag_non = -ph(i(Vob))
    let loop_lag = lag_inv + lag_non
    echo "case = temp $t f0 $f0 ibias $&ib lag_inv_rad $&lag_inv lag_non_rad $&lag_non g1_g2_loop_lag_rad $&loop_lag"
    destroy
  end
end
.endc
.end
