import argparse

import klayout.db as db

LAYERS = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "met1_text": (68, 5), "nsdm": (93, 44)}

# The kit's rule for met1 is `antenna m1,m2,m3 sidewall 400 2200 400` in sky130A.tech, a sidewall
# area of at most 400 times the gate area without a diode. The wire is 200.1 um by 0.5 um and met1
# is 0.36 um thick, so its sidewall is 401.2 um * 0.36 um = 144.4 um2 over a 0.5 um by 0.15 um
# gate of 0.075 um2: a ratio of 1926, 4.8 times the limit. With a diode Magic's limit becomes 2600
# plus 400 for each um2 of diode, 4200 for the diode below, so the same wire passes by a factor of 2.2.
WIRE_END = 200000


def write(out, diode):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("gate_on_wire")
    layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(name, x1, y1, x2, y2):
        cell.shapes(layers[name]).insert(db.Box(x1, y1, x2, y2))

    # nfet_01v8, W 0.5 um, L 0.15 um
    box("diff", -600, 0, 750, 500)
    box("nsdm", -725, -125, 875, 625)
    box("poly", 0, -130, 150, 1000)
    for x in (-430, 410):
        box("licon", x, 165, x + 170, 335)
        box("li", x - 40, 85, x + 210, 415)

    # gate up to the wire
    box("poly", -60, 1000, 210, 1270)
    box("licon", -10, 1050, 160, 1220)
    box("li", -90, 1010, 240, 1260)
    box("mcon", -10, 1050, 160, 1220)
    box("met1", -100, 990, WIRE_END, 1490)
    cell.shapes(layers["met1_text"]).insert(db.Text("GATE", db.Trans(1000, 1240)))

    # n+ diode of 2 um by 2 um in the substrate, tapped to the wire's far end
    if diode:
        box("diff", WIRE_END - 2000, 1700, WIRE_END, 3700)
        box("nsdm", WIRE_END - 2125, 1575, WIRE_END + 125, 3825)
        box("licon", WIRE_END - 585, 2415, WIRE_END - 415, 2585)
        box("li", WIRE_END - 665, 1100, WIRE_END - 335, 2665)
        box("mcon", WIRE_END - 585, 1200, WIRE_END - 415, 1370)

    layout.write(str(out))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("--diode", action="store_true")
    args = parser.parse_args()
    write(args.out, args.diode)
