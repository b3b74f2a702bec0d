* Divider 1.2 V * 1k / (1k * (1 + 1e-3 * (T - 27)) + 1k): 0.6 V at 27 C, falls with T; writes tc.raw
V1 in 0 1.2
R1 in out 1k tc1=1e-3
R2 out 0 1k
.dc temp -20 85 1
.control
set num_threads=1
run
set filetype=binary
write tc.raw v(out)
.endc
.end
