import os

import numpy as np

from dahchord import lanemodel, pulse

N_CODES = 64
N_SAMPLERS = 20
DATA_WIRE_NAMES = pulse.DATA_WIRE_NAMES


def _table(fit, key, length, positive=False):
    """fit[key] as a finite float array of the given length, else ValueError."""
    if key not in fit:
        raise ValueError(f"fit run has no {key}")
    a = np.asarray(fit[key], dtype=float)
    if a.shape != (length,) or not np.all(np.isfinite(a)):
        raise ValueError(f"fit run's {key} must be {length} finite values, got shape {a.shape}")
    if positive and np.any(a <= 0):
        raise ValueError(f"fit run's {key} holds a value <= 0")
    return a


def _scalar(fit, key, positive=False):
    if key not in fit:
        raise ValueError(f"fit run has no {key}")
    x = float(fit[key])
    if not np.isfinite(x) or (positive and x <= 0):
        raise ValueError(f"fit run's {key} = {fit[key]!r} is not a usable value")
    return x


def driver_params(tx_fit):
    """Leg impedance tables against code (ohm, DC) and the 20-80 % edge at the pad (s)."""
    out = {key: list(_table(tx_fit, key, N_CODES, positive=True))
           for key in ("z_pu_a_ohm", "z_pu_b_ohm", "z_pd_a_ohm", "z_pd_b_ohm")}
    out["edge_s"] = _scalar(tx_fit, "edge_s", positive=True)
    return out


def cal_params(tx_fit, vdd_v):
    """tx_cal's reference resistor, reference voltage and comparator input offset at this seed."""
    if "cal" not in tx_fit:
        raise ValueError("fit run has no cal")
    cal = tx_fit["cal"]
    out = {"rref_ohm": _scalar(cal, "rref_ohm", positive=True), "vref_v": _scalar(cal, "vref_v", positive=True),
           "cmp_offset_v": _scalar(cal, "cmp_offset_v"), "replica": str(cal.get("replica", "")),
           "replica_scale": float(cal.get("replica_scale", 1.0))}
    if not 0 < out["vref_v"] < vdd_v:
        raise ValueError(f"cal vref {out['vref_v']} V lies outside the supply")
    return out


def mic_params(rx_fit):
    """Five MICs: signed gain per input wire (V/V) at vtt, the pole (Hz), the delay beyond the pole
    (s), gain at vtt -100, 0, +100 mV and the soft limiter of its DC transfer along the codewords (lanemodel.compress)."""
    if "mic" not in rx_fit or len(rx_fit["mic"]) != 5:
        raise ValueError("fit run must hold five MIC entries")
    out = []
    for k, entry in enumerate(rx_fit["mic"]):
        gain = entry.get("gain")
        if not isinstance(gain, dict) or not gain or any(name not in DATA_WIRE_NAMES for name in gain):
            raise ValueError(f"MIC {k}: gain must map data wires w0..w5 to V/V")
        g = {name: float(value) for name, value in gain.items()}
        if not all(np.isfinite(list(g.values()))):
            raise ValueError(f"MIC {k}: gain holds NaN or inf")
        if not isinstance(entry.get("compression"), dict):
            raise ValueError(f"MIC {k}: no compression fit")
        compression = {"ys_v": _scalar(entry["compression"], "ys_v", positive=True),
                       "p": _scalar(entry["compression"], "p", positive=True)}
        delay = _scalar(entry, "delay_s")
        if not 0 <= delay < lanemodel.UI_S:
            raise ValueError(f"MIC {k}: delay {delay!r} s outside 0 .. one UI")
        out.append({"gain": g, "pole_hz": _scalar(entry, "pole_hz", positive=True), "delay_s": delay,
                    "gain_cm": list(_table(entry, "gain_cm", 3, positive=True)), "compression": compression})
    return out


