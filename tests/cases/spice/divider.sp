* Divider with two figures
V1 top 0 1
R1 top mid 1k
R2 mid 0 3k
.control
set num_threads=1
op
let vout = v(mid)
let iout = -i(V1) * 1e3
echo "vout = $&vout"
echo "iout_ma = $&iout"
.endc
.end
