* RC step: 10k and 10p (tau = 100 ns), 0.6 V step at 1 us; writes rc.raw and rc_ascii.raw
V1 in 0 PULSE(0 0.6 1u 1p 1p 10u 20u)
R1 in out 10k
C1 out 0 10p
.tran 1n 3u 0 2n
.control
set num_threads=1
run
set filetype=binary
write rc.raw v(out) v(in)
set filetype=ascii
write rc_ascii.raw v(out)
.endc
.end
