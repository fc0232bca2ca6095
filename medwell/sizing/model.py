"""Fixed-peak-current DCM model of the SIDO stage: packet energies and losses, widths and i_pk."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from medwell.sizing.area import fingers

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


# stage parts not yet built; each value is an estimate until its own bench replaces it

@dataclass(frozen=True)
class Stage:
    driver_taper: float = 4.0
    level_shifter_pull_down_um: float = 4.0
    level_shifter_pull_up_um: float = 1.5
    level_shifter_contention: float = 2.0      # crowbar roughly doubles the switched charge
    sense_ratio: float = 100.0                 # sense device is 1/N of its switch
    mpw_um: float = 20.0
    ms_um: float = 5.0
    selector_um: float = 5.0
    mcl_um: float = 20.0
    doubler_switch_um: float = 10.0
    doubler_switches: int = 4
    doubler_clocks: int = 4                    # per VOUT1 packet
    wiring_f: float = 0.2e-12
    # the turn-on path less MLS's release moved 0.17 ns over eight corners in the second
    # revision's review probes; the delay bench of the drivers will replace it
    turn_on_spread_s: float = 0.17e-9
    turn_on_late_v: float = 0.15               # latest turn-on, above the rail
    md_damping: float = 10.0                   # R_MD at most sqrt(L/C_VX) over this
    bottom_plate_f_per_um2: float = 12.37e-18  # met3 to substrate, sky130A.tech defaultareacap allm3
    mim_sheet_f_per_um2: float = 1.54e-15      # 45 pF on its 29202 um2 met3 sheet (area.mim_capacitor)
    mim_low_fraction: float = 0.88             # low cap corner over tt, signoff rows mim_ca and mim_cb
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
    """Device data at one corner and the stage's own estimates."""

    def __init__(self, table, conditions: Conditions, stage: Stage = STAGE):
        if conditions.corner not in table.corners:
            raise ModelError(f"corner {conditions.corner!r} is not in the device data "
                             f"({', '.join(table.corners)})")
        self.table = table
        self.conditions = conditions
        self.stage = stage

    def figure(self, name):
        return self.table.value(self.conditions.corner, name)

    # per micron

    def driver_factor(self):
        """Gate energy of a tapered inverter chain over that of the gate it drives."""
        self_load = self.figure("cd_mls") / self.figure("cg_n5_1v8")
        return 1 + (1 + self_load) / (self.stage.driver_taper - 1)

    def m1_rsp(self, droop):
        """On-resistance at V_GS 1.8 V less the droop, linear between the 1.8 and 1.6 V points."""
        if not 0 <= droop <= 0.2 + 1e-12:
            raise ModelError(f"droop {droop:g} V is outside the characterised 0 to 0.2 V")
        high, low = self.figure("rsp_m1_vgs1v8"), self.figure("rsp_m1_vgs1v6")
        return high + (low - high) * droop / 0.2

    def bottom_plate_ratio(self):
        return self.stage.bottom_plate_f_per_um2 / self.stage.mim_sheet_f_per_um2

    def m1_gate_charge_per_um(self):
        return self.figure("cg_m1") * 1e-15 * self.conditions.vddg

    def switch_gate_energy_per_um(self, switch, droop=None):
        c = self.conditions
        factor = self.driver_factor()
        if switch == "mls":
            return self.figure("cg_mls") * 1e-15 * c.vddl ** 2 * factor
        if switch == "mb":
            return self.figure(f"cg_mb_{c.battery}") * 1e-15 * c.vddh ** 2 * factor
        if switch == "m1":
            # the doubler's bottom plate is charged once per clock, and the reservoir grows with M1
            bottom = (self.bottom_plate_ratio() * self.m1_gate_charge_per_um()
                      / (droop * self.stage.mim_low_fraction) * c.vddl ** 2)
            return self.figure("cg_m1") * 1e-15 * c.vddg ** 2 * factor + bottom
        if switch == "md":
            return self.figure(f"cg_md_{c.battery}") * 1e-15 * c.vddh ** 2 * factor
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
            "m1": optimum_width(i_pk, t_d1, self.m1_rsp(droop), self.switch_gate_energy_per_um("m1", droop)),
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

    def md_width(self, c_vx):
        """Least MD width whose on-resistance is sqrt(L/C_VX)/damping at this corner and cell voltage."""
        c = self.conditions
        rsp = self.figure("rsp_md_vgs3v0" if c.vbat == 4.0 else "rsp_md_vgs2v0")
        r_max = math.sqrt(c.inductance / c_vx) / self.stage.md_damping
        return rsp / r_max

    def least_c_x(self, i_pk, design: Design):
        """C_X that lets the turn-on spread fit the VOUT1 window (VX from 0 V to VOUT1 + 0.3 V)."""
        c = self.conditions
        needed = i_pk * self.stage.turn_on_spread_s / (c.vout1 + 0.3)
        return max(0.0, needed - self.switch_capacitance(design) - self.stage.wiring_f)

    def sized(self, i_pk, droop):
        """Optimum widths at this i_pk; MD from the damping bound, found by fixed point on C_VX."""
        widths = self.optimum_widths(i_pk, droop)
        design = Design(i_pk=i_pk, mls_um=widths["mls"], mb_um=widths["mb"], m1_um=widths["m1"],
                        md_um=1.0, droop=droop)
        for _ in range(20):
            md = self.md_width(self.vx_capacitance(design))
            if abs(md - design.md_um) < 1e-6 * md:
                break
            design.md_um = md
        design.c_x = self.least_c_x(i_pk, design)
        design.c_res = self.reservoir_needed(design.m1_um, droop)
        return design

    # losses

    def level_shifter_energy(self, supply):
        s = self.stage
        node = (s.level_shifter_pull_down_um * self.figure("cd_mls")
                + s.level_shifter_pull_up_um * self.figure("cd_mb")) * 1e-15
        # one side charges on each edge, two edges a packet
        return 2 * s.level_shifter_contention * node * supply ** 2

    def packet(self, kind, design: Design) -> Packet:
        c, s = self.conditions, self.stage
        i_pk = design.i_pk
        v_rail = c.vbat if kind == "vbat" else c.vout1
        e_l = inductor_energy(c.inductance, i_pk)
        t_e = energize_time(c.inductance, i_pk, c.vin)
        t_d = drain_time(c.inductance, i_pk, c.vin, v_rail)
        packet = Packet(kind, v_rail, e_l, input_energy(e_l, c.vin, v_rail), t_e, t_d)
        losses = packet.losses

        losses["inductor ESR"] = resistive_energy(i_pk, c.esr, t_e + t_d)
        mls_r = resistive_energy(i_pk, self.figure("rsp_mls") / design.mls_um, t_e)
        mls_g = design.mls_um * self.switch_gate_energy_per_um("mls")
        losses["MLS conduction"] = mls_r
        losses["MLS gate and driver"] = mls_g

        if kind == "vbat":
            dest_r = resistive_energy(i_pk, self.figure(f"rsp_mb_{c.battery}") / design.mb_um, t_d)
            dest_g = design.mb_um * self.switch_gate_energy_per_um("mb")
            losses["MB conduction"] = dest_r
            losses["MB gate and driver"] = dest_g
            losses["level shifters"] = 2 * self.level_shifter_energy(c.vddh)   # MB, MD
        else:
            dest_r = resistive_energy(i_pk, self.m1_rsp(design.droop) / design.m1_um, t_d)
            gate = self.figure("cg_m1") * 1e-15 * design.m1_um
            dest_g = gate * c.vddg ** 2 * self.driver_factor()
            losses["M1 conduction"] = dest_r
            losses["M1 gate and driver"] = dest_g
            losses["VDDG doubler"] = self.doubler_energy(design)
            losses["p-well switches"] = (s.mpw_um * self.figure(f"cg_n5_{c.battery}") * c.vddh ** 2
                                         + s.ms_um * self.figure("cg_m1") * c.vddg ** 2) * 1e-15 * self.driver_factor()
            # MD and MPW from VDDH, M1 and MS from VDDG
            losses["level shifters"] = 2 * self.level_shifter_energy(c.vddh) + 2 * self.level_shifter_energy(c.vddg)

        losses["MD gate and driver"] = design.md_um * self.switch_gate_energy_per_um("md")
        c_vx = self.vx_capacitance(design)
        losses["C_VX"] = vx_energy(c_vx, v_rail, c.vin)
        losses["early turn-on"] = early_turn_on_energy(c_vx, v_rail, self.earliest_turn_on(i_pk, c_vx, v_rail))
        residual = ZERO_OFFSET + (v_rail - c.vin) / c.inductance * COMPARATOR_DELAY
        losses["zero-current residual"] = 0.5 * c.inductance * residual ** 2
        losses["current sense"] = (mls_r + mls_g + dest_r + dest_g) / s.sense_ratio
        return packet

    def earliest_turn_on(self, i_pk, c_vx, v_rail):
        """VX at the earliest turn-on, the latest landing turn_on_late_v above the rail."""
        slew = i_pk / c_vx
        return max(0.0, v_rail + self.stage.turn_on_late_v - slew * self.stage.turn_on_spread_s)

    def doubler_energy(self, design: Design):
        """Bottom-plate charge of the flying capacitors and the doubler's switch gates, per VOUT1 packet."""
        c, s = self.conditions, self.stage
        bottom = self.bottom_plate_ratio() * design.c_res * c.vddl ** 2
        # the switches' gates swing by VDDL, between 0 and VDDL or between VDDL and VDDG
        switches = (s.doubler_clocks * s.doubler_switches * s.doubler_switch_um
                    * self.figure("cg_n5_1v8") * 1e-15 * c.vddl ** 2)
        return bottom + switches

    def reservoir_needed(self, m1_um, droop):
        """Drawn reservoir that holds the droop with M1's gate charge here, at the low cap corner."""
        return reservoir(self.m1_gate_charge_per_um() * m1_um, droop) / self.stage.mim_low_fraction

    def leakage_power(self, design: Design):
        """Idle leakage with VX at VIN, bounded by each switch's off current at 4.2 V."""
        c = self.conditions
        ioff_n, ioff_p = self.figure("ioff_n") * 1e-12, self.figure("ioff_p") * 1e-12
        return (ioff_n * (design.mls_um + self.stage.mcl_um) * c.vin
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
    sizing_corner: dict          # switch: corner whose optimum width was taken
    droop_why: str


def ripple_caps(conditions, limit):
    """(cap, case name) of every ripple case."""
    return [(ripple_cap(case, conditions, limit), case.name) for case in ripple_cases(conditions)]


def size_stage(table, limits=LIMITS, stage: Stage = STAGE, area=None):
    """i_pk between the optimum and the ripple cap, and the widths at the corner that needs them widest.

    area(design, model) gives the stage's area in um2; with it the droop rises until the area target holds.
    """
    charging = locked_conditions(limits)
    limit = ripple_limit(limits)

    # ripple cap, the least of every case
    cap, cap_case = least(ripple_caps(charging[0], limit), key=lambda item: item[0])

    # optimum at the design corner
    models = {conditions.corner: Model(table, conditions, stage) for conditions in charging}
    low_cell = {conditions.corner: Model(table, conditions, stage)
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
        design, sizing_corner = _widest(models, low_cell, i_pk, droop)
        if area is None or area(design, design_model) <= stage.area_target_um2:
            break
        droop_why = "area target"
    else:
        droop_why = "area target missed at the largest droop"

    return Sizing(design, why, optimum, cap, cap_case, sizing_corner, droop_why)


def _widest(models, low_cell, i_pk, droop):
    """Each width from the corner that needs it widest; MD and C_X also at the least cell voltage."""
    sized = {name: stage_model.sized(i_pk, droop) for name, stage_model in models.items()}
    sized_low = {f"{name}, VBAT {VBAT_LEAST:g} V": stage_model.sized(i_pk, droop)
                 for name, stage_model in low_cell.items()}
    widths, sizing_corner = {}, {}
    for field_name, choices in (("mls_um", sized), ("mb_um", sized), ("m1_um", sized),
                                ("md_um", {**sized, **sized_low}), ("c_x", {**sized, **sized_low})):
        corner = greatest(choices, key=lambda name: getattr(choices[name], field_name))
        widths[field_name], sizing_corner[field_name] = getattr(choices[corner], field_name), corner
    design = round_to_fingers(Design(i_pk=i_pk, droop=droop, **widths))

    # whole fingers add to C_VX, which MD must still damp
    every = list(models.values()) + list(low_cell.values())
    for _ in range(20):
        needed = max(stage_model.md_width(stage_model.vx_capacitance(design)) for stage_model in every)
        if needed <= design.md_um:
            break
        design.md_um = 5 * fingers(needed, 5)
    design.c_res = max(stage_model.reservoir_needed(design.m1_um, droop) for stage_model in models.values())
    return design, sizing_corner
