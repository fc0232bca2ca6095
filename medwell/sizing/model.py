"""Fixed-peak-current DCM model of the SIDO stage: packet energies and losses, widths and i_pk."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from medwell.sizing import drawn
from medwell.sizing.area import fingers
from medwell.sizing.drawn import DrawnError

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "sido.limits.toml"

# off-chip parts and the VOUT1 load
INDUCTANCE = 47e-6
ESR = 5.6
C_OUT = 100e-9
LOAD_FRACTION = 0.18                 # VOUT1 sink as a share of the input power

# comparator table, slow or wrong end
COMPARATOR_DELAY = 3e-9
VOLTAGE_OFFSET = 0.015               # VIN and VOUT1
PEAK_OFFSET = 0.05                   # of i_pk
ZERO_OFFSET = 0.2e-3
CLAMP_ON = 1.1
RIPPLE_MARGIN = 2.5e-3

VBAT_LEAST = 3.0

# MD's damper window. The controller leaves at least IDLE between packets (delay_100n in
# benches/control/sido_control.sp), and the inductor's residual current must have died out by then,
# because the next packet lets VX float until MLS turns on (finding D12). L/(R_MD + ESR) of at most
# half the idle takes a 0.6 mA residual under 0.1 mA. Above DAMPER_MAX the damper no longer holds
# VX's ring on MD's return above -0.3 V.
IDLE = 100e-9
IDLE_TIME_CONSTANTS = 2.0
DAMPER_MAX = 2000.0

# MD's switch is held to this share of its series resistor, so that the resistor sets the damping
MD_SWITCH_SHARE = 0.5

# current sense, each switch's current over its 1 um replica's at tt_27 and 20 mV: the divisors of
# the controller's references (benches/hand/sense_ratio.sp)
SENSE_RATIOS = {"mls": 1746, "m1": 1152, "mb": 706}

# M1's characterised drives, V_GS in V and the device figure
M1_DRIVES = tuple((vgs / 10, f"rsp_m1_vgs{vgs // 10}v{vgs % 10}") for vgs in (18, 17, 16, 15, 14))

# switches with a driver in the drivers bench, and those whose driver runs from the cell
DRIVEN = ("mls", "m1", "ms", "mb", "md", "mpw", "mcl")
CELL_SUPPLIED = ("mb", "md", "mpw", "mcl")


class ModelError(ValueError):
    pass


def _positive(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def _above(name, value, other_name, other):
    if value <= other:
        raise ModelError(f"{name} ({value:g} V) must be above {other_name} ({other:g} V)")


# single formulas

def inductor_energy(inductance, i_pk):
    return 0.5 * _positive("L", inductance) * _positive("i_pk", i_pk) ** 2


def input_energy(e_l, vin, v_out):
    _positive("VIN", vin)
    _positive("V_O", v_out)
    _above("V_O", v_out, "VIN", vin)
    return _positive("E_L", e_l) * v_out / (v_out - vin)


def energize_time(inductance, i_pk, vin):
    return _positive("L", inductance) * _positive("i_pk", i_pk) / _positive("VIN", vin)


def drain_time(inductance, i_pk, vin, v_out):
    _positive("VIN", vin)
    _positive("V_O", v_out)
    _above("V_O", v_out, "VIN", vin)
    return _positive("L", inductance) * _positive("i_pk", i_pk) / (v_out - vin)


def rms_current(i_pk):
    return i_pk / math.sqrt(3)


def resistive_energy(i_pk, resistance, t_on):
    return rms_current(i_pk) ** 2 * resistance * t_on


def gate_energy(c_gate, swing):
    return c_gate * swing ** 2


def optimum_width(i_pk, t_on, rsp_ohm_um, gate_energy_per_um):
    """Width in um where (i_pk^2/3)*(rsp/W)*t_on equals W*gate_energy_per_um."""
    return math.sqrt(rms_current(i_pk) ** 2 * rsp_ohm_um * t_on / gate_energy_per_um)


def vx_energy(c_vx, v_rail, vin):
    """MD pulls VX from the rail to VIN, MLS from VIN to 0 V."""
    return 0.5 * c_vx * ((v_rail - vin) ** 2 + vin ** 2)


def early_turn_on_energy(c_vx, v_rail, vx_on):
    return 0.5 * c_vx * max(0.0, v_rail - vx_on) ** 2


def reservoir(gate_charge, droop):
    return _positive("gate charge", gate_charge) / _positive("droop", droop)


def packet_charge(inductance, i_pk, vin, v_rail):
    _above("V_rail", v_rail, "VIN", vin)
    return inductance * i_pk ** 2 / (2 * (v_rail - vin))


def sense_energy(vddl, i_pk, t_e, t_d, destination):
    """The references drawn from VDDL: i_pk into MLS's replica, the zero offset into the destination's.

    Each replica's 1 um gate costs 5 fJ (MLS) to 22 fJ (MB) a packet, at most 1 % of this, and is left out.
    """
    return vddl * (i_pk / SENSE_RATIOS["mls"] * t_e + ZERO_OFFSET / SENSE_RATIOS[destination] * t_d)


def least(candidates, key):
    """The candidate with the smallest key; the first of equals."""
    candidates = list(candidates)
    if not candidates:
        raise ModelError("nothing to choose from")
    return min(candidates, key=key)


def greatest(candidates, key):
    candidates = list(candidates)
    if not candidates:
        raise ModelError("nothing to choose from")
    return max(candidates, key=key)


def default_drawn():
    """The committed cell-bench figures with the cells and benches of the working tree."""
    try:
        return drawn.committed_stage()
    except DrawnError as error:
        raise ModelError(str(error)) from None


# conditions

@dataclass(frozen=True)
class Conditions:
    corner: str
    vin: float = 1.0
    vbat: float = 4.0
    vout1: float = 1.8
    p_in: float = 1e-3
    inductance: float = INDUCTANCE
    esr: float = ESR
    c_out: float = C_OUT
    load_fraction: float = LOAD_FRACTION

    def __post_init__(self):
        for name in ("vin", "vbat", "vout1", "p_in", "inductance", "esr", "c_out", "load_fraction"):
            _positive({"vin": "VIN", "vbat": "VBAT", "vout1": "VOUT1", "p_in": "P_IN",
                       "inductance": "L"}.get(name, name), getattr(self, name))
        _above("VOUT1", self.vout1, "VIN", self.vin)
        _above("VBAT", self.vbat, "VIN", self.vin)
        if self.vbat not in (4.0, VBAT_LEAST):
            raise ModelError(f"VBAT {self.vbat:g} V: device data exist at 4.0 and 3.0 V only")

    @property
    def vddl(self):
        return self.vout1

    @property
    def vddh(self):
        return self.vbat

    @property
    def vddg(self):
        return 2 * self.vddl

    @property
    def load_current(self):
        return self.load_fraction * self.p_in / self.vout1

    @property
    def battery(self):
        return "vbat4v0" if self.vbat == 4.0 else "vbat3v0"


def locked_conditions(limits=LIMITS, vbat=None):
    """The specification's conditions at each locked corner, optionally at another cell voltage."""
    try:
        corners = tomllib.loads(Path(limits).read_text())["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise ModelError(f"{limits}: no [[corner]] table ({error})") from None
    conditions = []
    for corner in corners:
        params = corner.get("params", {})
        conditions.append(Conditions(corner=corner["name"], vin=corner["vdd"],
                                     vbat=vbat if vbat is not None else params["vbat"],
                                     vout1=params["vout1"], p_in=params["pin_uw"] * 1e-6))
    return conditions


def ripple_limit(limits=LIMITS):
    try:
        specs = tomllib.loads(Path(limits).read_text())["spec"]
        row, = [spec for spec in specs if spec["name"] == "ripple"]
        if row["unit"] != "mV":
            raise ModelError(f"{limits}: ripple row in {row['unit']}, not mV")
        return row["max"] * 1e-3
    except (OSError, tomllib.TOMLDecodeError, KeyError, ValueError) as error:
        raise ModelError(f"{limits}: no single ripple row in mV ({error})") from None


# stage parts that no cell bench gives yet

@dataclass(frozen=True)
class Stage:
    selector_um: float = 5.0
    # the bench controller's four clock periods after each VOUT1 packet
    doubler_clocks: int = 4
    wiring_f: float = 0.2e-12
    window_margin_v: float = 0.3               # latest turn-on, above the rail
    bottom_plate_f_per_um2: float = 12.37e-18  # met3 to substrate, sky130A.tech defaultareacap allm3
    mim_low_fraction: float = 0.88             # low cap corner over tt, signoff rows mim_ca and mim_cb
    reservoir_unit_um: float = 20.0
    area_target_um2: float = 50000.0
    routing_overhead: float = 1.2
    droops: tuple = tuple(round(0.05 + 0.01 * step, 2) for step in range(16))
    droop_tolerance: float = 0.001             # of a VOUT1 packet's input energy


STAGE = Stage()


@dataclass
class Design:
    i_pk: float
    mls_um: float
    mb_um: float
    m1_um: float
    md_um: float
    droop: float
    c_res: float = 0.0   # VDDG reservoir as drawn, tt value
    c_x: float = 0.0
    reservoir_tile: str = ""


@dataclass
class Packet:
    kind: str            # "vbat" or "vout1"
    v_rail: float
    e_l: float
    e_in: float
    t_e: float
    t_d: float
    losses: dict = field(default_factory=dict)

    @property
    def loss(self):
        return sum(self.losses.values())

    @property
    def e_out(self):
        return self.e_in - self.loss


class Model:
    """Device data and the drawn cells' bench figures at one corner, with the stage's own estimates."""

    def __init__(self, table, conditions: Conditions, stage: Stage = STAGE, drawn_stage=None):
        if conditions.corner not in table.corners:
            raise ModelError(f"corner {conditions.corner!r} is not in the device data "
                             f"({', '.join(table.corners)})")
        self.table = table
        self.conditions = conditions
        self.stage = stage
        self.drawn = drawn_stage if drawn_stage is not None else default_drawn()
        if conditions.corner not in self.drawn.corners:
            raise ModelError(f"corner {conditions.corner!r} is not in the cell-bench figures "
                             f"({', '.join(self.drawn.corners)})")

    def figure(self, name):
        return self.table.value(self.conditions.corner, name)

    def cell_figure(self, bench, name, cell_voltage=False):
        """A cell bench's figure here; cell_voltage picks the bench's VBAT 3.0 V case where the cell is low."""
        if cell_voltage and self.conditions.vbat == VBAT_LEAST:
            stem, unit = name.rsplit("_", 1)
            name = f"{stem}_vbat3_{unit}"
        try:
            return self.drawn.value(self.conditions.corner, bench, name)
        except DrawnError as error:
            raise ModelError(str(error)) from None

    # VDDG

    def vddg(self):
        """The drawn doubler's settled level, scaled from the bench's VDDL to this one."""
        return self.cell_figure("doubler", "vddg_settled_v", True) * self.conditions.vddl / drawn.BENCH_VDDL

    def m1_drive(self, droop):
        return self.vddg() - droop - self.conditions.vout1

    def m1_rsp(self, droop):
        """On-resistance at M1's drive after the droop, linear between the characterised drives."""
        drive = self.m1_drive(droop)
        points = sorted((vgs, self.figure(name)) for vgs, name in M1_DRIVES)
        if not points[0][0] - 1e-9 <= drive <= points[-1][0] + 1e-9:
            raise ModelError(f"M1's drive {drive:.3f} V (droop {droop:g} V) is outside the characterised "
                             f"{points[0][0]:g} to {points[-1][0]:g} V")
        for (low, r_low), (high, r_high) in zip(points, points[1:]):
            if drive <= high + 1e-9:
                return r_low + (r_high - r_low) * (drive - low) / (high - low)
        return points[-1][1]

    # drivers and level shifters, from the drivers bench

    def gate_figure(self, switch):
        battery = self.conditions.battery
        return {"mls": "cg_mls", "m1": "cg_m1", "ms": "cg_m1", "mb": f"cg_mb_{battery}",
                "md": f"cg_md_{battery}", "mpw": f"cg_n5_{battery}", "mcl": f"cg_n5_{battery}"}[switch]

    def bench_supply(self, switch):
        if switch == "mls":
            return drawn.BENCH_VDDL
        if switch in ("m1", "ms"):
            return drawn.BENCH_VDDG
        return self.conditions.vbat

    def supply(self, switch):
        if switch == "mls":
            return self.conditions.vddl
        if switch in ("m1", "ms"):
            return self.vddg()
        return self.conditions.vddh

    def driver_energy(self, switch, width_um):
        """Drawn from the driver's supply per on and off: the drawn driver's bench figure, its load moved to width_um.

        The driver cell stays as drawn, so only the switch's own gate follows the width.
        """
        if switch not in DRIVEN:
            raise ModelError(f"unknown switch {switch!r}")
        bench = self.cell_figure("drivers", f"e_{switch}_drv_pj", switch in CELL_SUPPLIED) * 1e-12
        scale = (self.supply(switch) / self.bench_supply(switch)) ** 2
        moved = self.gate_energy_per_um(switch) * (width_um - self.drawn.driver_load_um[switch])
        return _positive(f"{switch} driver energy", bench * scale + moved)

    def gate_energy_per_um(self, switch):
        return self.figure(self.gate_figure(switch)) * 1e-15 * self.supply(switch) ** 2

    def shifter_energy(self, switch):
        return self.cell_figure("drivers", f"e_{switch}_ls_pj", switch in CELL_SUPPLIED) * 1e-12

    def m1_gate_charge(self, m1_um):
        """Drawn from VDDG by M1's gate and its driver per VOUT1 packet."""
        return self.driver_energy("m1", m1_um) / self.vddg()

    def switch_gate_energy_per_um(self, switch):
        """What one more micron of the switch costs at its gate, from VDDL for M1."""
        if switch == "m1":
            # every coulomb out of VDDG costs 2*VDDL from VDDL
            return self.gate_energy_per_um("m1") / self.vddg() * 2 * self.conditions.vddl
        if switch in ("mls", "mb", "md"):
            return self.gate_energy_per_um(switch)
        raise ModelError(f"unknown switch {switch!r}")

    # widths

    def optimum_widths(self, i_pk, droop):
        c = self.conditions
        t_e = energize_time(c.inductance, i_pk, c.vin)
        t_db = drain_time(c.inductance, i_pk, c.vin, c.vbat)
        t_d1 = drain_time(c.inductance, i_pk, c.vin, c.vout1)
        return {
            "mls": optimum_width(i_pk, t_e, self.figure("rsp_mls"), self.switch_gate_energy_per_um("mls")),
            "mb": optimum_width(i_pk, t_db, self.figure(f"rsp_mb_{c.battery}"),
                                self.switch_gate_energy_per_um("mb")),
            "m1": optimum_width(i_pk, t_d1, self.m1_rsp(droop), self.switch_gate_energy_per_um("m1")),
        }

    def switch_capacitance(self, design: Design):
        s = self.stage
        drains = (self.figure("cd_mls") * design.mls_um + self.figure("cd_mb") * design.mb_um
                  + self.figure("cd_m1") * design.m1_um + self.figure("cd_md") * design.md_um)
        # the VX-side selector device has its drain on VX, the other its gate
        selector = (self.figure("cd_m1") + self.figure("cg_n5_1v8")) * s.selector_um
        return (drains + selector) * 1e-15

    def vx_capacitance(self, design: Design):
        return self.switch_capacitance(design) + self.stage.wiring_f + design.c_x

    # MD's damper: the switch at the cell's drive and the resistor_string tile in series with it

    def md_rsp(self):
        return self.figure("rsp_md_vgs3v0" if self.conditions.vbat == 4.0 else "rsp_md_vgs2v0")

    def md_width(self):
        """Least MD width whose switch is MD_SWITCH_SHARE of its series resistor at this corner and cell voltage."""
        return self.md_rsp() / (MD_SWITCH_SHARE * self.figure("r_md_series"))

    def damper(self, md_um):
        """(R_MD, the switch and its series resistor, and the residual's decay time L/(R_MD + ESR))."""
        c = self.conditions
        resistance = self.md_rsp() / _positive("MD's width", md_um) + self.figure("r_md_series")
        return resistance, c.inductance / (resistance + c.esr)

    def turn_on_vx(self, switch, design: Design):
        """VX at the destination's turn-on: the window bench's, scaled by the slew here over the bench's."""
        if switch not in ("m1", "mb"):
            raise ModelError(f"{switch!r} is not a destination switch")
        vx = self.cell_figure("window", f"vx_on_{switch}_v", True)
        i_bench = self.cell_figure("window", "il_release_ma") * 1e-3
        widths = self.drawn.window_widths_um
        bench = Design(i_pk=i_bench, mls_um=widths["mls"], mb_um=widths["mb"], m1_um=widths["m1"],
                       md_um=widths["md"], droop=0.0)
        slew_bench = i_bench / self.vx_capacitance(bench)
        return vx * (design.i_pk / self.vx_capacitance(design)) / slew_bench

    def least_c_x(self, design: Design):
        """C_X that slows VX enough for each destination to turn on before its rail plus the margin."""
        c = self.conditions
        bare = replace(design, c_x=0.0)
        c_vx = self.vx_capacitance(bare)
        needed = max(c_vx * self.turn_on_vx(switch, bare) / (rail + self.stage.window_margin_v)
                     for switch, rail in (("m1", c.vout1), ("mb", c.vbat)))
        return max(0.0, needed - c_vx)

    def sized(self, i_pk, droop):
        """Optimum widths at this i_pk, MD from its series resistor."""
        widths = self.optimum_widths(i_pk, droop)
        design = Design(i_pk=i_pk, mls_um=widths["mls"], mb_um=widths["mb"], m1_um=widths["m1"],
                        md_um=self.md_width(), droop=droop)
        design.c_x = self.least_c_x(design)
        design.c_res = self.reservoir_needed(design.m1_um, droop)
        return design

    # losses

    def packet(self, kind, design: Design) -> Packet:
        c = self.conditions
        i_pk = design.i_pk
        v_rail = c.vbat if kind == "vbat" else c.vout1
        e_l = inductor_energy(c.inductance, i_pk)
        t_e = energize_time(c.inductance, i_pk, c.vin)
        t_d = drain_time(c.inductance, i_pk, c.vin, v_rail)
        packet = Packet(kind, v_rail, e_l, input_energy(e_l, c.vin, v_rail), t_e, t_d)
        losses = packet.losses

        losses["inductor ESR"] = resistive_energy(i_pk, c.esr, t_e + t_d)
        losses["MLS conduction"] = resistive_energy(i_pk, self.figure("rsp_mls") / design.mls_um, t_e)
        losses["MLS gate and driver"] = self.driver_energy("mls", design.mls_um)

        if kind == "vbat":
            losses["MB conduction"] = resistive_energy(i_pk, self.figure(f"rsp_mb_{c.battery}") / design.mb_um, t_d)
            losses["MB gate and driver"] = self.driver_energy("mb", design.mb_um)
            losses["level shifters"] = self.shifter_energy("mb") + self.shifter_energy("md")
        else:
            losses["M1 conduction"] = resistive_energy(i_pk, self.m1_rsp(self.droop(design)) / design.m1_um, t_d)
            losses["M1 gate and driver"] = self.driver_energy("m1", design.m1_um)
            losses["VDDG doubler"] = self.doubler_energy(design)
            losses["p-well switches"] = self.driver_energy("mpw", self.drawn.driver_load_um["mpw"]) \
                + self.driver_energy("ms", self.drawn.driver_load_um["ms"])
            losses["level shifters"] = sum(self.shifter_energy(switch) for switch in ("md", "mpw", "m1", "ms"))

        losses["MD gate and driver"] = self.driver_energy("md", design.md_um)
        c_vx = self.vx_capacitance(design)
        losses["C_VX"] = vx_energy(c_vx, v_rail, c.vin)
        losses["early turn-on"] = early_turn_on_energy(c_vx, v_rail, self.turn_on_vx(
            "mb" if kind == "vbat" else "m1", design))

        # The residual at the zero-current decision freewheels through MD and the ESR. The window
        # holds its decay time to half the least idle, so at most e^-4 of its energy is left when the
        # next packet starts, and all of it is booked here, split as the two resistances.
        r_md, _ = damper_window([self], design.md_um)
        residual = ZERO_OFFSET + (v_rail - c.vin) / c.inductance * COMPARATOR_DELAY
        freewheel = 0.5 * c.inductance * residual ** 2
        losses["MD freewheel conduction"] = freewheel * r_md / (r_md + c.esr)
        losses["ESR freewheel conduction"] = freewheel * c.esr / (r_md + c.esr)
        losses["current sense"] = sense_energy(c.vddl, i_pk, t_e, t_d, "mb" if kind == "vbat" else "m1")
        return packet

    def doubler_energy(self, design: Design):
        """The doubler's own clocks, its flying capacitors' bottom plates, and the doubling of what VDDG gives."""
        c, s = self.conditions, self.stage
        clocks = s.doubler_clocks * self.cell_figure("doubler", "e_clock_pj", True) * 1e-12
        bottom = (s.doubler_clocks * len(self.drawn.flying_sheets_um2) * s.bottom_plate_f_per_um2
                  * sum(self.drawn.flying_sheets_um2) / len(self.drawn.flying_sheets_um2) * c.vddl ** 2)
        charge = (self.driver_energy("m1", design.m1_um)
                  + self.driver_energy("ms", self.drawn.driver_load_um["ms"])) / self.vddg()
        return clocks + bottom + charge * (2 * c.vddl - self.vddg())

    def reservoir_needed(self, m1_um, droop):
        """Reservoir that holds the droop with M1's gate charge here, at the low cap corner."""
        return reservoir(self.m1_gate_charge(m1_um), droop) / self.stage.mim_low_fraction

    def droop(self, design: Design):
        """The droop that the drawn reservoir gives M1's gate charge here, at the low cap corner."""
        if design.c_res <= 0:
            return design.droop
        return self.m1_gate_charge(design.m1_um) / (design.c_res * self.stage.mim_low_fraction)

    def leakage_power(self, design: Design):
        """Idle leakage with VX at VIN, bounded by each switch's off current at 4.2 V."""
        c = self.conditions
        ioff_n, ioff_p = self.figure("ioff_n") * 1e-12, self.figure("ioff_p") * 1e-12
        return (ioff_n * (design.mls_um + self.drawn.mcl_um) * c.vin
                + ioff_n * design.m1_um * (c.vout1 - c.vin)
                + ioff_p * design.mb_um * (c.vbat - c.vin))

    # the mix of packets at the condition's input power

    def efficiency(self, design: Design):
        c = self.conditions
        vbat_packet, vout1_packet = self.packet("vbat", design), self.packet("vout1", design)
        p_out1 = c.load_fraction * c.p_in
        vout1_rate = p_out1 / vout1_packet.e_out
        vbat_power = c.p_in - vout1_rate * vout1_packet.e_in
        if vbat_power < 0:
            raise ModelError(f"{c.corner}: the input power cannot feed the VOUT1 load")
        vbat_rate = vbat_power / vbat_packet.e_in
        p_out = p_out1 + vbat_rate * vbat_packet.e_out - self.leakage_power(design)
        return Mix(p_out / c.p_in, vbat_rate, vout1_rate, vbat_packet, vout1_packet)

    def optimum_i_pk(self, droop, low=1e-3, high=15e-3, step=0.01e-3):
        """i_pk of the highest efficiency, widths re-optimised at each point."""
        points = [low + step * index for index in range(int(round((high - low) / step)) + 1)]
        return greatest(points, key=lambda i_pk: self.efficiency(self.sized(i_pk, droop)).efficiency)

    def best_droop(self, i_pk, droops=None):
        """Largest droop whose VOUT1 packet loss is within the tolerance of the least, M1 re-optimised at each.

        The loss is flat in the droop while the reservoir shrinks as 1/droop, so we take the area.
        """
        droops = droops or self.stage.droops
        packets = {droop: self.packet("vout1", self.sized(i_pk, droop)) for droop in droops}
        lowest = packets[least(droops, key=lambda droop: packets[droop].loss)]
        allowed = lowest.loss + self.stage.droop_tolerance * lowest.e_in
        return greatest([droop for droop in droops if packets[droop].loss <= allowed], key=lambda droop: droop)


@dataclass
class Mix:
    efficiency: float
    vbat_rate: float
    vout1_rate: float
    vbat: Packet
    vout1: Packet


def damper_window(stage_models, md_um):
    """(R_MD, L/(R_MD + ESR)), each at its highest over the models.

    Either past its limit raises ModelError, naming the corner and cell voltage where it is worst.
    """
    dampers = [(stage_model.damper(md_um), stage_model.conditions) for stage_model in stage_models]
    (highest, _), where = greatest(dampers, key=lambda item: item[0][0])
    if highest > DAMPER_MAX:
        raise ModelError(f"{where.corner}, VBAT {where.vbat:g} V: MD's damper of {md_um:g} um is "
                         f"{highest:.1f} ohm, above {DAMPER_MAX:g} ohm")
    (_, slowest), where = greatest(dampers, key=lambda item: item[0][1])
    if slowest > IDLE / IDLE_TIME_CONSTANTS:
        raise ModelError(f"{where.corner}, VBAT {where.vbat:g} V: MD's damper of {md_um:g} um decays in "
                         f"{slowest * 1e9:.2f} ns, more than the least idle of {IDLE * 1e9:g} ns over "
                         f"{IDLE_TIME_CONSTANTS:g}")
    return highest, slowest


# ripple cap on i_pk

@dataclass(frozen=True)
class RippleCase:
    name: str
    vin: float
    vbat: float | None     # None: no VBAT packet ahead of the VOUT1 request


def ripple_cases(conditions: Conditions):
    """Charging at the condition's cell voltage and at the least one, and VIN held by the clamp."""
    vin = conditions.vin + VOLTAGE_OFFSET
    cases = [RippleCase(f"charging at VBAT {vbat:g} V", vin, vbat)
             for vbat in dict.fromkeys((conditions.vbat, VBAT_LEAST))]
    # the clamp holds VIN only while no VBAT packet can be sent, so no VBAT packet is ahead
    return cases + [RippleCase("VIN held by the clamp", CLAMP_ON + VOLTAGE_OFFSET, None)]


def ripple(i_pk, case: RippleCase, conditions: Conditions):
    """VOUT1 peak to peak: the packet's step, the droop while it waits, and the margin."""
    c = conditions
    vout1 = c.vout1 - VOLTAGE_OFFSET
    i_actual = i_pk * (1 + PEAK_OFFSET) + case.vin / c.inductance * COMPARATOR_DELAY
    step = packet_charge(c.inductance, i_actual, case.vin, vout1) / c.c_out
    wait = COMPARATOR_DELAY
    if case.vbat is not None:
        # a VBAT packet just started: the request waits until VIN has recovered from it
        wait += input_energy(inductor_energy(c.inductance, i_actual), case.vin, case.vbat) / c.p_in
    return step + c.load_current * wait / c.c_out + RIPPLE_MARGIN


def ripple_cap(case: RippleCase, conditions: Conditions, limit):
    """Largest i_pk whose ripple stays within the limit, by bisection."""
    low, high = 1e-6, 50e-3
    if ripple(low, case, conditions) > limit:
        raise ModelError(f"{case.name}: the ripple limit cannot be met at any i_pk")
    for _ in range(80):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if ripple(middle, case, conditions) <= limit else (low, middle)
    return low


def choose_i_pk(optimum, cap):
    """The optimum, or the cap where the optimum lies beyond it."""
    return (cap, "cap") if optimum > cap else (optimum, "optimum")


def round_to_fingers(design: Design):
    return replace(design,
                   mls_um=10 * fingers(design.mls_um, 10), mb_um=10 * fingers(design.mb_um, 10),
                   m1_um=10 * fingers(design.m1_um, 10), md_um=5 * fingers(design.md_um, 5))


# the design: one i_pk and one set of widths for every corner

DESIGN_CORNER = "tt_27"


@dataclass
class Sizing:
    design: Design
    why: str                     # "optimum" or "cap"
    optimum: float               # i_pk of the highest efficiency at the design corner
    cap: float
    cap_case: str
    sizing_corner: dict          # switch: corner whose E_R = E_G width started the search; efficiency: the least
    droop_why: str


def ripple_caps(conditions, limit):
    """(cap, case name) of every ripple case."""
    return [(ripple_cap(case, conditions, limit), case.name) for case in ripple_cases(conditions)]


def size_stage(table, limits=LIMITS, stage: Stage = STAGE, area=None, drawn_stage=None, incumbent=None):
    """i_pk between the optimum and the ripple cap, and the widths of the highest least efficiency.

    area(design, model) gives the stage's area in um2; with it the droop rises until the area target holds.
    incumbent holds the widths now drawn (mls_um, mb_um, m1_um); they are kept while their least
    efficiency is within WIDTH_TOLERANCE of the search's.
    """
    charging = locked_conditions(limits)
    limit = ripple_limit(limits)

    # ripple cap, the least of every case
    cap, cap_case = least(ripple_caps(charging[0], limit), key=lambda item: item[0])

    # optimum at the design corner
    models = {conditions.corner: Model(table, conditions, stage, drawn_stage) for conditions in charging}
    low_cell = {conditions.corner: Model(table, conditions, stage, drawn_stage)
                for conditions in locked_conditions(limits, vbat=VBAT_LEAST)}
    if DESIGN_CORNER not in models:
        raise ModelError(f"the design corner {DESIGN_CORNER} is not a locked corner")
    design_model = models[DESIGN_CORNER]
    optimum = design_model.optimum_i_pk(max(stage.droops))
    i_pk, why = choose_i_pk(optimum, cap)

    # droop of the least loss, then larger while the area misses its target
    droops = sorted(stage.droops)
    best = design_model.best_droop(i_pk, droops)
    droop_why = "largest within the loss tolerance"
    for droop in droops[droops.index(best):]:
        start, sizing_corner = _widest(models, low_cell, i_pk, droop)
        design, sizing_corner["efficiency"] = best_widths(models, low_cell, start)
        sizing_corner["kept"] = False
        if incumbent:
            drawn_now = completed(models, low_cell, replace(design, **incumbent), droop)
            score, corner = least_efficiency(models, drawn_now)
            if score >= least_efficiency(models, design)[0] - WIDTH_TOLERANCE:
                design, sizing_corner["efficiency"], sizing_corner["kept"] = drawn_now, corner, True
        if area is None or area(design, design_model) <= stage.area_target_um2:
            break
        droop_why = "area target"
    else:
        droop_why = "area target missed at the largest droop"

    return Sizing(design, why, optimum, cap, cap_case, sizing_corner, droop_why)


def _widest(models, low_cell, i_pk, droop):
    """The search's start: each width from the corner that needs it widest, in whole fingers.

    MD, C_X and the reservoir are left to completed(), which the search calls on every trial.
    """
    sized = {name: stage_model.sized(i_pk, droop) for name, stage_model in models.items()}
    sized_low = {f"{name}, VBAT {VBAT_LEAST:g} V": stage_model.sized(i_pk, droop)
                 for name, stage_model in low_cell.items()}
    widths, sizing_corner = {}, {}
    for field_name, choices in (("mls_um", sized), ("mb_um", sized), ("m1_um", sized),
                                ("md_um", {**sized, **sized_low}), ("c_x", {**sized, **sized_low})):
        corner = greatest(choices, key=lambda name: getattr(choices[name], field_name))
        widths[field_name], sizing_corner[field_name] = getattr(choices[corner], field_name), corner
    return round_to_fingers(Design(i_pk=i_pk, droop=droop, **widths)), sizing_corner


# The E_R = E_G width of each switch leaves out what its width costs elsewhere: its drain on VX in
# every packet of either kind, and for M1 the reservoir that its gate charge needs. So the widths
# are searched, in whole fingers from the E_R = E_G start, for the highest least efficiency over
# the locked corners.
SEARCH_STEPS = (16, 8, 4, 2, 1)
SEARCHED = (("mls_um", 10), ("m1_um", 10), ("mb_um", 10))

# The least efficiency is flat near its peak (M1 from 1000 to 1200 um within 0.006 points), so the
# peak's width would move with the last digit of a bench figure. Each width is therefore taken at
# the narrowest whose least efficiency stays within this of the peak.
WIDTH_TOLERANCE = 1e-4


def completed(models, low_cell, design: Design, droop):
    """The design with MD, C_X and the reservoir that its three widths need at every corner.

    MD is the least whole number of 5 um fingers that holds MD_SWITCH_SHARE at every corner and
    cell voltage, and its damper must lie in the window at each of them.
    """
    design = replace(design, droop=droop)
    every = list(models.values()) + list(low_cell.values())
    design.md_um = 5 * fingers(max(stage_model.md_width() for stage_model in every), 5)
    damper_window(every, design.md_um)
    design.c_x = max(stage_model.least_c_x(design) for stage_model in every)
    needed = max(stage_model.reservoir_needed(design.m1_um, droop) for stage_model in models.values())
    unit = next(iter(models.values())).stage.reservoir_unit_um
    try:
        design.reservoir_tile, design.c_res = _reservoir(needed, unit)
    except DrawnError as error:
        raise ModelError(str(error)) from None
    return design


_RESERVOIRS = {}


def _reservoir(capacitance_f, unit_um):
    key = (round(capacitance_f, 18), unit_um)
    if key not in _RESERVOIRS:
        _RESERVOIRS[key] = drawn.reservoir(capacitance_f, unit_um)
    return _RESERVOIRS[key]


def least_efficiency(models, design: Design):
    """(efficiency, corner) of the corner where the design is least efficient; the first of equals."""
    scores = [(stage_model.efficiency(design).efficiency, name) for name, stage_model in models.items()]
    return least(scores, key=lambda item: item[0])


def best_widths(models, low_cell, start: Design):
    """The narrowest widths, in whole fingers, within WIDTH_TOLERANCE of the highest least efficiency.

    Returns the design and the corner where it is least efficient.
    """
    droop = start.droop
    best = completed(models, low_cell, start, droop)
    score, corner = least_efficiency(models, best)
    for step in SEARCH_STEPS:
        improved = True
        while improved:
            improved = False
            for field_name, finger in SEARCHED:
                for sign in (1, -1):
                    width = getattr(best, field_name) + sign * step * finger
                    if width < finger:
                        continue
                    trial = completed(models, low_cell, replace(best, **{field_name: width}), droop)
                    trial_score, trial_corner = least_efficiency(models, trial)
                    if trial_score > score + 1e-9:
                        best, score, corner, improved = trial, trial_score, trial_corner, True
                        break

    floor = score - WIDTH_TOLERANCE
    narrowed = True
    while narrowed:
        narrowed = False
        for field_name, finger in SEARCHED:
            # from half the width upward, since the reservoir's whole units make the curve step
            width = getattr(best, field_name)
            for count in range(int(round(width / finger)) // 2, 0, -1):
                trial = completed(models, low_cell, replace(best, **{field_name: width - count * finger}), droop)
                trial_score, trial_corner = least_efficiency(models, trial)
                if trial_score >= floor:
                    best, corner, narrowed = trial, trial_corner, True
                    break
    return best, corner
