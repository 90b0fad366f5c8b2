import sys

from edkeep.draw import Cell, Diff, Gate


def build():
    cell = Cell("edk_inv_1")
    cell.place([
        Diff("VSS", "VDD"),
        Gate("A", 0.45, wn=1.0, wp=2.0),
        Diff("Y", "Y"),
    ])
    cell.frame()
    cell.draw_devices()

    source, gate, drain = cell.columns
    cell.to_rail(source, "n")
    cell.to_rail(source, "p")

    # output strap and input contact
    m1 = cell.rules["m1_width"]
    cell.vwire(drain.x, drain.n_span[0], drain.p_span[1])
    x, y = cell.poly_contact(gate, 2.70, cuts=2)
    cell.pin("A", "Metal1", x - m1 / 2, y - 0.35, x + m1 / 2, y + 0.35)
    cell.pin("Y", "Metal1", drain.x - m1 / 2, 2.20, drain.x + m1 / 2, 3.80)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
