"""A device table of round numbers for the model's tests, in the CSV's units."""

BASE = dict(rsp_mls=3900, rsp_mb_vbat4v0=5900, rsp_mb_vbat3v0=7600,
            rsp_m1_vgs1v8=4500, rsp_m1_vgs1v7=4850, rsp_m1_vgs1v6=5300, rsp_m1_vgs1v5=6100, rsp_m1_vgs1v4=7300,
            rsp_md_vgs3v0=3000, rsp_md_vgs2v0=4800, cg_mls=1.7, cg_mb_vbat4v0=1.6, cg_mb_vbat3v0=1.6,
            cg_m1=1.7, cg_md_vbat4v0=1.7, cg_md_vbat3v0=1.7, cg_n5_1v8=1.7, cg_n5_vbat4v0=1.8,
            cg_n5_vbat3v0=1.8, cg_p5_vbat4v0=1.6, cg_p5_vbat3v0=1.6, cd_mls=0.8, cd_mb=0.9, cd_m1=0.8,
            cd_md=0.8, ioff_n=1.0, ioff_p=1.0, r_md_series=1100)
CORNERS = ("tt_27", "ss_m20", "ss_85", "ff_85", "sf_m20")


class Table:
    """On-resistance scaled per corner; every other figure the same at each corner, or a dict by corner."""

    def __init__(self, scale=None, **changes):
        self.scale = scale or {corner: 1.0 for corner in CORNERS}
        self.corners = list(self.scale)
        self.figures = {**BASE, **changes}

    def value(self, corner, figure):
        value = self.figures[figure]
        if isinstance(value, dict):
            value = value[corner]
        return value * self.scale[corner] if figure.startswith("rsp") else value
