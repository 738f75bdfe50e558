# Comparator leaves of whirladc

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from kit import PITCH, Canvas, snap  # noqa: E402
from rows import DEVICE_GAP, Block, Row, mim, plate_drop, rsil_pair  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_DIR = os.path.join(ROOT, "build", "gds")

CAP_PITCH = 4.4       # keeps the top plates 1.64 um apart on TopMetal1
CHANNEL_GAP = 0.6     # between the last track of one channel and the first of the next
GROUP_GAP = 1.0
LATCH_PITCH = 0.6     # over the 0.41 um minimum, to cut the coupling between latch nodes


SWAP = {"sn": "sp", "sp": "sn", "on": "op", "op": "on", "outp": "outn", "outn": "outp",
        "outp_a": "outn_a", "outn_a": "outp_a", "inp": "inn", "inn": "inp"}


def latch(name, sizes, caps):
    canvas = Canvas(name)
    block = Block(canvas)

    # Channels and rows, bottom up. Nets of the two halves share a track where their spans
    # never meet, every other stack reads the same from both ends with the halves swapped,
    # and the clock tracks that break that order keep three pitches from the latch nodes.
    cap_size = sizes["cap"]
    plate_top = cap_size + 0.6
    nsd_top = block.channel("nsd", plate_top + 1.0, step=LATCH_PITCH, entries=[
        "vss", ("on", "op"), ("sn", "sp"), ("outp", "outn"), None, "ckb"])
    nmos_edge = snap(nsd_top + 0.5 + sizes["ln_w"])
    ngate_top = block.channel("ngate", nmos_edge + 0.8, step=LATCH_PITCH, entries=[
        "ckb", None, None, "on", "outp", "outn", "op", None, None, "clk"])
    pgate_top = block.channel("pgate", ngate_top + CHANNEL_GAP, step=LATCH_PITCH, entries=[
        "clk", None, None, "on", "inp", "outp", "ckb", "outn", "inn", "op"])
    pmos_edge = snap(pgate_top + 0.8)
    pmos_height = max(sizes["in_w"] / 2, 0.6)
    block.channel("psd", pmos_edge + pmos_height + 0.5, step=LATCH_PITCH, entries=[
        "vdd", ("outp_a", "outn_a"), "sn", "tail", "sp", ("on", "op"), ("outp", "outn"), None, None, "ckb"])

    # PMOS row, mirrored about x = 0 with the common-centroid input pair in the middle
    pmos = Row(canvas, block, "pmos", pmos_edge, "down", "pgate", "psd")
    pmos.x, pmos.x_left = DEVICE_GAP / 2, -DEVICE_GAP / 2
    unit_w, unit_l = sizes["in_w"] / 2, sizes["in_l"]
    pmos.pair(("Min2a", "Min2b"), "tail", "inn", "sp", unit_w, unit_l, {})
    pmos.pair(("Min1a", "Min1b"), "sn", "inp", "tail", unit_w, unit_l, {})
    pmos.mos("Min_dummy1", None, None, None, unit_w, unit_l, dummy="vdd", leftward=True)
    pmos.mos("Min_dummy2", None, None, None, unit_w, unit_l, dummy="vdd")

    # Split the tail and the clock inverter into halves beside the dummies, so the clock nets
    # load both sides of the latch alike and stay short.
    pmos.pair(("Mtail_a", "Mtail_b"), "tail", "ckb", "vdd", sizes["tail_w"] / 2, sizes["tail_l"], SWAP)
    pmos.pair(("Mci_p_a", "Mci_p_b"), "vdd", "clk", "ckb", 0.25, 0.13, SWAP)
    pmos.pair(("Mlp1", "Mlp2"), "on", "op", "sn", 0.6, 0.2, SWAP)
    pmos.pair(("Msp2", "Msq2"), "outp_a", "outn", "outp", 0.6, 0.13, SWAP)
    pmos.pair(("Msp1", "Msq1"), "vdd", "on", "outp_a", 0.6, 0.13, SWAP)
    well_left = pmos.tap("vdd", leftward=True)
    well_right = pmos.tap("vdd")
    canvas.box("NWell", well_left.left - 0.24, pmos_edge - 0.31, well_right.right + 0.24,
               pmos_edge + max(pmos_height, 1.0) + 0.31)

    # NMOS row, mirrored about x = 0 with the clock inverter in the middle
    nmos = Row(canvas, block, "nmos", nmos_edge, "up", "ngate", "nsd")
    nmos.x = -0.405
    inverter = nmos.mos("Mci_n", "vss", "clk", "ckb", 0.3, 0.13)
    nmos.x_left = snap(inverter.left - DEVICE_GAP)
    nmos.pair(("Mln1", "Mln2"), "vss", "op", "on", sizes["ln_w"], sizes["ln_l"], SWAP)
    nmos.pair(("Mro1", "Mro2"), "on", "ckb", "vss", 0.15, 0.13, SWAP)
    nmos.pair(("Mrs1", "Mrs2"), "sn", "ckb", "vss", 0.15, 0.13, SWAP)
    nmos.pair(("Msn1", "Msr1"), "outp", "on", "vss", 0.3, 0.13, SWAP)
    nmos.pair(("Msn2", "Msr2"), "vss", "outn", "outp", 0.3, 0.13, SWAP)
    nmos.tap("vss", leftward=True)
    nmos.tap("vss")

    # integration capacitors under the rows, mirrored like the devices
    plates = []
    count = len(caps)
    for index, net in enumerate(caps):
        centre = (index - (count - 1) / 2) * CAP_PITCH
        plates.append(mim(canvas, block, snap(centre - cap_size / 2), 0.0, cap_size, "nsd", net))
    canvas.box("Metal5", plates[0].left, plates[0].bottom, plates[-1].right, plates[-1].top)
    for index in range(count - 1):
        x = snap((index + 0.5 - (count - 1) / 2) * CAP_PITCH)
        plate_drop(canvas, block, x, cap_size / 2, "nsd", "vss")

    # risers, mirrored
    block.riser("ckb", 0.0)
    for net, x in [("sn", -1.2), ("on", -3.3), ("outp", -5.4)]:
        block.riser(net, x)
        block.riser(SWAP[net], -x)
    block.riser("clk", -4.35)
    block.riser("clk", 4.35)

    block.finish()

    # ports
    for channel, net in [("pgate", "inp"), ("pgate", "inn"), ("pgate", "clk"), ("nsd", "outp"),
                         ("nsd", "outn"), ("psd", "vdd"), ("nsd", "vss")]:
        left, _ = block.span(channel, net)
        canvas.label("Metal3", left, block.y(channel, net), net)
    return canvas


