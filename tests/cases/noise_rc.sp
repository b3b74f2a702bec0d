* RC noise: 10k into 10p (pole 1.59 MHz) at 27 C; .noise of v(out) from 10 mHz to 100 GHz, 20 points a
* decade, written as bench/noise.sp writes it (onoise_spectrum in V/rtHz and ngspice's total
* onoise_total_v at every point) to noise_rc.raw (binary) and noise_rc_ascii.raw (ascii).
* Known answer: the output noise integrates to kT/C, 20.3 uV rms.
V1 in 0 0 AC 1
R1 in out 10k
C1 out 0 10p
.control
set num_threads=1
noise v(out) V1 dec 20 10m 100g
setplot noise1
let onoise_total_v = 0*frequency + noise2.onoise_total
set filetype=binary
write noise_rc.raw onoise_spectrum onoise_total_v
set filetype=ascii
write noise_rc_ascii.raw onoise_spectrum onoise_total_v
.endc
.end
