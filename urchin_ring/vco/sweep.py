import dataclasses
import math

import numpy as np

from .. import paths
from ..simulation import corners, decks, kit, measurements, netlist
from ..simulation.engine import Job

BIAS_DEVICE = "@m.xdut.xbias_n.msky130_fd_pr__nfet_01v8[id]"
LOAD = 20e-15
REFERENCE_VCTRL = 0.9
STEPS_PER_PERIOD = 250
PROOF_LIMIT = 0.002
MAX_WINDOW_DOUBLINGS = 4
MAX_STEP_HALVINGS = 4
ENABLE_AT = 20e-12
ENABLE_RAMP = 50e-12

# the README's own step at 0.9 V (tran 1ps 10ns)
REFERENCE_STEP = 1e-12

# transient windows of the reference README, by control voltage
README_WINDOWS = {0.4: 100e-6, 0.5: 5e-6, 0.6: 500e-9, 0.7: 50e-9, 0.8: 20e-9, 0.9: 10e-9, 1.0: 5e-9,
                  1.1: 5e-9, 1.2: 5e-9, 1.3: 5e-9, 1.4: 5e-9, 1.5: 5e-9, 1.6: 5e-9}

CONTROL_SWEEP = tuple(round(0.4 + 0.1 * index, 2) for index in range(13))


class SweepError(Exception):
    pass


def readme_window(vctrl):
    nearest = min(README_WINDOWS, key=lambda known: (abs(known - vctrl), known))
    return README_WINDOWS[nearest]


def band(period):
    """Half-decade band of a period, and the step that serves the whole band."""
    index = math.floor(2 * math.log10(period))
    return index, 10 ** (index / 2) / STEPS_PER_PERIOD


def flat_netlist(folder=None):
    folder = folder or paths.BUILD / "netlist"
    return netlist.write_flat(folder / f"{netlist.MACRO}.spice")


def printed(seconds):
    """A time as the transient deck gives it to ngspice."""
    return f"{seconds:.6g}"


def tran_deck(corner, vctrl, window, max_step, netlist_path, load=LOAD):
    return decks.render("vco_tran.sp.j2", corner=corner.name, vctrl=f"{vctrl:g}", models=kit.models(corner.process).lines(),
                        netlist=str(netlist_path), temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", enable_at=ENABLE_AT,
                        enable_ramp=ENABLE_RAMP, load=f"{load:g}", print_step=printed(max_step), stop=printed(window),
                        max_step=printed(max_step))


def bias_deck(corner, netlist_path, start=0.4, stop=1.6, step=0.05, load=LOAD):
    return decks.render("vco_bias.sp.j2", corner=corner.name, models=kit.models(corner.process).lines(), netlist=str(netlist_path),
                        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", vctrl_start=f"{start:g}", vctrl_stop=f"{stop:g}",
                        vctrl_step=f"{step:g}", load=f"{load:g}")


