* Written for tests/test_datasheet.py: a stand-in for bench/trim_sweep.sp that writes trim_sweep.raw (v(vref), -20..85 C)
* divider 1.2024 V * 1k / (1k * (1 + 1e-4 * (T - 27)) + 1k): 0.6012 V at 27 C, falling with T
V1 in 0 1.2024
R1 in vref 1k tc1=1e-4
R2 vref 0 1k
.dc temp -20 85 1
.control
set num_threads=1
run
let vt = v(vref)
let vref27_v = vt[47]
let err27_mv = abs(vt[47] - 0.6)*1e3
let errt_mv = vecmax(abs(vt - 0.6))*1e3
let ppm_per_c = (vecmax(vt) - vecmin(vt))/(vt[47]*105)*1e6
print vref27_v err27_mv errt_mv ppm_per_c
set filetype=binary
write trim_sweep.raw v(vref)
.endc
.end
