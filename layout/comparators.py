# Comparator leaves of whirladc

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from kit import PITCH, VIA, Canvas, snap  # noqa: E402
from rows import DEVICE_GAP, Block, Row, StubClash, mim, plate_tie, rsil_loads  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_DIR = os.path.join(ROOT, "build", "gds")

CAP_PITCH = 4.4       # keeps the top plates 1.64 um apart on TopMetal1
CHANNEL_GAP = 0.6     # between the last track of one channel and the first of the next
GROUP_GAP = 1.0
TWIST = 0.6           # half the span of the sn and sp track swap
INPUT_NEAR = 0.5      # input crossing columns, clear of ckb on the axis and of the sn and sp risers
INPUT_FAR = 1.0


SWAP = {"sn": "sp", "sp": "sn", "on": "op", "op": "on", "outp": "outn", "outn": "outp",
        "outp_a": "outn_a", "outn_a": "outp_a", "inp": "inn", "inn": "inp"}


def latch(name, sizes, caps, gaps):
    canvas = Canvas(name)
    block = Block(canvas)

    # Channels and rows, bottom up
    # A net of one half shares its track with its mirror net of the other half. On and op and
    # outp and outn cross the axis over the cross-coupled gates, so the gate channel gives each
    # its own track and reads the same from either end with the halves swapped, ckb at both
    # ends. Sn and sp, and inp and inn, cross over the input pair and swap tracks at the axis
    # (a name with ~ is a net's part right of the axis). The input tracks sit next to the PMOS
    # row, so no NMOS stub crosses them. Empty tracks keep the latch nodes off their
    # neighbours, and the supplies run in Metal1 rails beyond the pads.
    cap_size = sizes["cap"]
    nsd_top = block.channel("nsd", cap_size + 1.15, [("sn", "sp"), None, ("on", "op"), None, ("outp", "outn")])
    nmos_edge = snap(nsd_top + 1.22 + sizes["ln_w"])
    gate_top = block.channel("gate", nmos_edge + 0.8, ["ckb", None, "outp", None, "on", None, "op", None, "outn",
                                                       None, "ckb~", None, ("inn", "inp~"), None, None,
                                                       ("inp", "inn~")])
    pmos_edge = snap(gate_top + 0.8)
    pmos_height = max(sizes["in_w"] / len(sizes["pattern"]), 0.6)
    block.channel("psd", pmos_edge + pmos_height + 1.22, [("sn", "sp"), ("sp~", "sn~"), None, "tail", None,
                                                          ("on", "op"), None, ("outp", "outn")])

    # PMOS row, mirrored about x = 0, with the clock inverter in the middle
    pmos = Row(canvas, block, "pmos", pmos_edge, "down", "gate", "psd")
    pmos.defer("vdd", pmos_height)
    pmos.twist = {"sn": ("sn", "sn~"), "sp": ("sp~", "sp")}
    pmos.gate_twist = {"inp": ("inp", "inp~"), "inn": ("inn", "inn~")}
    pmos.manual = {"ckb"}
    pmos.mos("Mci_p", "vdd", None, "ckb", 0.5, 0.13, ng=2, centred=True)
    clock_p, clock_pad_p = pmos.gate_point, pmos.pads[1]
    pmos.pair(("Mtail_a", "Mtail_b"), "tail", "ckb~", "vdd", sizes["tail_w"] / 2, sizes["tail_l"], SWAP)

    # Input pair in units, each half the other's mirror with inp and inn swapped, so both
    # devices keep their centroid on the axis. Units alternate their orientation, so that
    # neighbouring strips of one net are bridged.
    unit_w, unit_l = sizes["in_w"] / len(sizes["pattern"]), sizes["in_l"]
    gates, drains = {"A": "inp", "B": "inn"}, {"A": "sn", "B": "sp"}
    for index, unit in enumerate(sizes["pattern"]):
        names = ("Min%s%d_left" % (unit, index), "Min%s%d_right" % (unit, index))
        if index % 2:
            pmos.pair(names, "tail", gates[unit], drains[unit], unit_w, unit_l, SWAP)
        else:
            pmos.pair(names, drains[unit], gates[unit], "tail", unit_w, unit_l, SWAP)
    pmos.mos("Min_dummy1", None, None, None, unit_w, unit_l, dummy="vdd", leftward=True)
    pmos.mos("Min_dummy2", None, None, None, unit_w, unit_l, dummy="vdd")

    pmos.pair(("Mlp1", "Mlp2"), "on", "op", "sn", 0.6, 0.2, SWAP)
    on_x = -pmos.pads[-1][0]
    pmos.pair(("Msp1", "Msq1"), "outp_a", "on", "vdd", 0.6, 0.13, SWAP)
    pmos.pair(("Msp2", "Msq2"), "outp", "outn", "outp_a", 0.6, 0.13, SWAP)
    outp_x = -pmos.pads[-1][0]
    well_left = pmos.tap("vdd", leftward=True)
    well_right = pmos.tap("vdd")
    pmos.connect()
    canvas.box("NWell", well_left.left - 0.24, pmos_edge - 0.31, well_right.right + 0.24,
               pmos_edge + max(pmos_height, 1.0) + 0.31)

    # NMOS row, mirrored like the PMOS row
    nmos = Row(canvas, block, "nmos", nmos_edge, "up", "gate", "nsd")
    nmos.defer("vss", sizes["ln_w"])
    nmos.manual = {"ckb"}
    nmos.mos("Mci_n", "vss", None, "ckb", 0.3, 0.13, ng=2, centred=True)
    clock_n, clock_pad_n = nmos.gate_point, nmos.pads[1]
    for names, left, gate, right, w, l in [(("Mrs1", "Mrs2"), "sn", "ckb", "vss", 0.15, 0.13),
                                           (("Mro1", "Mro2"), "on", "ckb", "vss", 0.15, 0.13),
                                           (("Mln1", "Mln2"), "vss", "op", "on", sizes["ln_w"], sizes["ln_l"]),
                                           (("Msn1", "Msr1"), "outp", "on", "vss", 0.3, 0.13),
                                           (("Msn2", "Msr2"), "vss", "outn", "outp", 0.3, 0.13)]:
        extra = gaps.get(names[0], 0.0)
        nmos.x, nmos.x_left = snap(nmos.x + extra), snap(nmos.x_left - extra)
        block.owner = names[0]
        nmos.pair(names, left, gate, right, w, l, SWAP)
        if names[0] == "Mrs1":
            sn_x = -nmos.pads[-1][0]
    block.owner = None
    nmos.tap("vss", leftward=True)
    nmos.tap("vss")
    nmos.connect()

    # Join the clock gates straight across the gate channel, and run ckb above them in
    # Metal4 from drain to drain
    for x, y in (clock_n, clock_p):
        canvas.square("Via1", x, y, VIA)
    canvas.wire("Metal2", clock_n[0], clock_n[1], clock_p[0], clock_p[1], cap=0.145)
    for x, y in (clock_pad_n, clock_pad_p):
        canvas.via(x, y, "Metal1", "Metal4")
    canvas.wire("Metal4", 0.0, clock_pad_n[1], 0.0, clock_pad_p[1])
    for net in ("ckb", "ckb~"):
        canvas.square("Via3", 0.0, block.y("gate", net), VIA)
        block.reach("gate", net, 0.0)

    # Swap sn and sp between their two tracks at the axis, sn in Metal2 and sp in Metal4
    low, high = block.y("psd", "sn"), block.y("psd", "sn~")
    for net in ("sn", "sn~"):
        block.reach("psd", net, 0.0)
    for y in (low, high):
        canvas.square("Via2", 0.0, y, VIA)
    canvas.wire("Metal2", 0.0, low, 0.0, high, cap=0.2)
    block.reach("psd", "sp~", -TWIST)
    block.reach("psd", "sp", TWIST)
    canvas.square("Via3", -TWIST, high, VIA)
    canvas.square("Via3", TWIST, low, VIA)
    canvas.wire("Metal4", -TWIST, high, TWIST, high, cap=0.145)
    canvas.wire("Metal4", TWIST, low, TWIST, high, cap=0.145)

    # Swap inp and inn between the input tracks at the axis, both over the same stack
    # Metal2 and Metal4 are taken on the axis by clk and ckb, so each input rises to Metal4 at
    # its own column, crosses in Metal5 and drops at the mirror of the other's column. Both
    # crossings lie between the input tracks, one pitch from their own track, and every column
    # spans both tracks, so that the two inputs see the same Metal4 beside ckb.
    low, high = block.y("gate", "inn"), block.y("gate", "inp")
    for left, left_y, right, right_y, left_x, right_x, cross_y in [
            ("inp", high, "inp~", low, -INPUT_NEAR, INPUT_FAR, snap(high - PITCH)),
            ("inn", low, "inn~", high, -INPUT_FAR, INPUT_NEAR, snap(low + PITCH))]:
        block.reach("gate", left, left_x)
        block.reach("gate", right, right_x)
        for x, y in ((left_x, left_y), (right_x, right_y)):
            canvas.via(x, y, "Metal3", "Metal4", bare=("Metal3",))
            canvas.wire("Metal4", x, low, x, high, cap=0.145)
            canvas.square("Via4", x, cross_y, VIA)
        canvas.wire("Metal5", left_x, cross_y, right_x, cross_y, cap=0.145)

    # integration capacitors under the rows, mirrored like the devices
    plates = []
    count = len(caps)
    centres = [snap((index - (count - 1) / 2) * CAP_PITCH) for index in range(count)]
    for centre, net in zip(centres, caps):
        plates.append(mim(canvas, block, snap(centre - cap_size / 2), 0.0, cap_size, "nsd", net))
    canvas.box("Metal5", plates[0].left, plates[0].bottom, plates[-1].right, plates[-1].top)
    plate_tie(canvas, 0.0, cap_size / 2, nmos.rail[1])

    # Risers, mirrored, kept clear of the capacitor via stacks
    def clear(x):
        for centre in centres:
            if abs(x - centre) < 0.65:
                return snap(centre + (0.65 if x > centre else -0.65))
        return x

    for net, x in [("sn", sn_x), ("on", on_x), ("outp", outp_x)]:
        block.riser(net, clear(x))
        block.riser(SWAP[net], -clear(x))

    # Give both clock tracks the same span, so outp and outn see the same clock
    for x in block.span("gate", "ckb") + block.span("gate", "ckb~"):
        for net in ("ckb", "ckb~"):
            block.reach("gate", net, x)

    block.finish(check=True)

    # ports
    for channel, net in [("gate", "inp"), ("gate", "inn"), ("nsd", "outp"), ("nsd", "outn")]:
        left, _ = block.span(channel, net)
        canvas.label("Metal3", left, block.y(channel, net), net)
    canvas.label("Metal1", well_left.center().x, pmos.rail[1], "vdd")
    canvas.label("Metal1", 0.0, nmos.rail[1], "vss")
    canvas.label("Metal2", clock_n[0], (clock_n[1] + clock_p[1]) / 2, "clk")
    return canvas


