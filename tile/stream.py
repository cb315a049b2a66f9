import argparse
import os
import sys
import tempfile

import klayout.db as db


def arguments():
    parser = argparse.ArgumentParser(description="Stream a routed DEF with the library's cell GDS into one GDS.")
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--tech-lef", required=True)
    parser.add_argument("--lef-dir", required=True)
    parser.add_argument("--gds-dir", required=True)
    parser.add_argument("--map", required=True, help="the kit's layer map")
    parser.add_argument("--out", required=True)
    return parser.parse_args()


def files(folder, suffix):
    found = sorted(os.path.abspath(os.path.join(folder, name)) for name in os.listdir(folder) if name.endswith(suffix))
    if not found:
        sys.exit(f"stream: no {suffix} file in {folder}")
    return found


def technology(args, folder):
    tech = db.Technology()
    tech.name = "usher_tile"
    tech.dbu = 0.001
    options = tech.load_layout_options
    config = options.lefdef_config
    config.paths_relative_to_cwd = True
    config.read_lef_with_def = False
    config.lef_files = [os.path.abspath(args.tech_lef)] + files(args.lef_dir, ".lef")
    config.macro_layout_files = files(args.gds_dir, ".gds")
    # Cells come only from their GDS; a macro without one stays a ghost cell and is refused below.
    config.macro_resolution_mode = 2
    config.map_file = os.path.abspath(args.map)
    config.produce_cell_outlines = False
    tech.load_layout_options = options

    # The technology file lives outside the repository and is read back as any .lyt would be.
    path = os.path.join(folder, "usher_tile.lyt")
    tech.save(path)
    return db.Technology.technology_from_xml(open(path).read())


def main():
    args = arguments()
    with tempfile.TemporaryDirectory(prefix="usher-stream-") as folder:
        tech = technology(args, folder)
        layout = db.Layout()
        layout.read(args.def_file, tech.load_layout_options)

    top = layout.top_cell()
    missing = sorted({layout.cell(i).name for i in top.each_child_cell() if layout.cell(i).is_ghost_cell()})
    if missing:
        sys.exit(f"stream: no GDS for {', '.join(missing)}")

    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    layout.write(args.out)
    print(f"stream: wrote {args.out} ({top.name}, {len(list(top.each_child_cell()))} cells)")


if __name__ == "__main__":
    main()
