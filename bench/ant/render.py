"""KLayout batch render of one cell to PNG (bench/ant/devcheck.py --png):
    klayout -b -r render.py -rd gds=F -rd cell=C -rd out=P.png -rd lyp=L -rd w=W -rd h=H"""
import pya
lv = pya.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.load_layout(gds, 0)
lv.load_layer_props(lyp)
ly = lv.cellview(0).layout()
lv.select_cell(ly.cell(cell).cell_index(), 0)
lv.max_hier()
lv.zoom_fit()
lv.save_image(out, int(w), int(h))
