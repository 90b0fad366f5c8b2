import sys

from edkeep.draw import Cell, Diff, Gate

# stack ties run between the rails and the device bands, clear of the Y contacts
SN_TIE = 0.52
SP_TIE = 6.62


def build():
    cell = Cell("edk_celemt_1")
    m1 = cell.rules["m1_width"]
    clear = m1 / 2 + cell.rules["m1_space"]
    cell.place([
        Diff("ten", "ten"),
        Gate("TE", 0.45, wn=0.5, wp=1.0),
        Diff("VSS", "VDD"),
        Gate("A", 0.45, wn=1.0, wp=2.0),
        Diff("sn", "sp"),
        Gate("TE", 0.45, wn=1.0, wp=2.0, p_net="ten", cut=2.60),
        Diff("Y", "Y", n_window=(SN_TIE + clear, None), p_window=(None, SP_TIE - clear)),
        Gate("B", 0.45, wn=1.0, wp=2.0),
        Diff("sn", "sp"),
        Diff("Y", "Y", min_cuts=2),
        Gate("yb", 1.5, wn=0.3, wp=0.3),
        Diff("VSS", "VDD"),
        Gate("Y", 0.45, wn=0.3, wp=0.3),
        Diff("yb", "yb", min_cuts=2),
    ])
    cell.frame()
    cell.draw_devices()

    (inverted, inverter, rail_a, gate_a, stack_a, split, out, gate_b, stack_b,
     kept, keeper, rail_b, feedback, out_b) = cell.columns
    for column in (rail_a, rail_b):
        cell.to_rail(column, "n")
        cell.to_rail(column, "p")

    # parallel branches
    for column in (stack_a, stack_b):
        cell.vwire(column.x, SN_TIE, column.n_span[1])
        cell.vwire(column.x, column.p_span[0], SP_TIE)
    cell.hwire(SN_TIE, stack_a.x, stack_b.x)
    cell.hwire(SP_TIE, stack_a.x, stack_b.x)
    cell.mark("sn", stack_a.x, SN_TIE)
    cell.mark("sp", stack_a.x, SP_TIE)

    # test enable and its inverse
    cell.vwire(inverted.x, inverted.n_span[0], inverted.p_span[1])
    cell.poly_contact(inverter, 1.95)
    cell.poly_contact(split, 1.95)
    cell.hwire(1.95, inverter.x, split.x)
    cell.poly_contact(split, 3.25)
    cell.hwire(3.25, inverted.x, split.x)
    cell.mark("ten", inverted.x, 3.25)

    # output and keeper loop
    for column in (out, kept, out_b):
        cell.vwire(column.x, column.n_span[0], column.p_span[1])
    cell.poly_contact(feedback, 3.70, cuts=2)
    cell.hwire(3.70, out.x, feedback.x)
    cell.poly_contact(keeper, 2.60, cuts=2)
    cell.hwire(2.60, keeper.x, out_b.x)
    cell.mark("yb", out_b.x, 2.60)

    # pins
    for net, gate in (("A", gate_a), ("B", gate_b)):
        x, y = cell.poly_contact(gate, 2.60, cuts=2)
        cell.pin(net, "Metal1", x - m1 / 2, y - 0.35, x + m1 / 2, y + 0.35)
    cell.pin("TE", "Metal1", inverter.x - m1 / 2, 1.60, inverter.x + m1 / 2, 2.30)
    cell.pin("Y", "Metal1", out.x - m1 / 2, 3.90, out.x + m1 / 2, 4.50)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
