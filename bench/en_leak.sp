* en_leak: supply current of the enable buffer (lawmote_en) alone with EN low, every block off
* EN is held low through 1 kohm from 0 V (a pin: the source may be ideal). The block's own
* supply VDD is measured alone: idd_off_na is the current it draws, in nA, positive,
* including what ENB delivers into the gate leakage of the pull-downs it holds on.
* The current is taken from a transient, EN low from the start, averaged over the last 5 us
* of 20 us once every node has settled, so that a failed operating point (ngspice's
* transient fallback) cannot hide in it. The deck also prints the off levels, eni_mv and
* enb_v, and off_swing_pct = 100 (ENB - ENI)/VDD, which the configuration holds near 100 %:
* a dead or stuck buffer would also draw little current.
.include ../netlist/lawmote_en.sp
VDD vdd 0 {vdd}
* the other blocks' supply (a separate source, so that their leakage is not counted here)
VDDL vddl 0 {vdd}
VEN ens 0 0
REN ens en 1k
XDUT vdd 0 en eni enb lawmote_en
* Stand-in for the blocks' inputs: every kit device that ENI or ENB gates in the chip, with
* its other terminals where they sit when the IP is off (ENI low, ENB high). Stacked pairs
* keep their inner node.
* ENI, PMOS pull-ups (on when off): drains on nets pulled to VDD, sources and bulk on VDD
XLPD1 vddl eni lpd1 vddl sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XLPD2 lpd1 eni vddl vddl sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XLPU1 vddl eni lpu1 vddl sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XLPU2 lpu1 eni vddl vddl sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XLMPU vddl eni vddl vddl sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
* ENI, the start-up injector's switch (lawmote_startup XMI2/XMI3, off when off): its upper
* drain ni follows VGP, which the core pulls to VDD through the on injector stack
XLMI2 vddl eni lnj 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLMI3 lnj eni 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* ENB, NMOS pull-downs (on when off): core VGN and VGC stacks, start-up reset XMR, Vref
* branch VR stack, bias bank VBN stack, buffer VREF stack; every drain on a net they hold
* at VSS
XLND1 0 enb lnd1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XLND2 lnd1 enb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XLND3 0 enb lnd2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XLND4 lnd2 enb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XLMR  0 enb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XLVD1 0 enb lvd1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XLVD2 lvd1 enb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XLBD1 0 enb lbd1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XLBD2 lbd1 enb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XLPD3 0 enb lpd3 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XLPD4 lpd3 enb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.options method=gear reltol=1e-4
.control
save v(eni) v(enb) v(vdd) i(vdd)
tran 10n 20u
meas tran idd avg i(vdd) from=15u to=20u
meas tran eni avg v(eni) from=15u to=20u
meas tran enb avg v(enb) from=15u to=20u
meas tran vdd_v avg v(vdd) from=15u to=20u
let idd_off_na = -idd*1e9
let eni_mv = eni*1e3
let enb_v = enb
let off_swing_pct = 100*(enb - eni)/vdd_v
print idd_off_na eni_mv enb_v off_swing_pct
.endc
.end
