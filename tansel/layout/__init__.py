from pathlib import Path

CELLS = ("preamp", "preamp_core")


def remove_outputs(out_folder, views_folder, cells=CELLS):
    for name in cells:
        for path in (Path(out_folder) / f"{name}.gds", Path(views_folder) / f"{name}.lef"):
            if path.exists():
                path.unlink()
