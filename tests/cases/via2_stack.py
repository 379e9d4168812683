"""A met2-met3 stack drawn for the audit's tests: no cell of the library has a via2
yet (VREF is fed from met3 only in a block), so the audit's met2-met3 rule is checked
on this case. One met2 strap, one met3 strap over it, two via2 between them."""
import gdstk

MET2, VIA2, MET3 = (69, 20), (69, 44), (70, 20)
WIDTH = 2.0


def draw(name: str = "via2_stack") -> gdstk.Cell:
    c = gdstk.Cell(name)
    c.add(gdstk.rectangle((0.3, 0.3), (1.7, 0.9), *MET2))
    c.add(gdstk.rectangle((0.3, 0.2), (1.7, 1.0), *MET3))
    for x in (0.5, 1.1):             # two 0.20 um via2, 0.40 apart
        c.add(gdstk.rectangle((x, 0.5), (x + 0.2, 0.7), *VIA2))
    return c
