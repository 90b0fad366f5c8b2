import sys

from edkeep.draw import Break, Cell, Diff, Gate


def build():
    cell = Cell("edk_dlat2_1")
    cell.place([
        Diff("g1n", "g1n"),
        Gate("G1", 0.45, wn=0.6, wp=1.2),
        Diff("VSS", "VDD"),
        Gate("D1", 0.45, wn=1.0, wp=2.0),
        Diff("d1n", "d1p", n_contact=False, p_contact=False),
        Gate("G1", 0.45, wn=1.0, wp=2.0, p_net="g1n"),
        Diff("m", "m"),
        Gate("g1n", 0.45, wn=1.0, wp=2.0, p_net="G1"),
        Diff("f1n", "f1p", n_contact=False, p_contact=False),
        Gate("g2n", 0.45, wn=1.0, wp=2.0, p_net="G2"),
        Diff("f2n", "f2p", n_contact=False, p_contact=False),
        Gate("mb", 0.45, wn=0.6, wp=1.2),
        Diff("VSS", "VDD"),
        Gate("m", 0.45, wn=1.0, wp=2.0),
        Diff("mb", "mb"),
        Break(),
        Diff("g2n", "g2n"),
        Gate("G2", 0.45, wn=0.6, wp=1.2),
        Diff("VSS", "VDD"),
        Gate("D2", 0.45, wn=1.0, wp=2.0),
        Diff("d2n", "d2p", n_contact=False, p_contact=False),
        Gate("G2", 0.45, wn=1.0, wp=2.0, p_net="g2n"),
        Diff("m", "m"),
        Break(),
        Diff("VSS", "VDD"),
        Gate("m", 0.45, wn=1.0, wp=2.0),
        Diff("Q", "Q"),
    ])
    (clock1_out, clock1, rail_a, data1, _, input1_clock, store, feedback1_clock, _, feedback2_clock, _,
     feedback, rail_b, forward, store_b, clock2_out, clock2, rail_c, data2, _, input2_clock, store_2,
     rail_d, output, out) = cell.columns

    # tracks in the gap between the bands
    low = 1.85
    g2n_low = 2.40
    g2_high = 2.95
    m_mid = 3.62
    g2n_high = 4.05
    mb_high = 4.30

    # split clock columns
    strap = 2.82
    cell.split_gate(input1_clock, strap + 0.15, 3.22)
    cell.split_gate(feedback1_clock, 2.42, strap - 0.15)
    cell.split_gate(feedback2_clock, g2n_low + 0.15, g2_high - 0.15)
    cell.split_gate(input2_clock, low + 0.15, g2n_low - 0.15)
    cell.frame()
    cell.draw_devices()
    for column in (rail_a, rail_b, rail_c, rail_d):
        cell.to_rail(column, "n")
        cell.to_rail(column, "p")
    m1 = cell.rules["m1_width"]

    # port 1 clocks, as in edk_dlat_1
    cell.poly_strap([input1_clock, feedback1_clock], strap)
    cell.poly_contact(clock1, low)
    cell.poly_contact(input1_clock, low)
    cell.hwire(low, clock1.x, input1_clock.x)
    cell.pin("G1", "Metal1", clock1.x - m1 / 2, low - 0.35, clock1.x + m1 / 2, low + 0.35)
    g1n = 3.38
    cell.vwire(clock1_out.x, clock1_out.n_span[0], clock1_out.p_span[1])
    cell.poly_contact(input1_clock, g1n)
    cell.poly_contact(feedback1_clock, 2.27)
    cell.hwire(g1n, clock1_out.x, feedback1_clock.x)
    cell.vwire(feedback1_clock.x, 2.27, g1n)
    cell.mark("g1n", clock1_out.x, g1n)

    # storage node m, from the port 1 stack across the cell to the output
    high = 3.80
    join = (feedback1_clock.x + feedback2_clock.x) / 2
    cell.vwire(store.x, store.n_span[0], low)
    cell.vwire(store.x, high, store.p_span[1])
    cell.hwire(low, store.x, join)
    cell.hwire(high, store.x, join)
    cell.vwire(join, low, high)
    cell.hwire(m_mid, join, output.x)
    cell.poly_contact(forward, m_mid, cuts=2)
    cell.vwire(store_2.x, store_2.n_span[0], store_2.p_span[1])
    cell.poly_contact(output, m_mid, cuts=2)
    cell.mark("m", join, (low + high) / 2)

    # storage node mb, joined through its own gate so that three tracks can pass its drain
    cell.poly_contact(feedback, low - 0.17, cuts=2)
    cell.poly_contact(feedback, mb_high + 0.17, cuts=2)
    cell.hwire(low, feedback.x, store_b.x)
    cell.hwire(mb_high, feedback.x, store_b.x)
    cell.vwire(store_b.x, store_b.n_span[0], low)
    cell.vwire(store_b.x, mb_high, store_b.p_span[1])
    cell.mark("mb", store_b.x, low)

    # G2 changes track on its inverter's gate to pass under g2n
    cell.poly_contact(feedback2_clock, g2_high)
    cell.poly_contact(clock2, g2_high)
    cell.hwire(g2_high, feedback2_clock.x, clock2.x)
    cell.poly_contact(clock2, low)
    cell.poly_contact(input2_clock, low)
    cell.hwire(low, clock2.x, input2_clock.x)
    cell.pin("G2", "Metal1", clock2.x - m1 / 2, low - 0.70, clock2.x + m1 / 2, low)

    # g2n, whose drain halves meet on the port 2 PMOS piece
    cell.poly_contact(feedback2_clock, g2n_low)
    cell.poly_contact(input2_clock, g2n_low)
    cell.poly_contact(input2_clock, g2n_high)
    cell.hwire(g2n_low, feedback2_clock.x, input2_clock.x)
    cell.hwire(g2n_high, clock2_out.x, input2_clock.x)
    cell.vwire(clock2_out.x, clock2_out.n_span[0], g2n_low)
    cell.vwire(clock2_out.x, g2n_high, clock2_out.p_span[1])
    cell.mark("g2n", clock2_out.x, g2n_high)

    # data and output
    x, y = cell.poly_contact(data1, 2.60)
    cell.pin("D1", "Metal1", x - m1 / 2, y - 0.35, x + m1 / 2, y + 0.35)
    x, y = cell.poly_contact(data2, 3.01, cuts=2)
    cell.pin("D2", "Metal1", x - m1 / 2, y - 0.35, x + m1 / 2, y + 0.35)
    cell.vwire(out.x, out.n_span[0], out.p_span[1])
    cell.pin("Q", "Metal1", out.x - m1 / 2, 2.20, out.x + m1 / 2, 3.80)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
