#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fia.py    study netlist of the complementary current-reuse stage
# ----------------------------------------------------------------------------

import sys

# ============================================================================
# Kit and parameters
# ============================================================================

kit = sys.argv[1]
given = dict(word.split("=") for word in sys.argv[2:])


def value(key, default):
    return float(given.get(key, default))


def text(key, default):
    return given.get(key, default)


if kit == "sky130":
    NMOS, PMOS = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    LMIN = 0.15

    def device(name, drain, gate, source, body, model, width, length, fingers=1):
        return (f"X{name} {drain} {gate} {source} {body} {model} "
                f"L={length} W={width} nf=1 mult={fingers} m={fingers}")
else:
    NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
    LMIN = 0.13

    def device(name, drain, gate, source, body, model, width, length, fingers=1):
        return f"X{name} {drain} {gate} {source} {body} {model} L={length}u W={width}u ng=1 m={fingers}"


def capacitor(name, plate, area, length=2):
    return device(name, "vss", plate, "vss", "vss", NMOS, round(area / length, 3), length)


wn, ln       = value("wn", 8), value("ln", 0.5)
wp, lp       = value("wp", 8), value("lp", LMIN)
ratio        = int(value("ratio", 4))
pbody        = text("pbody", "sp")
cres, lres   = value("cres", 60), value("lres", 2)
cx           = value("cx", 0)
tn, tp       = value("tn", 20), value("tp", 40)
rs           = value("rs", 10)
wbp, lb      = value("wbp", 1), value("lb", 4)
wsh          = value("wsh", 2)
wrx          = value("wrx", 1)
wl, ll       = value("wl", 4), value("ll", LMIN)
wln, lln     = value("wln", 2), value("lln", LMIN)
wlp          = value("wlp", 2)
wlt          = value("wlt", 4)
wd, ld       = value("wd", 1), value("ld", 0.5)
wck          = value("wck", 2)
wlast        = value("wlast", 4)
wnand        = value("wnand", 0.42 if kit == "sky130" else 0.15)
winv         = value("winv", 2 * wnand)
stages       = int(value("stages", 2))
reservoir    = text("supply", "vdd")
drains       = value("drains", 0)
latch        = text("latch", "n")

lines = [".subckt comparator vdd vss clk vsp vsn vip vin outp outn"]

# ============================================================================
# Clock buffer and latch delay
# ============================================================================

lines += [device("MCLKN", "clkb", "clk", "vss", "vss", NMOS, wck, LMIN),
          device("MCLKP", "clkb", "clk", "vdd", "vdd", PMOS, 2 * wck, LMIN),
          device("MDRVN", "clki", "clkb", "vss", "vss", NMOS, 2 * wck, LMIN),
          device("MDRVP", "clki", "clkb", "vdd", "vdd", PMOS, 4 * wck, LMIN)]

# The stages after the slow first one are small, so the slow edge costs
# little crowbar current. The chain input is chosen so that clkl is high in
# evaluation for the NMOS latch and low for the PMOS one.
WSMALL = value("wmid", 0.42 if kit == "sky130" else 0.15)
previous = "clki" if (stages + (latch == "p")) % 2 == 0 else "clkb"
for stage in range(1, stages + 1):
    node = "clkl" if stage == stages else f"d{stage}"
    if stage == 1:
        # Only the falling edge of d1 is slowed, by a long device in series
        # with the pull-down whose gate sits on vdd and so is never charged.
        lines += [device("MD1N", "d1", previous, "dslow", "vss", NMOS, WSMALL, LMIN),
                  device("MD1S", "dslow", "vdd", "vss", "vss", NMOS, wd, ld),
                  device("MD1P", "d1", previous, "vdd", "vdd", PMOS, 2 * WSMALL, LMIN),
                  capacitor("MCD", "d1", value("cd", 1), 1)]
        previous = "d1"
        continue
    elif stage < stages:
        width, length = WSMALL, LMIN
    else:
        width, length = wlast, LMIN
    lines += [device(f"MD{stage}N", node, previous, "vss", "vss", NMOS, width, length),
              device(f"MD{stage}P", node, previous, "vdd", "vdd", PMOS, 2 * width, length)]
    previous = node

