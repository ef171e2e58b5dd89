* rc low-pass, several analyses for a batch raw file

v1 in 0 dc 1 ac 1
r1 in out 1k
c1 out 0 1u

.op
.ac dec 10 1 100k
.noise v(out) v1 dec 10 1 100k

.control
set num_threads=1
run
.endc

.end