def sampler_params(rx_fit):
    """Sampler offsets from their toggle codes, offset_v[i] = -(toggle_code[i] - 64) trim_step_v[i],
    the signed trim steps (V) and the aperture (s after the clock pin's mid-swing edge)."""
    toggle = _table(rx_fit, "toggle_code", N_SAMPLERS)
    step = _table(rx_fit, "trim_step_v", N_SAMPLERS)
    if np.any(step == 0):
        raise ValueError("a trim step of 0 V")
    return {"offset_v": list(-(toggle - lanemodel.TRIM_MID) * step), "trim_step_v": list(step),
            "t_aperture_s": _scalar(rx_fit, "t_aperture_s")}


def clock_params(clk_fit, t_arrival_s):
    """p0's delay per code after the clock's arrival at the receive pads (s), the four phases' own
    offsets (s) and p0's duty."""
    t_p0 = _table(clk_fit, "t_p0_s", N_CODES, positive=True)
    duty = _scalar(clk_fit, "duty", positive=True)
    if not 0 < duty < 1:
        raise ValueError(f"duty {duty} outside 0..1")
    return {"t_arrival_s": t_arrival_s, "t_p0_s": list(t_p0), "phase_s": list(_table(clk_fit, "phase_s", 4)),
            "duty": duty}


def corner_factor(env, corner, name):
    """A corner parameter (rfac, cfac) from signoff's SIGNOFF_<NAME>, in env or the process
    environment, else from the locked corner of that name; ValueError when neither has it."""
    for key in (f"SIGNOFF_{name.upper()}", f"SIGNOFF_{name}"):
        value = env.get(key, os.environ.get(key))
        if value is not None:
            x = float(value)
            if not np.isfinite(x) or x <= 0:
                raise ValueError(f"{key} = {value!r} is not a usable factor")
            return x
    if corner not in lanemodel.CORNERS:
        raise ValueError(f"corner {corner!r} has no {name}: set SIGNOFF_{name.upper()}")
    return lanemodel.CORNERS[corner][name]


def model_params(fits, env, seed=1):
    """params.json from the three groups' fit runs at one corner ({"tx", "rx", "clk"}) and the corner
    variables of signoff (SIGNOFF_CORNER, SIGNOFF_VDD); the pulses are made at the driver code
    nearest 75 ohm, where calibration lands."""
    for name in ("tx", "rx", "clk"):
        if name not in fits or not isinstance(fits[name], dict):
            raise ValueError(f"no {name} fit run")
    corner = env["SIGNOFF_CORNER"]
    vdd = float(env["SIGNOFF_VDD"])
    rfac, cfac = corner_factor(env, corner, "rfac"), corner_factor(env, corner, "cfac")

    driver = driver_params(fits["tx"])
    mic = mic_params(fits["rx"])
    pu = lanemodel.nearest_code(driver["z_pu_a_ohm"], driver["z_pu_b_ohm"])
    pd = lanemodel.nearest_code(driver["z_pd_a_ohm"], driver["z_pd_b_ohm"])
    pulse_params, t_arrival = lanemodel.pulse_entry(driver, driver["edge_s"], vdd, mic, rfac, cfac, pu, pd)
    params = {
        "corner": corner, "seed": seed, "source": "fit", "ui_s": lanemodel.UI_S, "vdd_v": vdd,
        "rfac": rfac, "cfac": cfac, "noise_v_rms": 1e-3, "rj_s_rms": 1e-12,
        "pulse": pulse_params,
        "driver": driver,
        "levels": {"pu": pu, "pd": pd,
                   "values": lanemodel.levels(driver, pu, pd, vdd, pulse_params["r_term_ohm"],
                                              pulse_params["z_source_ohm"])},
        "mic": mic,
        "clock": clock_params(fits["clk"], t_arrival),
        "sampler": sampler_params(fits["rx"]),
        "cal": cal_params(fits["tx"], vdd),
    }
    return lanemodel.check_params(params)
