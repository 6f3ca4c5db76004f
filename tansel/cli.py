import argparse
import importlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

from tansel.errors import TanselError

BLOCKS = ("preamp", "trimdac")


def signoff_config(block, root):
    if block not in BLOCKS:
        raise TanselError(f"unknown block '{block}'; the blocks are {', '.join(BLOCKS)}")
    config = Path(root) / "signoff" / f"{block}.toml"
    if not config.is_file():
        raise TanselError(f"block '{block}' has no sign-off configuration at {config}")
    return config


def run_signoff(block, root="."):
    config = signoff_config(block, root)
    if shutil.which("signoff") is None:
        raise TanselError("the signoff command is not on PATH")

    # signoff prints its own table and verdict; its exit status is passed on unchanged
    command = ["signoff", "run", str(config.relative_to(root))]
    return subprocess.run(command, cwd=root).returncode


def number_list(text):
    try:
        return tuple(float(value) for value in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of numbers") from None


def lut_build(arguments):
    from tansel.lut import sweep

    grid = sweep.Grid(lengths=arguments.lengths or sweep.LENGTHS_UM, vgs_step=arguments.vgs_step)
    generator = "tansel " + " ".join(arguments.argv)
    sweep.build(arguments.device, arguments.corners.split(","), arguments.out, arguments.jobs,
                grid, generator)
    return 0


def lut_lookup(arguments):
    from tansel.lut.table import Library, scale

    table = Library(arguments.folder).table(arguments.device, arguments.corner)
    point = table.at_gm_id(arguments.length, arguments.gm_id, arguments.vds, arguments.vsb)
    point = scale(point, arguments.width, arguments.fingers)
    for name in ("vgs", "gm_id", "id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd"):
        print(f"{name:6} {point[name]:.4g}")
    return 0


def layout_module(name):
    try:
        return importlib.import_module(f"tansel.layout.{name}")
    except ModuleNotFoundError as error:
        if not (error.name or "").startswith("klayout"):
            raise
        raise TanselError("KLayout's Python module klayout.db is not installed") from None


LAYOUT_CELLS = {"preamp": ("preamp", "preamp_core"), "trimdac": ("trimdac",)}


def layout(arguments):
    from tansel.layout import remove_outputs

    block = arguments.block
    if block not in LAYOUT_CELLS:
        raise TanselError(f"no layout generator for block '{block}'; the blocks with one are "
                          f"{' and '.join(LAYOUT_CELLS)}")
    netlist_path = arguments.netlist or f"design/{block}/{block}.spice"
    work = arguments.work or f"build/layout/{block}"
    views = arguments.views or f"build/views/{block}"
    try:
        generator = layout_module(block)
    except TanselError:
        remove_outputs(arguments.out, views, LAYOUT_CELLS[block])
        raise
    written = getattr(generator, f"layout_{block}")(netlist_path, arguments.out, work, views)
    for path in written:
        print(f"wrote {path}")
    return 0


def structure(arguments):
    if arguments.block not in LAYOUT_CELLS:
        raise TanselError(f"no layout structure check for block '{arguments.block}'; the blocks with one are "
                          f"{' and '.join(LAYOUT_CELLS)}")
    check = layout_module("structure")
    gds = arguments.gds or f"build/gds/{arguments.block}.gds"
    findings = check.check(gds) if arguments.block == "preamp" else check.check_trimdac(gds)
    for finding in findings:
        print(f"{'pass' if finding.passed else 'FAIL'} {finding.name}: {finding.detail}")
    return 0 if all(finding.passed for finding in findings) else 1


def size(arguments):
    from tansel.size import run, write

    if arguments.block == "trimdac":
        return size_trimdac(arguments)
    if arguments.block != "preamp":
        raise TanselError(f"no sizing for block '{arguments.block}'; the blocks with one are preamp and trimdac")
    for option in ("bits", "range"):
        if getattr(arguments, option) is not None:
            raise TanselError(f"--{option} is an option of tansel size trimdac only")
    spec = arguments.spec or "specs/preamp.toml"
    limits = arguments.limits or "signoff/preamp.limits.toml"
    out = arguments.out or "build/design/preamp"
    generator = f"tansel size {arguments.block} --spec {spec}"
    run.size_preamp(spec, limits, arguments.lut, out, arguments.clockgen, generator)
    for name in ("preamp.spice", "preamp.sch", "sizing.md", "prediction.json"):
        print(f"wrote {Path(out) / name}")

    # the check run prints and records; the prediction test is what judges it
    comparisons = run.check_design(out, arguments.benches, limits)
    with open(Path(out) / "sizing.md", "a") as report:
        report.write(write.check_section(comparisons))
    print_comparisons(comparisons)
    return 0


def size_trimdac(arguments):
    from tansel.size import run, trimdac_check, trimdac_write

    out = Path(arguments.out or "build/design/trimdac")
    limits = arguments.limits or "signoff/trimdac.limits.toml"
    if arguments.bits is None or arguments.range is None:
        run.remove_trimdac(out)
        raise TanselError("tansel size trimdac needs --bits and --range")
    generator = f"tansel size trimdac --bits {arguments.bits} --range {arguments.range}"
    if arguments.spec:
        generator += f" --spec {arguments.spec}"
    design = run.size_trimdac(arguments.bits, arguments.range, arguments.spec or "specs/trimdac.toml", limits,
                              arguments.lut, out, generator)
    string, switches = design.string, design.switches
    tt = string.corners["tt"]
    print(f"unit res_xhigh_po_{string.variant} L = {string.unit_length:g} um, {tt.unit / 1e3:.4g} kohm; end resistors "
          f"L = {string.end_length:g} um, {tt.end / 1e6:.4g} Mohm; string current {tt.current * 1e6:.3g} uA at tt")
    print(f"switches nfet and pfet W = {switches.nfet_width:g}/{switches.pfet_width:g} um, L = {switches.length:g} um; "
          f"full-scale settling to half an LSB " + ", ".join(f"{design.settling[corner] * 1e6:.3g} us at {corner}"
                                                             for corner in design.settling))
    for name in run.TRIMDAC_OUTPUTS:
        print(f"wrote {out / name}")

    # a failed check run leaves no design behind, as a failed sizing does
    try:
        comparisons = run.check_trimdac(out, limits)
        report = out / "sizing.md"
        partial = out / ".sizing.md.partial"
        partial.write_text(report.read_text() + trimdac_write.check_section(comparisons))
        os.replace(partial, report)
    except BaseException:
        run.remove_trimdac(out)
        raise
    print(trimdac_check.header_line())
    for comparison in comparisons:
        print(comparison.line())
    return 0


def print_comparisons(comparisons):
    print(f"     {'item':8} {'quantity':10} {'predicted':>11} {'simulated':>11} {'unit':8} {'error':>10}")
    for comparison in comparisons:
        print(comparison.line())


def predict(arguments):
    from tansel.size import run, trimdac_check

    if arguments.block == "trimdac":
        comparisons = run.check_trimdac(arguments.design or "build/design/trimdac",
                                        arguments.limits or "signoff/trimdac.limits.toml")
        print(trimdac_check.header_line())
        for comparison in comparisons:
            print(comparison.line())
        failed = [comparison.quantity for comparison in comparisons if not comparison.passed]
    elif arguments.block == "preamp":
        comparisons = run.check_design(arguments.design or "build/design/preamp", arguments.benches,
                                       arguments.limits or "signoff/preamp.limits.toml")
        print_comparisons(comparisons)
        failed = sorted({comparison.item for comparison in comparisons if not comparison.passed})
    else:
        raise TanselError(f"no prediction test for block '{arguments.block}'; the blocks with one are preamp and "
                          f"trimdac")
    if failed:
        print(f"prediction test FAIL: {', '.join(failed)}")
        return 1
    print("prediction test pass")
    return 0


def remove_outputs(arguments):
    from tansel.size import run

    if arguments.command != "size" or arguments.block not in BLOCKS:
        return
    if arguments.block == "trimdac":
        run.remove_trimdac(Path(arguments.out or "build/design/trimdac"))
    else:
        run.remove(Path(arguments.out or "build/design/preamp"))


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="tansel")
    commands = parser.add_subparsers(dest="command", required=True)
    signoff = commands.add_parser("signoff", help="run signoff on a block's configuration")
    signoff.add_argument("block")

    lut = commands.add_parser("lut", help="build and read the gm/ID lookup tables")
    lut_commands = lut.add_subparsers(dest="lut_command", required=True)
    build = lut_commands.add_parser("build", help="sweep devices in ngspice and write build/lut/DEVICE/CORNER.npz")
    build.add_argument("--device", action="append", required=True)
    build.add_argument("--corners", default="tt,ss,ff,sf,fs")
    build.add_argument("--jobs", type=int, default=None, help="ngspice runs side by side (default: core count)")
    build.add_argument("--out", default="build/lut")
    build.add_argument("--lengths", type=number_list, default=None, help="L grid in um (default: the full grid)")
    build.add_argument("--vgs-step", type=float, default=0.025)
    lookup = lut_commands.add_parser("lookup", help="print a device's operating point at a gm/ID")
    lookup.add_argument("--device", required=True)
    lookup.add_argument("--corner", default="tt")
    lookup.add_argument("--length", type=float, required=True)
    lookup.add_argument("--gm-id", type=float, required=True)
    lookup.add_argument("--vds", type=float, default=1.65)
    lookup.add_argument("--vsb", type=float, default=0.0)
    lookup.add_argument("--width", type=float, default=10.0)
    lookup.add_argument("--fingers", type=int, default=1)
    lookup.add_argument("--folder", default="build/lut")
    draw = commands.add_parser("layout", help="draw a block's layout and write build/gds/CELL.gds")
    draw.add_argument("block")
    draw.add_argument("--netlist", default=None, help="default: design/BLOCK/BLOCK.spice")
    draw.add_argument("--out", default="build/gds")
    draw.add_argument("--work", default=None, help="default: build/layout/BLOCK")
    draw.add_argument("--views", default=None, help="default: build/views/BLOCK")
    shape = commands.add_parser("structure", help="check a layout's wells, rings, centroids, dummies and string order")
    shape.add_argument("block")
    shape.add_argument("--gds", default=None, help="default: build/gds/BLOCK.gds")
    sizing = commands.add_parser("size", help="size a block from its spec file and the lookup tables")
    sizing.add_argument("block")
    sizing.add_argument("--spec", default=None, help="default: specs/BLOCK.toml")
    sizing.add_argument("--limits", default=None, help="default: signoff/BLOCK.limits.toml")
    sizing.add_argument("--lut", default="build/lut")
    sizing.add_argument("--out", default=None, help="default: build/design/BLOCK")
    sizing.add_argument("--bits", default=None, help="trimdac: code width, 1 to 8")
    sizing.add_argument("--range", default=None, help="trimdac: span of the string at tt, in volts")
    sizing.add_argument("--clockgen", default="design/preamp/clockgen.spice")
    sizing.add_argument("--benches", default="benches/preamp")
    prediction = commands.add_parser("predict", help="simulate the sized netlist at tt and hold it to the prediction")
    prediction.add_argument("block")
    prediction.add_argument("--design", default=None, help="default: build/design/BLOCK")
    prediction.add_argument("--limits", default=None, help="default: signoff/BLOCK.limits.toml")
    prediction.add_argument("--benches", default="benches/preamp")
    arguments, unknown = parser.parse_known_args(argv)
    arguments.argv = argv

    try:
        if unknown:
            remove_outputs(arguments)
            raise TanselError(f"unknown option {' '.join(unknown)}")
        if arguments.command == "signoff":
            return run_signoff(arguments.block)
        if arguments.command == "lut" and arguments.lut_command == "build":
            return lut_build(arguments)
        if arguments.command == "lut" and arguments.lut_command == "lookup":
            return lut_lookup(arguments)
        if arguments.command == "layout":
            return layout(arguments)
        if arguments.command == "structure":
            return structure(arguments)
        if arguments.command == "size":
            return size(arguments)
        if arguments.command == "predict":
            return predict(arguments)
    except TanselError as error:
        print(f"tansel: {error}", file=sys.stderr)
        return 2
    return 2


if __name__ == "__main__":
    sys.exit(main())
