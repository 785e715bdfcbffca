"""The doubler's analytic model: output impedance, output, ripple, efficiency and ripple spectrum.

Parameters come from the block runs of tensiondoubler/model_blocks.py at one corner and supply. The figures of
merit follow DC to DC Power Conversion (Ely and Garcia-Sciveres), Section III: efficiency is the voltage
efficiency VOUT / (2 VIN) times the current efficiency 2 IOUT / IIN.
"""

import dataclasses
import json
import math

import numpy as np


class ModelError(Exception):
    pass


@dataclasses.dataclass
class Parameters:
    """Block figures at one corner, in SI units; charges are per clock period of the range that gives them."""

    vdd_v: float
    f_clk_hz: float
    low_divide: float
    c_fly_f: float
    c_hold_f: float
    c_top_f: float
    c_bottom_f: float
    r_nmos_ohm: float
    r_pmos_hi_ohm: float
    r_pmos_lo_ohm: float
    r_up_hi_ohm: float
    r_down_hi_ohm: float
    r_up_lo_ohm: float
    r_down_lo_ohm: float
    dead_plate_s: float
    dead_gate_s: float
    q_gate_hi_c: float
    q_gate_lo_c: float
    q_shift_vin_hi_c: float
    q_shift_vin_lo_c: float
    q_driver_hi_c: float
    q_driver_lo_c: float
    q_phase_c: float
    q_well_c: float
    i_phase_a: float
    i_vin_static_a: float
    i_vout_static_a: float
    i_nw_static_a: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"parameter {field.name} is {value!r}, not a number")
            if not math.isfinite(value):
                raise ModelError(f"parameter {field.name} is {value}")
            # static currents may be zero, every other figure must be positive
            if value < 0 or (value == 0 and not field.name.startswith("i_")):
                raise ModelError(f"parameter {field.name} is {value:g}, which must be positive")
        if self.dead_plate_s >= 0.5 / self.f_clk_hz or self.dead_gate_s >= 0.5 / self.f_clk_hz:
            raise ModelError("a dead time fills the whole half period")

    @classmethod
    def from_dict(cls, values):
        names = {field.name for field in dataclasses.fields(cls)}
        missing = sorted(names - set(values))
        unknown = sorted(set(values) - names)
        if missing or unknown:
            raise ModelError(f"parameters missing: {', '.join(missing) or 'none'}; "
                             f"unknown: {', '.join(unknown) or 'none'}")
        return cls(**values)

    @classmethod
    def from_json(cls, path):
        try:
            with open(path) as handle:
                values = json.load(handle)
        except (OSError, ValueError) as error:
            raise ModelError(f"{path}: {error}") from None
        if not isinstance(values, dict):
            raise ModelError(f"{path}: not a table of parameters")
        return cls.from_dict(values)

    def to_json(self, path):
        with open(path, "w") as handle:
            json.dump(dataclasses.asdict(self), handle, indent=2)
            handle.write("\n")


@dataclasses.dataclass
class Range:
    """One range's pump frequency, the resistances of its charge and delivery paths, and its charges."""

    f_hz: float
    r_charge_ohm: float
    r_deliver_ohm: float
    q_gate_c: float
    q_shift_vin_c: float
    q_driver_c: float


def pump_range(params, range_high=True, f_clk=None):
    """RANGE high runs the full width at the clock, RANGE low one tenth of it at the clock over low_divide."""
    clock = params.f_clk_hz if f_clk is None else float(f_clk)
    if not math.isfinite(clock) or clock <= 0:
        raise ModelError(f"clock frequency {clock!r} must be positive")
    if range_high:
        return Range(clock, params.r_nmos_ohm + params.r_down_hi_ohm, params.r_up_hi_ohm + params.r_pmos_hi_ohm,
                     params.q_gate_hi_c, params.q_shift_vin_hi_c, params.q_driver_hi_c)
    return Range(clock / params.low_divide, params.r_nmos_ohm + params.r_down_lo_ohm,
                 params.r_up_lo_ohm + params.r_pmos_lo_ohm, params.q_gate_lo_c, params.q_shift_vin_lo_c,
                 params.q_driver_lo_c)


def conduction_times(params, f_hz):
    """Charge time t_c (plate phase) and delivery time t_d (gate phase) in each half period.

    The dead times are set by the non-overlap delay line, so they are the same at every pump frequency.
    """
    half = 0.5 / f_hz
    t_charge, t_deliver = half - params.dead_plate_s, half - params.dead_gate_s
    if t_charge <= 0 or t_deliver <= 0:
        raise ModelError(f"at {f_hz:.4g} Hz the dead times leave no conduction time")
    return t_charge, t_deliver


def r_ssl(c_fly, f_hz):
    """Slow-switching limit of an ideal two-phase doubler, R_SSL = 1 / (2 f C).

    Each flying capacitor carries half the output charge a period, so sum (q_i / q_out)^2 / (C f) = 2 (1/2)^2 / (C f).
    """
    return 1.0 / (2.0 * f_hz * c_fly)


def r_fsl(r_charge, r_deliver, t_charge, t_deliver, f_hz):
    """Fast-switching limit, R_FSL = (T / 2) (R_c / t_c + R_d / t_d).

    Each capacitor takes q = I T / 2 through R_c in t_c and gives it through R_d in t_d at constant current, so the
    loss of both capacitors, 2 q^2 (R_c / t_c + R_d / t_d) a period, equals I^2 R_FSL T.
    """
    return 0.5 / f_hz * (r_charge / t_charge + r_deliver / t_deliver)


def r_out(rssl, rfsl):
    """Between the limits, the root-sum-square R_out = sqrt(R_SSL^2 + R_FSL^2)."""
    return math.hypot(rssl, rfsl)


