import sys

from edkeep.draw import Cell, Diff, Gate


def build():
    cell = Cell("edk_mux2_1")
    cell.place([
        Diff("sb", "sb"),
        Gate("S", 0.45, wn=0.8, wp=2.4),
        Diff("VSS", "VDD"),
        Gate("A1", 0.45, wn=1.0, wp=2.8),
        Diff("n1", "p1", n_contact=False, p_contact=False),
        Gate("S", 0.45, wn=1.0, wp=2.8, p_net="sb"),
        Diff("xb", "xb"),
        Gate("sb", 0.45, wn=1.0, wp=2.8, p_net="S"),
        Diff("n0", "p0", n_contact=False, p_contact=False),
        Gate("A0", 0.45, wn=1.0, wp=2.8),
        Diff("VSS", "VDD"),
        Gate("xb", 0.45, wn=1.0, wp=2.0),
        Diff("X", "X"),
    ])
    (inverted, select, rail_a, data_b, _, select_b, mixed, select_a, _, data_a, rail_b,
     output, out) = cell.columns

    # split select columns
    strap = 2.82
    cell.split_gate(select_b, strap + 0.15, 3.22)
    cell.split_gate(select_a, 2.42, strap - 0.15)
    cell.frame()
    cell.draw_devices()
    for column in (rail_a, rail_b):
        cell.to_rail(column, "n")
        cell.to_rail(column, "p")

    # S reaches the A0 branch PMOS through a poly strap under the xb wiring
    m1 = cell.rules["m1_width"]
    low = 1.85
    cell.poly_strap([select_b, select_a], strap)
    cell.poly_contact(select, low)
    cell.poly_contact(select_b, low)
    cell.hwire(low, select.x, select_b.x)
    cell.pin("S", "Metal1", select.x - m1 / 2, low - 0.35, select.x + m1 / 2, low + 0.35)

    # sb crosses between the two halves of xb
    sb = 3.38
    cell.vwire(inverted.x, inverted.n_span[0], inverted.p_span[1])
    cell.poly_contact(select_b, sb)
    cell.poly_contact(select_a, 2.27)
    cell.hwire(sb, inverted.x, select_a.x)
    cell.vwire(select_a.x, 2.27, sb)
    cell.mark("sb", inverted.x, sb)

    # xb, joined over the A0 branch
    high = 3.80
    join = (select_a.x + data_a.x) / 2
    cell.vwire(mixed.x, mixed.n_span[0], low)
    cell.vwire(mixed.x, high, mixed.p_span[1])
    cell.hwire(low, mixed.x, output.x)
    cell.hwire(high, mixed.x, join)
    cell.vwire(join, low, high)
    cell.mark("xb", join, (low + high) / 2)
    cell.poly_contact(output, 2.02, cuts=2)

    # data and output
    for net, column in (("A1", data_b), ("A0", data_a)):
        x, y = cell.poly_contact(column, 2.60)
        cell.pin(net, "Metal1", x - m1 / 2, y - 0.35, x + m1 / 2, y + 0.35)
    cell.vwire(out.x, out.n_span[0], out.p_span[1])
    cell.pin("X", "Metal1", out.x - m1 / 2, 2.20, out.x + m1 / 2, 3.80)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
