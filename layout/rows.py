# Device rows, channels and risers

from collections import defaultdict

import klayout.db as db

from kit import PITCH, VIA, snap

GATE_OFFSET = 0.34    # gate contact centre from the end of the source and drain strips
DEVICE_GAP = 0.21     # Activ space, which also keeps the via pads 0.3 um apart
TRACK_CAP = 0.145     # half a via and the 0.05 um end cap
IDENTITY = db.DCplxTrans()
STUB_MINIMUM = 0.61   # keeps a stub above 0.144 um2 of Metal2


class StubClash(ValueError):
    """Two gate stubs of different nets run side by side."""

    def __init__(self, message, owners):
        super().__init__(message)
        self.owners = owners


class Block:
    """Horizontal Metal3 tracks in named channels, Metal2 stubs and Metal4 risers."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.track_y = {}
        self.points = defaultdict(list)
        self.vias = defaultdict(list)
        self.stubs = []
        self.owner = None

    # Give each entry of a channel its own track
    # An entry is a net, or a tuple of nets whose points never overlap along the track.
    def channel(self, name, y_first, entries, step=PITCH):
        for index, entry in enumerate(entries):
            if entry is None:
                continue
            for net in (entry if isinstance(entry, tuple) else (entry,)):
                self.track_y[(name, net)] = snap(y_first + index * step)
        return snap(y_first + (len(entries) - 1) * step)

    def y(self, channel, net):
        return self.track_y[(channel, net)]

    # Find the first of several channels that carries a net
    def pick(self, channels, net):
        if isinstance(channels, str):
            return channels
        for channel in channels:
            if (channel, net) in self.track_y:
                return channel
        raise ValueError("no channel of %s carries %s" % (", ".join(channels), net))

    # Run a Metal2 stub from a Metal1 pad to a track
    def stub(self, x, y_from, channel, net):
        y_track = self.y(channel, net)
        self.canvas.square("Via1", x, y_from, VIA)
        self.canvas.wire("Metal2", x, y_from, x, y_track, cap=TRACK_CAP)
        if abs(y_track - y_from) < STUB_MINIMUM:
            beyond = y_from + (STUB_MINIMUM if y_track >= y_from else -STUB_MINIMUM)
            self.canvas.wire("Metal2", x, y_from, x, beyond)

        # Land a stub that arrives beside another of its net on that one's via
        near = [other for other in self.vias[(channel, net)] if abs(other - x) < PITCH - 1e-6]
        if near:
            self.canvas.wire("Metal2", x, y_track, near[0], y_track, cap=TRACK_CAP)
        else:
            self.canvas.square("Via2", x, y_track, VIA)
            self.vias[(channel, net)].append(x)
        self.points[(channel, net)].append(x)
        self.stubs.append((x, min(y_from, y_track), max(y_from, y_track), net, self.owner))

    # Join one net's tracks in every channel with a Metal4 riser
    def riser(self, net, x):
        keys = [key for key in self.track_y if key[1] == net]
        ys = [self.track_y[key] for key in keys]
        if len(ys) < 2:
            raise ValueError("riser of %s reaches fewer than two tracks" % net)
        for key in keys:
            self.canvas.square("Via3", x, self.track_y[key], VIA)
            self.points[key].append(x)
        self.canvas.wire("Metal4", x, min(ys), x, max(ys), cap=TRACK_CAP)

    # Mark a track point reached from above, such as a via stack
    def reach(self, channel, net, x):
        self.points[(channel, net)].append(x)

    # Refuse Metal2 stubs of different nets that run side by side closer than a track pitch
    def check_stubs(self):
        for index, (x1, low1, high1, net1, owner1) in enumerate(self.stubs):
            for x2, low2, high2, net2, owner2 in self.stubs[index + 1:]:
                if net1 != net2 and abs(x1 - x2) < PITCH - 1e-6 and low1 < high2 + 0.5 and low2 < high1 + 0.5:
                    raise StubClash("stubs of %s and %s meet at x = %g and %g" % (net1, net2, x1, x2),
                                    (owner1, owner2))

    # Draw every track from its first to its last point
    def finish(self, minimum=0.8, check=False):
        if check:
            self.check_stubs()
        for key, xs in self.points.items():
            y = self.track_y[key]
            left, right = min(xs), max(xs)
            if right - left < minimum:
                middle = (left + right) / 2
                left, right = middle - minimum / 2, middle + minimum / 2
            self.canvas.wire("Metal3", left, y, right, y, cap=TRACK_CAP)

    def span(self, channel, net):
        xs = self.points[(channel, net)]
        return min(xs), max(xs)


class Row:
    """MOS devices side by side, gates contacted on one side and diffusions on the other."""

    def __init__(self, canvas, block, kind, edge_y, gate_side, gate_channel, diffusion_channel, x=0.0):
        self.canvas = canvas
        self.block = block
        self.kind = kind
        self.edge_y = edge_y
        self.gate_side = gate_side
        self.gate_channel = gate_channel
        self.diffusion_channel = diffusion_channel
        self.x = x
        self.x_left = x
        self.activ = []
        self.rail = None
        self.pending = None
        self.twist = {}
        self.gate_twist = {}
        self.manual = set()

    # Hold diffusion pads back for connect(), which bridges neighbours and ties supplies to a
    # Metal1 rail beyond the pads
    def defer(self, rail_net, tallest):
        far = self.edge_y + tallest if self.gate_side == "down" else self.edge_y - tallest
        sign = 1 if self.gate_side == "down" else -1
        self.rail = (rail_net, snap(far + sign * 0.57))
        self.pending = []

    # Place one device and wire its left diffusion, gate and right diffusion
    # Fingers alternate between the left and the right net, and a poly bar joins the gates.
    def mos(self, name, left, gate, right, w, l, ng=1, dummy=None, leftward=False, centred=False):
        canvas = self.canvas
        cell_index = canvas.variant(self.kind, w="%gu" % w, l="%gu" % l, ng="%d" % ng)
        activ = canvas.shapes_of(cell_index, IDENTITY, "Activ")[0]
        x0 = self.x_left - activ.right if leftward else self.x - activ.left
        if centred:
            x0 = self.x - activ.center().x
        y0 = self.edge_y - activ.bottom if self.gate_side == "down" else self.edge_y - activ.top
        trans = canvas.place(cell_index, x0, y0)
        strips = sorted(canvas.shapes_of(cell_index, trans, "Metal1"), key=lambda box: box.left)
        fingers = sorted(canvas.shapes_of(cell_index, trans, "GatPoly"), key=lambda box: box.left)
        placed = canvas.shapes_of(cell_index, trans, "Activ")[0]
        self.activ.append(placed)
        if centred:
            self.x_left, self.x = snap(placed.left - DEVICE_GAP), snap(placed.right + DEVICE_GAP)
        elif leftward:
            self.x_left = snap(placed.left - DEVICE_GAP)
        else:
            self.x = snap(placed.right + DEVICE_GAP)

        sign = -1 if self.gate_side == "down" else 1
        if self.gate_side == "down":
            strip_gate_end = min(strip.bottom for strip in strips)
            strip_far = [strip.top for strip in strips]
        else:
            strip_gate_end = max(strip.top for strip in strips)
            strip_far = [strip.bottom for strip in strips]

        # gate contact
        gate_x = snap(fingers[len(fingers) // 2].center().x)
        if centred:
            gate_x = snap((fingers[0].left + fingers[-1].right) / 2)
        gate_y = snap(strip_gate_end + sign * GATE_OFFSET)
        for poly in fingers:
            poly_end = poly.bottom if self.gate_side == "down" else poly.top
            canvas.box("GatPoly", poly.left, poly_end, poly.right, gate_y)
        if len(fingers) > 1:
            canvas.box("GatPoly", fingers[0].left, gate_y - 0.15, fingers[-1].right, gate_y + 0.15)
        canvas.poly_contact(gate_x, gate_y)
        canvas.box("Metal1", gate_x - 0.15, gate_y - 0.155, gate_x + 0.15, gate_y + 0.155)

        # diffusion pads
        pads = []
        for strip, far in zip(strips, strip_far):
            pad_x = snap(strip.center().x)
            pad_y = snap(far - sign * 0.095)
            canvas.box("Metal1", pad_x - 0.105, far + sign * 0.1, pad_x + 0.105, pad_y - sign * 0.145)
            pads.append((pad_x, pad_y))

        if dummy is not None:
            # Tie gate, source and drain in Metal1 across the gate side, so LVS drops the device.
            # A narrow dummy's tie covers its strips, since it would leave a notch under 0.18 um
            # against the pads.
            tie_end = strip_gate_end - sign * 0.1
            if abs(strip_far[0] - strip_gate_end) < 0.38:
                tie_end = strip_far[0]
            canvas.box("Metal1", strips[0].left, gate_y, strips[-1].right, tie_end)
            if self.pending is not None:
                self.pending.append((pads[0][0], pads[0][1], dummy))
            else:
                self.block.stub(pads[0][0], pads[0][1], self.block.pick(self.diffusion_channel, dummy), dummy)
        else:
            if gate is not None:
                gate = self.gate_twist.get(gate, (gate, gate))[0 if gate_x < 0 else 1]
                self.block.stub(gate_x, gate_y, self.block.pick(self.gate_channel, gate), gate)
            for index, (pad_x, pad_y) in enumerate(pads):
                net = right if index % 2 else left
                if self.pending is not None:
                    self.pending.append((pad_x, pad_y, net))
                else:
                    self.block.stub(pad_x, pad_y, self.block.pick(self.diffusion_channel, net), net)
        self.gate_point = (gate_x, gate_y)
        self.pads = pads
        return placed

    # Place a well or substrate tie and take it to its supply track
    def tap(self, net, gap=1.0, leftward=False, lift=0.0):
        canvas = self.canvas
        kind = "ntap1" if self.kind == "pmos" else "ptap1"
        size = 1.0 if kind == "ntap1" else 0.78
        if leftward:
            x = snap(self.x_left - gap + DEVICE_GAP - size)
        else:
            x = snap(self.x + gap - DEVICE_GAP)
        y = self.edge_y + lift if self.gate_side == "down" else self.edge_y - size - lift
        cell_index, trans = canvas.pcell(kind, x, y, w="%gu" % size, l="%gu" % size)
        activ = canvas.shapes_of(cell_index, trans, "Activ")[0]
        centre = activ.center()
        if self.rail is not None and net == self.rail[0]:
            metal = canvas.shapes_of(cell_index, trans, "Metal1")[0]
            canvas.box("Metal1", metal.left, centre.y, metal.right, self.rail[1])
            self.pending += [(snap(activ.left), None, net), (snap(activ.right), None, net)]
        else:
            self.block.stub(snap(centre.x), snap(centre.y), self.block.pick(self.diffusion_channel, net), net)
        if leftward:
            self.x_left = snap(activ.left - gap)
        else:
            self.x = snap(activ.right + gap)
        return activ

    # Bridge neighbouring pads of one net, tie the rail net's pads to the rail and stub the
    # rest, one stub for each bridged group, from the pad nearest the axis
    def connect(self):
        canvas = self.canvas
        rail_net, rail_y = self.rail
        groups = []
        for x, y, net in sorted(self.pending, key=lambda pad: pad[0]):
            if y is None:
                continue
            last = groups[-1] if groups else None
            if last and last[0] == net and x - last[1][-1][0] < 0.7:
                x0, y0 = last[1][-1]
                canvas.box("Metal1", x0 - 0.105, min(y0, y) - 0.1, x + 0.105, max(y0, y) + 0.1)
                last[1].append((x, y))
            else:
                groups.append((net, [(x, y)]))
        for net, pads in groups:
            x, y = min(pads, key=lambda pad: (abs(pad[0]), pad[0]))
            if net in self.twist:
                net = self.twist[net][0 if x < 0 else 1]
            if net in self.manual:
                continue
            if net == rail_net:
                canvas.box("Metal1", x - 0.105, y, x + 0.105, rail_y)
            else:
                # A net bridged into one group and carried by no channel is wired already.
                channels = self.diffusion_channel
                channels = [channels] if isinstance(channels, str) else channels
                local = len(pads) > 1 and [group[0] for group in groups].count(net) == 1
                if not local or any((channel, net) in self.block.track_y for channel in channels):
                    self.block.stub(x, y, self.block.pick(channels, net), net)
        xs = [box.left for box in self.activ] + [box.right for box in self.activ]
        xs += [x for x, y, net in self.pending if y is None]
        canvas.wire("Metal1", min(xs), rail_y, max(xs), rail_y, width=0.3)

    # Place a matched pair mirrored about the row centre, the right one with its nets swapped
    def pair(self, names, left, gate, right, w, l, swap):
        self.mos(names[0], left, gate, right, w, l, leftward=True)
        return self.mos(names[1], swap.get(right, right), swap.get(gate, gate), swap.get(left, left), w, l)


# Draw a MIM capacitor and take its top plate up to a track
def mim(canvas, block, x, y, size, channel, net):
    cell_index, trans = canvas.pcell("cmim", x, y, w="%gu" % size, l="%gu" % size)
    centre = snap(x + size / 2)
    y_track = block.y(channel, net)

    # Widen the top plate to the TopMetal1 minimum and run it up to the track
    half = max(size / 2 - 0.14, 0.82)
    canvas.box("TopMetal1", centre - 0.82, y + size / 2 - half, centre + 0.82, y_track + 0.82)
    canvas.square("TopVia1", centre, y_track, 0.42)
    canvas.square("Metal5", centre, y_track, 0.62)
    canvas.via(centre, y_track, "Metal3", "Metal5", bare=("Metal3",))
    block.reach(channel, net, centre)
    return canvas.shapes_of(cell_index, trans, "Metal5")[0]


# Tie a Metal5 plate to a Metal1 rail with a Metal4 line and a via stack
def plate_tie(canvas, x, y_plate, y_rail):
    canvas.square("Via4", x, y_plate, VIA)
    canvas.square("Metal5", x, y_plate, 0.29)
    canvas.wire("Metal4", x, y_plate, x, y_rail, cap=0.145)
    canvas.via(x, y_rail, "Metal1", "Metal4", bare=("Metal1", "Metal4"))


# Draw series chains of straight rsil segments side by side, with vss-tied dummies
# A group is (net, count) for that many segments of the chain that starts at net, or None for
# one dummy. Each chain runs up one segment and down the next, so every group has an even count
# and leaves from the bottom, where a Metal1 hop below the heads joins it to the chain's next
# group. Chain ends are stubbed down to the channel, the last one of each chain to end.
def rsil_loads(canvas, block, x0, y0, groups, length, pitch, channel, end, end_channel):
    heads, chains, dummies = {}, {}, []
    position = 0
    for group in groups:
        if group is None:
            dummies.append(position)
            position += 1
            continue
        net, count = group
        if count % 2:
            raise ValueError("rsil group of %s has an odd count, %d" % (net, count))
        chains.setdefault(net, []).append(list(range(position, position + count)))
        position += count

    # Place every segment
    for index in range(position):
        x = snap(x0 + index * pitch)
        canvas.pcell("rsil", x, y0, w="0.5u", l="%gu" % length)
        centre = snap(x + 0.25)
        heads[index] = {"bottom": (centre, snap(y0 - 0.2)), "top": (centre, snap(y0 + length + 0.2))}

    def link(first, second, side):
        (x1, y), (x2, _) = heads[first][side], heads[second][side]
        canvas.box("Metal1", x1 - 0.23, y - 0.13, x2 + 0.23, y + 0.13)

    # Keep the hops 0.75 um below the head links, so that they couple little to the other chain
    hop_y = snap(y0 - 0.95)
    hop_spans = []

    def hop(first, second):
        (x1, y), (x2, _) = heads[first]["bottom"], heads[second]["bottom"]
        for x in (x1, x2):
            canvas.box("Metal1", x - 0.13, hop_y, x + 0.13, y)
        canvas.wire("Metal1", x1, hop_y, x2, hop_y, width=0.26, cap=0.13)
        for left, right in hop_spans:
            if x1 < right + 0.7 and left < x2 + 0.7:
                raise ValueError("rsil hops overlap at x = %g to %g" % (x1, x2))
        hop_spans.append((x1, x2))

    # Join each group in series, then the groups of a chain
    for net, chain_groups in chains.items():
        for members in chain_groups:
            for index in range(len(members) - 1):
                link(members[index], members[index + 1], "top" if index % 2 == 0 else "bottom")
        for earlier, later in zip(chain_groups, chain_groups[1:]):
            hop(earlier[-1], later[0])
        block.stub(*heads[chain_groups[0][0]]["bottom"], channel, net)
        block.stub(*heads[chain_groups[-1][-1]]["bottom"], end_channel, end)

    # Short each dummy in Metal1 over its body and tie it to end
    for index in dummies:
        (x, bottom), (_, top) = heads[index]["bottom"], heads[index]["top"]
        canvas.box("Metal1", x - 0.23, bottom - 0.13, x + 0.23, top + 0.13)
        block.stub(x, bottom, end_channel, end)
    return {net: heads[chain_groups[0][0]]["bottom"][0] for net, chain_groups in chains.items()}
