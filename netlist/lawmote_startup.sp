* lawmote_startup: start-up injector that turns itself off
* Ports: VDD VSS ENI ENB VGP VGN
* The sense node S compares two PMOS sense units on VGP (I0/4) with an NMOS sink on the
* core's weak-inversion gate line VGN (about I0/32). While the core is off (sense below
* sink), S is low, SB is high and the injector pulls VGP down, which turns every mirror
* on. Once the core runs, the sense wins by 8:1, S rises to VDD, the injector is off and
* the branch carries only the sink current (about 7 nA).
* The injector is bounded: a weak device (about 1.5 uA into VGP at tt) released fast (two
* sense units into CS, about 27 fF). A strong one (0.5/8 um, 10 uA) pulled VGP 0.3 V below
* its final level in the 80 ns before release, and VREF overshot by 22 % (docs/design-notes.md,
* "Enable overshoot").
* ENB resets S to its arming level (low) while disabled, so every enable, even after a
* short drop-out, starts armed; the injector's ENI device keeps it from fighting the
* core's VGP pull-up while disabled. With EN high during a supply ramp there is no reset:
* CS holds S low against the sense PMOS's drain junction and the inverter's gate, which
* couple S to the rising VDD, so the block is armed when the supply comes up.
.subckt lawmote_startup VDD VSS ENI ENB VGP VGN
* sense: two PU on VGP, I0/4 = 57 nA when running; twice the unit charges S twice as fast at release
XMS  S   VGP VDD VDD sg13_lv_pmos w=0.75u l=3u ng=1 m=2
* sink: W/L = 1/16 against the core's M2 (W/L = 2) on the same gate line, I0/32
XMK  S   VGN VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 m=1
* arming capacitor: PMOS, gate on S, diffusions and n-well on VSS, so none of it couples S to
* VDD; nine short fingers, whose overlap keeps it flat: 26-28 fF at S = 0 and at 0.6 V at every
* corner as extracted (bench/startup_cap.sp; 38-41 fF with the kit's schematic estimate of the
* gate's overlap), at least the 25 fF MIM it replaces, and 26.5-28 fC to 1.0 V, the MIM 26, so
* the release is as fast. A long 4/3 um PMOS of 30 fF at 0 V accumulates above 0.7 V (50-58 fC)
* and raised VREF's overshoot at ff from 2.5 to 3.5 %; eight fingers (23.5 fF) slowed ss, -20 C's
* settling by 0.12 us; an NMOS inverts (43-47 fC) and leaks 12.5 nA at ff, 85 C (this one 0.27)
XCS  VSS S   VSS VSS sg13_lv_pmos w=4u l=0.13u ng=1 m=9
* reset to the arming level while disabled; 0.15/0.13 um, least leakage in this kit
XMR  S   ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* inverter S -> SB: stacked pairs; the PMOS long enough that the crossing current while S
* moves is low, the NMOS 0.15/0.13 um for the least off leakage at ff, 85 C
XIPA SB  S   ip  VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XIPB ip  S   VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XINA SB  S   in  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XINB in  S   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* injector: pulls VGP down while SB is high and the block is enabled; W/L = 0.3/16 bounds the
* injected current to about 1.5 uA (7 x I0), enough to start the core within 0.1 us but not to
* drive VGP far past its running level before S releases it. Two 0.3/8 um in series rather than
* one 0.3/16 um: while the core runs (SB low) the stack leaks less into VGP (0.94 nA at ff,
* 85 C from a single device, a quarter of a per cent of I0 and 0.2 mV of VR's hot rise)
XMI1 VGP SB  nk  VSS sg13_lv_nmos w=0.3u l=8u ng=1 m=1
XMI4 nk  SB  ni  VSS sg13_lv_nmos w=0.3u l=8u ng=1 m=1
* ENI switch, two 0.5/0.13 um in series: a single 0.5/0.5 um device leaked 7 nA from the
* VGP pull-up at ff, 85 C while disabled
XMI2 ni  ENI nj  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI3 nj  ENI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends lawmote_startup
