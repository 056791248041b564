* RC step, divider dc sweep and RC ac sweep written to one ascii raw file, for tests/test_rawfile.py
* V1 steps 0 -> 1 V in 1 ns at t = 0; R1 C1 low-pass has tau = 1 ms.
* R2 R3 divider: v(mid) = 0.75 * v(in).
V1 in 0 PWL(0 0 1n 1) AC 1
R1 in out 1k
C1 out 0 1u
R2 in mid 1k
R3 mid 0 3k
.control
set num_threads=1
set filetype=ascii
tran 1u 5m
write rc.raw v(out) v(mid)
set appendwrite
dc V1 0 2 0.25
write rc.raw v(mid)
ac dec 10 1 10k
write rc.raw v(out)
.endc
.end