# ============================================================================
# Floating inverter preamplifier
# ============================================================================

# xp rises when vsp is above vsn. With drain switches the pair sources sit
# on the reservoir plates and the drains are opened during reset, so the
# large source-side capacitance is never recharged.
if drains > 0:
    sn, sp = "bot", "top"
    nodes = dict(nxp="dnp", nxn="dnn", pxp="dpp", pxn="dpn")
else:
    sn, sp = "sn", "sp"
    nodes = dict(nxp="xp", nxn="xn", pxp="xp", pxn="xn")

lines += [device("MNFP", nodes["nxn"], "vsp", sn, "vss", NMOS, wn, ln),
          device("MNFN", nodes["nxp"], "vsn", sn, "vss", NMOS, wn, ln),
          device("MNSP", nodes["nxn"], "vip", sn, "vss", NMOS, wn, ln, ratio),
          device("MNSN", nodes["nxp"], "vin", sn, "vss", NMOS, wn, ln, ratio),
          device("MPFP", nodes["pxn"], "vsp", sp, pbody, PMOS, wp, lp),
          device("MPFN", nodes["pxp"], "vsn", sp, pbody, PMOS, wp, lp),
          device("MPSP", nodes["pxn"], "vip", sp, pbody, PMOS, wp, lp, ratio),
          device("MPSN", nodes["pxp"], "vin", sp, pbody, PMOS, wp, lp, ratio)]

# The drain switches open again when the PMOS latch fires (clkl falls), so
# the reservoir is not drained for the rest of a long evaluation phase.
# The tuning harness passes supply=vddr to read the reservoir charge alone.
if drains > 0 and latch == "p":
    on, onb = "win", "winb"
    lines += [device("MWNA", "winb", "clki", "wmid", "vss", NMOS, 2 * wnand, LMIN),
              device("MWNB", "wmid", "clkl", "vss", "vss", NMOS, 2 * wnand, LMIN),
              device("MWPA", "winb", "clki", "vdd", "vdd", PMOS, 2 * wnand, LMIN),
              device("MWPB", "winb", "clkl", "vdd", "vdd", PMOS, 2 * wnand, LMIN),
              device("MWIN", "win", "winb", "vss", "vss", NMOS, winv, LMIN),
              device("MWIP", "win", "winb", "vdd", "vdd", PMOS, 2 * winv, LMIN)]
else:
    on, onb = "clki", "clkb"

if drains > 0:
    lines += [device("MDSNP", "xp", on, "dnp", "vss", NMOS, drains, LMIN),
              device("MDSNN", "xn", on, "dnn", "vss", NMOS, drains, LMIN),
              device("MDSPP", "xp", onb, "dpp", "dpp", PMOS, 2 * drains, LMIN),
              device("MDSPN", "xn", onb, "dpn", "dpn", PMOS, 2 * drains, LMIN)]
else:
    lines += [device("MTN", "sn", "clki", "bot", "vss", NMOS, tn, LMIN),
              device("MTP", "sp", "clkb", "top", pbody, PMOS, tp, LMIN)]

# reservoir and its reset
lines += [device("MRES", "bot", "top", "bot", "vss", NMOS, round(cres / lres, 3), lres),
          device("MRT", "top", "clki", reservoir, "vdd", PMOS, 2 * rs, LMIN),
          device("MRB", "bot", "clkb", "vss", "vss", NMOS, rs, LMIN)]

# ============================================================================
# Output reset and load
# ============================================================================

if wsh > 0:
    lines += [device("MSHN", "xp", "clkb", "xn", "vss", NMOS, wsh, LMIN),
              device("MSHP", "xp", "clki", "xn", "vdd", PMOS, 2 * wsh, LMIN)]
lines += [device("MRXNP", "xm", "clkb", "xp", "vss", NMOS, wrx, LMIN),
          device("MRXPP", "xm", "clki", "xp", "vdd", PMOS, 2 * wrx, LMIN),
          device("MRXNN", "xm", "clkb", "xn", "vss", NMOS, wrx, LMIN),
          device("MRXPN", "xm", "clki", "xn", "vdd", PMOS, 2 * wrx, LMIN)]

