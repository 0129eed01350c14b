# ============================================================================
# generate_ota.py   writes cells/ota.sch from one size table
# ============================================================================

import sys

import schematic

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

SIZES = dict(
    win=160,   lin=1,    nfin=16,     # main pair
    wtail=120, nftail=24,             # tail, 24 pbias units
    waux=20,   laux=1,                # auxiliary pair
    raux_w=0.35, raux_l=550,          # auxiliary degeneration
    wsu=2,     lsu=2,     ksink=17,   # sink unit and count
    kref=4,                           # sink reference units
    rs_w=1,    rs_l=9.4,              # sink degeneration
    wcn=20,    lcn=2,                 # nmos cascodes
    wmir=20,   lmir=2,                # pmos mirror
    wcp=20,    lcp=1,                 # pmos cascodes
    wbp=1,     lbp=4,                 # vcp diode
    wf=10,     lf=1,                  # booster level shifters
    wq=4,      lq=1,                  # booster pairs
    wpl=2,     lpl=2,                 # booster loads
    rr_w=0.5,  rr_l=280,              # vfr reference resistor
    wcg=15,                           # booster compensation
)

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def draw(p):
    s = schematic.Sheet("ota", "folded-cascode OTA with autozero pair")
    s.ports(["vdd", "vss", "inp", "inn", "az", "vaz", "out", "nbias", "pbias"])

    # main pair
    s.text("main pair, 20 uA tail", -100, -470)
    s.mos("MT", "pfet_01v8", "cs", "pbias", "vdd", "vdd", p["wtail"], 1, int(p["nftail"]), 0, -400,
          "24 pbias units give 20 uA at its low Vsd")
    s.mos("M1", "pfet_01v8_lvt", "fa", "inp", "cs", "cs", p["win"], p["lin"], int(p["nfin"]), -100, -280,
          "weak inversion for 200 uS, area for offset")
    s.mos("M2", "pfet_01v8_lvt", "fb", "inn", "cs", "cs", p["win"], p["lin"], int(p["nfin"]), 200, -280)

    # auxiliary pair
    s.text("auxiliary pair", 600, -470)
    s.mos("MA0", "pfet_01v8", "sa1", "pbias", "vdd", "vdd", 5, 1, 1, 600, -400, "one pbias unit each")
    s.mos("MA1", "pfet_01v8", "sa2", "pbias", "vdd", "vdd", 5, 1, 1, 900, -400)
    s.mos("MX1", "pfet_01v8_lvt", "fa", "vaz", "sa1", "sa1", p["waux"], p["laux"], 1, 600, -280,
          "small overdrive keeps the az range")
    s.mos("MX2", "pfet_01v8_lvt", "fb", "az", "sa2", "sa2", p["waux"], p["laux"], 1, 900, -280)
    s.res("RA", "sa1", "sa2", "vss", p["raux_w"], p["raux_l"], 760, -200,
          "degeneration sets gm_main / 60")

    # folding sinks, mirror and cascodes
    s.text("folding sinks and cascodes", -100, -120)
    s.mos("M3", "pfet_01v8", "pa", "da", "vdd", "vdd", p["wmir"], p["lmir"], 1, -100, 0,
          "long for output resistance")
    s.mos("M4", "pfet_01v8", "pb", "da", "vdd", "vdd", p["wmir"], p["lmir"], 1, 200, 0)
    s.mos("M5", "pfet_01v8", "da", "vcp", "pa", "vdd", p["wcp"], p["lcp"], 1, -100, 120)
    s.mos("M6", "pfet_01v8", "out", "vcp", "pb", "vdd", p["wcp"], p["lcp"], 1, 200, 120)
    s.mos("M7", "nfet_01v8", "da", "ga", "fa", "vss", p["wcn"], p["lcn"], 1, -100, 240,
          "weak inversion, low saturation voltage")
    s.mos("M8", "nfet_01v8", "out", "gb", "fb", "vss", p["wcn"], p["lcn"], 1, 200, 240)
    s.mos("M9", "nfet_01v8", "fa", "nsink", "na", "vss", p["wsu"] * p["ksink"], p["lsu"], int(p["ksink"]),
          -100, 360, "%d sink units, short to keep Cgs off the fold node" % p["ksink"])
    s.mos("M10", "nfet_01v8", "fb", "nsink", "nb", "vss", p["wsu"] * p["ksink"], p["lsu"], int(p["ksink"]),
          200, 360)
    s.res("RS1", "na", "vss", "vss", p["rs_w"], p["rs_l"], -100, 480,
          "about 50 mV, divides the sink noise by (1 + gm R)^2")
    s.res("RS2", "nb", "vss", "vss", p["rs_w"], p["rs_l"], 200, 480)

    # cascode bias
    s.text("cascode bias", 600, -80)
    s.mos("MB3", "pfet_01v8", "vcp", "vcp", "vdd", "vdd", p["wbp"], p["lbp"], 1, 900, 0, "long diode sets pa")
    s.mos("MB4", "nfet_01v8", "vcp", "nbias", "vss", "vss", 2, 1, 1, 900, 120, "one nbias unit")

    # sink bias
    s.mos("MB5", "pfet_01v8", "nsink", "pbias", "vdd", "vdd", 5 * p["kref"], 1, int(p["kref"]), 1200, 0,
          "%d pbias units, as their mismatch is copied to both sinks" % p["kref"])
    s.mos("MB6", "nfet_01v8", "nsink", "nsink", "nsr", "vss", p["wsu"] * p["kref"], p["lsu"], int(p["kref"]),
          1200, 120, "sink units, degenerated like M9")
    s.res("RB6", "nsr", "vss", "vss", p["rs_w"], p["rs_l"] * p["ksink"] / p["kref"], 1200, 240,
          "RS1 times the sink to reference ratio")

    # gain boost
    s.text("cascode gain boost, fold nodes held at vfr", 1600, -80)
    s.mos("MR1", "pfet_01v8", "vfr", "pbias", "vdd", "vdd", 5, 1, 1, 1600, 0, "one pbias unit")
    s.res("RR", "vfr", "vss", "vss", p["rr_w"], p["rr_l"], 1600, 120, "1 uA sets vfr near 0.2 V")
    s.mos("MR2", "pfet_01v8", "lsr", "pbias", "vdd", "vdd", 5, 1, 1, 1600, 240)
    s.mos("MFR", "pfet_01v8_lvt", "vss", "vfr", "lsr", "lsr", p["wf"], p["lf"], 1, 1600, 360,
          "replica of MF1 and MF2")
    for index, (side, x) in enumerate((("a", 1900), ("b", 2500))):
        number = str(index + 1)
        first = index == 0
        s.mos("ML" + number, "pfet_01v8", "ls" + side, "pbias", "vdd", "vdd", 5, 1, 1, x, 0)
        s.mos("MF" + number, "pfet_01v8_lvt", "vss", "f" + side, "ls" + side, "ls" + side, p["wf"], p["lf"], 1,
              x, 120, "level shift up from the fold node" if first else None)
        s.mos("MQ" + number + "1", "nfet_01v8_lvt", "g" + side, "ls" + side, "t" + side, "vss", p["wq"], p["lq"],
              1, x, 240, "low Vt keeps the tail in saturation" if first else None)
        s.mos("MQ" + number + "2", "nfet_01v8_lvt", "k" + side, "lsr", "t" + side, "vss", p["wq"], p["lq"], 1,
              x + 300, 240)
        s.mos("MQ" + number + "3", "nfet_01v8", "t" + side, "nbias", "vss", "vss", 2, 1, 1, x, 360,
              "one nbias unit" if first else None)
        s.mos("MP" + number + "1", "pfet_01v8", "k" + side, "k" + side, "vdd", "vdd", p["wpl"], p["lpl"], 1,
              x + 300, 120)
        s.mos("MP" + number + "2", "pfet_01v8", "g" + side, "k" + side, "vdd", "vdd", p["wpl"], p["lpl"], 1,
              x + 300, 0)
        s.mim("CG" + number, "g" + side, "vss", p["wcg"], p["wcg"], x + 520, 60,
              "slows the boost loop below the fold pole" if first else None)

    # estimated wire loads
    loads = [("cs", "6f"), ("fa", "5f"), ("fb", "5f"), ("sa1", "3f"), ("sa2", "3f"), ("pa", "2f"),
             ("pb", "2f"), ("da", "4f"), ("out", "5f"), ("ga", "4f"), ("gb", "4f"), ("lsa", "2f"),
             ("lsb", "2f"), ("lsr", "2f"), ("vfr", "3f"), ("ta", "2f"), ("tb", "2f"), ("ka", "2f"),
             ("kb", "2f"), ("vcp", "4f"), ("nsink", "6f"), ("na", "3f"), ("nb", "3f"),
             ("nsr", "2f"), ("inp", "4f"), ("inn", "4f"), ("az", "3f")]
    s.loads(loads, -100, 640, "C", 1)
    return s


if __name__ == "__main__":
    sys.exit(schematic.main(draw, SIZES, sys.argv[1:]))
