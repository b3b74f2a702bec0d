* lawmote: top cell (hierarchy only)
* Ports: VDD VSS EN TRIM0 TRIM1 TRIM2 VTRIM0 VTRIM1 VTRIM2 VTRIM3 VTRIM4 VREF IBIAS
* EN high enables; low powers every block down and pulls VREF to VSS.
* TRIM2..TRIM0 static, code 4 nominal; IBIAS sources 50 nA*(4+code)/8 into a node near 0.5 V.
* VTRIM4..VTRIM0 static, the VREF trim: code 15 (VTRIM3..VTRIM0 high, VTRIM4 low) is the
* untrimmed VREF, and each code up raises VREF by about 6.5 mV (codes 0..31 span about -98..+106 mV
* from it at tt, 27 C).
* The whole circuit is lawmote_open; the buffer's unity-gain loop is closed here (VFB to
* VREF), so the stability bench can open it on the same netlist. Drawn and assembled by
* layout/lawmote.py from the four leaves' GDS, with its LEF abstract (build/lef/lawmote.lef).
.subckt lawmote VDD VSS EN TRIM0 TRIM1 TRIM2 VTRIM0 VTRIM1 VTRIM2 VTRIM3 VTRIM4 VREF IBIAS
XO VDD VSS EN TRIM0 TRIM1 TRIM2 VTRIM0 VTRIM1 VTRIM2 VTRIM3 VTRIM4 VREF VREF IBIAS lawmote_open
.ends lawmote
