import sys

from edkeep.draw import Break, Cell, Diff, Gate


def build():
    cell = Cell("edk_dlat_1")
    cell.place([
        Diff("gn", "gn"),
        Gate("G", 0.45, wn=0.6, wp=1.2),
        Diff("VSS", "VDD"),
        Gate("D", 0.45, wn=1.0, wp=2.0),
        Diff("dn", "dp", n_contact=False, p_contact=False),
        Gate("G", 0.45, wn=1.0, wp=2.0, p_net="gn"),
        Diff("m", "m"),
        Gate("gn", 0.45, wn=1.0, wp=2.0, p_net="G"),
        Diff("fn", "fp", n_contact=False, p_contact=False),
        Gate("mb", 0.45, wn=1.0, wp=2.0),
        Diff("VSS", "VDD"),
        Gate("m", 0.45, wn=1.0, wp=2.0),
        Diff("mb", "mb"),
        Break(),
        Diff("VSS", "VDD"),
        Gate("mb", 0.45, wn=1.0, wp=2.0),
        Diff("QN", "QN"),
    ])
    (clock_out, clock, rail_a, data, _, input_clock, store, feedback_clock, _, feedback, rail_b,
     forward, store_b, rail_c, output, out) = cell.columns

    # split clock columns
    strap = 2.82
    cell.split_gate(input_clock, strap + 0.15, 3.22)
    cell.split_gate(feedback_clock, 2.42, strap - 0.15)
    cell.frame()
    cell.draw_devices()
    for column in (rail_a, rail_b, rail_c):
        cell.to_rail(column, "n")
        cell.to_rail(column, "p")

    # G reaches the feedback PMOS through a poly strap under the m wiring
    m1 = cell.rules["m1_width"]
    low = 1.85
    cell.poly_strap([input_clock, feedback_clock], strap)
    cell.poly_contact(clock, low)
    cell.poly_contact(input_clock, low)
    cell.hwire(low, clock.x, input_clock.x)
    cell.pin("G", "Metal1", clock.x - m1 / 2, low - 0.35, clock.x + m1 / 2, low + 0.35)

    # gn crosses between the two halves of m
    gn = 3.38
    cell.vwire(clock_out.x, clock_out.n_span[0], clock_out.p_span[1])
    cell.poly_contact(input_clock, gn)
    cell.poly_contact(feedback_clock, 2.27)
    cell.hwire(gn, clock_out.x, feedback_clock.x)
    cell.vwire(feedback_clock.x, 2.27, gn)
    cell.mark("gn", clock_out.x, gn)

    # storage node m, joined over the feedback stack
    high = 3.80
    join = (feedback_clock.x + feedback.x) / 2
    cell.vwire(store.x, store.n_span[0], low)
    cell.vwire(store.x, high, store.p_span[1])
    cell.hwire(low, store.x, forward.x)
    cell.hwire(high, store.x, join)
    cell.vwire(join, low, high)
    cell.poly_contact(forward, 2.02, cuts=2)
    cell.mark("m", join, (low + high) / 2)

    # storage node mb
    mb = 3.00
    cell.vwire(store_b.x, store_b.n_span[0], store_b.p_span[1])
    cell.poly_contact(feedback, mb, cuts=2)
    cell.poly_contact(output, mb, cuts=2)
    cell.hwire(mb, feedback.x, output.x)
    cell.mark("mb", store_b.x, mb)

    # data and output
    x, y = cell.poly_contact(data, 2.60)
    cell.pin("D", "Metal1", x - m1 / 2, y - 0.35, x + m1 / 2, y + 0.35)
    cell.vwire(out.x, out.n_span[0], out.p_span[1])
    cell.pin("QN", "Metal1", out.x - m1 / 2, 2.20, out.x + m1 / 2, 3.80)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
