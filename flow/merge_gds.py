import argparse
import os
import re
import sys
import time

import klayout.db as db


def main():
    parser = argparse.ArgumentParser(description="Merge a routed DEF with the cells' GDS into one GDS.")
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True, help="one GDS per cell, its top cell named as the LEF macro")
    parser.add_argument("--map", required=True, help="the kit's KLayout LEF/DEF layer map")
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--report", required=True)
    arguments = parser.parse_args()
    start = time.monotonic()

    # cell layouts
    cells = []
    for path in arguments.gds:
        layout = db.Layout()
        layout.read(path)
        cells.append(layout)
    drawn = {layout.top_cell().name for layout in cells}

    # the routed block, with every macro taken from the cell layouts and none from LEF
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = arguments.map
    # the reader takes relative LEF paths from the DEF's folder
    config.lef_files = [os.path.abspath(path) for path in arguments.lef]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layouts = cells
    config.produce_cell_outlines = False
    block = db.Layout()
    block.read(arguments.def_file, options)

    top = block.cell(arguments.top)
    if top is None:
        sys.exit(f"merge: {arguments.def_file} has no design {arguments.top}")
    macros = set()
    for path in arguments.lef:
        with open(path) as lef:
            macros |= set(re.findall(r"^\s*MACRO\s+(\S+)", lef.read(), re.M))
    used = {block.cell(index).name for index in top.called_cells()} & macros
    if missing := used - drawn:
        sys.exit(f"merge: no GDS for {', '.join(sorted(missing))}")
    for name in sorted(used):
        if block.cell(name).bbox().empty():
            sys.exit(f"merge: {name} is empty in the merged layout")

    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    save.write_context_info = False
    save.gds2_write_timestamps = False
    save.add_cell(top.cell_index())
    block.write(arguments.out, save)

    with open(arguments.report, "w") as report:
        report.write(f"time.merge_s {time.monotonic() - start:.2f}\n")


if __name__ == "__main__":
    main()
