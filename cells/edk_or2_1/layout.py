import sys

from edkeep.draw import Cell, Diff, Gate


def build():
    cell = Cell("edk_or2_1")
    cell.place([
        Diff("VSS", "xb"),
        Gate("B", 0.45, wn=0.65, wp=2.8),
        Diff("xb", "sp", p_contact=False),
        Gate("A", 0.45, wn=1.0, wp=3.2),
        Diff("VSS", "VDD"),
        Gate("xb", 0.45, wn=1.0, wp=2.0),
        Diff("X", "X"),
    ])
    cell.frame()
    cell.draw_devices()

    stack_out, gate_b, pull_down, gate_a, rail, inverter, out = cell.columns
    cell.to_rail(stack_out, "n")
    cell.to_rail(rail, "n")
    cell.to_rail(rail, "p")

    # nor output to the inverter gate
    wire = 2.10
    cell.vwire(stack_out.x, wire, stack_out.p_span[1])
    cell.vwire(pull_down.x, pull_down.n_span[0], wire)
    cell.hwire(wire, stack_out.x, inverter.x)
    cell.poly_contact(inverter, wire)
    cell.mark("xb", stack_out.x, wire)

    # pins
    m1 = cell.rules["m1_width"]
    for net, gate in (("A", gate_a), ("B", gate_b)):
        x, y = cell.poly_contact(gate, 2.95)
        cell.pin(net, "Metal1", x - m1 / 2, y - 0.35, x + m1 / 2, y + 0.35)
    cell.vwire(out.x, out.n_span[0], out.p_span[1])
    cell.pin("X", "Metal1", out.x - m1 / 2, 2.60, out.x + m1 / 2, 3.60)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