def v_noload(params, vin):
    """The lifted top plate rises by VIN C / (C + C_top), the rest of the plate swing charges its parasitic."""
    return vin + vin * params.c_fly_f / (params.c_fly_f + params.c_top_f)


def vout_load(params, pump, load_a):
    """Current out of VOUT: the load, the level shifters and PMOS gates (charge a period), and static drains."""
    return load_a + pump.q_gate_c * pump.f_hz + params.i_vout_static_a


def input_current(params, pump, vin, vout, i_out):
    """I_IN = 2 I_OUT + 2 f (C_top (VOUT - VIN) + C_bottom VIN) + f (Q_driver + Q_shift + Q_phase + Q_well)
    + static currents, with the n-well load doubled as it is pumped from VIN.

    The driver lifts each top-plate parasitic from VIN to VOUT, and that charge returns to VSS when the plate falls.
    """
    f = pump.f_hz
    plates = 2.0 * f * (params.c_top_f * max(vout - vin, 0.0) + params.c_bottom_f * vin)
    switching = f * (pump.q_driver_c + pump.q_shift_vin_c + params.q_phase_c + params.q_well_c)
    static = params.i_phase_a + params.i_vin_static_a + 2.0 * params.i_nw_static_a
    return 2.0 * i_out + plates + switching + static


def ripple_wave(params, pump, i_out, t_deliver, points=2000):
    """VOUT about its mean over one half period, from a PMOS turning on, as (time, volts).

    While a PMOS conducts, the excess e of the flying capacitor over VOUT relaxes through R_d with
    tau = R_d C CH / (C + CH) towards e_inf = I R_d C / (C + CH), and CH takes e / R_d - I. In the dead time
    CH alone carries the load. e_0 at turn-on is set by the charge balance: e / R_d integrated over t_d equals
    I T / 2. With R_d -> 0 this is the jump I t_dead / CH + I t_d / (C + CH) followed by two straight droops.
    """
    c, ch = params.c_fly_f, params.c_hold_f
    half = 0.5 / pump.f_hz
    tau = pump.r_deliver_ohm * c * ch / (c + ch)
    e_inf = i_out * pump.r_deliver_ohm * c / (c + ch)
    settle = -math.expm1(-t_deliver / tau)
    e_0 = e_inf + (i_out * half * pump.r_deliver_ohm - e_inf * t_deliver) / (tau * settle)

    time = np.linspace(0.0, half, points, endpoint=False)
    on = np.minimum(time, t_deliver)
    delivered = (e_inf * on - (e_0 - e_inf) * tau * np.expm1(-on / tau)) / pump.r_deliver_ohm
    vout = (delivered - i_out * time) / ch
    return time, vout - vout.mean()


def ripple_mv(params, pump, i_out, t_deliver):
    """Peak to peak of the assumed waveform, the ripple equation I t_dead / CH + I t_d / (C + CH) at R_d -> 0."""
    _, wave = ripple_wave(params, pump, i_out, t_deliver)
    return float(wave.max() - wave.min()) * 1e3


def evaluate(params, vin, load_a, range_high=True, f_clk=None):
    """Output, impedance, ripple, input current and efficiency at VIN, a load and a clock (the range's own if None)."""
    if not (math.isfinite(vin) and vin > 0):
        raise ModelError(f"VIN {vin!r} must be positive")
    if not (math.isfinite(load_a) and load_a >= 0):
        raise ModelError(f"load {load_a!r} must be zero or positive")
    pump = pump_range(params, range_high, f_clk)
    t_charge, t_deliver = conduction_times(params, pump.f_hz)
    rssl = r_ssl(params.c_fly_f, pump.f_hz)
    rfsl = r_fsl(pump.r_charge_ohm, pump.r_deliver_ohm, t_charge, t_deliver, pump.f_hz)
    rout = r_out(rssl, rfsl)

    i_out = vout_load(params, pump, load_a)
    noload = v_noload(params, vin)
    vout = noload - i_out * rout
    iin = input_current(params, pump, vin, vout, i_out)
    delivered = vout * load_a
    return {"vout_v": vout, "vnoload_v": noload, "rout_ohm": rout, "rssl_ohm": rssl, "rfsl_ohm": rfsl,
            "ripple_mv": ripple_mv(params, pump, i_out, t_deliver), "iin_a": iin, "iout_a": i_out,
            "eff_pct": 100.0 * delivered / (vin * iin), "voltage_eff_pct": 100.0 * vout / (2.0 * vin),
            "current_eff_pct": 100.0 * 2.0 * load_a / iin, "f_pump_hz": pump.f_hz,
            "t_charge_s": t_charge, "t_deliver_s": t_deliver}


def spectrum(params, vin, load_a, range_high=True, harmonics=10):
    """Amplitude (peak, mV) of the ripple at each multiple k f of the range's pump frequency, k = 1 to harmonics.

    The Fourier series of the assumed waveform, which repeats every half period, so the model's odd multiples of
    the clock are zero: only a mismatch between the phases, which the model does not hold, would give them.
    """
    if harmonics < 1:
        raise ModelError("at least one harmonic")
    figures = evaluate(params, vin, load_a, range_high)
    pump = pump_range(params, range_high)
    _, wave = ripple_wave(params, pump, figures["iout_a"], figures["t_deliver_s"], points=4096)
    # one half period is the ripple's own period; its m-th line is the clock's 2m-th harmonic
    lines = np.abs(np.fft.rfft(wave)) * 2.0 / len(wave)
    result = []
    for k in range(1, harmonics + 1):
        amplitude = float(lines[k // 2]) if k % 2 == 0 else 0.0
        result.append((k * pump.f_hz, amplitude * 1e3))
    return result
