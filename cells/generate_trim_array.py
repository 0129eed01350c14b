# ============================================================================
# generate_trim_array.py   writes cells/trim_array.sch from one size table
# ============================================================================

import sys

import schematic

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

SIZES = dict(
    wunit=3.72,                        # 30 fF MIM unit, square
    wsw=1,     lsw=0.15,               # switch NMOS of bits 0 to 2, doubled per bit above
    winp=0.84, winn=0.42, linv=0.15,   # select inverter, minimum size
)

BITS = 6


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def draw(p):
    s = schematic.Sheet("trim_array", "binary MIM branches of the feedback trim")
    s.ports(["vdd", "vss", "top", "out", "vref"])
    s.ports(["t%d" % bit for bit in range(BITS)], "ipin")

    for bit in range(BITS):
        x = 700 * bit
        first = bit == 0
        plate = "b%d" % bit
        select = "t%d" % bit
        inverse = "t%db" % bit

        # capacitor units
        s.text("bit %d, %d fF" % (bit, 30 << bit), x, -240)
        for unit in range(1 << bit):
            column, row = divmod(unit, 8)
            s.mim("C%d_%d" % (bit, unit), "top", plate, p["wunit"], p["wunit"], x + 80 * column, -160 + 100 * row,
                  "one instance per unit so each draws its own mismatch, c0 on top" if first else None)

        # out and vref switches
        width = p["wsw"] * max(1, 2 ** (bit - 2))
        s.mos("MSN%d" % bit, "nfet_01v8", plate, select, "out", "vss", width, p["lsw"], 1, x, 760,
              "weak near 0.8 V at ss and 1.62 V, widened with the branch for tau below 10 ns" if first else None)
        s.mos("MSP%d" % bit, "pfet_01v8", "out", inverse, plate, "vdd", 2 * width, p["lsw"], 1, x + 140, 760,
              "twice the NMOS" if first else None)
        s.mos("MRN%d" % bit, "nfet_01v8", plate, inverse, "vref", "vss", width, p["lsw"], 1, x, 900)
        s.mos("MRP%d" % bit, "pfet_01v8", "vref", select, plate, "vdd", 2 * width, p["lsw"], 1, x + 140, 900)

        # select inverter
        s.inverter("MIP%d" % bit, "MIN%d" % bit, select, inverse, p["winp"], p["winn"], p["linv"], x + 300, 760,
                   "minimum size, static input" if first else None)

    # estimated wire loads
    loads = [("top", "12f"), ("out", "6f"), ("vref", "6f")]
    loads += [("b%d" % bit, "%gf" % (1 + 0.4 * (1 << bit))) for bit in range(BITS)]
    loads += [("t%db" % bit, "0.5f") for bit in range(BITS)]
    s.loads(loads, -200, 1180)
    return s


if __name__ == "__main__":
    sys.exit(schematic.main(draw, SIZES, sys.argv[1:]))
