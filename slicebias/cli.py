# ==========================================================================
# cli.py  slicebias command line
# ==========================================================================

import argparse
import re
import sys
from pathlib import Path

from slicebias.config import read_config

RUN_WORD = re.compile(r"[^\w+-]")      # signoff's folder name of a sim run


def _build(args):
    from slicebias.catalogue import CONFIGS, MODELS, NO_MARKS, NOT_BUILT, PICTURES, VIEWS

    if args.config in NOT_BUILT:
        print(f"slicebias build {args.config}: not built yet: {NOT_BUILT[args.config]}",
              file=sys.stderr)
        return 1
    if args.config not in CONFIGS:
        print(f"slicebias build: unknown configuration {args.config!r}", file=sys.stderr)
        return 2
    cells = {}
    for name, make in CONFIGS[args.config].items():
        cell = make()
        if cell.name != name:
            print(f"slicebias build: catalogue entry {name} made cell {cell.name}",
                  file=sys.stderr)
            return 1
        cells[name] = cell

    netlists = {name: None for name in cells}
    if args.netlister == "hdl21":
        from slicebias.netlist import hdl21

        try:
            texts = hdl21.netlists(list(cells.values()))
        except hdl21.Hdl21Error as error:
            print(f"slicebias build: {error}", file=sys.stderr)
            return 1
        netlists = {name: hdl21.full_netlist(cell, texts) for name, cell in cells.items()}

    for name, cell in cells.items():
        paths = cell.write(args.out, no_marks=NO_MARKS.get(name), netlist=netlists[name])
        if paths["gds"] is None:
            print(f"{name}: {paths['spice']} (layout not built yet)")
            continue
        print(f"{name}: {paths['gds']} {paths['spice']} {paths['marks']}")
        if name in PICTURES:
            from slicebias.views import picture

            print(f"{name}: {picture.write(paths['gds'], Path(args.out) / 'png' / f'{name}.png')}")
        if name in MODELS:
            from slicebias.views import verilog_a

            source, osdi = MODELS[name]
            try:
                built = verilog_a.compile_model(Path(__file__).resolve().parent.parent / source,
                                                Path(args.out) / "osdi" / osdi)
            except (OSError, RuntimeError) as error:
                print(f"slicebias build: {error}", file=sys.stderr)
                return 1
            print(f"{name}: {built}")
        if name in VIEWS:
            from slicebias.views import lef, xschem

            try:
                abstract = lef.write_cell(cell, paths["gds"], Path(args.out) / "lef" / f"{name}.lef")
                symbol, testbench = xschem.write(cell, Path(args.out) / "xschem")
            except (OSError, ValueError, lef.LefError) as error:
                print(f"slicebias build: {error}", file=sys.stderr)
                return 1
            print(f"{name}: {abstract} {symbol} {testbench}")
    return 0


def _plan(args):
    config = read_config(args.config)
    benches = [bench["name"] for bench in config.get("bench", [])]
    if args.what == "cells":
        print(" ".join(config.get("library", {}).get("cells", [])))
    elif args.what == "corners":
        print(" ".join(corner["name"] for corner in config.get("corner", [])))
    elif args.what == "benches":
        print(" ".join(benches))
    elif args.what == "mc":
        rows = [row for row in config.get("spec", []) if row.get("samples")]
        if rows:
            print(" ".join(sorted({row["figure"].split(".")[0] for row in rows})))
        else:
            print(f"note: {args.config} has no Monte Carlo row; every bench is sampled",
                  file=sys.stderr)
            print(" ".join(benches))
    elif args.what == "mc-reports":
        for line in _mc_reports(args.config, config):
            print(" ".join(line))
    return 0


def _mc_reports(path, config):
    """Bench, figure, folder, report name, limit and unit of each sigma/mean row.

    The folder follows signoff's own naming of a sim run. Rows that hold
    another statistic are named in a note and get no report.
    """
    stem = Path(path).stem
    name = config.get("name") or ("main" if stem == "signoff" else stem)
    units = {}
    for row in config.get("spec", []):
        if row.get("unit"):
            units.setdefault(row["figure"], row["unit"])

    sampled = [row for row in config.get("spec", []) if row.get("samples")]
    if not sampled:
        print(f"note: {path} has no Monte Carlo row; no spread report is written",
              file=sys.stderr)
    others = [row["name"] for row in sampled
              if row.get("statistic") != "sigma/mean" or row.get("max") is None]
    if others:
        print(f"note: {path}: {', '.join(others)} hold no limit on sigma/mean; "
              "no spread report is written for them", file=sys.stderr)

    lines = {}
    folded = []
    for row in sampled:
        if row["name"] in others:
            continue
        bench, figure = row["figure"].split(".", 1)
        if (bench, figure) in lines:
            folded.append(row["name"])
        run = RUN_WORD.sub("_", bench)[:80]
        folder = f"build/signoff/{name}.sim.{run}/spec/{bench}"
        report = f"{row.get('cell') or name}_{bench}"
        limit = f"{300 * row['max']:.6g}"
        lines.setdefault((bench, figure), [bench, figure, folder, report, limit,
                                           units.get(row["figure"], "")])

    if folded:
        print(f"note: {path}: {', '.join(folded)} share the bench and figure of a row "
              "before them; the report is written at tt only, and signoff's own "
              "sigma/mean stands for them", file=sys.stderr)

    # two figures of one bench and cell are told apart by the figure's name
    reports = [line[3] for line in lines.values()]
    for line in lines.values():
        if reports.count(line[3]) > 1:
            line[3] += f"_{line[1]}"
    return [[word for word in line if word] for line in lines.values()]


def _marks(args):
    from slicebias.verify import marks

    required = [word for path in args.required for word in ("--required", path)]
    return marks.main(required + args.files)


def _order(args):
    from slicebias.verify import order

    return order.main(args.files)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="slicebias")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="write GDS, netlists and marks of a configuration")
    build.add_argument("config", help="prim or ptat")
    build.add_argument("--out", default="build", help="output folder (default build)")
    build.add_argument("--netlister", choices=["hdl21", "spice"], default="hdl21",
                       help="schematic netlists from the Hdl21 generators (default) "
                            "or the plain writer")
    build.set_defaults(run=_build)

    plan = commands.add_parser("plan", help="cells, corners, benches, Monte Carlo benches or "
                                            "spread reports of a configuration")
    plan.add_argument("config", help="path of the configuration, such as signoff/prim.toml")
    plan.add_argument("what", choices=["cells", "corners", "benches", "mc", "mc-reports"])
    plan.set_defaults(run=_plan)

    check = commands.add_parser("check-marks", help="guard rings and dummies against the GDS")
    check.add_argument("files", nargs="+", help="GDS and marks file pairs")
    check.add_argument("--required", action="append", default=[], metavar="FILE",
                       help="rings and dummies that the cell named in FILE must declare")
    check.set_defaults(run=_marks)

    order = commands.add_parser("check-order", help="unit order of matched groups against the GDS")
    order.add_argument("files", nargs="+", help="GDS and marks file pairs")
    order.set_defaults(run=_order)

    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
