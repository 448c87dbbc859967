#!/usr/bin/env python3
"""Logic bench: moorclock_ctrl through d_cosim, with its search and lock loops closed around the model."""

import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moorclock import measure, model, rtl, spice  # noqa: E402

CELLS = ["bias", "pfd", "cp", "lpf", "vco", "vco_regulator", "div4", "div456", "outmux", "outbuf"]

PERIOD = model.PERIOD
NS = 1e-9
RELEASE = model.RESET_RELEASE
TARGET = model.WINDOW
NSEL = {16: 0, 20: 1, 24: 2}

# CTRL bits
ENABLE = 0x01
AUTO_RELOCK = 0x10
MANUAL_BAND = 0x20
CTRL, BAND, STATUS, CLEAR = 0, 1, 2, 3
LOCK_LOST_BIT = 0x10

# Each search count is off by less than one, so two codes whose true distances
# from 64 differ by less than two counts may be read in either order.
COUNT_SLACK = 2.0
VMID_LIMIT = 5e-3
RUNT = 70e-12
BYPASS_TIMEOUT = 16
SWITCH_CYCLES = 2

# The detector flags the reference on the fifth fb edge after its last edge,
# counting fb falling edges after a rising reference edge and rising ones after
# a falling edge. Hold therefore rises more than 4 and at most 5 of those fb
# cycles after the last reference edge, and the bound adds one cycle of margin.
LOST_EDGES = 5
HOLD_CYCLES = LOST_EDGES + 1
# A reference half cycle must hold five fb edges of one kind to set the flag,
# so a ring below 8 times the reference at the divider output never does.
QUIET_RATIO = 2 * (LOST_EDGES - 1)

# run lengths, in reference cycles
COLD_CYCLES = 900
AFTER_LOCK = 100
RESTART_CYCLES = 800
DRIFT_RAMP = 500
DRIFT_WATCH = 800
DRIFT_FAST = 0.01
PARKED_CYCLES = 300
REF_GAP = 100
MISSED_EDGES = 3
GAP_WATCH = 400
STOP_WATCH = 60
TOO_SLOW_MARGIN = 0.10
RESTART_ORDER_CYCLES = BYPASS_TIMEOUT + 4
LOCK_LOSS_CYCLES = 400


class CheckError(ValueError):
    pass


# ---- waveform measures

