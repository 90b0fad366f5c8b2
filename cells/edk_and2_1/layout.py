import sys

from edkeep.draw import Cell, Diff, Gate


def build():
    cell = Cell("edk_and2_1")
    cell.place([
        Diff("xb", "VDD"),
        Gate("B", 0.45, wn=1.0, wp=2.2),
        Diff("sn", "xb", n_contact=False),
        Gate("A", 0.45, wn=1.0, wp=2.8),
        Diff("VSS", "VDD"),
        Gate("xb", 0.45, wn=1.0, wp=2.6),
        Diff("X", "X"),
    ])
    cell.frame()
    cell.draw_devices()

    stack_out, gate_b, pull_up, gate_a, rail, inverter, out = cell.columns
    cell.to_rail(stack_out, "p")
    cell.to_rail(rail, "n")
    cell.to_rail(rail, "p")

    # nand output to the inverter gate
    wire = 2.10
    cell.vwire(stack_out.x, stack_out.n_span[0], wire)
    cell.vwire(pull_up.x, wire, pull_up.p_span[1])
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
