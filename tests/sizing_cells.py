"""Cell-bench figures of round numbers for the model's tests, in the table's units."""

from medwell.sizing.drawn import DrawnError, DrawnStage, Figures

from tests.sizing_table import CORNERS

# drivers with their bench loads (pJ a cycle), shifters, the doubler and the turn-on window
BASE = {
    ("drivers", "e_mls_drv_pj"): 14.0, ("drivers", "e_m1_drv_pj"): 36.0, ("drivers", "e_ms_drv_pj"): 0.3,
    ("drivers", "e_mb_drv_pj"): 20.0, ("drivers", "e_md_drv_pj"): 0.6, ("drivers", "e_mpw_drv_pj"): 0.8,
    ("drivers", "e_mcl_drv_pj"): 0.8, ("drivers", "e_mb_drv_vbat3_pj"): 11.0, ("drivers", "e_md_drv_vbat3_pj"): 0.35,
    ("drivers", "e_mpw_drv_vbat3_pj"): 0.45, ("drivers", "e_mcl_drv_vbat3_pj"): 0.45,
    ("drivers", "e_m1_ls_pj"): 1.2, ("drivers", "e_ms_ls_pj"): 1.2, ("drivers", "e_mb_ls_pj"): 1.4,
    ("drivers", "e_md_ls_pj"): 1.4, ("drivers", "e_mpw_ls_pj"): 1.4, ("drivers", "e_mcl_ls_pj"): 1.4,
    ("drivers", "e_mb_ls_vbat3_pj"): 0.9, ("drivers", "e_md_ls_vbat3_pj"): 0.9, ("drivers", "e_mpw_ls_vbat3_pj"): 0.9,
    ("drivers", "e_mcl_ls_vbat3_pj"): 0.9,
    ("doubler", "vddg_settled_v"): 3.55, ("doubler", "vddg_settled_vbat3_v"): 3.55,
    ("doubler", "e_clock_pj"): 4.0, ("doubler", "e_clock_vbat3_pj"): 4.0,
    ("window", "il_release_ma"): 6.7, ("window", "vx_on_m1_v"): 1.2, ("window", "vx_on_mb_v"): 2.4,
    ("window", "vx_on_m1_vbat3_v"): 1.2, ("window", "vx_on_mb_vbat3_v"): 2.2,
}
LOADS = {"mls": 1860.0, "m1": 1370.0, "mb": 600.0, "md": 15.0, "mpw": 20.0, "mcl": 20.0, "ms": 5.0}
WINDOW = {"mls": 1860.0, "mb": 600.0, "m1": 1370.0, "md": 15.0}


def stage(changes=None, corners=CORNERS, **fields):
    """The same figures at every corner, with changes by (bench, figure) or by (corner, bench, figure)."""
    values = {(corner, bench, figure): value for corner in corners for (bench, figure), value in BASE.items()}
    for key, value in (changes or {}).items():
        if len(key) == 2:
            for corner in corners:
                values[(corner, *key)] = value
        else:
            values[key] = value
    values = {key: value for key, value in values.items() if value is not None}
    settings = dict(figures=Figures(values, "tests/sizing_cells.py"), driver_load_um=dict(LOADS),
                    window_widths_um=dict(WINDOW), flying_f=(10e-12, 10e-12),
                    flying_sheets_um2=(5600.0, 5600.0), mcl_um=20.0)
    return DrawnStage(**{**settings, **fields})


__all__ = ["DrawnError", "stage"]
