from .block import Biser, Mbiser
from .latch import Latch
from .logic import Cell, StateTable

CELLS = {
    cell.name: cell
    for cell in (
        Cell("edk_inv_1", ("A",), (("Y", "!A"),)),
        Cell("edk_buf_4", ("A",), (("X", "A"),)),
        Cell("edk_celem_1", ("A", "B"), (("Y", "IQ"),),
             StateTable(("A", "B"), "IQ", ("L L : - : H", "H H : - : L", "L H : - : N", "H L : - : N"))),
        Cell("edk_celemt_1", ("A", "B", "TE"), (("Y", "IQ"),),
             StateTable(("A", "B", "TE"), "IQ", ("L - H : - : H", "H - H : - : L", "L L L : - : H", "H H L : - : L",
                                                 "L H L : - : N", "H L L : - : N"))),
        Cell("edk_and2_1", ("A", "B"), (("X", "A & B"),)),
        Cell("edk_or2_1", ("A", "B"), (("X", "A | B"),)),
        Latch("edk_dlat_1", (("D", "G"),), "QN", inverting=True),
        Latch("edk_dlat2_1", (("D1", "G1"), ("D2", "G2")), "Q", inverting=False, storage_inverts=True),
        Cell("edk_mux2_1", ("A0", "A1", "S"), (("X", "(S & A1) | (!S & A0)"),)),
        Cell("edk_tap_1", (), ()),
        Biser(),
        Mbiser(),
    )
}


def cell(name):
    from .errors import CharError
    if name not in CELLS:
        raise CharError(f"{name} is not in the characteriser's cell table (edkeep/char/cells.py)")
    return CELLS[name]
