* Control block that reads a missing node
V1 top 0 1
R1 top 0 1k
.control
set num_threads=1
op
let x = v(missing)
echo "x = $&x"
.endc
.end
