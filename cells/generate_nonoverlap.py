# ============================================================================
# generate_nonoverlap.py   writes cells/nonoverlap.sch from one size table
# ============================================================================

import sys

import schematic

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

SIZES = dict(
    llogic=0.25,                        # every gate, for leakage at ff and 70 C
    wgp=1,      wgn=0.42,               # clock gate
    wnorp=1.26, wnorn=0.42,             # phase NOR, three PMOS in series
    winvp=0.84, winvn=0.42,             # delay and gate inverters
    lslow=6,                            # slow delay inverters
    lsquare=0.5,                        # squaring inverters
    wload=1.5,  lload=2,                # 25 fF MOS load
    wdrive=0.5, ldrive=0.25,            # phase drivers, PMOS twice as wide
)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def phase(s, p, tag, x, y, clock, other, output):
    first = tag == "1"
    nor = "n" + tag
    delayed = ["d%s%d" % (tag, stage) for stage in range(1, 5)]
    inverse = output + "b"

    # gate
    s.text(output + " gate, pd forces the NOR low because gating clk alone can leave a phase high", x, y - 80)
    s.mos("MN%sP1" % tag, "pfet_01v8", "a" + tag, "pd", "vdd", "vdd", p["wnorp"], p["llogic"], 1, x, y,
          "three in series, wide for the rising edge" if first else None)
    s.mos("MN%sP2" % tag, "pfet_01v8", "c" + tag, other, "a" + tag, "vdd", p["wnorp"], p["llogic"], 1, x, y + 120)
    s.mos("MN%sP3" % tag, "pfet_01v8", nor, clock, "c" + tag, "vdd", p["wnorp"], p["llogic"], 1, x, y + 240)
    s.mos("MN%sN1" % tag, "nfet_01v8", nor, clock, "vss", "vss", p["wnorn"], p["llogic"], 1, x + 140, y + 360)
    s.mos("MN%sN2" % tag, "nfet_01v8", nor, other, "vss", "vss", p["wnorn"], p["llogic"], 1, x + 280, y + 360)
    s.mos("MN%sN3" % tag, "nfet_01v8", nor, "pd", "vss", "vss", p["wnorn"], p["llogic"], 1, x + 420, y + 360)

    # delay
    x += 600
    s.text(output + " delay, 20 ns gap at tt", x, y - 100)
    s.inverter("MD%sP1" % tag, "MD%sN1" % tag, nor, delayed[0], p["winvp"], p["winvn"], p["lslow"], x, y,
               "long L, slow edge into the MOS load" if first else None)
    s.mos("ML%s1" % tag, "nfet_01v8", "vss", delayed[0], "vss", "vss", p["wload"], p["lload"], 1, x + 140, y + 120,
          "25 fF of gate" if first else None)
    s.inverter("MD%sP2" % tag, "MD%sN2" % tag, delayed[0], delayed[1], p["winvp"], p["winvn"], p["lsquare"],
               x + 280, y, "squares the slow edge with little crowbar current" if first else None)
    s.inverter("MD%sP3" % tag, "MD%sN3" % tag, delayed[1], delayed[2], p["winvp"], p["winvn"], p["lslow"],
               x + 420, y)
    s.mos("ML%s3" % tag, "nfet_01v8", "vss", delayed[2], "vss", "vss", p["wload"], p["lload"], 1, x + 560, y + 120)
    s.inverter("MD%sP4" % tag, "MD%sN4" % tag, delayed[2], delayed[3], p["winvp"], p["winvn"], p["lsquare"],
               x + 700, y)

    # drivers
    x += 900
    s.text(output + " drivers", x, y - 100)
    s.inverter("MO%sP1" % tag, "MO%sN1" % tag, delayed[3], inverse, 2 * p["wdrive"], p["wdrive"], p["ldrive"],
               x, y, "1.3 ns edges into 50 fF" if first else None)
    s.inverter("MO%sP2" % tag, "MO%sN2" % tag, inverse, output, 2 * p["wdrive"], p["wdrive"], p["ldrive"],
               x + 140, y)


def draw(p):
    s = schematic.Sheet("nonoverlap", "two nonoverlapping phases, gated by pd")
    s.ports(["vdd", "vss"])
    s.ports(["clk", "pd"], "ipin")
    s.ports(["ph1", "ph1b", "ph2", "ph2b"], "opin")

    # clock gate
    s.text("clock gate, g rests low in power-down so nothing behind it toggles", -200, -240)
    s.mos("MGP1", "pfet_01v8", "gm", "pd", "vdd", "vdd", p["wgp"], p["llogic"], 1, -200, -140,
          "long L in every gate for leakage at ff and 70 C")
    s.mos("MGP2", "pfet_01v8", "g", "clk", "gm", "vdd", p["wgp"], p["llogic"], 1, -200, -20)
    s.mos("MGN1", "nfet_01v8", "g", "clk", "vss", "vss", p["wgn"], p["llogic"], 1, -60, -20, "minimum width")
    s.mos("MGN2", "nfet_01v8", "g", "pd", "vss", "vss", p["wgn"], p["llogic"], 1, 80, -20)
    s.inverter("MGP3", "MGN3", "g", "gi", p["winvp"], p["winvn"], p["llogic"], 220, -140)

    # phases
    phase(s, p, "1", -200, 160, "g", "ph2", "ph1")
    phase(s, p, "2", -200, 760, "gi", "ph1", "ph2")

    # estimated wire loads
    loads = [("g", "1f"), ("gi", "1f"), ("gm", "0.3f"), ("n1", "1f"), ("n2", "1f"), ("d11", "1f"), ("d21", "1f"),
             ("d12", "1f"), ("d22", "1f"), ("d13", "1f"), ("d23", "1f"), ("d14", "1f"), ("d24", "1f"),
             ("ph1", "2f"), ("ph2", "2f"), ("ph1b", "2f"), ("ph2b", "2f")]
    s.loads(loads, -200, 1480)
    return s


if __name__ == "__main__":
    sys.exit(schematic.main(draw, SIZES, sys.argv[1:]))
