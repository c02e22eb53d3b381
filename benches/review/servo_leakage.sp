* pfet and nfet leakage against the DC servo's tail at fs, 85 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.option temp=85

Vdd vdd 0 1.2
Vcm cm 0 0.6

* off devices at |Vds| = 0.6 V
Vpl pl cm 0
Xpl pl vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
Vps ps cm 0
Xps ps vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8
Vnl cm nl 0
Xnl nl 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=20
Vns cm ns 0
Xns ns 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=8

* servo side current into a 2/20 pfet mirror, copy at VCM
Xd d d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
Id d 0 12.6p
Xc co d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
Vc co cm 0

.control
set num_threads=1
op

* leakage in pA
let pfet_long = i(Vpl) * 1e12
let pfet_square = i(Vps) * 1e12
let nfet_long = i(Vnl) * 1e12
let nfet_square = i(Vns) * 1e12
echo "leak_pfet_w2_l20_pa = $&pfet_long"
echo "leak_pfet_w8_l8_pa = $&pfet_square"
echo "leak_nfet_w2_l20_pa = $&nfet_long"
echo "leak_nfet_w8_l8_pa = $&nfet_square"

* mirror at the servo side current
let vsg = (v(vdd) - v(d)) * 1e3
let copy = i(Vc) * 1e12
let gain = i(Vc) / 12.6e-12
echo "servo_diode_vsg_mv = $&vsg"
echo "servo_copy_pa = $&copy"
echo "servo_copy_gain = $&gain"

* tails the plan's servo needs at f0 = 1 kHz, C = 5 pF, n = 1.3
let ut = 1.380649e-23 * 358.15 / 1.602177e-19
let g = 2 * pi * 1e3 * 5e-12
let ib = 2 * 1.3 * ut * g
let g_ns = g * 1e9
let ib_na = ib * 1e9
let tail_100 = ib / 100 * 1e12
let tail_4000 = ib / 4000 * 1e12
let four_ut = 4 * ut * 1e3
echo "g_ns = $&g_ns"
echo "ib_na = $&ib_na"
echo "tail_g100_pa = $&tail_100"
echo "tail_g4000_pa = $&tail_4000"
echo "four_ut_mv = $&four_ut"
.endc
.end
