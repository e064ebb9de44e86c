"""Small hand-placed rows of res_xhigh_po segments for the centroid check's tests, written as GDS."""

import dataclasses

import klayout.db as db

from medlane import tech

HEAD = 600           # poly past the body at each end
CONTACT = 170
TRACK = 300          # met2 track height
TRACK_PITCH = 800
MARGIN = 1500        # body row to the first track


@dataclasses.dataclass(frozen=True)
class Segment:
    x: int           # body's lower left corner, nm
    bottom: str      # net of the bottom head
    top: str         # net of the top head
    w: int = 1000
    l: int = 4000
    y: int = 0

    def moved(self, dx=0, dy=0):
        return dataclasses.replace(self, x=self.x + dx, y=self.y + dy)

    @property
    def body(self):
        return db.Box(self.x, self.y, self.x + self.w, self.y + self.l)


def row(pattern, ends=None, pitch=3000, **segment):
    """Segments side by side as pattern names them, a letter for the string of each and "-" for a dummy on VSS.

    Each string runs left to right from the bottom head of its first segment, so its joints take the top and
    bottom heads in turn; string X's inner nets are X1, X2 and so on, its ends are ends[X] (default PX and QX)."""
    ends = ends or {}
    placed, seen = [], {}
    for index, letter in enumerate(pattern):
        x = index * pitch
        if letter == "-":
            placed.append(Segment(x, "VSS", "VSS", **segment))
            continue
        count = pattern.count(letter)
        first, last = ends.get(letter, (f"P{letter}", f"Q{letter}"))
        k = seen.get(letter, 0)
        seen[letter] = k + 1
        nets = [first] + [f"{letter}{step}" for step in range(1, count)] + [last]
        enter, leave = nets[k], nets[k + 1]
        bottom, top = (enter, leave) if k % 2 == 0 else (leave, enter)
        placed.append(Segment(x, bottom, top, **segment))
    return placed


def draw(segments, labels=None, name="case"):
    """A cell of segments whose heads climb on met1 to one met2 track for each net, below the row for the nets of
    bottom heads and above it for those of top heads. A net on both sides gets a met3 bar at the left that joins
    its two tracks. labels names the nets that get a text, all of them by default."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def shape(layer, box, purpose=None):
        number, datatype = tech.LAYERS[layer]
        cell.shapes(layout.layer(number, datatype if purpose is None else purpose)).insert(box)

    below = list(dict.fromkeys(segment.bottom for segment in segments))
    above = list(dict.fromkeys(segment.top for segment in segments))
    both = [net for net in below if net in above]
    low = min(segment.y for segment in segments) - HEAD - MARGIN
    high = max(segment.y + segment.l for segment in segments) + HEAD + MARGIN
    left = min(segment.x for segment in segments) - 1000 * (len(both) + 2)
    right = max(segment.x + segment.w for segment in segments) + 1000
    tracks = {}
    for index, net in enumerate(below):
        top = low - index * TRACK_PITCH
        tracks[(net, "bottom")] = db.Box(left, top - TRACK, right, top)
    for index, net in enumerate(above):
        bottom = high + index * TRACK_PITCH
        tracks[(net, "top")] = db.Box(left, bottom, right, bottom + TRACK)
    for track in tracks.values():
        shape("met2", track)

    for segment in segments:
        body = segment.body
        poly = db.Box(body.left, body.bottom - HEAD, body.right, body.top + HEAD)
        shape("poly", poly)
        shape("polyres", body)
        shape("urpm", poly.enlarged(200, 200))
        shape("psdm", poly.enlarged(110, 110))
        middle = (body.left + body.right) // 2
        for net, side, y in ((segment.bottom, "bottom", body.bottom - HEAD // 2),
                             (segment.top, "top", body.top + HEAD // 2)):
            spot = db.Box(middle - CONTACT // 2, y - CONTACT // 2, middle + CONTACT // 2, y + CONTACT // 2)
            shape("licon", spot)
            shape("li", spot.enlarged(80, 80))
            shape("mcon", spot)
            track = tracks[(net, side)]
            reach = (track.bottom, y + 145) if side == "bottom" else (y - 145, track.top)
            shape("met1", db.Box(middle - 145, reach[0], middle + 145, reach[1]))
            shape("via", db.Box(middle - 75, track.center().y - 75, middle + 75, track.center().y + 75))

    for index, net in enumerate(both):
        x = left + 500 + 1000 * index
        lower, upper = tracks[(net, "bottom")], tracks[(net, "top")]
        shape("met3", db.Box(x - 150, lower.bottom, x + 150, upper.top))
        for track in (lower, upper):
            centre = track.center().y
            shape("via2", db.Box(x - 100, centre - 100, x + 100, centre + 100))

    number, _ = tech.LAYERS["met2"]
    for (net, _), track in tracks.items():
        if labels is None or net in labels:
            spot = db.Trans(track.right - 200, track.center().y)
            cell.shapes(layout.layer(number, tech.PIN_PURPOSE)).insert(db.Text(net, spot))
    return layout


def write(path, segments, **options):
    draw(segments, name=path.stem, **options).write(str(path))
    return path
