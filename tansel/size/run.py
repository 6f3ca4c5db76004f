import os
import shutil
from pathlib import Path

from tansel.lut.table import Library
from tansel.size import check, preamp, spec as specification, trimdac, trimdac_check, trimdac_write, write
from tansel.size.devices import DEVICES, Operating, SizingError
from tansel.size.resistors import measure_corners, read_mismatch
from tansel.spice import read_corners

CORNERS = ("tt", "ss_hot", "ff_cold")
OUTPUTS = ("preamp.spice", "clockgen.spice", "preamp.sch", "preamp.sym", "clockgen.sym", "sizing.md",
           "prediction.json")


def context(spec_path, limits_path, lut_folder):
    spec = specification.load(spec_path)

    # the project's own rows sit beside the locked limits, in the configuration that includes them
    project = Path(limits_path).parent / "preamp.toml"
    limits = specification.read_limits(limits_path, project if project.is_file() else None)
    corners = read_corners(limits_path)
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise SizingError(f"{limits_path} has no corner {', '.join(missing)}")
    corners = {name: corners[name] for name in CORNERS}
    library = Library(lut_folder)
    for name in CORNERS:
        for device in DEVICES.values():
            library.table(device, name)
    lines = measure_corners(list(corners.values()))
    operating = {name: Operating(library, name) for name in CORNERS}
    return preamp.Context(spec, limits, corners, operating, lines)


def remove(folder, outputs=OUTPUTS):
    for name in outputs:
        for path in (Path(folder) / name, Path(folder) / f".{name}.partial"):
            path.unlink(missing_ok=True)


def size_preamp(spec_path, limits_path, lut_folder, out_folder, clockgen, generator):
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    remove(out)
    try:
        sized = context(spec_path, limits_path, lut_folder)
        reference = preamp.least_reference(sized)
        design = preamp.build(sized, reference)
        predictions = {name: sized.evaluate(design, name) for name in CORNERS}
        faulted_design = preamp.halved(design)
        faulted = {name: sized.evaluate(faulted_design, name) for name in CORNERS}
        preamp.check_limits(sized, predictions)

        texts = {"preamp.spice": write.netlist(design, generator),
                 "sizing.md": write.report(design, predictions, faulted, generator),
                 "prediction.json": write.prediction_data(design, predictions["tt"], sized.spec, generator,
                                                           predictions, faulted)}
        if not Path(clockgen).is_file():
            raise SizingError(f"no clock generator netlist at {clockgen}")
        for name, text in texts.items():
            (out / f".{name}.partial").write_text(text)
        shutil.copyfile(clockgen, out / ".clockgen.spice.partial")
        for name in ("preamp.spice", "clockgen.spice", "sizing.md", "prediction.json"):
            os.replace(out / f".{name}.partial", out / name)

        from tansel.size.schematic import write_schematic
        write_schematic(out / "preamp.spice", out, generator)
    except BaseException:
        remove(out)
        raise
    return design, predictions


def check_design(design_folder, benches, limits_path, corner="tt"):
    folder = Path(design_folder)
    prediction = check.read_prediction(folder / "prediction.json")
    netlist = folder / "preamp.spice"
    if not netlist.is_file():
        raise check.CheckError(f"no netlist at {netlist}")
    corners = read_corners(limits_path)
    simulated = check.simulate(netlist, prediction, corners[corner], benches)
    return check.compare(prediction, simulated)


TRIMDAC_OUTPUTS = ("trimdac.spice", "trimdac.sch", "trimdac.sym", "sizing.md", "prediction.json")


def remove_trimdac(folder):
    remove(folder, TRIMDAC_OUTPUTS)


def trimdac_context(spec_path, limits_path, lut_folder):
    spec = specification.load(spec_path, specification.TRIMDAC_KEYS, set())
    limits = specification.read_linearity_limits(limits_path)
    corners = read_corners(limits_path)
    missing = [name for name in trimdac.CORNERS if name not in corners]
    if missing:
        raise SizingError(f"{limits_path} has no corner {', '.join(missing)}")
    corners = {name: corners[name] for name in trimdac.CORNERS}
    library = Library(lut_folder)
    for name in trimdac.CORNERS:
        for device in DEVICES.values():
            library.table(device, name)
    return trimdac.Context(spec, limits, corners, None, read_mismatch(), library)


def size_trimdac(bits, span, spec_path, limits_path, lut_folder, out_folder, generator):
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    remove_trimdac(out)
    try:
        request = trimdac.read_request(bits, span)
        context = trimdac_context(spec_path, limits_path, lut_folder)
        trimdac.check_span(context, request)
        context.lines = measure_corners(list(context.corners.values()))
        design = trimdac.size(context, request)

        texts = {"trimdac.spice": trimdac_write.netlist(design, generator),
                 "sizing.md": trimdac_write.report(design, context.spec, context.limits, context.corners,
                                                   context.mismatch, generator),
                 "prediction.json": trimdac_write.prediction_data(design, context.spec, context.corners, generator)}
        for name, text in texts.items():
            (out / f".{name}.partial").write_text(text)
        for name in texts:
            os.replace(out / f".{name}.partial", out / name)

        from tansel.size.schematic import write_schematic
        write_schematic(out / "trimdac.spice", out, generator, "trimdac", None)
    except BaseException:
        remove_trimdac(out)
        raise
    return design


def check_trimdac(design_folder, limits_path, corner="tt", folder=None):
    design = Path(design_folder)
    prediction = trimdac_check.read_prediction(design / "prediction.json")
    netlist = design / "trimdac.spice"
    if not netlist.is_file():
        raise trimdac_check.CheckError(f"no netlist at {netlist}")
    corners = read_corners(limits_path)
    simulated = trimdac_check.simulate(netlist, prediction, corners[corner], folder)
    return trimdac_check.compare(prediction, simulated)
