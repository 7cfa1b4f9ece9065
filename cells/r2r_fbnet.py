# ---------------------------------------------------------------------------
# r2r_fbnet.py  writes r2r_fbnet.spice, the gain network
# ---------------------------------------------------------------------------
# The strings are 8 and 32 equal segments and the switches six alike
# transmission gates, so the netlist is typed out from the sizes below.
# Run it after any change here: python3 cells/r2r_fbnet.py

import sys
from pathlib import Path

SIZES = {
    'fb1': ('nfet_01v8_lvt', 14, 7, 0.15, 'pfet_01v8_lvt', 168, 56, 0.35),
    'fb1_inner': ('pfet_01v8_lvt', 120, 40, 0.35),
    'fb1_shunt': ('nfet_01v8', 1, 1, 0.15),
    'fb2': ('nfet_01v8_lvt', 12, 6, 0.15, 'pfet_01v8_lvt', 24, 8, 0.35),
    'fb4': ('nfet_01v8', 4, 1, 0.15, 'pfet_01v8', 1, 1, 0.15),
    'sn1': ('nfet_01v8_lvt', 2, 1, 0.15, 'pfet_01v8_lvt', 12, 4, 0.35),
    'sn2': ('nfet_01v8_lvt', 4, 1, 0.15, 'pfet_01v8_lvt', 8, 4, 0.35),
    'sn4': ('nfet_01v8', 1, 1, 0.15, 'pfet_01v8', 1, 1, 0.15),
    'drv': ('nfet_01v8', 0.65, 1, 0.15, 'pfet_01v8', 1.3, 1, 0.15),
    'drv0': ('nfet_01v8', 4, 2, 0.15, 'pfet_01v8', 8, 4, 0.15),
    'foot_drv': ('nfet_01v8', 2.6, 1, 0.15, 'pfet_01v8', 2.6, 1, 0.15),
    'fb_foot': ('nfet_01v8', 100, 10, 0.15),
    'sn_foot': ('nfet_01v8', 10, 2, 0.15),
}

NOTES = {
    'drv': [
        'sel*_bar drives the PMOS gates, sel*_buf the NMOS gates',
        '0.65/1.3 um settles a 0.2 pF gate load in under 1 ns at ss. sel0_bar',
        'drives about 1 pF of gain 1 switch, so its inverter is six times wider.',
    ],
    'string': [
        'Each 5 kOhm unit is two 2.5 kOhm segments for common-centroid placement.',
        'w 2.85 um keeps the quarter-tap mismatch near 0.16 % sigma, half that of',
        '1.41 um, at a quarter of the area and capacitance of 5.73 um.',
    ],
    'sense_string': [
        'same unit, taps 4 and 8 units up',
    ],
    'fb1': [
        'gain 1',
        'LVT on both sides because standard-Vt devices leave a mid-rail gap at',
        'ss 1.71 V -40 C (2.4 kOhm even at 40/80 um). Under 400 Ohm at every corner.',
        'The PMOS side is a T with its middle shunted to vss at gains 2 and 4,',
        'because a lone LVT PMOS with its gate 0.21 V above out at 1.5 V leaks',
        'about 90 nA into vinn at ff, 1.71 V, 105 C. The T leaves under 10 pA, and',
        '168 + 120 um in series keep the time constant from out to vinn.',
    ],
    'fb2': [
        'gain 2',
        'LVT because the tap reaches 0.83 V, PMOS at half the gain 1 width',
    ],
    'fb4': [
        'gain 4',
        'the tap stays below 0.42 V, so the NMOS carries the current',
    ],
    'sn1': [
        'gain 1, LVT for the mid-rail gap, 2.2 kOhm worst',
    ],
    'sn2': [
        'gain 2, LVT, 1.4 kOhm worst',
    ],
    'sn4': [
        'gain 4, 1.5 kOhm worst',
    ],
    'foot_drv': [
        'foot = sel1 | sel2, a NAND of the inverted selects',
        'Both strings hang off out only at gains 2 and 4, and at gain 1 they would',
        'draw up to 100 uA from out for nothing. The foot closes with the first',
        'edge of a change away from gain 1, while the gain 1 switch still holds.',
    ],
    'fb_foot': [
        'about 5 Ohm at ss, 1.71 V, -40 C: the foot adds to the quarter tap, so',
        'it costs 3 Rf / R_string of gain at gain 4, under 0.1 %',
    ],
    'sn_foot': [
        'the sense tap only sets the replica centre, 50 Ohm is ample',
    ],
}

RW, RL = 2.85, 20.7
RULE = "* " + "-" * 75

def geo(w, nf, l):
    wf = w / nf
    nd = (nf + 1) // 2
    ns = (nf + 2) // 2
    g = lambda x: f"{x:.4g}"
    parts = [f"w={g(w)}", f"l={l:g}", f"nf={nf}", f"ad={g(nd*wf*0.29)}", f"as={g(ns*wf*0.29)}",
             f"pd={g(2*nd*(wf+0.29))}", f"ps={g(2*ns*(wf+0.29))}"]
    widths = [7, 7, 6, 10, 10, 9, 0]
    return "".join(p.ljust(n) for p, n in zip(parts, widths)).rstrip()

