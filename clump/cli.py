"""clump: the command line. Bad input gets one line on stderr naming the parameter, exit status 2, and no
output file; the GDS and the SPICE subcircuit beside it are written whole or not at all."""

import argparse
import os
import re
import sys

from .pattern import ParamError

EXIT_BAD_INPUT = 2


class _Parser(argparse.ArgumentParser):
    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        # argparse reads "--w -inf" or "--units -1e9" as a flag with no value. We widen its private test for
        # negative numbers so that such values reach the flag's range check like any other.
        self._negative_number_matcher = re.compile(r"-(\d[\d.]*|\.\d+)(e[-+]?\d+)?|-inf(inity)?|-nan", re.I)

    def error(self, message):
        # one line, as every other bad parameter gets
        sys.stderr.write(f"{self.prog}: {message}\n")
        sys.exit(EXIT_BAD_INPUT)


# Values that are not numbers (or, for a count, not written as a whole number) go through unchanged, so that
# the primitive refuses them with the flag's range, which only the primitive holds.
def _whole(param):
    def conv(text):
        try:
            return int(text)
        except ValueError:
            return text
    conv.__name__ = param
    return conv


def _um(text):
    try:
        return float(text)
    except ValueError:
        return text


def build_parser():
    p = _Parser(prog="clump", description="Common Layout Units for Matched Pairs: layout primitives for IHP SG13G2")
    sub = p.add_subparsers(dest="command", parser_class=_Parser, required=True)

    a = sub.add_parser("pair", help="two matched npn13G2 devices in a pattern, with dummies and a ring")
    a.add_argument("--dev", default="npn13G2", help="device (npn13G2)")
    a.add_argument("--units", type=_whole("--units"), default=4, help="units of both devices together")
    a.add_argument("--pattern", default="ABBA", help="device letters, D for a dummy (default ABBA)")
    a.add_argument("--dummies", type=_whole("--dummies"), default=1, help="dummy units at each end")
    a.add_argument("--ring", default="ptap", help="guard ring: ptap or none")
    a.add_argument("--nx", type=_whole("--nx"), default=1, help="emitters per unit")
    a.add_argument("--shield", default=None,
                   help="Metal3 track on the ring's net between the base tracks: vss (default with a ring) or none")
    a.add_argument("--pins", default="ends",
                   help="ends: A's pins at the row's left end, B's at its right end, E in the middle (default); "
                        "left: every pin at the left end")
    a.add_argument("--ic", type=_um, default=1.0,
                   help="collector current of one device, mA: the collector wiring and emitter strap are sized for it")
    a.add_argument("--nets", default="", help="renamed nets, OLD=NEW,... (CA CB BA BB E VSS)")
    a.add_argument("--cell", default=None, help="name of the cell drawn")
    a.add_argument("-o", "--output", default=None, help="GDS to write (default under build/)")

    r = sub.add_parser("res", help="series rppd segments of two or more resistors interleaved, with dummies")
    r.add_argument("--dev", default="rppd", help="device (rppd)")
    r.add_argument("--segments", type=_whole("--segments"), default=6, help="segments of all resistors")
    r.add_argument("--pattern", default="ABBAAB", help="device letters, D for a dummy")
    r.add_argument("--dummies", type=_whole("--dummies"), default=2, help="dummy segments at each end")
    r.add_argument("--ring", default="ptap", help="guard ring: ptap or none")
    r.add_argument("--w", type=_um, default=2.0, help="segment width, um")
    r.add_argument("--l", type=_um, default=1.0, help="segment length, um")
    r.add_argument("--room", type=_um, default=0.0, help="empty band inside the ring above the top pins, um")
    r.add_argument("--nets", default="", help="renamed nets, OLD=NEW,... (A1 A2 B1 B2 ... VSS)")
    r.add_argument("--cell", default=None, help="name of the cell drawn")
    r.add_argument("-o", "--output", default=None, help="GDS to write (default under build/)")

    m = sub.add_parser("mirror", help="MOS devices of one unit size on one gate in a ratio, with dummies and a ring")
    m.add_argument("--dev", default="sg13_lv_nmos",
                   help="device (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos)")
    m.add_argument("--ratio", default="1:1", help="unit counts of the devices A, B, C, ... such as 1:4 or 1:160:8")
    m.add_argument("--centroid", action="store_true", help="2-D common centroid (default: one row, interleaved)")
    m.add_argument("--w", type=_um, default=2.0, help="width of each unit, um (all fingers)")
    m.add_argument("--l", type=_um, default=0.5, help="gate length, um")
    m.add_argument("--ng", type=_whole("--ng"), default=2, help="fingers of each unit")
    m.add_argument("--dummies", type=_whole("--dummies"), default=1,
                   help="dummy units at each end of every row (and rows above and below with --centroid)")
    m.add_argument("--ring", default=None, help="tie ring: ptap for NMOS, ntap for PMOS (the default follows --dev)")
    m.add_argument("--nets", default="", help="renamed nets, OLD=NEW,... (G S DA DB ... VSS or VDD)")
    m.add_argument("--cell", default=None, help="name of the cell drawn")
    m.add_argument("-o", "--output", default=None, help="GDS to write (default under build/)")

    c = sub.add_parser("cap", help="MIM capacitors of equal units in a common-centroid array, with dummies and a shield")
    c.add_argument("--dev", default="cap_cmim", help="device (cap_cmim)")
    c.add_argument("--array", default="2x2", help="rows x columns of units, such as 2x2 or 3x4")
    c.add_argument("--ratio", default="1:1",
                   help="the capacitors A, B, C, ... in units, such as 1:1 or 1:3; the array holds a whole multiple")
    c.add_argument("--w", type=_um, default=5.0, help="width of each unit's MIM plate, um")
    c.add_argument("--l", type=_um, default=5.0, help="length of each unit's MIM plate, um")
    c.add_argument("--dummies", type=_whole("--dummies"), default=0,
                   help="rings of dummy units around the array, their plates on the shield net")
    c.add_argument("--shield", default="none", help="metal of the plate under the array: metal1 to metal4, or none")
    c.add_argument("--shield-net", default="VSS", help="net of the shield and the dummies (default VSS)")
    c.add_argument("--nets", default="", help="renamed nets, OLD=NEW,... (AT AB BT BB ...)")
    c.add_argument("--cell", default=None, help="name of the cell drawn")
    c.add_argument("-o", "--output", default=None, help="GDS to write (default under build/)")

    k = sub.add_parser("check", help="audit the groups a GDS declares: rings, shields, centroids and dummies")
    k.add_argument("gds", help="GDS to read")
    p.commands = sub.choices          # {command: its parser}
    return p