# Two equal PMOS diodes, each in its own well, split the supply in half at
# every corner.
lines += [device("MBP", "xm", "xm", "vdd", "vdd", PMOS, wbp, lb),
          device("MBN", "vss", "vss", "xm", "xm", PMOS, wbp, lb),
          capacitor("MBC", "xm", 4)]

if cx > 0:
    lines += [capacitor("MCXP", "xp", cx), capacitor("MCXN", "xn", cx)]

# ============================================================================
# StrongARM latch
# ============================================================================

# p falls faster when xp is above xn in the NMOS latch
if latch == "n":
    lines += [device("MLIP", "p", "xp", "tail", "vss", NMOS, wl, ll),
              device("MLIN", "q", "xn", "tail", "vss", NMOS, wl, ll),
              device("MLT", "tail", "clkl", "vss", "vss", NMOS, wlt, LMIN),
              device("MLATNP", "lp", "lq", "p", "vss", NMOS, wln, lln),
              device("MLATNQ", "lq", "lp", "q", "vss", NMOS, wln, lln),
              device("MLATPP", "lp", "lq", "vdd", "vdd", PMOS, wlp, LMIN),
              device("MLATPQ", "lq", "lp", "vdd", "vdd", PMOS, wlp, LMIN),
              device("MRSTP", "p", "clkl", "vdd", "vdd", PMOS, 1, LMIN),
              device("MRSTQ", "q", "clkl", "vdd", "vdd", PMOS, 1, LMIN),
              device("MRSTLP", "lp", "clkl", "vdd", "vdd", PMOS, 1, LMIN),
              device("MRSTLQ", "lq", "clkl", "vdd", "vdd", PMOS, 1, LMIN),
              device("MOUTNP", "outp", "lp", "vss", "vss", NMOS, 1, LMIN),
              device("MOUTPP", "outp", "lp", "vdd", "vdd", PMOS, 2, LMIN),
              device("MOUTNQ", "outn", "lq", "vss", "vss", NMOS, 1, LMIN),
              device("MOUTPQ", "outn", "lq", "vdd", "vdd", PMOS, 2, LMIN)]
# In the PMOS latch p rises slower when xp is above xn, so lq wins and outp
# follows lq through two inverters.
else:
    lines += [device("MLIP", "p", "xp", "tail", "vdd", PMOS, wl, ll),
              device("MLIN", "q", "xn", "tail", "vdd", PMOS, wl, ll),
              device("MLT", "tail", "clkl", "vdd", "vdd", PMOS, wlt, LMIN),
              device("MLATPP", "lp", "lq", "p", "vdd", PMOS, wlp, lln),
              device("MLATPQ", "lq", "lp", "q", "vdd", PMOS, wlp, lln),
              device("MLATNP", "lp", "lq", "vss", "vss", NMOS, wln, LMIN),
              device("MLATNQ", "lq", "lp", "vss", "vss", NMOS, wln, LMIN),
              device("MRSTP", "p", "clkl", "vss", "vss", NMOS, 1, LMIN),
              device("MRSTQ", "q", "clkl", "vss", "vss", NMOS, 1, LMIN),
              device("MRSTLP", "lp", "clkl", "vss", "vss", NMOS, 1, LMIN),
              device("MRSTLQ", "lq", "clkl", "vss", "vss", NMOS, 1, LMIN),
              device("MBUFNP", "bp", "lq", "vss", "vss", NMOS, 1, LMIN),
              device("MBUFPP", "bp", "lq", "vdd", "vdd", PMOS, 2, LMIN),
              device("MBUFNQ", "bq", "lp", "vss", "vss", NMOS, 1, LMIN),
              device("MBUFPQ", "bq", "lp", "vdd", "vdd", PMOS, 2, LMIN),
              device("MOUTNP", "outp", "bp", "vss", "vss", NMOS, 1, LMIN),
              device("MOUTPP", "outp", "bp", "vdd", "vdd", PMOS, 2, LMIN),
              device("MOUTNQ", "outn", "bq", "vss", "vss", NMOS, 1, LMIN),
              device("MOUTPQ", "outn", "bq", "vdd", "vdd", PMOS, 2, LMIN)]

lines.append(".ends comparator")
print("\n".join(lines))
