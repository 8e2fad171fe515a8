import math

import numpy as np

from . import enable
from ..simulation import decks, kit, measurements
from ..simulation.engine import Job

STEP_S = 1e-12
LOAD = 20e-15

# VCTRL: a step of this size about the nominal control voltage, each level held for whole settled periods
VCTRL_STEP = 0.1
RAMP_S = 50e-12
SEGMENT_PERIODS = 16
MAX_SEGMENT_DOUBLINGS = 2
AC_FREQUENCY = 1e6

# EN: charge from the start of each ramp to this long after its end, before the ring's first edge returns to the NAND
EN_SETTLE_S = 200e-12

# EN falls at this many phases of the ring, spread over one period, after the ring has run this long
PHASES = 4
EN_HOLD_S = 3e-9
EN_REST_S = 2e-9

# second measurement of EN: a constant current each way, timed between these shares of the swing
CURRENT_A = 5e-6
CHARGE_S = 1.5e-9
LOWER_SHARE = 0.1
UPPER_SHARE = 0.9


class PinError(Exception):
    pass


def printed(seconds):
    return enable.printed(seconds)


def vctrl_step_job(corner, netlist_text, period, doublings=0, vctrl=enable.VCTRL):
    segment = SEGMENT_PERIODS * period * 2 ** doublings
    start = enable.START_S
    enable_end = start + RAMP_S
    up_at = enable_end + segment
    down_at = up_at + RAMP_S + segment
    stop = down_at + RAMP_S + segment
    low, high = vctrl - VCTRL_STEP / 2, vctrl + VCTRL_STEP / 2
    deck = decks.render("vco_vctrl_step.sp.j2", corner=corner.name, models=kit.models(corner.process).lines(), netlist=netlist_text,
                        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", low=f"{low:.6g}", high=f"{high:.6g}",
                        start=printed(start), enable_end=printed(enable_end), up_at=printed(up_at),
                        up_end=printed(up_at + RAMP_S), down_at=printed(down_at), down_end=printed(down_at + RAMP_S),
                        load=f"{LOAD:g}", step=printed(STEP_S), stop=printed(stop))
    options = (("vdd", corner.vdd), ("swing", high - low),
               ("segments", ((enable_end, up_at), (up_at + RAMP_S, down_at), (down_at + RAMP_S, stop))))
    return Job(f"urchin_vco/{corner.name}/VCTRL/step/segment{2 ** doublings}", deck, "urchin_ring.vco.pins:reduce_vctrl_step",
               corner.temp, corner.vdd, options)


def settled_rises(rises, begin, end):
    """Rising OUT crossings inside a segment, and the drift of its last two groups of periods."""
    inside = rises[(rises > begin) & (rises < end)]
    periods = np.diff(inside)
    group = measurements.GROUP
    if len(periods) < 2 * group:
        return inside, math.inf
    last, before = periods[-group:], periods[-2 * group:-group]
    return inside, abs(float(np.mean(last)) - float(np.mean(before))) / float(np.mean(before))


def reduce_vctrl_step(reader, options):
    """Charge drawn by VCTRL between the last rising OUT crossings of each settled level, over the step."""
    vdd, swing = float(options["vdd"]), float(options["swing"])
    time, out, current = (np.asarray(reader.get(name), dtype=float) for name in ("time", "v(out)", "i(vctrl)"))
    rises = measurements.crossings(time, out, vdd / 2, "rise")
    bounds, drifts = [], []
    for begin, end in options["segments"]:
        inside, drift = settled_rises(rises, float(begin), float(end))
        drifts.append(drift if math.isfinite(drift) else -1.0)
        if not drift < measurements.DRIFT_LIMIT:
            return {"settled": 0, "drifts": drifts}
        bounds.append(float(inside[-1]))
    first, second, third = bounds
    rise = -measurements.integral(time, current, first, second) / swing
    fall = measurements.integral(time, current, second, third) / swing
    if not (rise > 0 and fall > 0):
        raise PinError(f"VCTRL charge over swing gives {rise:.4g} F up and {fall:.4g} F down, not both positive")
    return {"settled": 1, "drifts": drifts, "rise_f": rise, "fall_f": fall, "bounds_s": bounds}


reduce_vctrl_step.version = 1


def vctrl_step(engine, corner, netlist_text, period):
    """VCTRL rise and fall capacitance, the segments doubled while a level has not settled."""
    for doublings in range(MAX_SEGMENT_DOUBLINGS + 1):
        result = engine.run([vctrl_step_job(corner, netlist_text, period, doublings)])[0]
        if not result.ok:
            raise PinError(result.error)
        if result.value["settled"]:
            return result.value | {"segment_doublings": doublings, "seconds": result.seconds}
    raise PinError(f"VCTRL step: a level has not settled after {MAX_SEGMENT_DOUBLINGS} segment doublings "
                   f"(drifts {result.value['drifts']})")


def vctrl_ac_job(corner, netlist_text, vctrl=enable.VCTRL):
    deck = decks.render("vco_vctrl_ac.sp.j2", corner=corner.name, models=kit.models(corner.process).lines(), netlist=netlist_text,
                        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", vctrl=f"{vctrl:g}", load=f"{LOAD:g}",
                        frequency=f"{AC_FREQUENCY:g}")
    return Job(f"urchin_vco/{corner.name}/VCTRL/ac", deck, "urchin_ring.vco.pins:reduce_vctrl_ac", corner.temp, corner.vdd,
               (("frequency", AC_FREQUENCY),))


