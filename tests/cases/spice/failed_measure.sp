* Measure that finds no crossing
V1 top 0 1
R1 top 0 1k
.control
set num_threads=1
dc V1 0 1 0.1
meas dc cross when v(top)=5
.endc
.end
