# ============================================================================
# txclk_measure.py  Release phase, runts and serializer checks
# ============================================================================

import numpy as np

PERIOD = 1.25e-9
HALF = PERIOD / 2
WORD_PERIOD = 4 * PERIOD
PERIOD_TOLERANCE = 30e-12
LOAD_TOLERANCE = 100e-12
RUNT_WINDOW = (-5e-9, 35e-9)
DATA_NETS = [f"v(d{bit})" for bit in range(8)]


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Interpolated instants where value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise MeasureError("waveform holds non-finite values or time runs backwards")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, value, instant, level):
    """Logic level (0 or 1) of a waveform at one instant."""
    return int(np.interp(instant, time, value) > level)


def regular(edges, first, count, period=PERIOD, tolerance=PERIOD_TOLERANCE):
    """True when edges[first .. first + count] exist and are one period apart."""
    if first < 0 or first + count >= len(edges):
        return False
    steps = np.diff(edges[first:first + count + 1])
    return bool(np.all(np.abs(steps - period) <= tolerance))


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=abs)


# ----------------------------------------------------------------------------
# Release phase
# ----------------------------------------------------------------------------

def release_phases(releases, ck200_rises, ckw_rises, ends=None):
    """ck200's first rising edge after each release, against the ckw rising
    edge before it. When ends is given, that edge must come before the
    matching end, the next reset or select change."""
    phases = []
    for index, release in enumerate(releases):
        later = ck200_rises[ck200_rises > release]
        if later.size == 0:
            raise MeasureError(f"no ck200 edge after the release at {release * 1e9:.3f} ns")
        first = later[0]
        if ends is not None and first > ends[index]:
            raise MeasureError(f"the release at {release * 1e9:.3f} ns reached no ck200 edge "
                               f"before {ends[index] * 1e9:.3f} ns")
        words = ckw_rises[(ckw_rises > release) & (ckw_rises < first)]
        if words.size == 0:
            raise MeasureError(f"no ckw edge between the release at {release * 1e9:.3f} ns and ck200")
        phases.append(first - words[-1])
    return np.array(phases)


def release_groups(time, select_wave, releases, level, releases_per_select):
    """Releases split by the select level at each, {0: clk0, 1: clk90}."""
    if not releases_per_select >= 2:
        raise MeasureError(f"{releases_per_select} releases a select give no spread")
    releases = np.asarray(releases, dtype=float)
    selects = np.array([level_at(time, select_wave, t, level) for t in releases], dtype=int)
    groups = {select: releases[selects == select] for select in (0, 1)}
    for select, group in groups.items():
        if group.size < releases_per_select:
            raise MeasureError(f"{group.size} releases with sel90={select}, {releases_per_select} needed")
    return groups


def release_margins(launches, clock_rises):
    """Distances from each release launch to the sampling clock edges around
    it: (hold side, setup side) pairs."""
    margins = []
    for launch in launches:
        before = clock_rises[clock_rises < launch]
        after = clock_rises[clock_rises > launch]
        if before.size == 0 or after.size == 0:
            raise MeasureError(f"no clock edge around the release launch at {launch * 1e9:.3f} ns")
        if after[0] - before[-1] > PERIOD + PERIOD_TOLERANCE:
            raise MeasureError(f"the clock is stopped around the launch at {launch * 1e9:.3f} ns")
        margins.append((launch - before[-1], after[0] - launch))
    return margins


# ----------------------------------------------------------------------------
# Duty and runts
# ----------------------------------------------------------------------------

def high_times(rises, falls):
    """(start, width) of every complete high pulse."""
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pulses.append((rise, later[0] - rise))
    return pulses


