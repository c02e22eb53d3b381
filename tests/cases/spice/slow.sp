* Transient far longer than any time-out of the tests
V1 top 0 sin(0 1 1k)
R1 top mid 1k
C1 mid 0 1u
.control
set num_threads=1
tran 1n 10 0 1n
.endc
.end