def reduce_vctrl_ac(reader, options):
    current = np.asarray(reader.get("i(vctrl)"))
    if current.shape != (1,) or not np.iscomplexobj(current):
        raise PinError(f"AC current of VCTRL holds {current.shape} values, not one complex value")
    capacitance = -float(np.imag(current[0])) / (2 * math.pi * float(options["frequency"]))
    if not capacitance > 0:
        raise PinError(f"AC analysis gives VCTRL {capacitance:.4g} F, not above zero")
    return {"capacitance_f": capacitance}


reduce_vctrl_ac.version = 1


def vctrl_ac(engine, corner, netlist_text):
    result = engine.run([vctrl_ac_job(corner, netlist_text)])[0]
    if not result.ok:
        raise PinError(result.error)
    return result.value["capacitance_f"]


def cycles(ramp, period, drive):
    """EN rises, the ring runs, EN falls at one phase of the ring, and the ring rests; once for each phase."""
    found, t = [], enable.START_S
    for phase in range(PHASES):
        if drive == "ramp":
            rise_end = t + ramp
            fall_at = rise_end + EN_HOLD_S + phase * period / PHASES
            cycle = {"rise_at": t, "rise_end": rise_end, "fall_at": fall_at, "fall_end": fall_at + ramp}
        else:
            rise_off = t + 1e-12 + CHARGE_S
            fall_at = rise_off + 1e-12 + EN_HOLD_S + phase * period / PHASES
            fall_off = fall_at + 1e-12 + CHARGE_S
            cycle = {"rise_at": t, "rise_on": t + 1e-12, "rise_off": rise_off, "rise_end": rise_off + 1e-12,
                     "fall_at": fall_at, "fall_on": fall_at + 1e-12, "fall_off": fall_off, "fall_end": fall_off + 1e-12}
        found.append(cycle)
        t = cycle["fall_end"] + EN_REST_S
    return found, t


def en_job(corner, header, netlist_text, period, slew, drive, vctrl=enable.VCTRL):
    """EN driven by a ramp of the given slew (charge over swing), or by a constant current (the second measurement)."""
    if drive not in ("ramp", "current"):
        raise PinError(f"EN drive {drive!r} is neither ramp nor current")
    ramp = header.ramp_s(slew, "rise")
    found, stop = cycles(ramp, period, drive)
    deck = decks.render("vco_en_charge.sp.j2", corner=corner.name, models=kit.models(corner.process).lines(), netlist=netlist_text,
                        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", vctrl=f"{vctrl:g}", load=f"{LOAD:g}", drive=drive,
                        cycles=[{name: printed(value) for name, value in cycle.items()} for cycle in found],
                        current=f"{CURRENT_A:g}", step=printed(STEP_S), stop=printed(stop))
    options = (("vdd", corner.vdd), ("drive", drive), ("ramp", ramp),
               ("cycles", tuple((cycle["rise_at"], cycle["fall_at"]) for cycle in found)))
    return Job(f"urchin_vco/{corner.name}/EN/capacitance/{drive}", deck, "urchin_ring.vco.pins:reduce_en", corner.temp, corner.vdd,
               options)


def reduce_en(reader, options):
    """EN capacitance of each cycle, rise and fall: charge over the swing of the ramp, or current times the time
    between the swing shares over their difference."""
    vdd = float(options["vdd"])
    time, en = (np.asarray(reader.get(name), dtype=float) for name in ("time", "v(en)"))
    rise, fall = [], []
    for rise_at, fall_at in options["cycles"]:
        rise_at, fall_at = float(rise_at), float(fall_at)
        if options["drive"] == "ramp":
            current = np.asarray(reader.get("i(ven)"), dtype=float)
            ramp = float(options["ramp"])
            rise.append(-measurements.integral(time, current, rise_at, rise_at + ramp + EN_SETTLE_S) / vdd)
            fall.append(measurements.integral(time, current, fall_at, fall_at + ramp + EN_SETTLE_S) / vdd)
            continue
        for edge, begin, found in (("rise", rise_at, rise), ("fall", fall_at, fall)):
            first, last = (LOWER_SHARE, UPPER_SHARE) if edge == "rise" else (UPPER_SHARE, LOWER_SHARE)
            start = enable.crossing_after(time, en, first * vdd, edge, begin)
            end = enable.crossing_after(time, en, last * vdd, edge, start) if start is not None else None
            if end is None:
                raise PinError(f"EN driven by {CURRENT_A:g} A never crosses {first:.0%} and {last:.0%} of the supply "
                               f"on its {edge} after {begin:.6g} s")
            found.append(CURRENT_A * (end - start) / ((UPPER_SHARE - LOWER_SHARE) * vdd))
    if not all(value > 0 for value in rise + fall):
        raise PinError(f"EN capacitance {rise} rising and {fall} falling is not all above zero")
    return {"rise_f": rise, "fall_f": fall}


reduce_en.version = 1


def en_capacitance(engine, corner, header, netlist_text, period, slew, drive="ramp"):
    """The largest EN capacitance over the cycles, rise and fall, and each cycle's."""
    result = engine.run([en_job(corner, header, netlist_text, period, slew, drive)])[0]
    if not result.ok:
        raise PinError(result.error)
    value = result.value
    return {"rise_f": max(value["rise_f"]), "fall_f": max(value["fall_f"]), "cycles": value, "seconds": result.seconds}
