"""The VREF trim's input stacks: the one table that the netlist, the layout and the model share.

VREF = VR + dV, where dV is the gate-voltage difference of the buffer's two input stacks at
equal current (netlist/lawmote_buf.sp). Every stack has the same W/L (0.50, as the untrimmed
2/4 um input), so the difference between two stacks is a threshold difference alone, nearly
flat in temperature, and no ratio nUt*ln(k) (PTAT) enters (review R27). A stack is a series of
segments on one gate; its threshold rises as its segments shorten (this kit's halo implants at
every segment's ends), so each stack is written as ``a`` segments of length ``l1`` and ``b``
of ``l1 + 0.01 um`` in series, which sets its threshold between the 10 nm steps of the grid.

The trim code (VTRIM4..VTRIM0, 0..31) is split in two one-hot selections, each made by a tree
of NMOS pass devices that takes the input (VR or VFB) to the selected stack's gate, while every
unselected gate is held at VSS (the trees carry no current):

- fine, VTRIM2..VTRIM0 = k: the VR side's stack FINE[k]. FINE is ordered by falling
  threshold, about 6.5 mV apart at tt, so VREF rises one step with each k;
- coarse, VTRIM4..VTRIM3 = c: the VREF side's stack COARSE[c], about eight fine steps apart.

VREF(code) = VR + f(COARSE[code >> 3]) - f(FINE[code & 7]). The mid code 15 (VTRIM3..VTRIM0
high, VTRIM4 low: c = 1, k = 7) gives the untrimmed VREF, at which every locked row is taken:
there the VR side's stack is the one of lowest threshold, which leaves the tail device the most
headroom (with k = 0 on the VR side, the tail node sat at 0.10 V at tt, -20 C and settling
took 2.45 us). The lengths were chosen from
sweeps of single stacks (a diode-connected self-cascode at 0.85 uA with its source at 0.2 V,
at tt, ss and ff and -20, 27 and 85 C; docs/design-notes.md, "VREF trim").
"""

W_UM = 2.70            # every stack's width; W/L = 0.50 within 0.8 %
UPPER = (32.0, 4.0, 8)  # each side's upper self-cascode device (w, l, ng), as before the trim
                        # (netlist XM1T, XM2T)

# (a, l1, b, l2): a segments of l1 then b of l2 (um), drain to source; l2 = l1 + 0.01
FINE = [
    (12, 0.28, 7, 0.29),   # k = 0: 5.39 um, the highest threshold (lowest VREF)
    (17, 0.30, 1, 0.31),   # k = 1: 5.41 um
    (4, 0.31, 13, 0.32),   # k = 2: 5.40 um
    (5, 0.33, 11, 0.34),   # k = 3: 5.39 um
    (14, 0.36, 1, 0.37),   # k = 4: 5.41 um
    (6, 0.38, 8, 0.39),    # k = 5: 5.40 um
    (6, 0.41, 7, 0.42),    # k = 6: 5.40 um
    (0, 0.44, 12, 0.45),   # k = 7: 5.40 um, the lowest threshold (highest VREF)
]
COARSE = [
    (6, 0.41, 7, 0.42),    # c = 0: 5.40 um, the lowest threshold (lowest VREF)
    (6, 0.25, 15, 0.26),   # c = 1: 5.40 um
    (8, 0.18, 21, 0.19),   # c = 2: 5.43 um, the untrimmed VREF with k = 0
    (11, 0.14, 26, 0.15),  # c = 3: 5.44 um
]
MID_CODE = 15
BITS = 5


def widths(stack):
    """The stack's segment lengths from drain to source, um."""
    a, l1, b, l2 = stack
    return [l1] * a + [l2] * b


def length(stack):
    """The stack's total length, um."""
    return round(sum(widths(stack)), 4)


def split(code):
    """(coarse c, fine k) of a trim code 0..31."""
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"trim code {code} outside 0..{2 ** BITS - 1}")
    return code >> 3, code & 7


def bits(code):
    """The pins VTRIM0..VTRIM4 of a code, as 0/1."""
    split(code)
    return [(code >> i) & 1 for i in range(BITS)]
