Mismatch of f0 from the shared diode and the g1 and g2 tail copies, 40 copies
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1

* f0 follows the square root of the two tail currents, the pair adds no gain error
.subckt tails vdd vs
Ib vdd dg 10.6n
Xd dg dg 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=8
X11 s1 dg 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=8
X12 s1 dg 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=8
X21 s2 dg 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=8
X22 s2 dg 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=8
V1 vs s1 0
V2 vs s2 0
.ends

Vdd vdd 0 1.2
Vs vs 0 0.25
X1 vdd vs tails
X2 vdd vs tails
X3 vdd vs tails
X4 vdd vs tails
X5 vdd vs tails
X6 vdd vs tails
X7 vdd vs tails
X8 vdd vs tails
X9 vdd vs tails
X10 vdd vs tails
X11 vdd vs tails
X12 vdd vs tails
X13 vdd vs tails
X14 vdd vs tails
X15 vdd vs tails
X16 vdd vs tails
X17 vdd vs tails
X18 vdd vs tails
X19 vdd vs tails
X20 vdd vs tails
X21 vdd vs tails
X22 vdd vs tails
X23 vdd vs tails
X24 vdd vs tails
X25 vdd vs tails
X26 vdd vs tails
X27 vdd vs tails
X28 vdd vs tails
X29 vdd vs tails
X30 vdd vs tails
X31 vdd vs tails
X32 vdd vs tails
X33 vdd vs tails
X34 vdd vs tails
X35 vdd vs tails
X36 vdd vs tails
X37 vdd vs tails
X38 vdd vs tails
X39 vdd vs tails
X40 vdd vs tails

.control
set num_threads=1
let f0 = vector(40)
foreach t -20 27 85
  option temp=$t
  op
  let k = 0
  foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
    let f0[k] = sqrt(v.x{$n}.v1#branch*v.x{$n}.v2#branch)
    let k = k + 1
  end
  destroy
  let f0_mean = mean(f0)
  let f0_sigma_pct = sqrt(mean((f0 - f0_mean)^2))/f0_mean*100
  echo "temp = $t"
  echo "f0_sigma_pct = $&f0_sigma_pct"
end
.endc
.end