def reduce_wave(reader, options):
    time = reader.get("time")
    out = reader.get("v(out)")
    supply = -reader.get("i(vpwr)")
    bias = reader.get(BIAS_DEVICE)
    vdd = float(options["vdd"])
    rises = measurements.crossings(time, out, vdd / 2, "rise")
    settled_from = rises[-2 * measurements.GROUP - 1] if len(rises) > 2 * measurements.GROUP else time[len(time) // 2]
    window = time >= settled_from
    charges, bias_charges = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        charges.append(measurements.integral(time, supply, start, stop))
        bias_charges.append(measurements.integral(time, bias, start, stop))
    return {"rise_times": [float(value) for value in rises], "swing": float(np.ptp(out[window])),
            "supply_charge": charges, "bias_charge": bias_charges, "samples": int(len(time))}


reduce_wave.version = 1


def reduce_bias(reader, options):
    return {"vctrl": [float(value) for value in reader.get("v(vctrl)")],
            "bias_current": [float(value) for value in reader.get(BIAS_DEVICE)]}


reduce_bias.version = 1


@dataclasses.dataclass
class Point:
    corner: corners.Corner
    vctrl: float
    predicted_period: float
    window: float
    max_step: float
    band: int
    window_doublings: int = 0
    step_halvings: int = 0
    settling: measurements.Settling | None = None
    wave: dict | None = None
    error: str | None = None
    seconds: float = 0.0
    runs: int = 0
    peak_rss_mb: float = 0.0

    @property
    def ok(self):
        return self.error is None and self.settling is not None and self.settling.settled

    def figures(self, vdd):
        periods = len(self.settling.periods)
        period_time = sum(self.settling.periods)
        supply = sum(self.wave["supply_charge"][-periods:]) / period_time
        bias = sum(self.wave["bias_charge"][-periods:]) / period_time
        return {"frequency_hz": self.settling.frequency, "bias_current_a": bias, "supply_current_a": supply, "power_w": supply * vdd}


def wave_job(point, netlist_path, max_step=None):
    corner, step = point.corner, max_step or point.max_step
    return Job(name=f"{corner.name} vctrl={point.vctrl:g} window={point.window:.3g} step={step:.3g}",
               deck=tran_deck(corner, point.vctrl, point.window, step, netlist_path), reduction="urchin_ring.vco.sweep:reduce_wave",
               temp=corner.temp, vdd=corner.vdd, options=(("vdd", corner.vdd),))


def judge_wave(wave, vdd):
    return measurements.judge(wave["rise_times"], wave["swing"], vdd)


def settle(engine, points, netlist_path, step_halvings=MAX_STEP_HALVINGS):
    """Run every point until it settles, doubling its window on drift and halving its step on scatter.
    A proof run passes step_halvings=0, because its step is the one being proved."""
    pending = [point for point in points if point.error is None and not point.ok]
    while pending:
        results = engine.run([wave_job(point, netlist_path) for point in pending])
        waiting = []
        for point, result in zip(pending, results):
            if not result.cached:
                point.runs += 1
                point.seconds += result.seconds
            point.peak_rss_mb = max(point.peak_rss_mb, result.peak_rss_mb or 0.0)
            if not result.ok:
                point.error = result.error
                continue
            try:
                point.wave, point.settling = result.value, judge_wave(result.value, point.corner.vdd)
            except measurements.MeasureError as error:
                point.error = f"{result.job.name}: {error}"
                continue
            if point.settling.settled:
                continue
            if point.settling.action == "window" and point.window_doublings < MAX_WINDOW_DOUBLINGS:
                point.window_doublings += 1
                point.window *= 2
                waiting.append(point)
            elif point.settling.action == "step" and point.step_halvings < step_halvings:
                point.step_halvings += 1
                point.max_step /= 2
                waiting.append(point)
            else:
                point.error = (f"not settled after {point.window_doublings} window doublings and {point.step_halvings} step halvings: "
                               f"{point.settling.reason}")
        pending = waiting
    return points


def plan(settings, predicted):
    points = []
    for corner, vctrl in settings:
        period = predicted[corner, vctrl]
        index, step = band(period)
        window = max(readme_window(vctrl), ENABLE_AT + ENABLE_RAMP + (measurements.MIN_PERIODS + 2 * measurements.GROUP) * period)
        points.append(Point(corner, vctrl, period, window, step, index))
    return points


def bias_currents(engine, corner, netlist_path):
    result = engine.run([Job(name=f"{corner.name} bias branch", deck=bias_deck(corner, netlist_path),
                             reduction="urchin_ring.vco.sweep:reduce_bias", temp=corner.temp, vdd=corner.vdd)])[0]
    if not result.ok:
        raise SweepError(result.error)
    return result.value


def bias_at(bias, vctrl):
    known_vctrl, known_current = np.asarray(bias["vctrl"]), np.asarray(bias["bias_current"])
    if np.any(known_current <= 0):
        raise SweepError("bias branch current is not positive over the sweep")
    return float(np.exp(np.interp(vctrl, known_vctrl, np.log(known_current))))


def predict_periods(settings, bias, reference, reference_period, reference_vctrl=REFERENCE_VCTRL):
    """Period scales with VPWR over the bias current, from one measured period.
    bias maps each corner to its bias branch run."""
    charge = reference_period * bias_at(bias[reference], reference_vctrl) / reference.vdd
    return {(corner, vctrl): charge * corner.vdd / bias_at(bias[corner], vctrl) for corner, vctrl in settings}


def reference_period(engine, corner, netlist_path, vctrl=REFERENCE_VCTRL):
    """The one period measured before any prediction exists, on the README's window and step."""
    point = Point(corner, vctrl, math.nan, readme_window(vctrl), REFERENCE_STEP, 0)
    settle(engine, [point], netlist_path)
    if not point.ok:
        raise SweepError(f"reference point at vctrl {vctrl:g} V: {point.error}")
    return float(np.mean(point.settling.periods))


def mean_period(point):
    return float(np.mean(point.settling.periods))


def fastest(points):
    return min(points, key=mean_period)


def slowest(points):
    return max(points, key=mean_period)


def group(point):
    return point.corner.name, point.band


def proof_run(point, step):
    """A fresh run of point at step, from the window the point settled in."""
    return dataclasses.replace(point, max_step=step, window_doublings=0, step_halvings=0, settling=None, wave=None, error=None,
                               seconds=0.0, runs=0, peak_rss_mb=0.0)


def prove_steps(engine, points, netlist_path):
    """Run the fastest and the slowest point of every band at the coarsest step of the band and at half of it, and
    compare the frequency. Every proof run settles as its point did, window doublings included, but keeps its step.
    Bands of different corners are proved apart."""
    proofs = []
    for key in sorted({group(point) for point in points if point.ok}):
        members = [point for point in points if point.ok and group(point) == key]
        step = max(point.max_step for point in members)
        chosen = [("fastest", fastest(members)), ("slowest", slowest(members))]
        if chosen[0][1] is chosen[1][1]:
            chosen = [("only", chosen[0][1])]
        for role, point in chosen:
            coarse = point if math.isclose(point.max_step, step, rel_tol=1e-9) else proof_run(point, step)
            proofs.append((role, point, step, coarse, proof_run(point, step / 2)))

    runs = [run for _, point, _, coarse, halved in proofs for run in (coarse, halved) if run is not point]
    settle(engine, runs, netlist_path, step_halvings=0)
    return [proof_entry(point, step, coarse, halved, role) for role, point, step, coarse, halved in proofs]


def proof_entry(point, step, coarse, halved, role="fastest"):
    """coarse is the point itself when it settled at the band's step, else a proof run at that step; halved is the
    proof run at half of it. retry marks a failure that a finer step may cure."""
    extra = [run for run in (coarse, halved) if run is not point]
    entry = {"corner": point.corner.name, "vdd": point.corner.vdd, "band": point.band, "vctrl": point.vctrl, "role": role,
             "max_step_s": step, "ok": False, "retry": False, "runs": sum(run.runs for run in extra),
             "seconds": round(sum(run.seconds for run in extra), 2),
             "window_doublings": sum(run.window_doublings for run in extra), "window_s": halved.window}
    for run, at in ((coarse, step), (halved, step / 2)):
        if run.settling is None:
            entry["error"] = f"proof run at a {at:.3g} s step failed: {run.error}"
            return entry
    if not coarse.ok:
        entry.update(retry=True, error=f"not settled at a {step:.3g} s step: {coarse.settling.reason}")
        return entry
    if not halved.ok:
        # scatter at the half step calls for a finer step, as it would for a point; drift after the last doubling does not
        entry.update(retry=halved.settling.action == "step", error=f"not settled at a {step / 2:.3g} s step: {halved.settling.reason}")
        return entry

    difference = abs(halved.settling.frequency - coarse.settling.frequency) / coarse.settling.frequency
    entry |= {"frequency_hz": coarse.settling.frequency, "halved_frequency_hz": halved.settling.frequency,
              "difference": difference, "ok": difference <= PROOF_LIMIT}
    if not entry["ok"]:
        entry.update(retry=True, error=f"halving the step moves frequency by {difference:.3%}, over {PROOF_LIMIT:.1%}")
    return entry


def band_verdicts(entries):
    """Entries of one round by band. A band is retried when some proof asks for a finer step and none failed for good."""
    bands = {}
    for entry in entries:
        bands.setdefault((entry["corner"], entry["band"]), []).append(entry)
    retried = {key: band[0]["max_step_s"] for key, band in bands.items()
               if any(entry["retry"] for entry in band) and all(entry["ok"] or entry["retry"] for entry in band)}
    return bands, retried


def sweep(engine, settings, netlist_path=None, reference=corners.NOMINAL):
    """settings are (corner, vctrl) pairs. One bias branch run for each corner and one measured period at the
    reference corner give every predicted period."""
    netlist_path = netlist_path or flat_netlist()
    settings = list(dict.fromkeys(settings))
    bias = {corner: bias_currents(engine, corner, netlist_path) for corner in dict.fromkeys([reference, *(corner for corner, _ in settings)])}
    period = reference_period(engine, reference, netlist_path)
    points = plan(settings, predict_periods(settings, bias, reference, period))
    settle(engine, points, netlist_path)

    # proof of every band, halving the coarsest step on failure
    proofs, latest = [], {}
    pending = points
    for halvings in range(MAX_STEP_HALVINGS + 1):
        entries = prove_steps(engine, pending, netlist_path)
        proofs += entries
        bands, retried = band_verdicts(entries)
        latest |= bands
        if not retried or halvings == MAX_STEP_HALVINGS:
            break
        for point in points:
            step = retried.get(group(point))
            if point.ok and step is not None and math.isclose(point.max_step, step, rel_tol=1e-9):
                point.max_step /= 2
                point.settling = point.wave = None
        settle(engine, points, netlist_path)
        pending = [point for point in points if group(point) in retried]

    # no passing proof, no figures
    for point in points:
        if not point.ok:
            continue
        band = latest.get(group(point))
        failed = [entry for entry in band or [] if not entry["ok"]]
        if band is None:
            point.error = f"step of band {point.band} at {point.corner.name} not proven: no proof ran"
        elif failed:
            point.error = f"step of band {point.band} at {point.corner.name} not proven: {failed[0]['error']}"
    return {"bias": bias, "reference_period_s": period, "points": points, "proofs": proofs}