# Both rows reach the one gate channel, so widen the gap before an NMOS pair wherever one of
# its gate stubs runs beside another net's stub from the PMOS row.
def fitted_latch(name, sizes, caps):
    gaps = {}
    for _ in range(60):
        try:
            return latch(name, sizes, caps, gaps)
        except StubClash as clash:
            owner = next((owner for owner in clash.owners if owner), None)
            if owner is None:
                raise
            gaps[owner] = snap(gaps.get(owner, 0.0) + 0.05)
            print("layout: %s: %s, %s moved out by %.2f um" % (name, clash, owner, gaps[owner]), flush=True)
    raise ValueError("%s: the gate stubs still clash after 60 moves" % name)


def tcmp():
    sizes = {"cap": 2.8, "tail_w": 0.3, "tail_l": 0.8, "in_w": 1.5, "in_l": 0.4, "ln_w": 1.0, "ln_l": 0.3,
             "pattern": "ABBA"}
    return fitted_latch("tcmp", sizes, ["sn", "sp"])


def blatch():
    sizes = {"cap": 1.6, "tail_w": 1.0, "tail_l": 0.13, "in_w": 1.0, "in_l": 0.2, "ln_w": 0.6, "ln_l": 0.2,
             "pattern": "ABBA"}
    return fitted_latch("blatch", sizes, ["sn", "sp"])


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

    # The outputs run between two vss tracks, so each sees the same neighbours and cs sees
    # neither.
    outputs_top = block.channel("outputs", pair_edge + 3.0 + 0.5, ["cs", "vss", "outn", "outp"])
    loads_top = block.channel("loads", outputs_top + PITCH, ["vss"])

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

    # rsil loads in common-centroid groups A B B A, with dummies at both ends
    # Segments of the two chains never face each other, because neighbouring bodies couple
    # about 9 fF side to side, which slows the differential output and which the extraction
    # leaves out. A vss dummy stands wherever the chains meet.
    groups = [None, ("outn", 20), None, ("outp", 40), None, ("outn", 20), None]
    ports = rsil_loads(canvas, block, 0.0, loads_top + 1.5, groups, 141.0, 0.7, "outputs", "vss", "loads")

    # common-centroid input pair in the cs well, centred between the load ports
    pair = Row(canvas, block, "pmos", pair_edge, "down", "inputs", "outputs")
    centre = snap((ports["outn"] + ports["outp"]) / 2)
    pair.x, pair.x_left = centre + DEVICE_GAP / 2, centre - DEVICE_GAP / 2
    # Turn each device's drain towards the other device, so that outn and outp each have the
    # other output beside them and the cs dummies only beside cs.
    pair.pair(("Mi2a", "Mi2b"), "outp", "inn", "cs", 3.0, 0.3, {})
    pair.pair(("Mi1a", "Mi1b"), "cs", "inp", "outn", 3.0, 0.3, {})
    pair.mos("Mi_dummy1", None, None, None, 3.0, 0.3, dummy="cs", leftward=True)
    pair.mos("Mi_dummy2", None, None, None, 3.0, 0.3, dummy="cs")

    # Lift the well ties to mid-height, so their nBuLay merges with the one that the wide well
    # generates instead of leaving a sliver under 1 um (NBL.a).
    pair_left = pair.tap("cs", leftward=True, lift=1.0)
    pair_right = pair.tap("cs", lift=1.0)
    canvas.box("NWell", pair_left.left - 0.24, pair_edge - 0.31, pair_right.right + 0.24, pair_edge + 3.31)

    # Give both outputs the same span, with vss beside them along it
    span = block.span("outputs", "outn") + block.span("outputs", "outp")
    for net in ("outn", "outp", "vss"):
        for x in (min(span), max(span)):
            block.reach("outputs", net, x)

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
