#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# strongarm.py    study netlists of the plain and capacitor-limited stages
# ----------------------------------------------------------------------------

import sys

# Usage: strongarm.py sky130|sg13g2 KEY=VALUE ... prints the comparator
# subcircuit. Widths and lengths are in µm and capacitor keys are gate areas
# in µm², drawn as devices 2 µm long. The keys and their defaults follow.
DEFAULTS = {
    "wn":  24,   "ln":  0.35,  # input unit
    "cp":  100,                # capacitor on p and q
    "cl":  0,                  # capacitor on lp and lq
    "ct":  0,                  # tail capacitor, 0 for the plain clocked tail
    "wt":  8,    "lt":  0.15,  # tail switch
    "wrt": 4,                  # reset of the tail capacitor
    "wln": 4,    "lln": 0.3,   # NMOS latch
    "wlp": 4,    "llp": 0.15,  # PMOS latch
    "wr":  8,                  # reset of p and q
    "wrl": 2,                  # reset of lp and lq
    "won": 1,    "wop": 2,     # output inverters
    "wd":  4,                  # second clock inverter, NMOS
}

# ============================================================================
# Kit
# ============================================================================

kit = sys.argv[1]
given = {key: float(value) for key, value in (word.split("=") for word in sys.argv[2:])}
unknown = set(given) - set(DEFAULTS)
if kit not in ("sky130", "sg13g2") or unknown:
    sys.exit(f"strongarm.py: unknown kit {kit} or keys {sorted(unknown)}")
size = DEFAULTS | given

if kit == "sky130":
    NMOS, PMOS = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

    def device(name, drain, gate, source, body, model, width, length, units=1):
        return f"X{name} {drain} {gate} {source} {body} {model} L={length} W={width} nf=1 mult={units} m={units}"
else:
    NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

    def device(name, drain, gate, source, body, model, width, length, units=1):
        return f"X{name} {drain} {gate} {source} {body} {model} L={length}u W={width}u ng=1 m={units}"


def capacitor(name, node, area, model=NMOS, rail="vss"):
    return device(name, rail, node, rail, rail, model, round(area / 2, 3), 2)


# ============================================================================
# Comparator
# ============================================================================

lines = [".subckt comparator vdd vss clk vsp vsn vip vin outp outn"]

# clock buffer
lines += [
    device("MCLKN", "clkb", "clk", "vss", "vss", NMOS, 2, 0.15),
    device("MCLKP", "clkb", "clk", "vdd", "vdd", PMOS, 4, 0.15),
    device("MDRVN", "clki", "clkb", "vss", "vss", NMOS, size["wd"], 0.15),
    device("MDRVP", "clki", "clkb", "vdd", "vdd", PMOS, 2 * size["wd"], 0.15),
]

# input pairs
wn, ln = size["wn"], size["ln"]
lines += [
    device("MFP", "p", "vsp", "tail", "vss", NMOS, wn, ln),
    device("MFN", "q", "vsn", "tail", "vss", NMOS, wn, ln),
    device("MSP", "p", "vip", "tail", "vss", NMOS, wn, ln, 4),
    device("MSN", "q", "vin", "tail", "vss", NMOS, wn, ln, 4),
]

# tail, plain or on its capacitor
if size["ct"] > 0:
    lines += [
        device("MTAIL", "tail", "clki", "ct", "vss", NMOS, size["wt"], 0.15),
        capacitor("MCT", "ct", size["ct"], PMOS, "vdd"),
        device("MRCT", "ct", "clkb", "vss", "vss", NMOS, size["wrt"], 0.15),
    ]
else:
    lines.append(device("MTAIL", "tail", "clki", "vss", "vss", NMOS, size["wt"], size["lt"]))

# capacitors of the integration nodes
if size["cp"] > 0:
    lines += [capacitor("MCP", "p", size["cp"]), capacitor("MCQ", "q", size["cp"])]
if size["cl"] > 0:
    lines += [capacitor("MCLP", "lp", size["cl"]), capacitor("MCLQ", "lq", size["cl"])]

# latch, resets and output inverters
lines += [
    device("MLATNP", "lp", "lq", "p", "vss", NMOS, size["wln"], size["lln"]),
    device("MLATNQ", "lq", "lp", "q", "vss", NMOS, size["wln"], size["lln"]),
    device("MLATPP", "lp", "lq", "vdd", "vdd", PMOS, size["wlp"], size["llp"]),
    device("MLATPQ", "lq", "lp", "vdd", "vdd", PMOS, size["wlp"], size["llp"]),
    device("MRSTP", "p", "clki", "vdd", "vdd", PMOS, size["wr"], 0.15),
    device("MRSTQ", "q", "clki", "vdd", "vdd", PMOS, size["wr"], 0.15),
    device("MRSTLP", "lp", "clki", "vdd", "vdd", PMOS, size["wrl"], 0.15),
    device("MRSTLQ", "lq", "clki", "vdd", "vdd", PMOS, size["wrl"], 0.15),
    device("MOUTNP", "outp", "lp", "vss", "vss", NMOS, size["won"], 0.15),
    device("MOUTPP", "outp", "lp", "vdd", "vdd", PMOS, size["wop"], 0.15),
    device("MOUTNQ", "outn", "lq", "vss", "vss", NMOS, size["won"], 0.15),
    device("MOUTPQ", "outn", "lq", "vdd", "vdd", PMOS, size["wop"], 0.15),
]
lines.append(".ends comparator")
print("\n".join(lines))
