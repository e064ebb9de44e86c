import argparse
import pathlib
import sys

from .design import Design
from .kit import SizingError
from .points import CACHE, Points
from .report import COMMAND, DESIGN, REPORT_HEADER, report, sizing_json


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description="Size ldo_1v8 from kit operating points; write sizing.json and sizing.txt.")
    parser.add_argument("--refresh", action="store_true", help="simulate every operating point again")
    parser.add_argument("--output", type=pathlib.Path, default=DESIGN, help="folder for sizing.json and sizing.txt")
    parser.add_argument("--points", type=pathlib.Path, default=CACHE, help="operating-point cache, renewed when it changes")
    args = parser.parse_args(argv)
    try:
        points = Points(args.points, refresh=args.refresh)
        design = Design(points=points)
        text = report(design)
        body = sizing_json(design)
    except SizingError as error:
        sys.exit(f"sizing: {error}")
    sys.stdout.write(text)
    (args.output / "sizing.json").write_text(body)
    (args.output / "sizing.txt").write_text(REPORT_HEADER + text)
    points.save()


if __name__ == "__main__":
    main()
