* Transconductor bank supply current
.param ib=11n
.param vdd=1.2
.param vcm=0.7
.option temp=27

* Feed the supplies and the bias current
* The bank's own vdd port is reached through Vbank, so its current reads apart from the bias inputs.
Vdd vdd 0 {vdd}
Vbank vdd vbank 0
Vcm vcm 0 {vcm}
Ibias vdd ib {ib}

* Hold both inputs at the common mode
Vinp inp vcm 0
Vinn inn vcm 0

* Bias the cascode gates as benches/mo_ota_dc.sp does
Vns ns 0 0.45
Icn vdd vcn {ib}
Xcn1 vcn vcn ns 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
Xcn2 vcn vcn ns 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
Vps vdd ps 0.2
Icp vcp 0 {ib}
Xcp1 vcp vcp ps vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
Xcp2 vcp vcp ps vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
Bts ts 0 V = 4.5 * v(ut)
Ict vdd vct {ib}
Xct1 vct vct ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Xct2 vct vct ts 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
But ut 0 V = 8.617333262e-5 * (temper + 273.15)

* Hold every output of the bank at the common mode
Xdut vbank 0 vcn vcp vct ib inp inn outp1 outp2 outn1 outn2 mo_ota
Vp1 outp1 vcm 0
Vp2 outp2 vcm 0
Vn1 outn1 vcm 0
Vn2 outn2 vcm 0

.control
set num_threads=1

* Lift the nfet diode's source to 4 Ut above the pair's common source
op
let lift = v(xdut.s1) + 4 * v(ut)
alter Vns dc = $&lift
op
let lift = v(xdut.s1) + 4 * v(ut)
alter Vns dc = $&lift
op

* Read each current drawn from VDD
let bank_a = i(Vbank)
let bias_input_a = @Ibias[dc]
let vcn_a = @Icn[dc]
let vcp_a = i(Vps)
let vct_a = @Ict[dc]
let total_a = -i(Vdd)
echo "bank_a = $&bank_a"
echo "bias_input_a = $&bias_input_a"
echo "vcn_a = $&vcn_a"
echo "vcp_a = $&vcp_a"
echo "vct_a = $&vct_a"
echo "total_a = $&total_a"
.endc
.end
