* Element without its model
V1 top 0 1
Q1 top 0
.control
set num_threads=1
op
.endc
.end
