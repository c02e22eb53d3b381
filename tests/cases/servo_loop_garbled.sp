* Servo loop impedance deck with a garbled peak frequency
.param ib=10.1n
Vdd vdd 0 1.2
R1 vdd 0 1meg
.control
op
echo "ib_na = 10.1"
echo "g_ns = 157.3"
echo "f0_hz = 5007"
echo "gi_ns = 9.44"
echo "gp_ns = 6.47"
echo "go_ns = 160.0"
echo "c3_pf = 5"
echo "cvs_pf = 643.1"
echo "cn3_pf = 0.956"
echo "cunit_pf = 7.219"
echo "rest_mv = 0.33"
echo "zpeak_gohm = 0.1926"
echo "fc_hz = 87.8.4"
echo "flo_hz = 46.42"
echo "fhi_hz = 158.5"
echo "gi_ratio = 0.8245"
echo "gi_phase = -0.362"
echo "go_ratio = 1.0"
echo "go_phase = -0.0005"
echo "gp_ratio = 1.004"
.endc
.end
