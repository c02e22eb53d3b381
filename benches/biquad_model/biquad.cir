* Behavioural biquad with a PI DC servo into node 3

* operating point and devices
.param tau=6.283185307179586 tempc=27 n=1.3
.param ut={1.380649e-23*(tempc+273.15)/1.602176634e-19} vl={2*n*ut}
.param vdd=1.2 vcm=0.6 c=5p f0=5k q=2
.param g={tau*f0*c} gb={g/q} ib={g*vl} ibq={gb*vl}

* servo point, each gain a fraction of g, as the servo is drawn
* The integral and proportional tails are 2 and 1 units of the 29-unit diode (gi = 2/29 g,
* gp = g/29). The output pair's tail is 22 units against its own 10-unit diode, one side
* into node 3, so go = 1.1 g and the limit is 1.1 ibias (ko = 1/1.1, slim = 1.1).
.param kp=29 ki=14.5 ko=0.909090909091 cs=600p slim=1.1
.param gp={g/kp} gi={g/ki} go={g/ko} isl={slim*ib}

* servo capacitor's clamp, where go alone drives the output stage to its limit
* With go/Ilim = g/ibias this edge is the output pair's own 2 n Ut.
.param vclamp={isl/go}

* leak into the servo capacitor and into node 3, lsign -1 draws it out
.param ileak=10p lsign=1

* common-mode conductance of the tails into every output of OTA2 and OTA3, fractions of g
.param tail2=0 tail3=0
.param gc2={tail2*g} gc3={tail3*g}

* mode weights of the input, offset current per node, rail clamp, leak
.param m1=0 m2=1 m3=0 ioff=0
.param gclamp=10u vknee=2m gleak=1f

* hand the condition to the control section
.csparam f0hz={f0} qset={q} ibias={ib} vlin={vl} vmid={vcm} vtop={vdd}
.csparam kpset={kp} kiset={ki} koset={ko} slimset={slim} ilimit={isl} gprop={gp} gout={go}
.csparam csset={cs} gint={gi} leak={lsign*ileak} clampv={vclamp} tail2set={tail2} tail3set={tail3}

* currents reach femtoamperes, so the default abstol of 1 pA would hide them
* Without the 1e-18 S shunt on every node the operating point at a large DC input lands on a
* rail with gmin and source stepping failed.
.options reltol=1e-6 abstol=1e-18 vntol=1e-12 rshunt=1e18

Vcm cm 0 {vcm}

* integrator capacitors and the servo capacitor
C1 n1 0 {c}
C2 n2 0 {c}
C3 n3 0 {c}
Cs ns 0 {cs}

* OTA1, one non-inverting output
B1 0 n2 I = ib*tanh((v(n1)-v(cm))/vl)

* OTA2, inverting into node 1, non-inverting into node 3 and out
B2a n1 0 I = ib*tanh((v(n2)-v(cm))/vl)
B2b 0 n3 I = ib*tanh((v(n2)-v(cm))/vl)
B2c 0 out I = ib*tanh((v(n2)-v(cm))/vl)

* OTA3 (gb), non-inverting into node 1, inverting into node 3 and out
B3a 0 n1 I = ibq*tanh((v(n3)-v(cm))/vl)
B3b n3 0 I = ibq*tanh((v(n3)-v(cm))/vl)
B3c out 0 I = ibq*tanh((v(n3)-v(cm))/vl)

* tail leak, each output of OTA2 and OTA3 draws its tail's share of the input's common mode
Gc2a n1 0 n2 cm {gc2}
Gc2b n3 0 n2 cm {gc2}
Gc2c out 0 n2 cm {gc2}
Gc3a n1 0 n3 cm {gc3}
Gc3b n3 0 n3 cm {gc3}
Gc3c out 0 n3 cm {gc3}

* servo, integral stage onto Cs and one limited output stage into node 3
Gsi 0 ns n3 cm {gi}
Bso n3 0 I = isl*tanh((gp*(v(n3)-v(cm)) + go*(v(ns)-v(cm)))/isl)

* output held at VCM, its current is i(Vout)
Vout out cm 0

* input, one source copied into the mode's nodes
Vsense xin 0 0
F1 0 n3 Vsense {m1}
F2 0 n1 Vsense {m2}
F3 0 out Vsense {m3}

* offset current on every integrator node
Ioff1 0 n1 {ioff}
Ioff2 0 n2 {ioff}
Ioff3 0 n3 {ioff}

* leaks of the servo's devices
Ileaks 0 ns {lsign*ileak}
Ileak3 0 n3 {lsign*ileak}

* leak every high-impedance node to VCM
* Without a path to VCM the operating point of nodes 1, 2 and s is singular for ngspice. 1 fS
* is six decades under the smallest servo gain, gp at 1 kHz.
Rl1 n1 cm {1/gleak}
Rl2 n2 cm {1/gleak}
Rl3 n3 cm {1/gleak}
Rls ns cm {1/gleak}

* rails, a stiff soft clamp below VSS and above VDD
.subckt rails x
Bhigh x 0 I = gclamp*(max(v(x)-vdd,0) + vknee*ln(1+exp(-abs(v(x)-vdd)/vknee)))
Blow 0 x I = gclamp*(max(-v(x),0) + vknee*ln(1+exp(-abs(v(x))/vknee)))
.ends rails
X1 n1 rails
X2 n2 rails
X3 n3 rails
Xs ns rails

* servo capacitor held inside the output stage's range, a soft clamp with a 1 mV knee
.subckt clamp x
Bhigh x 0 I = gclamp*(max(v(x)-vcm-vclamp,0) + 1m*ln(1+exp(-abs(v(x)-vcm-vclamp)/1m)))
Blow 0 x I = gclamp*(max(vcm-vclamp-v(x),0) + 1m*ln(1+exp(-abs(vcm-vclamp-v(x))/1m)))
.ends clamp
Xc ns clamp

* start the operating point at VCM, where every tanh is zero
.nodeset v(n1)={vcm} v(n2)={vcm} v(n3)={vcm} v(ns)={vcm}

* mode table, input weights into node 3 (in1), node 1 (in2) and out (in3)
.control
set modes = ( lp hp bp br ap )
set weight1 = ( 0 1 1 1 2 )
set weight2 = ( 1 -1 0 0 0 )
set weight3 = ( 0 1 0 1 1 )
.endc
