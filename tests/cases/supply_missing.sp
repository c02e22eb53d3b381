* Supply deck that leaves out one figure
Vdd vdd 0 1.2
R1 vdd 0 1meg
.control
op
let bank_a = 1e-8
echo "bank_a = $&bank_a"
echo "bias_input_a = $&bank_a"
echo "vcn_a = $&bank_a"
echo "total_a = $&bank_a"
.endc
.end