def tcmp():
    sizes = {"cap": 2.8, "tail_w": 0.3, "tail_l": 0.5, "in_w": 1.5, "in_l": 0.4, "ln_w": 1.0, "ln_l": 0.3}
    return latch("tcmp", sizes, ["on", "sn", "sp", "op"])


def blatch():
    sizes = {"cap": 1.6, "tail_w": 1.0, "tail_l": 0.13, "in_w": 1.0, "in_l": 0.2, "ln_w": 0.6, "ln_l": 0.2}
    return latch("blatch", sizes, ["sn", "sp"])


def enable_latch(pmos, nmos, group, enable):
    a, x, b, q, c, d = ("%s_%s" % (group, node) for node in "axbqcd")

    # input clocked inverter
    pmos.mos("M%s1" % group, a, enable, "vdd", 0.3, 0.13)
    pmos.mos("M%s2" % group, x, "clk", a, 0.3, 0.13)
    nmos.mos("M%s3" % group, x, "clkn", b, 0.15, 0.13)
    nmos.mos("M%s4" % group, b, enable, "vss", 0.15, 0.13)

    # forward inverter
    pmos.mos("M%s5" % group, q, x, "vdd", 0.3, 0.13)
    nmos.mos("M%s6" % group, q, x, "vss", 0.15, 0.13)

    # feedback clocked inverter
    pmos.mos("M%s7" % group, "vdd", q, c, 0.3, 0.13)
    pmos.mos("M%s8" % group, c, "clkn", x, 0.3, 0.13)
    nmos.mos("M%s9" % group, x, "clk", d, 0.15, 0.13)
    nmos.mos("M%s10" % group, d, q, "vss", 0.15, 0.13)
    return q


