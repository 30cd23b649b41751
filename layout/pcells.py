"""Writes IHP SG13G2 PCell variants to GDS, one file each, for the gdstk layout scripts.

Runs under the KLayout Python ($PYTHON_EXE). Each argument is NAME:DEVICE:KEY=VALUE,...
with values as the PCell takes them (strings with units), for example
cmim13:cmim:w=13.62u,l=13.62u. The file is OUT/NAME.gds with its top cell named NAME.
"""
import argparse
import os
import pathlib
import sys


def load_library():
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
    sys.path[0:0] = [str(kit / "python"), str(kit / "python/pycell4klayout-api/source/python")]
    import klayout.db as db
    sys.modules["pya"] = db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return db


def parse(text):
    name, device, params = (text.split(":", 2) + [""])[:3]
    values = dict(item.split("=", 1) for item in params.split(",") if item)
    return name, device, values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pcells.py")
    parser.add_argument("--out", required=True)
    parser.add_argument("variants", nargs="+")
    args = parser.parse_args(argv)
    db = load_library()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # one layout a variant, so no two PCells share cell names
    for text in args.variants:
        name, device, values = parse(text)
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        cell = layout.create_cell(device, "SG13_dev", values)
        if cell is None:
            raise SystemExit(f"pcells: {device} is not a cell of SG13_dev")
        top = layout.create_cell(name)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        top.flatten(True)
        for index in [c.cell_index() for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
            layout.delete_cell(index)
        layout.write(str(out / f"{name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
