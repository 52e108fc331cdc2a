#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"

# straps are met1, channel tracks met2, jumps and ports met3
PITCH = 0.46
EDGE = 0.35
SEG = 0.41
MIXED = 0.64
PAD = 0.5

ORDER = ["nwell", "ndiff", "pdiff", "psd", "nsd", "poly", "nfetlvt", "xhrpoly", "ndc", "pdc", "psc", "nsc",
         "pc", "xpc", "li", "mcon", "m1", "via1", "m2", "via2", "m3", "mimcap", "mimcc", "via3", "m4"]
shapes = {layer: [] for layer in ORDER}
labels = []
frame = {"origin": 0.0, "sign": 1}


def snap(value):
    return round(value / 0.005) * 0.005


def world(x):
    return frame["origin"] + frame["sign"] * x


def plain(layer, x1, y1, x2, y2):
    shapes[layer].append((snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def rect(layer, x1, y1, x2, y2):
    plain(layer, world(x1), y1, world(x2), y2)


class Channel:
    """horizontal met2 tracks, one level per group of nets that never overlap"""

    def __init__(self, base, levels):
        self.levels, self.reach = {}, {}
        y = base + EDGE
        for level in levels:
            for net in level.split():
                self.levels[net] = y
            y += PITCH
        self.top = y - PITCH + EDGE

    def land(self, net, x):
        if net not in self.levels:
            raise KeyError(f"no track for {net}")
        self.reach.setdefault(net, []).append(world(x))
        return self.levels[net]

    def draw(self):
        for net, xs in self.reach.items():
            y = self.levels[net]
            plain("m2", min(xs) - 0.2, y - 0.13, max(xs) + 0.2, y + 0.13)


def via1(x, y):
    rect("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
    rect("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect("m2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(x, y):
    rect("via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14)
    rect("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    rect("m3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def mcon(x, y):
    rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect("m1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)


landed = {}


def strap(x, y_from, channel, net):
    y = channel.land(net, x)
    sign = 1 if y > y_from else -1
    rect("m1", x - 0.115, y_from, x + 0.115, y + sign * 0.16)
    # a strap that lands beside a via of its own net joins it in met1, as two cuts there would be too close
    vias = landed.setdefault((id(channel), net), [])
    near = [v for v in vias if abs(world(x) - v) < 0.6]
    if near:
        x_via = (near[0] - frame["origin"]) * frame["sign"]
        rect("m1", min(x, x_via) - 0.13, y - 0.16, max(x, x_via) + 0.13, y + 0.16)
    else:
        vias.append(world(x))
        via1(x, y)


def jump(net, x, lower, upper, lower_net=None):
    y1, y2 = lower.land(lower_net or net, x), upper.land(net, x)
    via2(x, y1)
    via2(x, y2)
    rect("m3", x - 0.165, y1, x + 0.165, y2)


def tap(x1, x2, y, kind="p"):
    diff, contact = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
    rect(diff, x1, y - 0.125, x2, y + 0.125)
    rect(contact, x1 + 0.12, y - 0.085, x2 - 0.12, y + 0.085)
    rect("li", x1 + 0.04, y - 0.085, x2 - 0.04, y + 0.085)


def rail(x, y1, y2, taps=(), width=0.5):
    rect("m1", x, y1, x + width, y2)
    for y in taps:
        rect("mcon", x + width / 2 - 0.085, y - 0.085, x + width / 2 + 0.085, y + 0.085)


def label(name, layer, x, y):
    labels.append((name, layer, snap(world(x)), snap(y)))


def chain(x, y, w, l, segs, gates, up=None, down=None, kind="n", seg=SEG, sd="up", tap_y=None):
    """One diffusion strip: segs are the nets of its pieces, gates (net, side) with side up, down or none.
    A piece marked 'tap' is tied by li to the tap strip at tap_y, as is a gate on vss."""
    sides = sd if isinstance(sd, list) else [sd] * len(segs)
    diff, contact = {"n": ("ndiff", "ndc"), "lvt": ("ndiff", "ndc"), "p": ("pdiff", "pdc")}[kind]
    rect(diff, x, y, x + len(segs) * seg + len(gates) * l, y + w)
    centres, gate_x = [], []
    position = x
    for index, net in enumerate(segs):
        cx = position + seg / 2
        centres.append(cx)
        rect(contact, cx - 0.085, y + 0.06, cx + 0.085, y + w - 0.06)
        rect("li", cx - 0.085, y - 0.02, cx + 0.085, y + w + 0.02)
        side = sides[index]
        if side in ("up", "down"):
            rect("mcon", cx - 0.085, y + 0.06, cx + 0.085, y + w - 0.06)
            rect("m1", cx - 0.115, y, cx + 0.115, y + w)
            strap(cx, y + w if side == "up" else y, up if side == "up" else down, net)
        elif side == "tap":
            rect("li", cx - 0.085, min(y, tap_y), cx + 0.085, max(y + w, tap_y))
        position += seg
        if index < len(gates):
            gnet, gside = gates[index]
            gx = position + l / 2
            gate_x.append(gx)
            rect("poly", position, y - 0.13, position + l, y + w + 0.13)
            if kind == "lvt":
                rect("nfetlvt", position, y, position + l, y + w)
            if gside in ("up", "down"):
                yc = y + w + PAD if gside == "up" else y - PAD
                rect("poly", position, min(yc, y), position + l, max(yc, y + w))
                rect("poly", gx - 0.135, yc - 0.165, gx + 0.135, yc + 0.165)
                rect("pc", gx - 0.085, yc - 0.085, gx + 0.085, yc + 0.085)
                rect("li", gx - 0.085, yc - 0.165, gx + 0.085, yc + 0.165)
                if gnet == "vss":
                    rect("li", gx - 0.085, min(yc, tap_y), gx + 0.085, max(yc, tap_y))
                else:
                    mcon(gx, yc)
                    strap(gx, yc, up if gside == "up" else down, gnet)
            position += l
    return centres, gate_x, position


def resistor(x, y, body):
    """vertical res_high_po 1 um wide; the extracted l is the body plus 0.16 um"""
    rect("xpc", x, y, x + 1, y + 2.16)
    rect("xhrpoly", x, y + 2.16, x + 1, y + 2.16 + body)
    rect("xpc", x, y + 2.16 + body, x + 1, y + 4.32 + body)
    ends = []
    for y1 in (y, y + 2.16 + body):
        rect("li", x, y1, x + 1, y1 + 2.16)
        rect("mcon", x + 0.25, y1 + 0.3, x + 0.75, y1 + 1.86)
        rect("m1", x + 0.2, y1 + 0.24, x + 0.8, y1 + 1.92)
        ends.append((x + 0.5, y1 + 1.08))
    return ends


def mim(x, y, size):
    rect("m3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
    rect("mimcap", x, y, x + size, y + size)
    rect("mimcc", x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)
    rect("m4", x, y, x + size, y + size)


def extend(channel, net, x):
    channel.reach.setdefault(net, []).append(world(x))


# floor plan: even mux on the left, its mirror (odd mux) on the right, DAC and mixer in the middle
CENTRE = 36.8
BOTTOM = Channel(0, ["vss", "nbias"])
ROW1 = BOTTOM.top + 1.25
TAP1 = ROW1 - 1.0
OUTER_VSS, INNER_VDD, INNER_VSS = 0.2, 15.4, 16.2
taps_outer, taps_inner = [TAP1], [TAP1]
channels = [BOTTOM]


def mux(pairs, selects):
    """one phase_mux in the frame of the left-hand copy; pairs are (p, n) input phases"""
    x0 = 1.5
    ch1 = Channel(ROW1 + 4, ["tail"] + selects)
    row2 = ch1.top + 1.25
    ch2 = Channel(row2 + 3, ["s0 s1 s2 s3 s4 s5", "outn", "outp"])
    row3 = ch2.top + 0.35
    ch3 = Channel(row3 + 2 + 1.25, sorted({phase for pair in pairs for phase in pair}, key=lambda p: int(p[2:])))
    channels.extend([ch1, ch2, ch3])

    # tail mirror, five units in one strip
    chain(x0, ROW1, 4, 1, ["vss", "tail"] * 3, [("nbias", "down")] * 5, up=ch1, down=BOTTOM,
          sd=["tap", "up"] * 3, tap_y=TAP1)

    # input pairs: outn and outp each end one strip, so both outputs see the same diffusion
    gates = []
    for k in range(6):
        p, n = pairs[k]
        gates.append([(p, "up"), (n, "up")] if k % 3 != 1 else [(n, "up"), (p, "up")])
    sources = []
    x = x0
    for half in range(2):
        segs = ["outn", f"s{3 * half}", "outp", f"s{3 * half + 1}", "outn", f"s{3 * half + 2}", "outp"]
        centres, _, x = chain(x, row3, 2, 0.15, segs, sum(gates[3 * half:3 * half + 3], []), up=ch3, down=ch2,
                              kind="lvt", sd="down")
        sources += [centres[1], centres[3], centres[5]]
        x += 0.6
    tap(x0 - 1.3, 9.9, row3 + 3.0)
    taps_outer.append(row3 + 3.0)

    # select switches under their pairs, so each source jog is short
    x = 0
    for k in (0, 2, 4):
        x = max(sources[k] - MIXED / 2, x)
        _, _, x = chain(x, row2, 3, 0.15, [f"s{k}", "tail", f"s{k + 1}"],
                        [(selects[k], "down"), (selects[k + 1], "down")], up=ch2, down=ch1, seg=MIXED,
                        sd=["up", "down", "up"])
        x += 0.3
    tap(OUTER_VSS, INNER_VSS + 0.5, row2 - 1.0)
    taps_outer.append(row2 - 1.0)
    taps_inner.append(row2 - 1.0)

    # loads: 2 kohm res_high_po, 1 um wide
    tops = []
    for x, net in ((10.6, "outp"), (12.6, "outn")):
        bottom, top = resistor(x, ch2.levels["outn"] - 0.6, 4.84)
        strap(bottom[0], bottom[1], ch2, net)
        tops.append(top)
    rect("m1", tops[0][0] - 0.3, tops[0][1] - 0.3, INNER_VDD + 0.5, tops[0][1] + 0.3)

    for k, name in enumerate(selects):
        extend(ch1, name, 0.3)
        label(name, "m2", 0.25, ch1.levels[name])
    for name in ch3.levels:
        extend(ch3, name, 0.3)
        label(name, "m2", 0.25, ch3.levels[name])
    return ch2


def draw():
    # DAC
    left = [CENTRE - 4.8 - 4.2 * (3 - c) for c in range(4)]
    right = [CENTRE + 1.0 + 4.2 * (c - 4) for c in range(4, 8)]
    columns = left + right
    # thermometer pairs fill the columns from the centre outwards, so a gradient cancels pair by pair
    order = [3, 4, 2, 5, 1, 6, 0, 7]
    ch1 = Channel(ROW1 + 1.6, [" ".join(f"d{k}" for k in range(16)), "iodd", "ieven"])
    row2 = ch1.top + 0.35
    ch2 = Channel(row2 + 0.42 + 0.9, [" ".join(f"tb{k}" for k in range(16)), " ".join(f"t{k}" for k in range(16))])
    row3 = ch2.top + 1.25
    row4 = row3 + 0.42 + 0.6
    ntap = row4 + 0.84 + 0.45
    channels.extend([ch1, ch2])
    for pair, column in enumerate(order):
        xc = columns[column]
        a, b = 2 * pair, 2 * pair + 1
        chain(xc + 0.285, ROW1, 1.6, 1, [f"d{a}", "vss", f"d{b}"], [("nbias", "down")] * 2, up=ch1, down=BOTTOM,
              sd=["up", "tap", "up"], tap_y=TAP1)
        # the strips alternate which tail they end on, so ieven and iodd carry the same diffusion
        if column % 2 == 0:
            segs = ["ieven", f"d{a}", "iodd", f"d{b}", "ieven"]
            gates = [(f"tb{a}", "up"), (f"t{a}", "up"), (f"t{b}", "up"), (f"tb{b}", "up")]
        else:
            segs = ["iodd", f"d{a}", "ieven", f"d{b}", "iodd"]
            gates = [(f"t{a}", "up"), (f"tb{a}", "up"), (f"tb{b}", "up"), (f"t{b}", "up")]
        _, gate_x, _ = chain(xc, row2, 0.42, 0.15, segs, gates, up=ch2, down=ch1, seg=MIXED, sd="down")
        t_at = {net: gx for (net, _), gx in zip(gates, gate_x) if net.startswith("t") and not net.startswith("tb")}

        # local inverters, n under p with one poly each
        if column % 2 == 0:
            inverters = [(t_at[f"t{a}"] - MIXED - 0.075, [f"tb{a}", "vss", f"tb{b}"], [f"t{a}", f"t{b}"])]
        else:
            inverters = [(t_at[f"t{a}"] - MIXED - 0.075, [f"tb{a}", "vss"], [f"t{a}"]),
                         (t_at[f"t{b}"] - MIXED - 0.075, ["vss", f"tb{b}"], [f"t{b}"])]
        for x, segs, inputs in inverters:
            sides = ["tap" if net == "vss" else "down" for net in segs]
            centres, gx, _ = chain(x, row3, 0.42, 0.15, segs, [(net, "down") for net in inputs], down=ch2,
                                   seg=MIXED, sd=sides, tap_y=row3 - 1.0)
            psegs = ["vdd" if net == "vss" else net for net in segs]
            chain(x, row4, 0.84, 0.15, psegs, [(net, "none") for net in inputs], kind="p", seg=MIXED,
                  sd=["tap" if net == "vdd" else "none" for net in psegs], tap_y=ntap)
            for g in gx:
                rect("poly", g - 0.075, row3 + 0.42, g + 0.075, row4)
            for cx, net in zip(centres, segs):
                if net != "vss":
                    rect("li", cx - 0.085, row3 + 0.42, cx + 0.085, row4)
        for net, gx in t_at.items():
            drop = gx - 0.6 if net == f"t{a}" else gx + 0.6
            y = ch2.land(net, drop)
            via2(drop, y)
            rect("m3", drop - 0.165, 0, drop + 0.165, y)
            label(net, "m3", drop, 0.2)

    # dummy current sources at both ends of the row, so the outer units have the same neighbours
    for x in (columns[0] - 0.5 - 1.82, columns[-1] + 3.8 + 0.5):
        chain(x, ROW1, 1.6, 1, ["vss", "vss"], [("vss", "down")], sd="tap", tap_y=TAP1)
    tap(CENTRE - 20.6, CENTRE + 20.6, row3 - 1.0)
    taps_inner.append(row3 - 1.0)
    tap(CENTRE - 21.3, CENTRE + 21.3, ntap, kind="n")
    rect("nwell", CENTRE - 21.5, row4 - 0.2, CENTRE + 21.5, ntap + 0.345)

    # mixer
    chx = Channel(ntap + 0.345 + 0.3, ["ieven", "iodd", "spare", "outn", "outp"])
    mix1 = chx.top + 0.35
    chy = Channel(mix1 + 4 + 1.25, ["evp odp", "evn odn"])
    mix2 = chy.top + 1.25
    chz = Channel(mix2 + 2 + 0.35, ["outp", "outn"])
    channels.extend([chx, chy, chz])
    # the two pairs mirror each other about the centre, with their outp pieces inside
    jump("ieven", CENTRE - 0.4, ch1, chx)
    jump("iodd", CENTRE + 0.4, ch1, chx)
    chain(CENTRE - 0.5 - 1.53, mix1, 4, 0.15, ["outn", "ieven", "outp"], [("evp", "up"), ("evn", "up")],
          up=chy, down=chx, sd="down")
    chain(CENTRE + 0.5, mix1, 4, 0.15, ["outp", "iodd", "outn"], [("odn", "up"), ("odp", "up")],
          up=chy, down=chx, sd="down")
    tap(CENTRE - 20.6, CENTRE + 20.6, mix1 + 5.0)
    taps_inner.append(mix1 + 5.0)

    # neutralization devices, the outp pair in the middle and the outn ones outside it
    chain(CENTRE - 1.11, mix2, 2, 0.15, ["outp"] * 3, [("evp", "down"), ("odp", "down")], up=chz, down=chy,
          seg=MIXED)
    # the outn pieces are narrower, so both outputs carry the same diffusion
    chain(CENTRE - 3.155, mix2, 2, 0.15, ["outn"] * 2, [("evn", "down")], up=chz, down=chy, seg=0.48)
    chain(CENTRE + 2.045, mix2, 2, 0.15, ["outn"] * 2, [("odn", "down")], up=chz, down=chy, seg=0.48)
    tap(CENTRE - 20.6, CENTRE + 20.6, mix2 - 1.0)
    taps_inner.append(mix2 - 1.0)

    # loads, 1.55 kohm each
    vdd_top = Channel(chz.top + 0.4 + 4.32 + 3.44 + 0.2, ["vdd"])
    channels.append(vdd_top)
    for x, net in ((CENTRE - 4.5, "outp"), (CENTRE + 3.5, "outn")):
        bottom, top = resistor(x, chz.top + 0.4, 3.44)
        strap(bottom[0], bottom[1], chz, net)
        strap(top[0], top[1], vdd_top, "vdd")
    top_edge = vdd_top.top + 0.3

    # outputs as a matched pair of met3 lines up the middle, to the caps and the ports
    for x, net, port in ((CENTRE - 0.315, "outp", "mixp"), (CENTRE + 0.315, "outn", "mixn")):
        y1 = chx.land(net, x)
        y2 = chz.land(net, x)
        # tracks of equal length on both outputs
        extend(chx, net, CENTRE - 1.825)
        extend(chx, net, CENTRE + 1.825)
        extend(chz, net, CENTRE + (2.915 if net == "outp" else -2.915))
        via2(x, y1)
        via2(x, y2)
        rect("m3", x - 0.165, y1, x + 0.165, top_edge)
        label(port, "m3", x, top_edge - 0.2)

    # 72 fF MIM loads over the mixer, bottom plates on vss
    cap_y = mix1 + 1.0
    for sign in (-1, 1):
        # the output lines keep the wide-metal and capm spacings from the plates
        x_in, x_out = CENTRE + sign * 2.4, CENTRE + sign * 8.4
        mim(min(x_in, x_out), cap_y, 6)
        rect("m3", x_out, cap_y - 0.14, x_out + sign * 1.2, cap_y + 6.14)
        xv = CENTRE + sign * 0.315
        rect("via3", xv - 0.16, cap_y + 2.84, xv + 0.16, cap_y + 3.16)
        rect("m4", xv - 0.165 * sign, cap_y + 2.7, x_in, cap_y + 3.3)
        bar = cap_y + 0.5
        rail_x = CENTRE + sign * (CENTRE - INNER_VSS - 0.25)
        rect("m2", rail_x + sign * 0.2, bar - 0.15, x_out + sign * 0.7, bar + 0.15)
        via1(rail_x, bar)
        via2(x_out + sign * 0.7, bar)

    # muxes, the odd one mirrored about the centre
    even_pairs = [("ph0", "ph6"), ("ph2", "ph8"), ("ph4", "ph10"), ("ph6", "ph0"), ("ph8", "ph2"), ("ph10", "ph4")]
    odd_pairs = [("ph1", "ph7"), ("ph3", "ph9"), ("ph5", "ph11"), ("ph7", "ph1"), ("ph9", "ph3"), ("ph11", "ph5")]
    for sign, pairs, selects, outputs in ((1, even_pairs, [f"even{k}" for k in range(6)], ("evp", "evn")),
                                         (-1, odd_pairs, [f"odd{k}" for k in range(6)], ("odp", "odn"))):
        frame["origin"], frame["sign"] = (0.0, 1) if sign == 1 else (2 * CENTRE, -1)
        ch2m = mux(pairs, selects)
        jump(outputs[0], 14.25, ch2m, chy, lower_net="outp")
        jump(outputs[1], 14.9, ch2m, chy, lower_net="outn")

        # rails, joined at the bottom (vss) and the top (vdd)
        for x, taps_at in ((OUTER_VSS, taps_outer), (INNER_VSS, taps_inner)):
            rail(x, 0.1, top_edge - 0.1, taps_at)
            BOTTOM.land("vss", x + 0.25)
            via1(x + 0.25, BOTTOM.levels["vss"])
        rail(INNER_VDD, 0.1, top_edge - 0.1, [ntap])
        vdd_top.land("vdd", INNER_VDD + 0.25)
        via1(INNER_VDD + 0.25, vdd_top.levels["vdd"])
        if sign == 1:
            extend(BOTTOM, "nbias", 0.3)
            label("nbias", "m2", 0.25, BOTTOM.levels["nbias"])
            label("vss", "m1", OUTER_VSS + 0.25, top_edge - 0.5)
            label("vdd", "m1", INNER_VDD + 0.25, top_edge - 0.5)
    frame["origin"], frame["sign"] = 0.0, 1
    tap(OUTER_VSS, 2 * CENTRE - OUTER_VSS, TAP1)
    for channel in channels:
        channel.draw()
    return top_edge


def magic_script(gds):
    lines = ["load phase_interp -force", "snap internal"]
    for layer in ORDER:
        for x1, y1, x2, y2 in shapes[layer]:
            lines.append(f"box values {x1:.3f}um {y1:.3f}um {x2:.3f}um {y2:.3f}um")
            lines.append(f"paint {layer}")
    for index, (name, layer, x, y) in enumerate(labels):
        lines.append(f"box values {x:.3f}um {y:.3f}um {x:.3f}um {y:.3f}um")
        lines.append(f"label {name} c {layer}")
        lines.append(f"port make {index + 1}")
    lines += ["select top cell", "drc check", "drc catchup",
              'puts "magic drc count [drc list count total]"',
              'foreach {why boxes} [drc listall why] { puts "drc: $why ([llength $boxes]) [lrange $boxes 0 2]" }',
              f"gds write {gds}", f"save {OUT / 'phase_interp.mag'}", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    top_edge = draw()
    xs = [x for layer in shapes.values() for x1, _, x2, _ in layer for x in (x1, x2)]
    print(f"cell {min(xs):.2f} to {max(xs):.2f} um wide, 0 to {top_edge:.2f} um tall")
    gds = OUT / "phase_interp.gds"
    script = OUT / "phase_interp.tcl"
    # magic's load reads an old phase_interp.mag and paints over it
    for old in (gds, OUT / "phase_interp.mag"):
        old.unlink(missing_ok=True)
    script.write_text(magic_script(gds))
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=OUT,
                            capture_output=True, text=True)
    log = OUT / "magic.log"
    log.write_text(result.stdout + result.stderr)
    for line in (result.stdout + result.stderr).splitlines():
        if line.startswith(("magic drc", "drc:")):
            print(line)
    if result.returncode != 0 or not gds.is_file():
        sys.exit(f"magic failed, see {log}")


if __name__ == "__main__":
    main()
