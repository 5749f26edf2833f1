"""The SG13G2 design rules we draw to, in nm, named as in the kit's layout rules."""

GRID_NM = 5

RULES = {
    # wells and implants
    "NW.a": 620, "NW.b": 620, "NW.b1": 1800, "NW.c": 310, "NW.d": 310, "NW.e": 240, "NW.f": 240,
    "pSD.a": 310, "pSD.b": 310, "pSD.c": 180, "pSD.c1": 30, "pSD.d": 180, "pSD.d1": 30,
    "pSD.e": 300, "pSD.f": 300, "pSD.i": 300, "pSD.j": 300,
    # active and poly
    "Act.a": 150, "Act.b": 210,
    "Gat.a": 130, "Gat.b": 180, "Gat.c": 180, "Gat.d": 70,
    # contacts
    "Cnt.a": 160, "Cnt.b": 180, "Cnt.c": 70, "Cnt.d": 70, "Cnt.e": 140, "Cnt.f": 110, "Cnt.g1": 90, "Cnt.g2": 90,
    # metals and vias
    "M1.a": 160, "M1.b": 180, "M1.c": 0, "M1.c1": 50, "M1.e": 220, "M1.e_w": 300,
    "V1.a": 190, "V1.b": 220, "V1.c": 10, "V1.c1": 50,
    "M2.a": 200, "M2.b": 210, "M2.c": 5, "M2.c1": 50, "M2.e": 240,
    "V2.a": 190, "V2.b": 220, "V2.c": 5, "V2.c1": 50,
    "M3.a": 200, "M3.b": 210, "M3.c": 5, "M3.c1": 50,
    # latch-up: farthest device from a tie
    "LU.a": 20000, "LU.b": 20000,
}
# area rules, in nm2
AREAS = {"Act.d": 122_000, "Gat.e": 90_000, "M1.d": 90_000, "M2.d": 144_000, "M3.d": 144_000, "pSD.k": 250_000,
         "pSD.l": 250_000}


class OffGridError(ValueError):
    pass


def on_grid(value_nm, what="coordinate"):
    """value_nm as an int on the 5 nm manufacturing grid; raises OffGridError otherwise."""
    if isinstance(value_nm, bool) or not isinstance(value_nm, (int, float)):
        raise OffGridError(f"{what} {value_nm!r} is not a number of nm")
    whole = round(value_nm)
    if abs(value_nm - whole) > 1e-6 or whole % GRID_NM:
        raise OffGridError(f"{what} {value_nm} nm is off the {GRID_NM} nm grid")
    return whole