def steady_duty(rises, falls, windows):
    """Median high time less half a period over the running pulses in each
    window."""
    errors = []
    for start, stop in windows:
        inside = rises[(rises >= start) & (rises <= stop)]
        widths = []
        for index in range(len(inside) - 1):
            if abs(inside[index + 1] - inside[index] - PERIOD) > PERIOD_TOLERANCE:
                continue
            later = falls[(falls > inside[index]) & (falls < inside[index + 1])]
            if later.size == 1:
                widths.append(later[0] - inside[index])
        if len(widths) < 3:
            raise MeasureError(f"fewer than 3 running pulses between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
        errors.append(float(np.median(widths)) - HALF)
    return errors


def shortest_pulse(rises, falls, start, stop):
    """Shortest high or low pulse with both edges inside the window."""
    edges = sorted([(t, 1) for t in rises if start <= t <= stop] + [(t, 0) for t in falls if start <= t <= stop])
    if len(edges) < 2:
        raise MeasureError(f"no complete pulse between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    for (t0, kind0), (t1, kind1) in zip(edges, edges[1:]):
        if kind0 == kind1:
            raise MeasureError(f"two like edges at {t0 * 1e9:.3f} and {t1 * 1e9:.3f} ns")
    return min(t1 - t0 for (t0, _), (t1, _) in zip(edges, edges[1:]))


# ----------------------------------------------------------------------------
# Serializer
# ----------------------------------------------------------------------------

def stable_margin(transition, open_starts, open_ends):
    """Signed distance of a transition from the phases in which the mux
    passes the signal: negative inside one, positive outside."""
    best = np.inf
    for start, end in zip(open_starts, open_ends):
        if start <= transition <= end:
            return -min(transition - start, end - transition)
        best = min(best, abs(transition - start), abs(transition - end))
    return best


def serializer_check(wave, level, latency=2):
    """Bits of every cleanly loaded word against de and do.

    A word is loaded on ck200 falling, which follows the ck800 rising edge k.
    Bits 0, 2, 4, 6 must then sit on de in the high phases of periods
    k + latency .. k + latency + 3, and bits 1, 3, 5, 7 on do in the low phases
    that follow them. Returns (errors, bits checked).
    """
    time = wave["time"]
    rises = crossings(time, wave["v(ck800)"], level, True)
    falls = crossings(time, wave["v(ck800)"], level, False)
    loads = crossings(time, wave["v(ck200)"], level, False)
    starts = crossings(time, wave["v(ck200)"], level, True)

    errors = 0
    checked = 0
    for load in loads:
        if not np.any(np.abs(load - WORD_PERIOD / 2 - starts) < LOAD_TOLERANCE):
            continue
        if not np.any(np.abs(loads - load - WORD_PERIOD) < LOAD_TOLERANCE):
            continue
        edge = int(np.searchsorted(rises, load)) - 1
        if not regular(rises, edge - 1, latency + 6):
            continue
        sent = [level_at(time, wave[net], load, level) for net in DATA_NETS]
        for slot in range(4):
            rise = rises[edge + latency + slot]
            fall = falls[(falls > rise)][0]
            following = rises[edge + latency + slot + 1]
            even = level_at(time, wave["v(de)"], (rise + fall) / 2, level)
            odd = level_at(time, wave["v(do)"], (fall + following) / 2, level)
            errors += (even != sent[2 * slot]) + (odd != sent[2 * slot + 1])
            checked += 2
    return errors, checked


def serializer_margin(wave, level):
    """Worst signed margin of de against the ck800 high phases and of do
    against the low phases, over transitions where ck800 runs."""
    time = wave["time"]
    rises = crossings(time, wave["v(ck800)"], level, True)
    falls = crossings(time, wave["v(ck800)"], level, False)
    margins = []
    for net, high_phase in (("v(de)", True), ("v(do)", False)):
        transitions = np.sort(np.concatenate([crossings(time, wave[net], level, True),
                                              crossings(time, wave[net], level, False)]))
        for transition in transitions:
            edge = int(np.searchsorted(rises, transition)) - 1
            if not regular(rises, edge - 1, 3):
                continue
            if high_phase:
                open_starts = rises[edge - 1:edge + 2]
                open_ends = [falls[falls > rise][0] for rise in open_starts]
            else:
                open_starts = [falls[falls > rise][0] for rise in rises[edge - 1:edge + 1]]
                open_ends = rises[edge:edge + 2]
            margins.append(stable_margin(transition, open_starts, open_ends))
    if not margins:
        raise MeasureError("no de or do transition while ck800 runs")
    return min(margins)


# ----------------------------------------------------------------------------
# Whole bench
# ----------------------------------------------------------------------------

def bench_figures(wave, vdd, releases_per_select):
    """All txclk bench figures from one transient, in ps unless a count.
    Every select must see at least releases_per_select resets."""
    missing = [net for net in ["time", "v(por)", "v(sel90)", "v(ck800)", "v(ck400)", "v(ck200)", "v(ckw)",
                               "v(xtx.rel)", "v(de)", "v(do)"] + DATA_NETS if net not in wave]
    if missing:
        raise MeasureError(f"waveform lacks {', '.join(missing)}")
    if not vdd > 0:
        raise MeasureError(f"bad supply {vdd}")
    level = vdd / 2
    time = wave["time"]
    edges = {net: (crossings(time, wave[net], level, True), crossings(time, wave[net], level, False))
             for net in ["v(ck800)", "v(ck400)", "v(ck200)", "v(ckw)", "v(xtx.rel)", "v(por)", "v(sel90)"]}

    # releases grouped by the select
    releases = edges["v(por)"][1]
    switches = np.sort(np.concatenate(edges["v(sel90)"]))
    groups = release_groups(time, wave["v(sel90)"], releases, level, releases_per_select)

    # end of each release episode, at the next reset or select change
    events = np.sort(np.concatenate([releases, edges["v(por)"][0], switches, [time[-1]]]))
    ends = {float(release): events[events > release][0] for release in releases}

    # phase after every release
    phases = {select: release_phases(group, edges["v(ck200)"][0], edges["v(ckw)"][0],
                                     [ends[float(release)] for release in group])
              for select, group in groups.items()}

    # release launch against the selected clock
    launches = edges["v(xtx.rel)"][0]
    if launches.size < 2 * releases_per_select:
        raise MeasureError(f"{launches.size} release launches, {2 * releases_per_select} expected")
    margins = release_margins(launches, edges["v(ck800)"][0])

    # duty while running, one window per release
    windows = [(release + 4.5e-9, ends[float(release)]) for release in releases]
    duty = steady_duty(*edges["v(ck800)"], windows)

    # runts around each select change made outside reset, which clears the
    # clocks at once by design
    runts = []
    por_edges = np.concatenate(edges["v(por)"])
    for switch in switches:
        start, stop = switch + RUNT_WINDOW[0], min(switch + RUNT_WINDOW[1], time[-1])
        if np.any((por_edges >= start) & (por_edges <= stop)) or level_at(time, wave["v(por)"], switch, level):
            continue
        for net in ["v(ck800)", "v(ck400)", "v(ck200)"]:
            runts.append(shortest_pulse(*edges[net], start, stop))
    if len(runts) < 6:
        raise MeasureError(f"{len(runts) // 3} select changes outside reset, 2 needed")

    errors, checked = serializer_check(wave, level)
    if checked == 0:
        raise MeasureError("no cleanly loaded word to check")

    return {
        "ck200_phase_ps": float(np.median(phases[0])) * 1e12,
        "ck200_phase90_ps": float(np.median(phases[1])) * 1e12,
        "ck200_phase_spread_ps": max(float(np.ptp(p)) for p in phases.values()) * 1e12,
        "release_phases": int(releases.size),
        "duty_err_ps": worst(duty) * 1e12,
        "runt_min_ps": min(runts) * 1e12,
        "release_margin_ps": min(min(pair) for pair in margins) * 1e12,
        "ser_margin_ps": serializer_margin(wave, level) * 1e12,
        "ser_errors": errors,
        "ser_bits": checked,
    }
