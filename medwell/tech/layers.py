"""SKY130 layer map: our layer names, the Magic type that draws each, and its GDS number."""

# GDS numbers from the kit's layer table (SkyWater SKY130 PDK documentation, "GDS layers").
# Magic grows nsdm, psdm, hvi and npc back from the device types when it writes GDS, and the
# pnp well type goes out as NWELL under PNPID.
GDS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon1": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "lvtn": (125, 44),
    "pnpid": (82, 44),
    "urpm": (79, 20),
    "li1_label": (67, 5),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
    "met4_label": (71, 5),
    "li1_pin": (67, 16),
    "met1_pin": (68, 16),
    "met2_pin": (69, 16),
    "met3_pin": (70, 16),
    "met4_pin": (71, 16),
}

# Magic paint types, by what they stand for on our templates
MAGIC = {
    "ndiff5": "mvndiff",
    "pdiff5": "mvpdiff",
    "ndiff5_contact": "mvndc",
    "pdiff5_contact": "mvpdc",
    "ptap5": "mvpsd",
    "ntap5": "mvnsd",
    "ptap5_contact": "mvpsc",
    "ntap5_contact": "mvnsc",
    "ndiff": "ndiff",
    "ndiff_contact": "ndc",
    "pdiff": "pdiff",
    "pdiff_contact": "pdc",
    "nfet_lvt": "nfetlvt",
    "nfet": "nfet",
    "ptap": "psd",
    "ntap": "nsd",
    "ptap_contact": "psc",
    "ntap_contact": "nsc",
    "nwell": "nwell",
    "dnwell": "dnwell",
    "pnp": "pnp",
    "poly": "poly",
    "poly_contact": "pc",
    "xres": "uhrpoly",
    "xres_contact": "xpc",
    "li1": "locali",
    "mcon": "mcon",
    "met1": "metal1",
    "via": "via1",
    "met2": "metal2",
    "via2": "via2",
    "met3": "metal3",
    "via3": "via3",
    "met4": "metal4",
    "capm": "mimcap",
    "capm_contact": "mimcc",
}

# routing layers, bottom up, and the via above each
METALS = ["li1", "met1", "met2", "met3"]
VIA_ABOVE = {"li1": "mcon", "met1": "via", "met2": "via2"}


def layer(name, purpose="drawing"):
    """laygo2 layer pair for one of our layer names."""
    return [MAGIC[name], purpose]
