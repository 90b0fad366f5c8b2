import sys

from edkeep.draw import Cell, Diff, Gate


def build():
    cell = Cell("edk_celem_1")
    cell.place([
        Diff("VSS", "VDD"),
        Gate("A", 0.45, wn=1.0, wp=2.0),
        Diff("sn", "sp", n_contact=False, p_contact=False),
        Gate("B", 0.45, wn=1.0, wp=2.0),
        Diff("Y", "Y"),
        Gate("yb", 1.5, wn=0.3, wp=0.3),
        Diff("VSS", "VDD"),
        Gate("Y", 0.45, wn=0.3, wp=0.3),
        Diff("yb", "yb"),
    ])
    cell.frame()
    cell.draw_devices()

    rail_a, gate_a, _, gate_b, out, keeper, rail_b, feedback, out_b = cell.columns
    for column in (rail_a, rail_b):
        cell.to_rail(column, "n")
        cell.to_rail(column, "p")

    # stack output and keeper loop
    m1 = cell.rules["m1_width"]
    cell.vwire(out.x, out.n_span[0], out.p_span[1])
    cell.vwire(out_b.x, out_b.n_span[0], out_b.p_span[1])
    cell.poly_contact(feedback, 2.40)
    cell.hwire(2.40, out.x, feedback.x)
    cell.poly_contact(keeper, 3.00)
    cell.hwire(3.00, keeper.x, out_b.x)

    # inputs
    for net, gate in (("A", gate_a), ("B", gate_b)):
        x, y = cell.poly_contact(gate, 2.70)
        cell.pin(net, "Metal1", x - m1 / 2, y - 0.35, x + m1 / 2, y + 0.35)
    cell.pin("Y", "Metal1", out.x - m1 / 2, 3.40, out.x + m1 / 2, 4.40)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