def _make(args):
    if args.command == "pair":
        from .primitives.pair import Pair
        return Pair(dev=args.dev, units=args.units, pattern=args.pattern, dummies=args.dummies, ring=args.ring,
                    nx=args.nx, nets=args.nets, cell_name=args.cell, shield=args.shield, pins=args.pins, ic=args.ic)
    if args.command == "cap":
        from .primitives.cap import Cap
        return Cap(dev=args.dev, array=args.array, ratio=args.ratio, w=args.w, l=args.l, dummies=args.dummies,
                   shield=args.shield, shield_net=args.shield_net, nets=args.nets, cell_name=args.cell)
    if args.command == "mirror":
        from .primitives.mirror import Mirror
        return Mirror(dev=args.dev, ratio=args.ratio, centroid=args.centroid, w=args.w, l=args.l, ng=args.ng,
                      dummies=args.dummies, ring=args.ring, nets=args.nets, cell_name=args.cell)
    from .primitives.res import Res
    return Res(dev=args.dev, segments=args.segments, pattern=args.pattern, dummies=args.dummies, ring=args.ring,
               w=args.w, l=args.l, nets=args.nets, cell_name=args.cell, room=args.room)


def parse(argv=None):
    """The command's arguments. An option that no command knows is reported under the command's own name
    ("clump pair: unrecognized arguments: --bogus 1"): argparse's own parse_args reports it under the top
    parser's ("clump: ..."), since the subcommand's parser hands unknown options up to it."""
    parser = build_parser()
    args, extra = parser.parse_known_args(argv)
    if extra:
        parser.commands[args.command].error(f"unrecognized arguments: {' '.join(extra)}")
    return args


def main(argv=None):
    args = parse(argv)
    prog = f"clump {args.command}"
    if args.command == "check":
        from . import audit
        return audit.main(args.gds)
    from . import gds
    try:
        prim = _make(args)
        out = args.output or os.path.join("build", f"{prim.cell_name}.gds")
        if not out.endswith(".gds"):
            raise ParamError("-o", f"{out!r} does not end in .gds")
        gds.check_writable(out)
        import klayout.db as db
        layout = db.Layout()
        prim.place(layout)
        spice = os.path.splitext(out)[0] + ".spice"
        gds.write_gds(layout, out)
        try:
            gds.write_text(prim.spice(), spice)
        except BaseException:
            os.unlink(out)
            raise
    except ParamError as err:
        sys.stderr.write(f"{prog}: {err}\n")
        return EXIT_BAD_INPUT
    except OSError as err:
        sys.stderr.write(f"{prog}: {err}\n")
        return EXIT_BAD_INPUT
    except RuntimeError as err:      # the kit can't be loaded
        sys.stderr.write(f"{prog}: {err}\n")
        return EXIT_BAD_INPUT
    print(f"{prog}: wrote {out} and {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