def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise CheckError("a trace needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise CheckError("a trace holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise CheckError("time runs backwards")
    return t, v


def _window(t, start, stop):
    if not stop >= start:
        raise CheckError(f"window [{start}, {stop}] is empty")
    if start < t[0] or stop > t[-1]:
        raise CheckError(f"window [{start:.4g}, {stop:.4g}] s lies outside the record")


def first_level(t, v, level, start, stop, high=True):
    """First time in [start, stop] at which v is above `level` (below it when high is False), or None."""
    t, v = _trace(t, v)
    _window(t, start, stop)
    if (np.interp(start, t, v) > level) == high:
        return float(start)
    edges = measure.crossings(t, v, level, "rise" if high else "fall")
    edges = edges[(edges > start) & (edges <= stop)]
    return float(edges[0]) if edges.size else None


def first_edge(t, v, level, edge, start, stop=None):
    """First crossing of `level` of the given kind in (start, stop], or None."""
    t, v = _trace(t, v)
    stop = t[-1] if stop is None else stop
    _window(t, max(start, t[0]), stop)
    edges = measure.crossings(t, v, level, edge)
    edges = edges[(edges > start) & (edges <= stop)]
    return float(edges[0]) if edges.size else None


def shortest_pulse(t, v, level, start, stop):
    """Shortest whole high or low pulse between crossings of `level` inside [start, stop]."""
    t, v = _trace(t, v)
    _window(t, start, stop)
    edges = measure.crossings(t, v, level, "both")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise CheckError("no whole pulse in the window")
    return float(np.min(np.diff(edges)))


def order_failures(events, slack=1e-12):
    """Messages for events that are missing or that come more than `slack` before the one listed ahead of them."""
    failures = [f"{name} never happened" for name, time in events if time is None]
    known = [(name, time) for name, time in events if time is not None]
    for (name_a, time_a), (name_b, time_b) in zip(known, known[1:]):
        if time_b < time_a - slack:
            failures.append(f"{name_b} at {time_b * 1e9:.3f} ns came before {name_a} at {time_a * 1e9:.3f} ns")
    return failures


def edge_index(edges, time):
    """Position of `time` among rising `edges`: the edges at or before it plus the fraction of the gap it is in."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise CheckError("edges must be two or more finite times in rising order")
    if not edges[0] <= time <= edges[-1]:
        raise CheckError(f"{time:.4g} s lies outside the edges")
    k = min(int(np.searchsorted(edges, time, side="right")) - 1, edges.size - 2)
    return k + (time - edges[k]) / (edges[k + 1] - edges[k])


def cycles_between(edges, start, stop):
    """Cycles of a clock, given by its edges, from `start` to `stop`, each cycle its own length."""
    return edge_index(edges, stop) - edge_index(edges, start)


def search_trials(counts):
    """Codes the band search counts, in order, for the given counts at vmid, its last neighbour included."""
    counts = np.asarray(counts, dtype=float)
    if counts.shape != (16,) or not np.all(np.isfinite(counts)):
        raise CheckError("the search needs one finite count for each of the 16 codes")
    code = 8
    trials = []
    for bit in (3, 2, 1, 0):
        trials.append(code)
        fast = counts[code] > TARGET
        if bit:
            code = (code if fast else code & ~(1 << bit)) | (1 << (bit - 1))
    if not (fast and code == 15):
        trials.append(code + 1 if fast else code - 1)
    return trials


def edge_ratio(edges_a, edges_b, start, stop):
    """Rising edges of a over those of b inside [start, stop)."""
    edges_a = np.asarray(edges_a, dtype=float)
    edges_b = np.asarray(edges_b, dtype=float)
    count_b = np.count_nonzero((edges_b >= start) & (edges_b < stop))
    if count_b < 2:
        raise CheckError("fewer than two reference edges in the window")
    return np.count_nonzero((edges_a >= start) & (edges_a < stop)) / count_b


# ---- band map and scales

def expected_counts(params, n, scale=1.0):
    """Search counts of every code at vmid, with the model's frequency scale."""
    return [scale * model.search_count(params, code, n * model.FREF) for code in range(16)]


def kept_codes(counts, slack=COUNT_SLACK):
    """Codes whose count is within `slack` of the best distance from 64."""
    counts = np.asarray(counts, dtype=float)
    if counts.ndim != 1 or counts.size == 0 or not np.all(np.isfinite(counts)):
        raise CheckError("counts must be a non-empty list of finite numbers")
    distance = np.abs(counts - TARGET)
    return [int(code) for code in np.nonzero(distance <= distance.min() + slack)[0]]


def straddle(counts):
    """The code c with count(c) at or above 64 and count(c + 1) below it."""
    counts = np.asarray(counts, dtype=float)
    for code in range(counts.size - 1):
        if counts[code] >= TARGET > counts[code + 1]:
            return code
    raise CheckError("no two adjacent codes straddle 64 counts")


def half_step_scales(counts):
    """Frequency scales that shift the map by half the band step around 64, up and down."""
    code = straddle(counts)
    step = counts[code] / counts[code + 1] - 1.0
    return 1.0 + step / 2, 1.0 - step / 2


def midway_scale(counts):
    """Frequency scale that puts 64 counts midway between the two codes around it."""
    code = straddle(counts)
    return 2 * TARGET / (counts[code] + counts[code + 1]), code


def drift_scale(params, code, n, fast=DRIFT_FAST):
    """Frequency scale at which a band is `fast` above the target even at its slowest vctrl."""
    slowest = min(params.band_map[code])
    if not slowest > 0:
        raise CheckError(f"band {code} has no positive frequency")
    return (1.0 + fast) * n * model.FREF / slowest


def too_slow_scale(params, n, margin=TOO_SLOW_MARGIN):
    """Frequency scale at which the fastest point of the map is `margin` below the target."""
    return (1.0 - margin) * n * model.FREF / max(max(row) for row in params.band_map)


# ---- sources

def edge_wave(edges, vdd, ramp=model.REF_EDGE):
    """PWL of a logic level that starts low and takes each (time, level) of `edges` at the middle of a ramp."""
    points = [(0.0, 0.0)]
    level = 0
    for time, new in edges:
        if new == level:
            raise CheckError(f"the edge at {time} s does not change the level")
        if time - ramp / 2 <= points[-1][0]:
            raise CheckError(f"the edge at {time} s overlaps the one before it")
        points += [(time - ramp / 2, vdd * level), (time + ramp / 2, vdd * new)]
        level = new
    return model.pwl(points)


def clock_edges(first, stop, period=PERIOD):
    """(time, level) of a clock's edges from a rising edge at `first`, the last edge before `stop`."""
    # Edges closer to `stop` than this are taken as landing on it, so rounding never adds one.
    guard = 1e-6 * period
    edges = []
    k = 0
    while first + k * period < stop - guard:
        rise = first + k * period
        edges.append((rise, 1))
        if rise + period / 2 < stop - guard:
            edges.append((rise + period / 2, 0))
        k += 1
    return edges


def register_port(vdd, writes=(), reads=(), period=PERIOD):
    """Register port sources for (time, addr, data) writes on reference edges and (start, stop, addr) reads.

    A write holds its address, data and reg_we for one period around its
    edge. A read only sets the address. Between them reg_addr shows STATUS.
    """
    spans = [(time - period / 2, time + period / 2, addr, 1, data) for time, addr, data in writes]
    spans += [(start, stop, addr, 0, 0) for start, stop, addr in reads]
    spans.sort()
    changes = {name: [] for name in ("reg_we", "reg_addr2", "reg_addr1", "reg_addr0")
               + tuple(f"reg_wdata{bit}" for bit in range(8))}
    idle = {name: 0 for name in changes}
    for bit in range(3):
        idle[f"reg_addr{bit}"] = (STATUS >> bit) & 1
    last = -1.0
    for start, stop, addr, we, data in spans:
        if start <= last:
            raise CheckError("register accesses overlap")
        if stop <= start + model.CONTROL_EDGE:
            raise CheckError("a register access is too short")
        levels = {"reg_we": we} | {f"reg_addr{bit}": (addr >> bit) & 1 for bit in range(3)}
        levels |= {f"reg_wdata{bit}": (data >> bit) & 1 for bit in range(8)}
        for name, level in levels.items():
            if level != idle[name]:
                changes[name] += [(start, vdd * level), (stop, vdd * idle[name])]
        last = stop + model.CONTROL_EDGE
    return {name: model.pwl(model.steps(vdd * idle[name], changes[name])) for name in changes}


def on_edge(time):
    """The reference rising edge at or after `time`."""
    return float(model.ref_edge_after(time))


# ---- runs

@dataclasses.dataclass
class Case:
    name: str
    group: str
    failures: list = dataclasses.field(default_factory=list)

    def check(self, ok, message):
        if not ok:
            self.failures.append(message)
        return bool(ok)


class Trace:
    """One model run with the level, edge and register queries the cases need."""

    def __init__(self, out, vdd):
        self.out = out
        self.vdd = vdd
        self.t = out["time"]
        self.end = float(self.t[-1])
        self.ref = model.rising_edges(self.t, out["v(ref)"], vdd)
        self.fb = model.rising_edges(self.t, out["v(fb)"], vdd)

    def wave(self, name):
        return self.out[name] if name in model.STATUS_BITS else self.out[f"v({name})"]

    def level(self, name, time):
        return int(model.levels(self.t, self.wave(name), self.vdd, [time])[0])

    def rise(self, name, after=0.0, before=None):
        return first_edge(self.t, self.wave(name), self.vdd / 2, "rise", after, before)

    def fall(self, name, after=0.0, before=None):
        return first_edge(self.t, self.wave(name), self.vdd / 2, "fall", after, before)

    def edges(self, name, edge="both", after=0.0):
        times = measure.crossings(self.t, self.wave(name), self.vdd / 2, edge)
        return times[times > after]

    def first_high(self, name, start, stop=None):
        return first_level(self.t, self.wave(name), self.vdd / 2, start, self.end if stop is None else stop)

    def first_low(self, name, start, stop=None):
        return first_level(self.t, self.wave(name), self.vdd / 2, start, self.end if stop is None else stop,
                           high=False)

    def band(self, time):
        return model.band_at(self.out, self.vdd, time)

    def nsel(self, time):
        return 2 * self.level("nsel1", time) + self.level("nsel0", time)

    def read(self, time):
        return sum(self.level(f"reg_rdata{bit}", time) << bit for bit in range(8))

    def fb_period(self, time, cycles=16):
        before = self.fb[self.fb <= time]
        if before.size < cycles + 1:
            raise CheckError(f"fewer than {cycles + 1} fb edges before {time:.4g} s")
        return float((before[-1] - before[-cycles - 1]) / cycles)

    def settled(self, time):
        errors = measure.phase_errors(self.ref, self.fb)
        return model.settled_at(self.ref, self.fb, errors, time)


class Bench:
    def __init__(self, ctx, params):
        self.ctx = ctx
        self.params = params
        self.vdd = params.vdd
        self.cases = []
        self.tolerance, self.wait = model.logic_build()
        self.lock_times = {}
        self.locked_bands = {}
        self.hold_latencies = {}
        self.fb_ratios = None

    def simulate(self, name, tstop, n, writes=(), reads=(), sources=None, output=False):
        merged = register_port(self.vdd, writes, reads)
        merged.update(sources or {})
        out = model.run(self.ctx, self.params, name, tstop, n=n, logic=True, sources=merged, output=output,
                        initial={"vctrl": 0.0, "zero": 0.0, "age": 0.0}, saves=["v(byp)"])
        return Trace(out, self.vdd)

    def case(self, name, group):
        case = Case(name, group)
        self.cases.append(case)
        return case

    def guarded(self, case, checks, *args):
        """Run a case's checks; a check that cannot be evaluated counts as failed."""
        try:
            checks(case, *args)
        except ValueError as error:
            case.failures.append(f"check could not be evaluated: {error}")

    # ---- shared checks

    def monitors(self, case, run, ref_stop=None):
        """Rules that hold through every run."""
        # After a bypass timeout pd and the rstb fall leave on the same clock edge.
        for time in run.edges("pd", "rise", RELEASE):
            case.check(run.level("on_byp", time) or not run.level("rstb", time + 0.1 * NS),
                       f"pd rose at {time / NS:.2f} ns while the ring drove the output")
        changes = sorted(set(np.concatenate([run.edges(f"band{bit}", after=RELEASE) for bit in range(4)])))
        for time in changes:
            before = max(time - PERIOD / 4, 0.0)
            case.check(run.level("preset", before) and run.level("hold", before),
                       f"band moved at {time / NS:.2f} ns without preset and hold")
        for time in run.edges("sel", "fall", RELEASE):
            case.check(run.level("locked", time), f"the output moved to the ring at {time / NS:.2f} ns while unlocked")
        lost = run.rise("ref_lost", RELEASE)
        if lost is not None:
            case.check(ref_stop is not None and lost > ref_stop,
                       f"ref_lost rose at {lost / NS:.2f} ns while the reference ran")

    def search_checks(self, case, run, start, n, scale=1.0):
        """A search from `start` keeps the nearest code, locks, settles and moves the output to the ring.

        Returns the lock time, or None.
        """
        end = run.end
        counts = expected_counts(self.params, n, scale)
        allowed = kept_codes(counts)
        done = run.rise("cal_done", start, end)
        lock = run.rise("locked", start, end)
        case.check(done is not None, f"cal_done never rose after {start / NS:.1f} ns")
        case.check(run.first_high("cal_fail", start, end) is None, "cal_fail was set")
        if not case.check(lock is not None, f"locked never rose after {start / NS:.1f} ns"):
            return None
        band = run.band(lock)
        case.check(band in allowed, f"kept band {band} (count {counts[band]:.1f}) where the nearest to 64 is "
                   f"{allowed} ({', '.join(f'{counts[code]:.1f}' for code in allowed)})")
        case.check(run.nsel(lock) == NSEL[n], f"nsel reads {run.nsel(lock)} at lock, not {NSEL[n]}")
        settled, worst, count = run.settled(lock)
        case.check(settled, f"locked rose at {lock / NS:.1f} ns before the loop settled (worst phase error "
                   f"{worst / model.PS:.1f} ps, {count} fb edges in {model.SETTLED_CYCLES} cycles)")
        release = run.fall("preset", start, end)
        case.check(release is not None and done is not None and abs(release - done) <= 1.5 * PERIOD,
                   "preset was not released with cal_done")
        if release is not None:
            case.check(run.first_low("preset", start + 2 * PERIOD, release - PERIOD / 2) is None,
                       "preset fell during the search")
            case.check(run.first_low("hold", start + 2 * PERIOD, release - PERIOD / 2) is None,
                       "hold fell during the search")
        ring = run.fall("sel", lock, end)
        case.check(ring is not None and ring - lock <= 2 * PERIOD,
                   "the output did not move to the ring within two cycles of lock")
        if ring is not None:
            case.check(run.first_high("sel", ring + PERIOD, end) is None, "sel rose again while locked")
            case.check(run.first_high("on_byp", min(ring + 4 * PERIOD, end), end) is None,
                       "on_byp was high after the move to the ring")
        return lock

    def vmid_check(self, case, run, start):
        """vctrl sits at vmid when the first search window opens."""
        pd = run.fall("pd", start)
        if not case.check(pd is not None, "pd never fell"):
            return
        window = pd + (self.wait + 8) * PERIOD
        if window > run.end:
            case.failures.append("the run ended before the first search window")
            return
        vctrl = float(np.interp(window, run.t, run.out["v(vctrl)"]))
        case.check(abs(vctrl - self.params.vmid()) <= VMID_LIMIT,
                   f"vctrl was {vctrl:.4f} V at the first search window, {self.params.vmid():.4f} V at vmid")

    def stays_locked(self, case, run, lock):
        drop = run.first_low("locked", lock + PERIOD)
        case.check(drop is None, f"locked fell at {drop / NS if drop else 0:.1f} ns with nothing changed")
        case.check(run.first_high("lock_lost", lock) is None, "lock_lost was set with nothing changed")

    def start_writes(self, n):
        """The CTRL write that selects N on the first edge after reset release (none for N = 16)."""
        if n == 16:
            return []
        return [(on_edge(RELEASE + PERIOD / 2), CTRL, ENABLE | (NSEL[n] << 1))]

    def locked_at(self, n):
        """Time for an event on a locked loop at N, from the cold start at that N."""
        lock = self.lock_times.get(n)
        return on_edge((lock if lock is not None else RELEASE + 700 * PERIOD) + AFTER_LOCK * PERIOD)

    # ---- cases

    def cold_start(self, n):
        case = self.case(f"cold_start_n{n}", "cold_start")
        run = self.simulate(case.name, RELEASE + COLD_CYCLES * PERIOD, n, self.start_writes(n))

        def checks(case):
            self.monitors(case, run)
            self.vmid_check(case, run, RELEASE)
            lock = self.search_checks(case, run, RELEASE, n)
            if lock is not None:
                self.lock_times[n] = lock
                self.locked_bands[n] = run.band(lock)
                self.stays_locked(case, run, lock)
                print(f"note: {case.name}: locked {(lock - RELEASE) / PERIOD:.0f} cycles after reset release, "
                      f"band {run.band(lock)}", flush=True)
        self.guarded(case, checks)

    def scaled_start(self, name, group, n, scale):
        case = self.case(name, group)
        run = self.simulate(name, RELEASE + COLD_CYCLES * PERIOD, n, self.start_writes(n),
                            sources={"fscale": f"{scale:.9g}"})

        def checks(case):
            self.monitors(case, run)
            lock = self.search_checks(case, run, RELEASE, n, scale)
            if lock is not None:
                self.stays_locked(case, run, lock)
                print(f"note: {name}: scale {scale:.4f}, band {run.band(lock)}, locked "
                      f"{(lock - RELEASE) / PERIOD:.0f} cycles after reset release", flush=True)
        self.guarded(case, checks)

    def shifted(self, n):
        up, down = half_step_scales(expected_counts(self.params, n))
        self.scaled_start(f"shifted_up_n{n}", "shifted", n, up)
        self.scaled_start(f"shifted_down_n{n}", "shifted", n, down)

    def midway(self, n):
        scale, code = midway_scale(expected_counts(self.params, n))
        print(f"note: midway_n{n}: 64 counts midway between bands {code} and {code + 1}", flush=True)
        self.scaled_start(f"midway_n{n}", "midway", n, scale)

    def never_calibrates(self, name, group, n, scale):
        case = self.case(name, group)
        run = self.simulate(name, RELEASE + 750 * PERIOD, n, self.start_writes(n),
                            sources={"fscale": f"{scale:.9g}"})

        def checks(case):
            self.monitors(case, run)
            done = run.rise("cal_done", RELEASE)
            case.check(done is not None, "cal_done never rose")
            failed = run.rise("cal_fail", RELEASE)
            case.check(failed is not None, "cal_fail was never set")
            case.check(run.first_high("locked", RELEASE) is None, "locked read 1")
            case.check(run.first_low("sel", RELEASE) is None, "the output left the bypass clock")
            case.check(run.first_low("on_byp", RELEASE) is None, "on_byp did not stay high")
            case.check(run.first_low("preset", RELEASE + 2 * PERIOD) is None, "preset was released")
            case.check(run.first_low("hold", RELEASE + 2 * PERIOD) is None, "hold was released")
            if done is not None:
                allowed = kept_codes(expected_counts(self.params, n, scale))
                band = run.band(done + PERIOD)
                case.check(band in allowed, f"kept band {band}, where the nearest to 64 is {allowed}")
                case.check(failed is not None and abs(failed - done) <= PERIOD / 2,
                           "cal_fail and cal_done did not rise together")
        self.guarded(case, checks)

    def drift(self, n):
        case = self.case(f"drift_n{n}", "drift")
        ramp_start = self.locked_at(n)
        ramp_end = ramp_start + DRIFT_RAMP * PERIOD
        tstop = ramp_end + DRIFT_WATCH * PERIOD
        band = self.kept_band(n)
        scale = drift_scale(self.params, band, n)
        fscale = model.pwl([(0.0, 1.0), (ramp_start, 1.0), (ramp_end, scale)])
        run = self.simulate(case.name, tstop, n, self.start_writes(n), sources={"fscale": fscale})

        def checks(case):
            self.monitors(case, run)
            case.check(run.level("locked", ramp_start), "the loop was not locked when the ramp began")
            case.check(run.band(ramp_start) == band, f"band {run.band(ramp_start)} at the ramp, not {band}")
            ratio = edge_ratio(run.fb, run.ref, ramp_end + 200 * PERIOD, tstop)
            case.check(ratio - 1 >= 0.8 * DRIFT_FAST,
                       f"fb ran only {100 * (ratio - 1):.2f} % fast after the ramp, so the case is not met")
            drop = run.first_low("locked", ramp_start)
            if case.check(drop is not None, "locked never fell with the ring 1 % fast"):
                case.check(drop <= ramp_end + LOCK_LOSS_CYCLES * PERIOD,
                           f"locked fell only {(drop - ramp_end) / PERIOD:.0f} cycles after the ramp")
                again = run.first_high("locked", drop + PERIOD)
                case.check(again is None, f"locked read 1 again at {again / NS if again else 0:.1f} ns")
                set_at = run.first_high("lock_lost", ramp_start)
                case.check(set_at is not None and run.first_low("lock_lost", set_at) is None,
                           "lock_lost was not set and held")
                print(f"note: {case.name}: band {band}, scale ramped to {scale:.4f}, fb {100 * (ratio - 1):.2f} % "
                      f"fast, locked fell {(drop - ramp_end) / PERIOD:.0f} cycles after the ramp ended", flush=True)
        self.guarded(case, checks)

    def drift_from_start(self, n):
        """A manual band that is 1 % fast even at its slowest point never reads locked."""
        case = self.case(f"drift_start_n{n}", "drift")
        band = self.kept_band(n)
        scale = drift_scale(self.params, band, n)
        first = on_edge(RELEASE + PERIOD / 2)
        writes = [(first, CTRL, ENABLE | (NSEL[n] << 1) | MANUAL_BAND), (first + 2 * PERIOD, BAND, band)]
        tstop = RELEASE + (self.wait + 40 + DRIFT_WATCH) * PERIOD
        run = self.simulate(case.name, tstop, n, writes, sources={"fscale": f"{scale:.9g}"})

        def checks(case):
            self.monitors(case, run)
            release = run.fall("preset", first)
            if case.check(release is not None, "preset was never released in manual mode"):
                case.check(run.band(release + PERIOD) == band,
                           f"band {run.band(release + PERIOD)}, not the written {band}")
                locked = run.first_high("locked", release)
                case.check(locked is None,
                           f"locked read 1 at {locked / NS if locked else 0:.1f} ns with the ring 1 % fast")
                ratio = edge_ratio(run.fb, run.ref, release + 300 * PERIOD, tstop)
                case.check(ratio - 1 >= 0.8 * DRIFT_FAST, f"fb ran only {100 * (ratio - 1):.2f} % fast")
        self.guarded(case, checks)

    def kept_band(self, n):
        allowed = kept_codes(expected_counts(self.params, n))
        return self.locked_bands.get(n, allowed[0])

    def nsel_locked(self, n_from, n_to):
        case = self.case(f"nsel_write_locked_n{n_from}_n{n_to}", "nsel_write")
        write = self.locked_at(n_from)
        writes = self.start_writes(n_from) + [(write, CTRL, ENABLE | (NSEL[n_to] << 1))]
        run = self.simulate(case.name, write + RESTART_CYCLES * PERIOD, n_to, writes)

        def checks(case):
            self.monitors(case, run)
            case.check(run.level("locked", write - PERIOD), "the loop was not locked before the write")
            self.restart_checks(case, run, write, n_from, n_to, True)
        self.guarded(case, checks)

    def nsel_searching(self, n_from, n_to):
        case = self.case(f"nsel_write_search_n{n_from}_n{n_to}", "nsel_write")
        write = on_edge(RELEASE + (self.wait + 150) * PERIOD)
        writes = self.start_writes(n_from) + [(write, CTRL, ENABLE | (NSEL[n_to] << 1))]
        run = self.simulate(case.name, write + RESTART_CYCLES * PERIOD, n_to, writes)

        def checks(case):
            self.monitors(case, run)
            case.check(run.level("preset", write - PERIOD) and run.first_high("cal_done", RELEASE, write) is None,
                       "the write did not land during the search")
            self.restart_checks(case, run, write, n_from, n_to, False)
        self.guarded(case, checks)

    def restart_checks(self, case, run, write, n_from, n_to, was_locked, bypass=True):
        """After a write of nsel: bypass first, then nsel, a full search and lock at the new N."""
        if was_locked:
            sel = run.rise("sel", write - PERIOD)
            case.check(sel is not None and sel - write <= SWITCH_CYCLES * PERIOD,
                       "sel did not rise within two cycles of the write")
            drop = run.fall("locked", write - PERIOD)
            case.check(drop is not None and drop - write <= SWITCH_CYCLES * PERIOD,
                       "locked did not fall within two cycles of the write")
        else:
            sel = write
            case.check(run.first_low("sel", RELEASE, write + 10 * PERIOD) is None, "sel fell during the search")
        change = None
        for time in sorted(set(run.edges("nsel1", after=write)) | set(run.edges("nsel0", after=write))):
            change = time
            break
        case.check(change is None or run.nsel(change + PERIOD / 2) == NSEL[n_to],
                   f"nsel changed to {run.nsel(change + PERIOD / 2) if change else '?'}, not {NSEL[n_to]}")
        if bypass:
            on = run.first_high("on_byp", sel if sel is not None else write)
            for failure in order_failures([("the write", write), ("sel rising", sel), ("on_byp", on),
                                           ("the nsel change", change)]):
                case.failures.append(failure)
        else:
            rstb = run.fall("rstb", write)
            for failure in order_failures([("the write", write), ("sel rising", sel), ("rstb falling", rstb),
                                           ("the nsel change", change)]):
                case.failures.append(failure)
        if change is not None:
            case.check(change - write <= RESTART_ORDER_CYCLES * PERIOD,
                       f"nsel changed {(change - write) / PERIOD:.0f} cycles after the write")
            case.check(run.band(change + 2 * PERIOD) == 8, "the search did not restart from code 8")
            case.check(run.first_high("cal_done", write + 2 * PERIOD, change) is None,
                       "cal_done was set between the write and the new search")
            self.search_checks(case, run, change, n_to)

    def bypass_stopped_start(self, n):
        case = self.case(f"bypass_stopped_start_n{n}", "bypass_stopped")
        run = self.simulate(case.name, RELEASE + 850 * PERIOD, n, self.start_writes(n),
                            sources={"byp": "0"}, output=True)

        def checks(case):
            self.monitors(case, run)
            case.check(run.rise("on_byp", 0.0) is None, "on_byp rose with the bypass clock stopped")
            start = on_edge(RELEASE)
            low = run.fall("rstb", RELEASE)
            if case.check(low is not None, "rstb never fell with the bypass clock stopped"):
                cycles = (low - start) / PERIOD
                case.check(BYPASS_TIMEOUT - 1 <= cycles <= BYPASS_TIMEOUT + 4,
                           f"rstb fell {cycles:.1f} cycles after reset release, not after the 16-cycle timeout")
                pd = run.fall("pd", RELEASE)
                case.check(pd is not None and pd >= low - PERIOD / 2, "pd fell before the timeout")
            lock = self.search_checks(case, run, RELEASE, n)
            self.output_checks(case, run, low, lock, n, quiet=RELEASE)
        self.guarded(case, checks)

    def output_checks(self, case, run, parked, lock, n, quiet=None):
        """clk_out parked low from `quiet` (the rstb fall by default), no runt, and the ring on it after lock."""
        if parked is not None:
            ring = run.fall("sel", parked)
            stop = ring if ring is not None else run.end
            high = run.first_high("clk_out", parked if quiet is None else quiet, stop)
            case.check(high is None, f"clk_out rose at {high / NS if high else 0:.2f} ns while parked")
            case.check(run.level("rstb", stop - PERIOD) == 0, "rstb rose before the move to the ring")
        width = shortest_pulse(run.t, run.wave("clk_out"), self.vdd / 2, RELEASE, run.end)
        case.check(width >= RUNT, f"clk_out had a {width / model.PS:.1f} ps pulse")
        if lock is not None:
            start = lock + 40 * PERIOD
            if start < run.end - 10 * PERIOD:
                out_edges = run.edges("clk_out", "rise", start)
                ratio = edge_ratio(out_edges, run.ref, start, run.end - PERIOD)
                case.check(abs(ratio - n) < 0.5, f"clk_out gave {ratio:.2f} edges a reference cycle, not {n}")
                case.check(run.level("rstb", start), "rstb stayed low on the ring")
        return width

    def bypass_stopped_write(self, n_from, n_to):
        case = self.case(f"bypass_stopped_write_n{n_from}_n{n_to}", "bypass_stopped")
        write = self.locked_at(n_from)
        byp_stop = write - 20 * PERIOD
        byp = edge_wave(clock_edges(model.BYPASS_PERIOD / 2, byp_stop, model.BYPASS_PERIOD), self.vdd,
                        model.CONTROL_EDGE)
        writes = self.start_writes(n_from) + [(write, CTRL, ENABLE | (NSEL[n_to] << 1))]
        run = self.simulate(case.name, write + RESTART_CYCLES * PERIOD, n_to, writes, sources={"byp": byp},
                            output=True)

        def checks(case):
            self.monitors(case, run)
            case.check(run.level("locked", write - PERIOD), "the loop was not locked before the write")
            case.check(run.first_high("on_byp", write) is None, "on_byp rose with the bypass clock stopped")
            low = run.fall("rstb", write)
            if case.check(low is not None, "rstb never fell with the bypass clock stopped"):
                cycles = (low - write) / PERIOD
                case.check(BYPASS_TIMEOUT - 1 <= cycles <= BYPASS_TIMEOUT + 4,
                           f"rstb fell {cycles:.1f} cycles after the write, not after the 16-cycle timeout")
            self.restart_checks(case, run, write, n_from, n_to, True, bypass=False)
            lock = run.rise("locked", write + PERIOD)
            self.output_checks(case, run, low, lock, n_to)
        self.guarded(case, checks)

    def ref_stop(self, name, n, last_edges, bypass_stop=None):
        """The reference stops after its regular edges with `last_edges` (cycle fractions, levels) added."""
        case = self.case(name, "ref_stop")
        stop = self.locked_at(n)
        edges = clock_edges(model.REF_START, stop)
        edges += [(stop + fraction * PERIOD, level) for fraction, level in last_edges]
        last = edges[-1][0]
        sources = {"ref": edge_wave(edges, self.vdd)}
        if bypass_stop is not None:
            sources["byp"] = edge_wave(clock_edges(model.BYPASS_PERIOD / 2, stop - bypass_stop * PERIOD,
                                                   model.BYPASS_PERIOD), self.vdd, model.CONTROL_EDGE)
        run = self.simulate(name, last + STOP_WATCH * PERIOD, n, self.start_writes(n), sources=sources,
                            output=True)

        def checks(case):
            self.monitors(case, run, ref_stop=last)
            case.check(run.level("locked", stop - PERIOD), "the loop was not locked before the stop")
            fb_period = run.fb_period(last)
            hold = run.rise("hold", RELEASE + 10 * PERIOD)
            if not case.check(hold is not None, "hold never rose after the reference stopped"):
                return
            counted = run.edges("fb", "fall" if edges[-1][1] else "rise", RELEASE)
            latency = cycles_between(counted, last, hold)
            self.hold_latencies[name] = latency
            case.check(LOST_EDGES - 1 < latency <= HOLD_CYCLES,
                       f"hold rose {latency:.2f} fb cycles after the last reference edge, not after more than "
                       f"{LOST_EDGES - 1} and at most {HOLD_CYCLES}")
            sel = run.rise("sel", RELEASE + 10 * PERIOD)
            case.check(sel is not None and abs(sel - hold) <= 0.1 * NS, "sel did not rise with hold")
            pd = run.rise("pd", hold)
            case.check(pd is not None, "pd never rose after the reference stopped")
            if bypass_stop is None:
                on = run.rise("on_byp", hold)
                for failure in order_failures([("hold", hold), ("on_byp", on), ("pd", pd)]):
                    case.failures.append(failure)
                case.check(run.first_low("rstb", hold) is None, "rstb fell with the bypass clock running")
                if on is not None:
                    byp_edges = run.edges("byp", "rise", on + 4 * model.BYPASS_PERIOD)
                    out_edges = run.edges("clk_out", "rise", on + 4 * model.BYPASS_PERIOD)
                    case.check(abs(out_edges.size - byp_edges.size) <= 1,
                               f"clk_out made {out_edges.size} edges to the bypass clock's {byp_edges.size}")
            else:
                case.check(run.first_high("on_byp", hold) is None, "on_byp rose with the bypass clock stopped")
                low = run.fall("rstb", hold)
                for failure in order_failures([("hold", hold), ("rstb falling", low), ("pd", pd)]):
                    case.failures.append(failure)
                if low is not None:
                    case.check(low - hold >= (BYPASS_TIMEOUT - 2) * fb_period,
                               f"rstb fell {(low - hold) / fb_period:.1f} fb cycles after hold, before the timeout")
                high = run.first_high("clk_out", hold + 2 * NS)
                case.check(high is None, f"clk_out rose at {high / NS if high else 0:.2f} ns with both clocks gone")
            width = shortest_pulse(run.t, run.wave("clk_out"), self.vdd / 2, RELEASE, run.end)
            case.check(width >= RUNT, f"clk_out had a {width / model.PS:.1f} ps pulse")
            end = run.end - PERIOD
            case.check(run.level("ref_lost", end) == 1, "STATUS did not show ref_lost")
            case.check(run.level("locked", end) == 0, "STATUS still showed locked")
            case.check(run.level("lock_lost", end) == 1, "STATUS did not show lock_lost")
            print(f"note: {name}: hold {latency:.2f} fb cycles after the last reference edge, "
                  f"pd {(pd - hold) / fb_period if pd else float('nan'):.1f} fb cycles after hold, "
                  f"shortest clk_out pulse {width / model.PS:.1f} ps", flush=True)
        self.guarded(case, checks)

    def ref_gap(self, n, missed=MISSED_EDGES):
        """The reference misses `missed` rising edges on a locked loop, staying low, and comes back on time."""
        case = self.case(f"ref_miss_{missed}_n{n}", "ref_gap")
        stop = self.locked_at(n)
        low = stop + PERIOD / 2
        back = stop + (missed + 1) * PERIOD
        tstop = back + GAP_WATCH * PERIOD
        ref = edge_wave(clock_edges(model.REF_START, stop + PERIOD) + clock_edges(back, tstop), self.vdd)
        run = self.simulate(case.name, tstop, n, self.start_writes(n), sources={"ref": ref})
        band = self.kept_band(n)

        def checks(case):
            self.monitors(case, run)
            case.check(run.level("locked", stop - PERIOD), "the loop was not locked before the gap")

            # The rule flags the gap only if it holds five fb rising edges.
            inside = int(np.count_nonzero((run.fb > low) & (run.fb < back)))
            case.check(inside < LOST_EDGES, f"fb made {inside} rising edges in the gap, so the rule flags it")
            for name in ("hold", "sel", "pd", "preset"):
                high = run.first_high(name, stop)
                case.check(high is None, f"{name} rose at {high / NS if high else 0:.2f} ns after the gap")
            case.check(run.level("cal_done", run.end - PERIOD) == 1, "cal_done was cleared")
            case.check(run.band(run.end - PERIOD) == band, f"band {run.band(run.end - PERIOD)} after the gap, "
                       f"not {band}")

            # The loop comes back by itself. Edges slipped across the gap move the
            # lock detector's difference, and a move of two must drop lock.
            before = stop - 10.5 * PERIOD
            after = run.end - 10.5 * PERIOD
            slipped = int(np.count_nonzero((run.fb > before) & (run.fb <= after))
                          - np.count_nonzero((run.ref > before) & (run.ref <= after)))
            settled, worst, count = run.settled(run.end - PERIOD)
            case.check(settled, f"the loop had not settled at the end (worst phase error {worst / model.PS:.1f} "
                       f"ps, {count} fb edges in {model.SETTLED_CYCLES} cycles)")
            drop = run.first_low("locked", stop)
            case.check(run.level("locked", run.end - PERIOD) == 1, "locked did not read 1 at the end")
            if abs(slipped) >= 2:
                case.check(drop is not None, f"locked never fell with {slipped} fb edges slipped")
                case.check(run.level("lock_lost", run.end - PERIOD) == 1, "lock_lost was not set and held")
            elif drop is None:
                case.check(run.first_high("lock_lost", stop) is None, "lock_lost was set while locked read 1")
            again = run.first_high("locked", drop + PERIOD) if drop is not None else None
            vctrl = run.out["v(vctrl)"][(run.t > stop) & (run.t < back + 20 * PERIOD)]
            if drop is None:
                lock = "locked stayed 1"
            elif again is None:
                lock = f"locked fell {(drop - back) / PERIOD:.0f} cycles after the return and never rose again"
            else:
                lock = (f"locked fell {(drop - back) / PERIOD:.0f} cycles after the return and rose again "
                        f"{(again - back) / PERIOD:.0f} cycles after it")
            print(f"note: {case.name}: {inside} fb rising edges in the gap, vctrl down to {vctrl.min():.3f} V, "
                  f"{slipped} fb edges slipped, {lock}", flush=True)

            # no search trial and no point of the band map may reach the detector's limit
            self.fb_ratios = self.ratios()
            slowest, trial, fastest = self.fb_ratios
            case.check(fastest < QUIET_RATIO, f"the ring can run {fastest:.2f} times the reference at N = 16")
            print(f"note: fb runs {slowest:.2f} to {trial:.2f} times the reference in the search trials and at "
                  f"most {fastest:.2f} times on the band map, against {QUIET_RATIO} for the detector", flush=True)
        self.guarded(case, checks)

    def ratios(self):
        """fb over the reference in the search trials the bench drives, and at the ring's fastest."""
        scales = {16: [1.0], 20: [1.0, *half_step_scales(expected_counts(self.params, 20))],
                  24: [1.0, midway_scale(expected_counts(self.params, 24))[0], too_slow_scale(self.params, 24)]}
        trials = []
        for n, values in scales.items():
            for scale in values:
                counts = expected_counts(self.params, n, scale)
                trials += [counts[code] / TARGET for code in search_trials(counts)]
        largest = max(scales[20] + scales[24] + [drift_scale(self.params, self.kept_band(20), 20)])
        fastest = largest * max(max(row) for row in self.params.band_map) / (min(model.RATIOS) * model.FREF)
        return min(trials), max(trials), fastest

    def relock(self, n, auto):
        case = self.case(f"relock_{'auto' if auto else 'write'}_n{n}", "relock")
        stop = self.locked_at(n)
        back = stop + (REF_GAP + 0.37) * PERIOD
        writes = [(on_edge(RELEASE + PERIOD / 2), CTRL, ENABLE | (NSEL[n] << 1) | (AUTO_RELOCK if auto else 0))]
        restart = back
        if not auto:
            restart = back + PARKED_CYCLES * PERIOD
            writes.append((restart, CTRL, ENABLE | (NSEL[n] << 1)))
        tstop = restart + RESTART_CYCLES * PERIOD
        ref = edge_wave(clock_edges(model.REF_START, stop) + clock_edges(back, tstop), self.vdd)
        run = self.simulate(case.name, tstop, n, writes, sources={"ref": ref})

        def checks(case):
            self.monitors(case, run, ref_stop=stop)
            case.check(run.level("locked", stop - PERIOD), "the loop was not locked before the stop")
            case.check(run.level("pd", back - PERIOD) == 1, "pd was not asserted while the reference was gone")
            if not auto:
                parked = restart - PERIOD
                case.check(run.first_low("pd", back, parked) is None, "pd fell before the register write")
                case.check(run.first_high("locked", back, parked) is None, "locked read 1 before the register write")
                case.check(run.first_low("sel", back, parked) is None, "sel fell before the register write")
            start = run.fall("pd", back)
            if case.check(start is not None, "the logic never restarted"):
                case.check(start >= restart, "the logic restarted before the register write")
                lock = self.search_checks(case, run, start - 2 * PERIOD, n)
                case.check(run.level("lock_lost", run.end - PERIOD) == 1, "lock_lost was not kept")
                case.check(run.level("ref_lost", run.end - PERIOD) == 0, "ref_lost stayed set after the restart")
                if lock is not None:
                    print(f"note: {case.name}: relocked {(lock - back) / PERIOD:.0f} cycles after the reference "
                          f"returned", flush=True)
        self.guarded(case, checks)

    def registers(self, n):
        case = self.case(f"registers_n{n}", "register")
        band = self.manual_band(n)
        print(f"note: {case.name}: manual band {band}, the search keeps {self.kept_band(n)}", flush=True)
        ctrl = ENABLE | (NSEL[n] << 1) | MANUAL_BAND
        first = on_edge(RELEASE + PERIOD / 2)
        writes = [(first, CTRL, ctrl), (first + 2 * PERIOD, BAND, band)]
        stop = on_edge(RELEASE + (self.wait + 500) * PERIOD)
        back = stop + (REF_GAP + 0.61) * PERIOD
        clear = back + 20 * PERIOD
        restart = clear + 4 * PERIOD
        tstop = restart + (self.wait + 500) * PERIOD
        reads = [(first - 4 * PERIOD, first - 3 * PERIOD, CTRL),
                 (first + 6 * PERIOD, first + 7 * PERIOD, CTRL),
                 (first + 8 * PERIOD, first + 9 * PERIOD, BAND),
                 (stop + 30 * PERIOD, stop + 30.5 * PERIOD, CTRL),
                 (stop + 40 * PERIOD, stop + 40.5 * PERIOD, BAND),
                 (stop + 60 * PERIOD, stop + 60.5 * PERIOD, 7)]
        writes += [(clear, CLEAR, LOCK_LOST_BIT), (restart, CTRL, ctrl)]
        ref = edge_wave(clock_edges(model.REF_START, stop) + clock_edges(back, tstop), self.vdd)
        run = self.simulate(case.name, tstop, n, writes, reads, sources={"ref": ref})

        def checks(case):
            self.monitors(case, run, ref_stop=stop)
            expect = [(reads[0], 0x01, "CTRL at reset"), (reads[1], ctrl, "CTRL"), (reads[2], band, "BAND"),
                      (reads[3], ctrl, "CTRL with the reference gone"),
                      (reads[4], band, "BAND with the reference gone"), (reads[5], 0, "address 7")]
            for (start, end, _), value, what in expect:
                got = run.read(0.5 * (start + end))
                case.check(got == value, f"{what} read {got:#04x}, not {value:#04x}")
            lock = run.rise("locked", first)
            if case.check(lock is not None and lock < stop, "locked never rose in manual mode before the stop"):
                case.check(run.band(lock) == band, f"band {run.band(lock)} in manual mode, not {band}")
                case.check(run.first_high("cal_done", first, stop) is None, "cal_done was set in manual mode")
            gone = stop + 50 * PERIOD
            status = run.read(gone)
            case.check(status & 0x3f == 0x38,
                       f"STATUS read {status:#04x} with the reference gone, not ref_lost, lock_lost and on_bypass")
            case.check(run.level("lock_lost", clear - PERIOD) == 1, "lock_lost was not set before CLEAR")
            case.check(run.level("lock_lost", clear + PERIOD) == 0, "CLEAR did not clear lock_lost")
            relock = run.rise("locked", restart)
            if case.check(relock is not None, "locked never rose after the restart"):
                case.check(run.band(relock) == band, f"band {run.band(relock)} after the restart, not {band}")
                case.check(run.level("lock_lost", run.end - PERIOD) == 0, "lock_lost set again after the restart")
        self.guarded(case, checks)

    def manual_band(self, n):
        """A band other than the search's choice that still reaches the target, or the choice itself."""
        counts = expected_counts(self.params, n)
        kept = self.kept_band(n)
        target = n * model.FREF
        for code in (kept - 1, kept + 1):
            if 0 <= code < 16:
                row = self.params.band_map[code]
                if min(row) < 0.98 * target and max(row) > 1.02 * target and abs(counts[code] - TARGET) <= 12:
                    return code
        return kept



def main():
    start = spice.cpu_seconds()
    ctx = spice.Context("logic", CELLS)
    model.require_built()

    try:
        unknowns = rtl.reset_unknowns(ctx.dir / "reset")
    except rtl.RtlError as error:
        raise spice.SimulationError(f"reset test: {error}") from error

    blocks_start = spice.cpu_seconds()
    params = model.measure_blocks(ctx)
    blocks_cpu = spice.cpu_seconds() - blocks_start
    print(f"note: block parameters at {params.corner} from runs in {ctx.dir}", flush=True)
    bench = Bench(ctx, params)
    print(f"note: logic library built with TOL = {bench.tolerance} and WAIT = {bench.wait}", flush=True)

    for n in model.RATIOS:
        bench.cold_start(n)
    bench.shifted(20)
    bench.midway(24)
    bench.never_calibrates("too_slow_n24", "too_slow", 24, too_slow_scale(params, 24))
    bench.never_calibrates("dead_ring_n20", "dead_ring", 20, 0.0)
    bench.drift(20)
    bench.drift_from_start(20)
    bench.nsel_locked(16, 24)
    bench.nsel_searching(16, 20)
    bench.bypass_stopped_start(16)
    bench.bypass_stopped_write(16, 20)
    # The model's mux takes the ring clock through a bridge that moves each edge
    # up to one 20 ps step, so at 6 GHz the ring's own pulses read 65 to 73 ps.
    # The runt cases run at N = 16, where they read 105 ps or more.
    bench.ref_stop("ref_stop_high_n16", 16, [(0.0, 1)])
    bench.ref_stop("ref_stop_high_late_n16", 16, [(0.0, 1), (0.5, 0), (1.3, 1)])
    bench.ref_stop("ref_stop_low_short_n16", 16, [(0.0, 1), (0.2, 0)])
    bench.ref_stop("ref_stop_bypass_stopped_n16", 16, [(0.0, 1), (0.5, 0)], bypass_stop=20)
    bench.ref_gap(16)
    bench.relock(20, auto=True)
    bench.relock(20, auto=False)
    bench.registers(20)

    groups = {}
    for case in bench.cases:
        groups.setdefault(case.group, 0)
        groups[case.group] += len(case.failures)
        for failure in case.failures:
            print(f"FAILED {case.name}: {failure}", file=sys.stderr, flush=True)
    spice.emit("failures", sum(groups.values()), "{:d}")
    spice.emit("cases", len(bench.cases), "{:d}")
    spice.emit("reset_unknowns", unknowns, "{:d}")
    if bench.hold_latencies:
        spice.emit("hold_fb_cycles_max", max(bench.hold_latencies.values()))
    if bench.fb_ratios:
        spice.emit("search_ratio_max", bench.fb_ratios[1])
        spice.emit("ring_ratio_max", bench.fb_ratios[2])
    for group, count in groups.items():
        spice.emit(f"{group}_failures", count, "{:d}")
    spice.emit("blocks_cpu_s", blocks_cpu)
    spice.emit("cpu_s", spice.cpu_seconds() - start)


if __name__ == "__main__":
    spice.main(main)