def clock_gate(pmos, nmos, group, q, output, driver_p, driver_n):
    n, e = "%s_n" % group, "%s_e" % group
    pmos.mos("M%s11" % group, "vdd", "clk", n, 0.3, 0.13)
    pmos.mos("M%s12" % group, n, q, "vdd", 0.3, 0.13)
    nmos.mos("M%s13" % group, n, "clk", e, 0.3, 0.13)
    nmos.mos("M%s14" % group, e, q, "vss", 0.3, 0.13)
    pmos.mos("M%s15" % group, "vdd", n, output, driver_p, 0.13)
    nmos.mos("M%s16" % group, output, n, "vss", driver_n, 0.13)


def cmpgate():
    canvas = Canvas("cmpgate")
    block = Block(canvas)
    groups = ["t", "b", "p"]

    def local(node):
        return tuple("%s_%s" % (group, node) for group in groups)

    # channels and rows, bottom up
    nsd_top = block.channel("nsd", 0.0, ["vss", "clkn", local("x"), local("b"), local("q"), local("d"),
                                         local("n"), ("t_e", "b_e"), ("clk_t", "clk_b", "pre_en")])
    nmos_edge = snap(nsd_top + 0.5 + 0.3)
    gate_entries = ["clk", "clkn", ("en_t", "en_b", "en_p"), local("x"), local("q"), local("n")]
    ngate_top = block.channel("ngate", nmos_edge + 0.8, gate_entries)
    pgate_top = block.channel("pgate", ngate_top + CHANNEL_GAP, gate_entries)
    pmos_edge = snap(pgate_top + 0.8)
    block.channel("psd", pmos_edge + 1.0 + 0.5, ["vdd", "clkn", local("a"), local("x"), local("q"),
                                                 local("c"), local("n"), ("clk_t", "clk_b", "pre_en")])

    pmos = Row(canvas, block, "pmos", pmos_edge, "down", "pgate", "psd")
    nmos = Row(canvas, block, "nmos", nmos_edge, "up", "ngate", "nsd")
    well_left = pmos.tap("vdd")
    nmos.tap("vss")

    # clock inverter
    start = max(pmos.x, nmos.x)
    pmos.x = nmos.x = start
    pmos.mos("Mc_p", "vdd", "clk", "clkn", 0.6, 0.13)
    nmos.mos("Mc_n", "vss", "clk", "clkn", 0.3, 0.13)
    risers = [("clk", start + 1.2), ("clkn", start + 1.61)]

    # one enable latch and output stage per group, each in its own span of both rows
    for group, enable in zip(groups, ["en_t", "en_b", "en_p"]):
        start = snap(max(pmos.x, nmos.x) + GROUP_GAP)
        pmos.x = nmos.x = start
        q = enable_latch(pmos, nmos, group, enable)
        if group == "t":
            clock_gate(pmos, nmos, group, q, "clk_t", 1.0, 0.5)
        elif group == "b":
            clock_gate(pmos, nmos, group, q, "clk_b", 0.6, 0.3)
        else:
            pmos.mos("Mp11", "vdd", q, "p_n", 0.3, 0.13)
            nmos.mos("Mp12", "p_n", q, "vss", 0.15, 0.13)
            pmos.mos("Mp13", "vdd", "p_n", "pre_en", 0.3, 0.13)
            nmos.mos("Mp14", "pre_en", "p_n", "vss", 0.15, 0.13)
        output = {"t": "clk_t", "b": "clk_b", "p": "pre_en"}[group]
        enable_nets = [enable, "%s_x" % group, "%s_q" % group, "%s_n" % group, output]
        for index, net in enumerate(enable_nets):
            risers.append((net, snap(start + 0.5 + index * 2 * PITCH)))

    well_right = pmos.tap("vdd")
    nmos.x = max(nmos.x, well_right.left)
    nmos.tap("vss")
    canvas.box("NWell", well_left.left - 0.24, pmos_edge - 0.31, well_right.right + 0.24, pmos_edge + 1.31)

    for net, x in risers:
        block.riser(net, x)
    block.finish()

    # ports
    for channel, net in [("pgate", "clk"), ("pgate", "en_t"), ("pgate", "en_b"), ("pgate", "en_p"),
                         ("psd", "clk_t"), ("psd", "clk_b"), ("psd", "pre_en"), ("psd", "vdd"),
                         ("nsd", "vss")]:
        left, _ = block.span(channel, net)
        canvas.label("Metal3", left, block.y(channel, net), net)
    return canvas


