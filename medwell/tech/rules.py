"""SKY130 periphery rule values used by our templates, in nm."""

# SkyWater SKY130 PDK documentation, Periphery rules
RULES = {
    "difftap.2": 420,       # min channel width
    "hvdifftap.15b": 370,   # n+ diff to p+ tap inside hvi
    "hvdifftap.17": 330,    # p+ diff enclosed by hv nwell
    "hvdifftap.19": 330,    # n+ tap enclosed by hv nwell
    "hvpoly.13": 500,       # min gate length inside hvi
    "poly.1a": 150,         # min gate length, 1.8 V devices
    "poly.2": 210,
    "poly.5": 55,           # poly on field to tap
    "poly.7": 250,          # diff beyond poly
    "poly.8": 130,          # poly endcap
    "poly.9": 480,          # poly resistor to diff or tap
    "licon.1": 170,
    "licon.1c": 2000,       # slot licon length inside a precision resistor
    "licon.5c": 60,         # diff around licon, one pair of sides
    "licon.7": 120,         # isolated tap around licon, one pair of sides
    "licon.8a": 80,
    "licon.11": 55,         # licon on diff to gate
    "licon.14": 190,        # poly licon to diff
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,
    "ct.1": 170,
    "m1.2": 140,
    "m1.4": 30,
    "m1.5": 60,
    "via.1a": 150,
    "via.4a": 55,
    "m2.2": 140,
    "via2.1a": 200,
    "via2.4": 40,
    "m3.1": 300,
    "m3.2": 300,
    "m3.4": 65,
}

# manufacturing grid
GRID = 5
