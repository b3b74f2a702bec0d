* noise: output noise of VREF at its operating point (.noise), EN high, 2 pF, TRIM code 4
* ngspice has no periodic noise analysis: this is the small-signal noise of the circuit held
* on, an estimate of what a duty-cycled wake sees. Sweep 1 mHz to 1 GHz, 20 points a decade:
* the bottom reaches the slow flicker wander over many wakes (1/(N*T) is 33 mHz for 1e4 wakes
* of 3 ms), the top lies far above the buffer's closed-loop roll-off with 2 pF (the spectrum
* falls from a few hundred kHz and at 1 GHz lies about 70 dB below its 100 kHz level at tt),
* so the integral to the top of the sweep is the whole settled noise. The input source is
* VDD only because .noise needs one: only the output noise is used.
* The deck prints ibias_na and ibias_min_na (delivered IBIAS at the operating point, so a
* zero-current point is seen), vref_v, and noise_uv_rms, ngspice's own integral of the output
* noise over the whole sweep (uV rms). It writes noise.raw: frequency, onoise_spectrum (V/rtHz,
* ngspice's default units) and onoise_total_v (ngspice's total, V rms, repeated at every point
* so that the reader checks its own integral against it). The post script (lawmote.wake)
* prints the band figures and the flicker corner from noise.raw.
.include ../netlist/lawmote_ref.sp
.include ../netlist/lawmote_open.sp
.include ../netlist/lawmote.sp
* the wiring between the blocks, from the assembled top's extraction (make wires), on the
* hierarchy's nets by name
.include ../build/wires/lawmote_wires.sp
* the top's share of the leaves' inner nets (the metal it lays over them), by hierarchical name
.include ../build/wires/lawmote_inner.sp
VDD vdd 0 {vdd} AC 1
REN vdd en 1k
RT2 vdd trim2 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
* VREF trim at the mid code 15 (VTRIM3..VTRIM0 high, VTRIM4 low): the untrimmed VREF, at
* which every row is taken
RV4 vtrim4 0 1k
RV3 vdd vtrim3 1k
RV2 vdd vtrim2 1k
RV1 vdd vtrim1 1k
RV0 vdd vtrim0 1k
XDUT vdd 0 en trim0 trim1 trim2 vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vref ibias lawmote
XW 0 xdut.xo.eni xdut.xo.enb xdut.xo.vgp xdut.xo.vr xdut.xo.vbn vref ibias en trim0 trim1 trim2 vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 lawmote_wires
CL vref 0 2p
VIB ibias 0 0.5
* the sparse solver: ngspice refuses .noise under KLU
.options sparse
* a start for the operating point on the running branch (a guess only, not a constraint), on
* nets that keep their names in the extracted lawmote_ref: the top cell's nets and its ports
* VGP, VR and labelled net VGN (the post script fails the run on a guess at a missing node)
.nodeset v(xdut.xo.vgp)={vdd-0.35} v(xdut.xo.vr)=0.53 v(xdut.xo.xref.vgn)=0.18 v(vref)=0.6
.control
save v(vref) i(vib)
op
let ibias_na = i(vib)*1e9
let ibias_min_na = ibias_na
let vref_v = v(vref)
print ibias_na ibias_min_na vref_v
* a second operating point in one session can fail from the first one's state (at ss, -20 C:
* "timestep too small"); reset reloads the circuit, so the noise analysis starts afresh as the
* op did and, ngspice being deterministic, finds the point whose IBIAS is printed above
reset
* .noise saves nothing under the .save list above (ngspice: no data saved): save its own vectors
save all
noise v(vref) VDD dec 20 1m 1g
setplot noise2
let noise_uv_rms = onoise_total*1e6
print noise_uv_rms
setplot noise1
let onoise_total_v = 0*frequency + noise2.onoise_total
write noise.raw onoise_spectrum onoise_total_v
.endc
.end
