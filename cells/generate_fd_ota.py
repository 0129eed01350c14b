# ============================================================================
# generate_fd_ota.py   writes cells/fd_ota.sch from one size table
# ============================================================================

import sys

import schematic

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

SIZES = dict(
    win=5,      lin=0.5,  nfin=4,              # input pair, per finger
    wsrc=0.5,   lsrc=16,  nsrc=12, nref=8,     # folding sources and their diode
    wcp=5,      lcp=0.5,                       # pmos cascodes
    wcn=4,      lcn=0.5,                       # nmos cascodes
    wsink=0.42, lsink=16, nsink=2,             # CMFB sinks, per finger
    wbp=1,      lbp=8,                         # vcp diode
    wbn=0.42,   lbn=8,                         # vcn diode
    wload=44.57,                               # 4 pF MIM per output
)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def draw(p):
    s = schematic.Sheet("fd_ota", "fully differential folded-cascode OTA")
    s.ports(["vdd", "vss"])
    s.ports(["inp", "inn"], "ipin")
    s.ports(["outp", "outn"], "opin")
    s.ports(["cmc"], "ipin")
    s.ports(["cmref"], "opin")
    s.ports(["nbias", "pbias"], "ipin")

    nfin = int(p["nfin"])
    nsrc = int(p["nsrc"])
    nref = int(p["nref"])
    nsink = int(p["nsink"])
    half = nfin // 2

    # input pair
    s.text("input pair, low Vt, 1 uA each", 0, -480)
    s.mos("M1", "nfet_01v8_lvt", "f1", "inp", "tail", "vss", p["win"] * nfin, p["lin"], nfin, 0, -400,
          "wide and short, which gave the least noise per device", shared=True)
    s.mos("M2", "nfet_01v8_lvt", "f2", "inn", "tail", "vss", p["win"] * nfin, p["lin"], nfin, 0, -260,
          "same as M1", shared=True)
    s.mos("M3A", "nfet_01v8", "tail", "nbias", "vss", "vss", 2, 1, 1, 0, -120,
          "one 1 uA unit, single finger to match M20")
    s.mos("M3B", "nfet_01v8", "tail", "nbias", "vss", "vss", 2, 1, 1, 0, 20, "same as M3A")

    # folding sources
    s.text("folding sources at 1.5 uA", 500, -480)
    s.text("Sources and sinks are kept far below the input gm,", 500, -460)
    s.text("because their current noise reaches the output unattenuated.", 500, -440)
    s.text("The falling output slews at the sink current, so 0.5 uA", 500, 160)
    s.text("moves 0.2 V on 6 pF in about 2.5 us, inside the 5.7 us before valid.", 500, 180)
    s.mos("M22", "nfet_01v8", "pg", "nbias", "vss", "vss", 2, 1, 1, 500, -360, "one 1 uA unit of nbias")
    s.mos("M23", "pfet_01v8", "pg", "pg", "vdd", "vdd", p["wsrc"] * nref, p["lsrc"], nref, 500, -220,
          "eight fingers of 0.125 uA", shared=True)
    s.mos("M4", "pfet_01v8", "f1", "pg", "vdd", "vdd", p["wsrc"] * nsrc, p["lsrc"], nsrc, 500, -80,
          "twelve fingers of M23", shared=True)
    s.mos("M5", "pfet_01v8", "f2", "pg", "vdd", "vdd", p["wsrc"] * nsrc, p["lsrc"], nsrc, 500, 60,
          "twelve fingers of M23", shared=True)

    # cascodes
    s.text("cascodes at 0.5 uA", 1000, -480)
    s.mos("M6", "pfet_01v8", "outn", "vcp", "f1", "vdd", p["wcp"], p["lcp"], 1, 1000, -400,
          "short L keeps the fold pole high")
    s.mos("M7", "pfet_01v8", "outp", "vcp", "f2", "vdd", p["wcp"], p["lcp"], 1, 1000, -260, "same as M6")
    s.mos("M8", "nfet_01v8", "outn", "vcn", "n1", "vss", p["wcn"], p["lcn"], 1, 1000, -120,
          "short L keeps the n1 pole high")
    s.mos("M9", "nfet_01v8", "outp", "vcn", "n2", "vss", p["wcn"], p["lcn"], 1, 1000, 20, "same as M8")

    # sinks
    s.text("sinks at 0.5 uA, gate from the CMFB", 1500, -480)
    s.mos("M10", "nfet_01v8", "n1", "cmc", "vss", "vss", p["wsink"] * nsink, p["lsink"], nsink, 1500, -400,
          "narrow and long for low gm, fingers as M21", shared=True)
    s.mos("M11", "nfet_01v8", "n2", "cmc", "vss", "vss", p["wsink"] * nsink, p["lsink"], nsink, 1500, -260,
          "same as M10", shared=True)

    # cascode gate bias
    s.text("cascode gate bias", 2000, -480)
    s.text("(vcp near vdd - 1.45 V, vcn near 0.98 V)", 2000, -460)
    s.mos("M12", "nfet_01v8", "vcp", "nbias", "vss", "vss", 2, 1, 1, 2000, -380, "one 1 uA unit of nbias")
    s.mos("M13", "pfet_01v8", "vcp", "vcp", "vdd", "vdd", p["wbp"], p["lbp"], 1, 2000, -240,
          "long diode leaves M4 about 0.45 V")
    s.mos("M14", "pfet_01v8", "vcn", "pbias", "vdd", "vdd", 5, 1, 1, 2000, -100, "one 1 uA unit of pbias")
    s.mos("M15", "nfet_01v8", "vcn", "vcn", "vss", "vss", p["wbn"], p["lbn"], 1, 2000, 40,
          "long diode leaves M10 about 0.35 V")

    # common-mode replica
    s.text("replica of one side at full scale", 2500, -480)
    s.text("Its diode gives the sink gate for outputs at vcm (cmref).", 2500, -460)
    s.text("The inputs split across inp and inn, so the tail follows the input common mode.", 2500, -440)
    s.mos("M16", "pfet_01v8", "fr", "pg", "vdd", "vdd", p["wsrc"] * nsrc, p["lsrc"], nsrc, 2500, -360,
          "as M4", shared=True)
    s.mos("M17", "pfet_01v8", "cmref", "vcp", "fr", "vdd", p["wcp"], p["lcp"], 1, 2500, -220, "as M6")
    s.mos("M18", "nfet_01v8_lvt", "fr", "inp", "tr", "vss", p["win"] * half, p["lin"], half, 2500, -80,
          "half of M1", shared=True)
    s.mos("M19", "nfet_01v8_lvt", "fr", "inn", "tr", "vss", p["win"] * half, p["lin"], half, 2500, 60,
          "half of M1", shared=True)
    s.mos("M20", "nfet_01v8", "tr", "nbias", "vss", "vss", 2, 1, 1, 2500, 200, "as M3A")
    s.mos("M21", "nfet_01v8", "cmref", "cmref", "vss", "vss", p["wsink"] * nsink, p["lsink"], nsink, 2500, 340,
          "as M10", shared=True)

    # output loads
    s.text("own load, 4 pF MIM per output", 0, 220)
    s.mim("C1", "outp", "vss", p["wload"], p["wload"], 40, 320)
    s.mim("C2", "outn", "vss", p["wload"], p["wload"], 240, 320)

    # estimated wire loads
    loads = [("inp", "2f"), ("inn", "2f"), ("f1", "3f"), ("f2", "3f"), ("outp", "5f"), ("outn", "5f"),
             ("cmc", "3f"), ("tail", "2f"), ("cmref", "2f"), ("pg", "4f"), ("fr", "2f")]
    s.loads(loads, 0, 600, "Cw", 1)
    return s


if __name__ == "__main__":
    sys.exit(schematic.main(draw, SIZES, sys.argv[1:]))
