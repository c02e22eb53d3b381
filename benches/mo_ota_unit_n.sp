* Slope factor of one pair unit against the whole input device
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option temp=27

* Hold each gate at VCM and each drain 0.15 V above its source, as the sizing does
Vcm cm 0 0.7

* The whole input device of the sizing, W = 16 um, at ib = 11 nA
Iw sw 0 11n
Xw dw cm sw 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=2
Ew xw 0 sw 0 1
Vdw dw xw 0.15

* One of the pair tile's four units, W = 4 um, at a quarter of ib
Iu su 0 2.75n
Xu du cm su 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2
Eu xu 0 su 0 1
Vdu du xu 0.15

.control
set num_threads=1
op

* Take n = Id / (gm Ut) of each
let ut = 8.617333262e-5 * (27 + 273.15)
let n_device = @m.xw.msky130_fd_pr__nfet_01v8_lvt[id] / (@m.xw.msky130_fd_pr__nfet_01v8_lvt[gm] * ut)
let n_unit = @m.xu.msky130_fd_pr__nfet_01v8_lvt[id] / (@m.xu.msky130_fd_pr__nfet_01v8_lvt[gm] * ut)
let unit_excess_pct = 100 * (n_unit / n_device - 1)
let source_device_v = v(sw)
let source_unit_v = v(su)
echo "n_device = $&n_device"
echo "n_unit = $&n_unit"
echo "unit_excess_pct = $&unit_excess_pct"
echo "source_device_v = $&source_device_v"
echo "source_unit_v = $&source_unit_v"
.endc
.end
