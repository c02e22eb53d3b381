Gate drive of nfet diodes at the lowest currents of the sweeps, against 4 Ut
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* W/L of 1, 4 and 0.25 at equal area
I1 vdd d1 0.66n
I2 vdd d2 0.66n
I3 vdd d3 0.66n
X1 d1 d1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=8
X2 d2 d2 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=4
X3 d3 d3 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=16
Vdd vdd 0 1.2

.control
set num_threads=1
foreach t -20 27 85
  option temp=$t
  let ut4 = 4*8.617e-5*($t + 273.15)*1000
  foreach i 0.33n 0.66n 0.75n 1.5n
    alter I1 dc = $i
    alter I2 dc = $i
    alter I3 dc = $i
    op
    let v1 = v(d1)*1000
    let v2 = v(d2)*1000
    let v3 = v(d3)*1000
    echo "case = temp $t i $i four_ut_mv $&ut4 vgs_w8l8_mv $&v1 vgs_w16l4_mv $&v2 vgs_w4l16_mv $&v3"
    destroy
  end
end
.endc
.end