def bpre():
    canvas = Canvas("bpre")
    block = Block(canvas)

    # channels and rows, bottom up
    # The two PMOS wells sit on different nets, so their rows keep 4.75 um apart (NBL.d).
    nsd_top = block.channel("nsd", 0.0, ["vss", "enb"])
    nmos_edge = snap(nsd_top + 0.5 + 0.3)
    ngate_top = block.channel("ngate", nmos_edge + 0.8, ["en"])
    pgate_top = block.channel("pgate", ngate_top + CHANNEL_GAP, ["en", "enb", None, "ibias"])
    bias_edge = snap(pgate_top + 0.8)
    psd_top = block.channel("psd", bias_edge + 2.0 + 0.5, ["vdd", "ibias", "tail", "cs", "enb"])
    inputs_top = block.channel("inputs", psd_top + CHANNEL_GAP, ["inp", "inn"])
    pair_edge = snap(max(inputs_top + 0.8, bias_edge + 4.75))
    outputs_top = block.channel("outputs", pair_edge + 3.0 + 0.5, ["cs", "outn", "outp", "vss"])

    # enable inverter, NMOS half
    nmos = Row(canvas, block, "nmos", nmos_edge, "up", "ngate", "nsd")
    nmos.tap("vss")
    nmos.mos("Me_n", "vss", "en", "enb", 0.15, 0.13)

    # bias mirror, tail switch and enable inverter, PMOS half, in the vdd well
    bias = Row(canvas, block, "pmos", bias_edge, "down", "pgate", "psd")
    well_left = bias.tap("vdd")
    bias.mos("Me_p", "vdd", "en", "enb", 0.3, 0.13)
    bias.mos("Mb", "ibias", "ibias", "vdd", 2.0, 1.0)
    bias.mos("Mt", "vdd", "ibias", "tail", 40.0, 1.0, ng=20)
    bias.mos("Msw", "tail", "enb", "cs", 4.0, 0.13, ng=2)
    well_right = bias.tap("vdd")
    canvas.box("NWell", well_left.left - 0.24, bias_edge - 0.31, well_right.right + 0.24, bias_edge + 2.31)

    # common-centroid input pair in the cs well
    pair = Row(canvas, block, "pmos", pair_edge, "down", "inputs", "outputs")
    centre = 8.0
    pair.x, pair.x_left = centre + DEVICE_GAP / 2, centre - DEVICE_GAP / 2
    pair.pair(("Mi2a", "Mi2b"), "cs", "inn", "outp", 3.0, 0.3, {})
    pair.pair(("Mi1a", "Mi1b"), "outn", "inp", "cs", 3.0, 0.3, {})
    pair.mos("Mi_dummy1", None, None, None, 3.0, 0.3, dummy="cs", leftward=True)
    pair.mos("Mi_dummy2", None, None, None, 3.0, 0.3, dummy="cs")

    # Lift the well ties to mid-height, so their nBuLay merges with the one that the wide well
    # generates instead of leaving a sliver under 1 um (NBL.a).
    pair_left = pair.tap("cs", leftward=True, lift=1.0)
    pair_right = pair.tap("cs", lift=1.0)
    canvas.box("NWell", pair_left.left - 0.24, pair_edge - 0.31, pair_right.right + 0.24, pair_edge + 3.31)

    # interleaved rsil loads
    rsil_pair(canvas, block, 0.0, outputs_top + 1.5, 40, 141.0, 0.7, "outputs", ("outn", "outp"), "vss")

    # risers left of the rows
    for index, net in enumerate(["en", "enb", "ibias", "cs", "vss"]):
        block.riser(net, snap(-1.0 - index * 2 * PITCH))
    block.finish()

    # ports
    for channel, net in [("inputs", "inp"), ("inputs", "inn"), ("outputs", "outp"), ("outputs", "outn"),
                         ("ngate", "en"), ("psd", "ibias"), ("psd", "vdd"), ("nsd", "vss")]:
        _, right = block.span(channel, net)
        canvas.label("Metal3", right, block.y(channel, net), net)
    return canvas


CELLS = {"tcmp": tcmp, "blatch": blatch, "cmpgate": cmpgate, "bpre": bpre}


def main(names):
    for name in names or list(CELLS):
        print("layout: drawing %s" % name, flush=True)
        canvas = CELLS[name]()
        path = os.path.join(GDS_DIR, name + ".gds")
        canvas.save(path)
        print("layout: wrote %s" % os.path.relpath(path, ROOT), flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
