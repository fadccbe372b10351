"""Command line: python -m goslice {build,signoff,check-tools} [cells...]"""
import argparse
import os
import sys

from . import GosliceError


def main(argv=None):
    ap = argparse.ArgumentParser(prog="goslice")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="GDS, LEF, Verilog, pictures")
    b.add_argument("cells", nargs="*")
    b.add_argument("--no-png", action="store_true")
    s = sub.add_parser("signoff", help="DRC, LVS, extracted simulation, XOR, LEF check; writes reports/signoff.md")
    s.add_argument("cells", nargs="*")
    s.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    sub.add_parser("check-tools", help="stop with one line if a tool or PDK_ROOT is missing")
    a = ap.parse_args(argv)
    try:
        from . import tools, tech
        tech.pdk_root()
        if a.cmd == "check-tools":
            tools.require()
            print("tools ok")
        elif a.cmd == "build":
            tools.require()
            from .build import build_all
            build_all(a.cells, pngs=not a.no_png)
        elif a.cmd == "signoff":
            from .signoff import run
            ok, _ = run(a.cells, jobs=a.jobs)
            return 0 if ok else 1
    except GosliceError as e:
        print(f"goslice: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