def mos(name, d, g, s, b, model, w, nf, l):
    return f"{name:<12} {d:<14} {g:<9} {s:<14} {b:<4} sky130_fd_pr__{model:<14} {geo(w, nf, l)}"

def title(text):
    return "* " + "-" * (74 - len(text)) + " " + text

out = []
o = out.append
o(RULE)
o("* r2r_fbnet.spice  gain strings and switches, written by r2r_fbnet.py")
o(RULE)
o("")
o(".subckt r2r_fbnet vdd vss out vinn vsense sel2 sel1 sel0")
o("")
o(title("select drivers"))
o("")
for line in NOTES.get("drv", []):
    o("* " + line)
n, wn, nfn, ln, p, wp, nfp, lp = SIZES["drv"]
for sel in ("sel0", "sel1", "sel2"):
    n0, wn0, nfn0, ln0, p0, wp0, nfp0, lp0 = SIZES["drv0" if sel == "sel0" else "drv"]
    o(mos(f"xinv_{sel}_n", f"{sel}_bar", sel, "vss", "vss", n0, wn0, nfn0, ln0))
    o(mos(f"xinv_{sel}_p", f"{sel}_bar", sel, "vdd", "vdd", p0, wp0, nfp0, lp0))
    o(mos(f"xbuf_{sel}_n", f"{sel}_buf", f"{sel}_bar", "vss", "vss", n, wn, nfn, ln))
    o(mos(f"xbuf_{sel}_p", f"{sel}_buf", f"{sel}_bar", "vdd", "vdd", p, wp, nfp, lp))
    o("")

def res(name, a, b):
    return f"{name:<12} {a:<14} {b:<14} vss  sky130_fd_pr__res_high_po  w={RW}  l={RL}"

def string(heading, note, prefix, units, taps):
    o(title(heading))
    o("")
    for line in NOTES.get(note, []):
        o("* " + line)
    for k in range(units):
        o(res(f"xr{prefix}{k+1}", taps.get(k + 1, f"{taps['stem']}_{k+1}"), taps.get(k, f"{taps['stem']}_{k}")))
    o("")


def switches(heading, common, table):
    o(title(heading))
    o("")
    for key, sel, node in table:
        n, wn, nfn, ln, p, wp, nfp, lp = SIZES[key]
        for line in NOTES.get(key, []):
            o("* " + line)
        o(mos(f"x{key}_n", common, f"{sel}_buf", node, "vss", n, wn, nfn, ln))
        if f"{key}_inner" in SIZES:
            inner, wi, nfi, li = SIZES[f"{key}_inner"]
            shunt, ws, nfs, ls = SIZES[f"{key}_shunt"]
            o(mos(f"x{key}_p", f"{key}_mid", f"{sel}_bar", node, "vdd", p, wp, nfp, lp))
            o(mos(f"x{key}_pi", common, f"{sel}_bar", f"{key}_mid", "vdd", inner, wi, nfi, li))
            o(mos(f"x{key}_sh", f"{key}_mid", f"{sel}_bar", "vss", "vss", shunt, ws, nfs, ls))
        else:
            o(mos(f"x{key}_p", common, f"{sel}_bar", node, "vdd", p, wp, nfp, lp))
        o("")


string("feedback string", "string", "fb", 8, {"stem": "fb", 0: "fb_foot", 2: "fb_quarter", 4: "fb_half", 8: "out"})
switches("feedback switches", "vinn", (("fb1", "sel0", "out"), ("fb2", "sel1", "fb_half"), ("fb4", "sel2", "fb_quarter")))
string("sense string", "sense_string", "sn", 32, {"stem": "sense", 0: "sense_foot", 8: "sense_quarter", 16: "sense_half", 32: "out"})
switches("sense switches", "vsense", (("sn1", "sel0", "out"), ("sn2", "sel1", "sense_half"), ("sn4", "sel2", "sense_quarter")))

o(title("string feet"))
o("")
for line in NOTES["foot_drv"]:
    o("* " + line)
n, wn, nfn, ln, p, wp, nfp, lp = SIZES["foot_drv"]
o(mos("xfoot_n1", "foot", "sel1_bar", "foot_x", "vss", n, wn, nfn, ln))
o(mos("xfoot_n2", "foot_x", "sel2_bar", "vss", "vss", n, wn, nfn, ln))
o(mos("xfoot_p1", "foot", "sel1_bar", "vdd", "vdd", p, wp, nfp, lp))
o(mos("xfoot_p2", "foot", "sel2_bar", "vdd", "vdd", p, wp, nfp, lp))
o("")
for key, node in (("fb_foot", "fb_foot"), ("sn_foot", "sense_foot")):
    for line in NOTES[key]:
        o("* " + line)
    model, w, nf, l = SIZES[key]
    o(mos(f"x{key}", node, "foot", "vss", "vss", model, w, nf, l))
    o("")

o(".ends r2r_fbnet")
target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_suffix(".spice")
target.write_text("\n".join(out) + "\n")
