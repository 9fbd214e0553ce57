# ixant12 block flow, stream-out: the routed DEF to GDS, with the cells' layout merged
# from the library GDS.  A KLayout script, run by ixant/flow/streamout.py as
#   klayout -b -r stream_out.py -rd in_def=<routed.def> -rd lef=<tech.lef>,<cells.lef>
#           -rd map=<layer map> -rd gds=<build/gds/ixant12.gds> -rd top=<design> -rd out=<out.gds>
# The layer map is written from ixant/tech.py.  Prints "STREAM: done" as its last line.
# It stops (an exception, KLayout exits 1) when a cell the DEF places has no layout in
# the library GDS, or when the result holds a cell that nothing instantiates.
import pya

opts = pya.LoadLayoutOptions()
cfg = opts.lefdef_config
cfg.map_file = map
cfg.read_lef_with_def = False
cfg.lef_files = lef.split(",")
cfg.produce_cell_outlines = False
cfg.produce_placement_blockages = False
cfg.produce_regions = False
cfg.produce_obstructions = False
cfg.produce_blockages = False
cfg.produce_fills = False
opts.lefdef_config = cfg

layout = pya.Layout()
layout.read(in_def, opts)
top_cell = layout.cell(top)
if top_cell is None:
    raise RuntimeError(f"STREAM: the DEF {in_def} has no design {top}")

# the DEF reader makes a cell per macro from its LEF; empty them, keep the vias it made
for c in layout.each_cell():
    if c.cell_index() != top_cell.cell_index() and not c.name.startswith("VIA_"):
        c.clear()
placed = sorted({layout.cell(i.cell_index).name for i in top_cell.each_inst()
                 if not layout.cell(i.cell_index).name.startswith("VIA_")})
layout.read(gds)                     # the library: fills the emptied cells by name

out_layout = pya.Layout()
out_layout.dbu = layout.dbu
out_top = out_layout.create_cell(top)
out_top.copy_tree(layout.cell(top))
empty = sorted(c.name for c in out_layout.each_cell() if c.is_empty())
if empty:
    raise RuntimeError(f"STREAM: no layout in {gds} for the placed cell(s) {', '.join(empty)}")
orphans = sorted(c.name for c in out_layout.each_cell() if c.name != top and c.parent_cells() == 0)
if orphans:
    raise RuntimeError(f"STREAM: cell(s) instantiated by nothing: {', '.join(orphans)}")
out_layout.write(out)
print("STREAM: cells " + " ".join(placed))
print("STREAM: done")
