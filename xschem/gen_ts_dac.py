# ==============================================================================
# gen_ts_dac.py  -  types out the ts_dac schematic
# ==============================================================================
import sys

UNIT_W, UNIT_L = 4, 4
HALF_L = 7.2
DUMP = 12
HEAD_W, HEAD_L = 2, 4
SWITCH = {0: (0.42, 1), 1: (0.42, 1), 2: (0.42, 1), 3: (0.42, 1),
          4: (0.42, 1), 5: (0.42, 1), "h": (0.42, 1)}
INV_W, INV_L = 0.42, 0.5

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}",
         "S {}", "E {}"]
count = {"l": 0, "C": 0}


def text(x, y, body, size=0.3):
    lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")


def pin(x, y, net, right):
    count["l"] += 1
    flip = 1 if right else 0
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{count['l']} lab={net}}}")


def mos(kind, x, y, name, d, g, s, b, w, l, reason):
    area = round(w * 0.29, 4)
    perim = round(2 * (w + 0.29), 4)
    lines.append(
        f"C {{sky130_fd_pr/{kind}_01v8.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} "
        f"nf=1 mult=1 ad={area} as={area} pd={perim} ps={perim} nrd=0 nrs=0 "
        f"sa=0 sb=0 sd=0 model={kind}_01v8 spiceprefix=X}}")
    if kind == "pfet":
        pin(x + 20, y - 30, s, True)
        pin(x + 20, y + 30, d, True)
    else:
        pin(x + 20, y - 30, d, True)
        pin(x + 20, y + 30, s, True)
    pin(x - 20, y, g, False)
    pin(x + 20, y, b, True)
    text(x - 60, y + 45, reason, 0.2)


def cap(x, y, name, p, m, value):
    lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} value={value}}}")
    pin(x, y - 30, p, False)
    pin(x, y + 30, m, False)


def iopin(y, net):
    count["l"] += 1
    lines.append(f"C {{iopin.sym}} -200 {y} 0 0 {{name=p{count['l']} lab={net}}}")


# ------------------------------------------------------------------------------
# Banner and ports
# ------------------------------------------------------------------------------

rule = "=" * 60
text(-200, -600, f"{rule}\nts_dac.sch  -  6-bit current-steering trim DAC\ntyped out by gen_ts_dac.py, not by hand\n{rule}", 0.4)
for i, net in enumerate(["vdd", "vss", "vbp", "trim[5:0]", "cal_en", "g1", "n1"]):
    iopin(-400 + 40 * i, net)

# ------------------------------------------------------------------------------
# Head sources, two unit copies
# ------------------------------------------------------------------------------

text(0, -460, "Head: two unit copies set F = 2I", 0.3)
for i in range(2):
    mos("pfet", 100 + 300 * i, -340, f"MH{i}", "head", "vbp", "vdd", "vdd",
        HEAD_W, HEAD_L, "unit copy, F tracks I")

# ------------------------------------------------------------------------------
# Splitter units
# ------------------------------------------------------------------------------

text(0, -160, "Splitters: equal units under the head, gate at vbp", 0.3)
text(1200, -200, "The 63.5 units share the head current, so the LSB follows I at every corner.\n"
     "A unit scaled to I/32 by W/L alone would need about 65 um2 of gate.", 0.2)
ROW = 200
COL = 300
y = 0
for k in range(6):
    text(0, y - 80, f"bit {k}: {2 ** k} unit" + ("s" if k else ""), 0.3)
    for j in range(2 ** k):
        x = 100 + COL * (j % 8)
        yy = y + ROW * (j // 8)
        mos("pfet", x, yy, f"MU{k}_{j}", f"d{k}", "vbp", "head", "vdd",
            UNIT_W, UNIT_L, "unit splitter, area for matching")
    y += ROW * max(1, (2 ** k) // 8) + 120

text(0, y - 80, f"dump: {DUMP} units always to n1", 0.3)
text(1200, y - 120, "The dump units take their share of the head straight to n1, which sets the\n"
     "full scale F to 2I x 63.5 / (63.5 + DUMP) and the LSB near 0.6 C at the design centre.", 0.2)
for j in range(DUMP):
    mos("pfet", 100 + COL * (j % 8), y + ROW * (j // 8), f"MUD{j}", "n1", "vbp", "head", "vdd",
        UNIT_W, UNIT_L, "unit splitter, no switch")
y += ROW * ((DUMP + 7) // 8) + 120

text(0, y - 80, "half unit", 0.3)
mos("pfet", 100, y, "MUH", "dh", "vbp", "head", "vdd", UNIT_W, HALF_L,
    "L=7.2 gives half a unit")
y += ROW + 120

# ------------------------------------------------------------------------------
# Steering switches and drivers
# ------------------------------------------------------------------------------

XS = 2800
text(XS, -460, "Steering pairs and their drivers", 0.3)
bits = [(k, f"trim[{k}]", f"trim{k}_b", f"trim{k}_d", f"d{k}") for k in range(6)]
bits.append(("h", "cal_en", "cal_b", "cal_d", "dh"))
for i, (k, inp, nb, nd, node) in enumerate(bits):
    yy = -340 + 260 * i
    w, l = SWITCH[k]
    if k == "h":
        # cal_en high sends the half unit to g1
        mos("pfet", XS, yy, "MSGH", "g1", nb, node, "vdd", w, l, "small switch, low off-leakage")
        mos("pfet", XS + 300, yy, "MSNH", "n1", nd, node, "vdd", w, l, "small switch, low off-leakage")
    else:
        mos("pfet", XS, yy, f"MSN{k}", "n1", nb, node, "vdd", w, l, "small switch, low off-leakage")
        mos("pfet", XS + 300, yy, f"MSG{k}", "g1", nd, node, "vdd", w, l, "small switch, low off-leakage")
    mos("pfet", XS + 700, yy - 60, f"MIP{k}a", nb, inp, "vdd", "vdd", INV_W, INV_L, "minimum inverter, long L")
    mos("nfet", XS + 700, yy + 60, f"MIN{k}a", nb, inp, "vss", "vss", INV_W, INV_L, "minimum inverter, long L")
    mos("pfet", XS + 1000, yy - 60, f"MIP{k}b", nd, nb, "vdd", "vdd", INV_W, INV_L, "minimum inverter, long L")
    mos("nfet", XS + 1000, yy + 60, f"MIN{k}b", nd, nb, "vss", "vss", INV_W, INV_L, "minimum inverter, long L")

# ------------------------------------------------------------------------------
# Estimated wire loads
# ------------------------------------------------------------------------------

XC = 4300
text(XC, -460, "Estimated wire loads, not extracted", 0.3)
loads = [("head", "20f")] + [(f"d{k}", f"{2 + k}f") for k in range(6)] + [("dh", "2f")]
loads += [(n, "1f") for b in bits for n in (b[2], b[3])]
for i, (net, value) in enumerate(loads):
    cap(XC + 160 * (i % 6), -340 + 160 * (i // 6), f"C{i}", net, "vss", value)

sys.stdout.write("\n".join(lines) + "\n")
