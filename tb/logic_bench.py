#!/usr/bin/env python3
"""Logic bench: the RTL in Icarus around the loop model."""

import argparse
import collections
import glob
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import gain_table  # noqa: E402

TARGET_HZ = 6.4e9
COUNT_HZ = 6.25e6          # one count of a 1024-cycle window
# QVCO's largest shift from -40 to 125 C at fixed band and vctrl (bands bench at typical,
# -0.41% at band 15 and 0.35 V), and a shift well past it that must make the band step
DRIFT = -0.0041
STEP_DRIFT = -0.01
RAMP_US = 100.0
# Samples in each exchange state of a run: the product's 2^14, and 2^10 for the cases that
# check the arithmetic rather than the statistics
FULL_STATE_BITS = 14
SHORT_STATE_BITS = 10
# Agreement limits for the short runs, whose own spread is four times the full runs':
# 4.4 degrees and 3% of duty in counts of 1/65536 of the cycle
SHORT_AGREE = ["+phase_agree=800", "+duty_agree=1966"]
VERDICT = re.compile(r"^case (\S+): (PASS|FAIL.*)$")
# Self-test ring as the testbench runs it by default: 1.18 ns at the first setting, each
# setting 3.5% slower. A ring is pulled only when its own period lies near eight VCO cycles,
# so the pulled cases run it 1% faster than that.
RING_PS = 1180.0
RING_STEP = 0.035
PULLED_RING_PS = 0.99 * 8e12 / TARGET_HZ
LOGIC_PERIOD_PS = 10000.0
# Ring's change after the first run in the moving case, at least, and the gain spread over the
# table's agreement limit that it must reach, in shares of that limit
MOVE = 0.06
SPREAD_MARGIN = 0.25

# A self-test case's ring: its first period in ps, its step between settings, its change after
# the first run and the settings that the VCO pulls
Ring = collections.namedtuple("Ring", "period step move pulled", defaults=(RING_STEP, 0.0, 0))


class BenchError(Exception):
    pass


def read_params(path):
    """Read the figures of a loop parameter file that the bench needs."""
    if not os.path.isfile(path):
        raise BenchError(f"missing parameter file {path}")
    scalars = {}
    curves = {band: [] for band in range(16)}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            try:
                if words[0] == "curve":
                    band, volts, hertz = int(words[1]), float(words[2]), float(words[3])
                    curves[band].append((volts, hertz))
                elif words[0] not in ("pump", "corner"):
                    scalars[words[0]] = float(words[1])
            except (IndexError, KeyError, ValueError):
                raise BenchError(f"{path}:{number}: garbled line: {line.strip()}")
    for key in ("vdd_v", "vmid_v", "vwin_low_v", "vwin_high_v"):
        if key not in scalars:
            raise BenchError(f"{path}: no {key}")
    if any(len(points) < 2 for points in curves.values()):
        raise BenchError(f"{path}: a band has fewer than two curve points")
    return scalars, {band: sorted(points) for band, points in curves.items()}


def frequency(points, volts):
    """Interpolate one tuning curve, held at its ends as the model does."""
    if volts <= points[0][0]:
        return points[0][1]
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if volts <= v1:
            return f0 + (f1 - f0) * (volts - v0) / (v1 - v0)
    return points[-1][1]


def settled_vctrl(points, target, vdd):
    """Control voltage at which a curve reaches the target, or None."""
    low, high = 0.0, vdd
    if not frequency(points, low) <= target <= frequency(points, high):
        return None
    for _ in range(40):
        middle = (low + high) / 2
        if frequency(points, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def code_range(scalars, curves, scale):
    """Codes that a correct search may choose: the nearest at vmid, and any within two counts of it."""
    errors = [abs(frequency(curves[band], scalars["vmid_v"]) * scale - TARGET_HZ) for band in range(16)]
    allowed = [band for band in range(16) if errors[band] <= min(errors) + 2 * COUNT_HZ]
    return min(allowed), max(allowed)


def out_of_range_scale(curves, above):
    """freq_scale at which no band reaches the target anywhere on its curve."""
    if above:
        return 0.97 * TARGET_HZ / max(points[-1][1] for points in curves.values())
    return 1.03 * TARGET_HZ / min(points[0][1] for points in curves.values())


def drift_starts(scalars, curves, drift):
    """Starting freq_scale, calibrated vctrl and vctrl after the drift, for every start with one correct code."""
    vdd = scalars["vdd_v"]
    for step in range(-400, 401):
        scale = 1.0 + step * 1e-4
        low, high = code_range(scalars, curves, scale)
        if low != high:
            continue
        start = settled_vctrl(curves[low], TARGET_HZ / scale, vdd)
        end = settled_vctrl(curves[low], TARGET_HZ / (scale * (1 + drift)), vdd)
        if start is not None and end is not None:
            yield scale, start, end


def drift_start(scalars, curves, drift):
    """Starting freq_scale that leaves vctrl near the window edge that the drift pushes towards.

    The start must lie 10 mV inside the window, and the drift must carry vctrl 15 mV past it.
    Of those starts the one that goes furthest past the edge is taken.
    """
    best = None
    for scale, start, end in drift_starts(scalars, curves, drift):
        if not scalars["vwin_low_v"] + 0.01 <= start <= scalars["vwin_high_v"] - 0.01:
            continue
        past = end - scalars["vwin_high_v"] if drift < 0 else scalars["vwin_low_v"] - end
        if best is None or past > best[0]:
            best = (past, scale, start, end)
    if best is None or best[0] < 0.015:
        raise BenchError(f"no starting scale lets a drift of {drift:+.2%} cross the vctrl window")
    return best


def drift_worst_start(scalars, curves, drift):
    """Starting freq_scale whose calibrated vctrl ends nearest the window edge that the drift pushes towards."""
    best = None
    for scale, start, end in drift_starts(scalars, curves, drift):
        reach = end if drift < 0 else -end
        if best is None or reach > best[0]:
            best = (reach, scale, start, end)
    if best is None:
        raise BenchError(f"no starting scale for a drift of {drift:+.2%}")
    return best


def ring_periods(ring_ps, ring_step=RING_STEP, move=0.0, pulled=0):
    """Ring period of each setting's run, in ps, as tb/selftest_tb.sv runs the ring."""
    periods = []
    for setting in range(4):
        period = ring_ps * (1 + ring_step * setting) * (1 + move if setting else 1)
        periods.append(8e12 / TARGET_HZ if setting < pulled else period)
    return periods


def run_count(period_ps, state_bits):
    """Count that the table reads for a run at this ring period: the run's length in logic
    cycles as a full-length run takes it."""
    cycles = gain_table.run_cycles(state_bits) << (FULL_STATE_BITS - state_bits)
    return round(cycles * period_ps / LOGIC_PERIOD_PS)


def held_gain(table, setting, count):
    """Table's gain at a count, the count held to the setting's table."""
    return table.lookup(setting, min(max(count, table.base[setting]), table.last[setting]))[0]


def sampler_gain(table, counts):
    """Magnification of the emulated samplers: the mean of the table's gains at the runs' counts."""
    return sum(held_gain(table, setting, count) for setting, count in enumerate(counts)) / 4 / gain_table.GAIN_ONE


def count_weights(state_bits, ring_step):
    """Count of each setting's run per ps of the ring's first period."""
    return [run_count(1e6 * (1 + ring_step * setting), state_bits) / 1e6 for setting in range(4)]


def end_ring(table, state_bits, slow):
    """Ring period and step that put every setting's count inside its table's last step (slow)
    or first step (fast), each as deep inside as the others allow.

    The step between settings is chosen with the period, because the four tables need not line
    up with the testbench's fixed step. The margin is concave in the period, so for each step
    its peak lies where the margins of two settings cross.
    """
    step = 2 ** table.step_bits
    if slow:
        windows = [(last - step, last) for last in table.last]
    else:
        windows = [(base, base + step) for base in table.base]
    best = None
    for index in range(81):
        ring_step = 0.02 + 0.0005 * index
        weights = count_weights(state_bits, ring_step)
        for low_setting in range(4):
            for high_setting in range(4):
                ring_ps = ((windows[low_setting][0] + windows[high_setting][1])
                           / (weights[low_setting] + weights[high_setting]))
                margin = min(min(weight * ring_ps - low, high - weight * ring_ps)
                             for weight, (low, high) in zip(weights, windows))
                if best is None or margin > best[0]:
                    best = (margin, ring_ps, ring_step)
    margin, ring_ps, ring_step = best
    if margin < step / 8:
        raise BenchError(f"no ring puts every count within an eighth of a table step inside its "
                         f"{'slow' if slow else 'fast'} end")
    return ring_ps, ring_step


def beyond_ring(table, state_bits, slow):
    """Ring period that puts every setting's count a table step past its table's slow or fast end."""
    step = 2 ** table.step_bits
    weights = count_weights(state_bits, RING_STEP)
    if slow:
        return max((last + step) / weight for last, weight in zip(table.last, weights))
    return min((base - step) / weight for base, weight in zip(table.base, weights))


def moving_ring(table, state_bits):
    """Ring period and change after the first run that spread the four gains past the table's
    agreement limit, with every count a quarter step inside its table.

    The change starts at MOVE and grows by 1% until the spread is reached. Of the periods that
    keep the counts inside, the one with the largest spread is taken.
    """
    step = 2 ** table.step_bits
    for percent in range(round(100 * MOVE), 16):
        move = percent / 100
        weights = [weight * (1 + move if setting else 1)
                   for setting, weight in enumerate(count_weights(state_bits, RING_STEP))]
        low = max((base + step / 4) / weight for base, weight in zip(table.base, weights))
        high = min((last - step / 4) / weight for last, weight in zip(table.last, weights))
        if low > high:
            continue
        best = None
        for index in range(101):
            ring_ps = low + (high - low) * index / 100
            counts = [run_count(period, state_bits) for period in ring_periods(ring_ps, move=move)]
            gains = [table.lookup(setting, count)[0] for setting, count in enumerate(counts)]
            if best is None or max(gains) - min(gains) > best[0]:
                best = (max(gains) - min(gains), ring_ps, counts[0])
        if best[0] >= table.agree * (1 + SPREAD_MARGIN) and best[2] * move > step:
            return best[1], move
    raise BenchError("no change of the ring up to 15% spreads the gains past the agreement limit")


def read_count(name, output, state_bits):
    """Setting 0's count and gain as the logic read them, from the run time and the gain that the case printed."""
    time = re.search(r"^  run time (\d+) x 40 ns", output, re.M)
    gain = re.search(r"^  gain (\d+)/2048 at setting 0", output, re.M)
    if not time or not gain:
        raise BenchError(f"case {name} printed no run time or gain:\n{output}")
    return (4 * int(time.group(1))) << (FULL_STATE_BITS - state_bits), int(gain.group(1))


def compile_benches(work, model_dir):
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    models = sorted(glob.glob(os.path.join(model_dir, "*.sv")))
    if not rtl:
        raise BenchError("no RTL in rtl/")
    if not models:
        raise BenchError(f"no models in {model_dir}")
    print("compile logic_tb, selftest_tb (full and short runs) and reset_tb", flush=True)
    selftest = rtl + [os.path.join(ROOT, "tb", "selftest_tb.sv")]
    for name, top, defines, sources in (
            ("logic_tb", "logic_tb", [], rtl + models + [os.path.join(ROOT, "tb", "logic_tb.sv")]),
            ("selftest_tb", "selftest_tb", [f"-Pselftest_tb.STATE_BITS={FULL_STATE_BITS}"], selftest),
            ("selftest_short_tb", "selftest_tb", [f"-Pselftest_tb.STATE_BITS={SHORT_STATE_BITS}"], selftest),
            ("reset_tb", "reset_tb", [], rtl + [os.path.join(ROOT, "tb", "reset_tb.sv")])):
        run = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "tb"), "-s", top] + defines
                             + ["-o", os.path.join(work, name + ".vvp")] + sources,
                             capture_output=True, text=True)
        if run.returncode != 0:
            raise BenchError(f"iverilog failed on {top}:\n{run.stdout}{run.stderr}")


def simulate(work, top, plusargs):
    run = subprocess.run(["vvp", "-n", os.path.join(work, top + ".vvp")] + plusargs,
                         capture_output=True, text=True, cwd=work)
    output = run.stdout + run.stderr
    if run.returncode != 0:
        raise BenchError(f"vvp {top} {' '.join(plusargs)} exited with {run.returncode}:\n{output}")
    return output


def run_case(work, name, scenario, params, extra=(), top="logic_tb"):
    """Run one case and return its verdict line and output."""
    print(f"run {name}", flush=True)
    plusargs = [f"+case={scenario}", f"+name={name}"] + ([f"+params={params}"] if params else [])
    output = simulate(work, top, plusargs + list(extra))
    verdicts = [VERDICT.match(line) for line in output.splitlines()]
    verdicts = [match for match in verdicts if match and match.group(1) == name]
    if len(verdicts) != 1:
        raise BenchError(f"case {name} gave no verdict:\n{output}")
    for line in output.splitlines():
        if line.startswith("  ") and "Scope:" not in line:
            print(line, flush=True)
    return verdicts[0].group(2), output


def watchdog_times(name, output):
    """Times from the reference's last edge to lock low and lost high, as a case printed them."""
    found = re.search(r"^  lock low (\S+) ns and lost high (\S+) ns", output, re.M)
    if not found:
        raise BenchError(f"case {name} printed no times from the last reference edge:\n{output}")
    times = {}
    for key, text in (("reference_stop_lock_low_ns", found.group(1)), ("reference_stop_lost_high_ns", found.group(2))):
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"case {name} printed an unreadable time {text!r}")
        if value < 0:
            raise BenchError(f"case {name} saw no {key[15:-3].replace('_', ' ')} before its deadline")
        times[key] = text
    return times


def all_cases(work, cases_dir, drift, only=None):
    files = {corner: os.path.join(cases_dir, f"loop_{corner}.txt") for corner in ("typical", "slow", "fast")}
    params = {corner: read_params(path) for corner, path in files.items()}

    def lock_args(corner):
        low, high = code_range(*params[corner], 1.0)
        return [f"+code_low={low}", f"+code_high={high}"]

    above = out_of_range_scale(params["typical"][1], above=True)
    below = out_of_range_scale(params["typical"][1], above=False)
    _, hold_scale, hold_from, hold_to = drift_worst_start(*params["slow"], drift)
    print(f"drift case: freq_scale from {hold_scale:.4f}, vctrl {hold_from:.3f} V should reach "
          f"{hold_to:.3f} V", flush=True)
    _, drift_scale, drift_from, drift_to = drift_start(*params["slow"], STEP_DRIFT)
    print(f"band step case: freq_scale from {drift_scale:.4f}, vctrl {drift_from:.3f} V would reach "
          f"{drift_to:.3f} V without a band step", flush=True)
    vdd_slow = params["slow"][0]["vdd_v"]

    plan = [
        ("lock_typical", "lock", "typical", lock_args("typical")),
        ("lock_slow", "lock", "slow", lock_args("slow")),
        ("lock_fast", "lock", "fast", lock_args("fast")),
        ("above_top_band", "out_of_range", "typical", [f"+scale={above:.6f}"]),
        ("below_bottom_band", "out_of_range", "typical", [f"+scale={below:.6f}"]),
        ("osc_dead", "osc_dead", "typical", []),
        ("pump_dead_after_lock", "pump_dead", "typical", []),
        ("osc_dead_after_lock", "osc_dead_locked", "typical", []),
        ("reset_mid_search", "reset_search", "typical", lock_args("typical")),
        ("temperature_drift", "drift_hold", "slow",
         [f"+scale={hold_scale:.6f}", f"+drift={drift}", f"+ramp_us={RAMP_US}"]),
        ("vwin_band_step", "drift", "slow",
         [f"+scale={drift_scale:.6f}", f"+drift={STEP_DRIFT}", f"+ramp_us={RAMP_US}"]),
        ("repeated_loss", "repeated_loss", "typical", []),
        ("q_leads", "q_leads", "typical", []),
        ("reference_stops_locked", "ref_stop_locked", "typical", lock_args("typical")),
        ("reference_stops_in_search", "ref_stop_search", "typical", lock_args("typical")),
        ("c1_at_0v_slow", "lock", "slow", lock_args("slow") + ["+vc1=0"]),
        ("c1_at_vdd_slow", "lock", "slow", lock_args("slow") + [f"+vc1={vdd_slow}"]),
    ]

    # Self-test with known injected errors. The ring runs at RING_PS with 300 fs of period
    # jitter at its first setting. The offsets are shares of the VCO cycle by which a sampler
    # narrows what it reads. The duty cases hold the true rising edges 90 degrees apart, so
    # that only the duty limit fails. The nominal case and the one at the table's slow end take
    # the product's full runs, because there a short run's own error (up to 0.4% of duty) is as
    # large as what the magnification changes. At the fast end the change is 1.9% of duty.
    table = gain_table.Table()
    short = SHORT_STATE_BITS
    slow_end = end_ring(table, FULL_STATE_BITS, slow=True)
    fast_end = end_ring(table, short, slow=False)
    moving = moving_ring(table, short)
    selftest_plan = [
        ("selftest_nominal", "measure_pass", [], "selftest_tb", Ring(RING_PS)),
        ("selftest_phase_plus_8", "measure_phase_fail", ["+phase=8", "+seed=2"], "selftest_short_tb", Ring(RING_PS)),
        ("selftest_phase_minus_8", "measure_phase_fail", ["+phase=-8", "+seed=3"], "selftest_short_tb", Ring(RING_PS)),
        ("selftest_duty_i_plus_3", "measure_duty_fail", ["+duty_i=3", "+phase=-5.4", "+seed=4"],
         "selftest_short_tb", Ring(RING_PS)),
        ("selftest_duty_q_minus_3", "measure_duty_fail", ["+duty_q=-3", "+phase=-5.4", "+seed=5"],
         "selftest_short_tb", Ring(RING_PS)),
        ("selftest_sampler_offsets", "measure_pass",
         ["+offset_a=2", "+offset_b=-1", "+skew_a=2", "+phase=1.5", "+seed=7"], "selftest_short_tb", Ring(RING_PS)),
        ("selftest_one_setting_pulled", "measure_pass", ["+pulled=1", "+phase=-2", "+seed=8"] + SHORT_AGREE,
         "selftest_short_tb", Ring(PULLED_RING_PS, pulled=1)),
        ("selftest_two_settings_pulled", "measure_flagged", ["+pulled=2", "+seed=9"] + SHORT_AGREE,
         "selftest_short_tb", Ring(PULLED_RING_PS, pulled=2)),
        ("selftest_ring_stopped", "ring_stopped", [], "selftest_short_tb", Ring(RING_PS)),
        ("selftest_gain_slow_end", "gain_end", ["+duty_i=3", "+phase=-3", "+seed=10"], "selftest_tb",
         Ring(*slow_end)),
        ("selftest_gain_fast_end", "gain_end", ["+duty_q=-3", "+phase=-3", "+seed=11"] + SHORT_AGREE,
         "selftest_short_tb", Ring(*fast_end)),
        ("selftest_gain_beyond_slow", "gain_flagged", ["+seed=12"] + SHORT_AGREE, "selftest_short_tb",
         Ring(beyond_ring(table, short, slow=True))),
        ("selftest_gain_beyond_fast", "gain_flagged", ["+seed=13"] + SHORT_AGREE, "selftest_short_tb",
         Ring(beyond_ring(table, short, slow=False))),
        ("selftest_gain_moving", "gain_flagged", ["+seed=14"] + SHORT_AGREE, "selftest_short_tb",
         Ring(moving[0], move=moving[1])),
        ("selftest_gain_moving_widened", "measure_pass", ["+seed=14", "+gain_agree=2047"] + SHORT_AGREE,
         "selftest_short_tb", Ring(moving[0], move=moving[1])),
    ]

    # Name every case asked for that the plans do not hold
    known = {name for name, *_ in plan + selftest_plan}
    if only is not None and (unknown := sorted(set(only) - known)):
        raise BenchError(f"no such case: {', '.join(unknown)}")

    results = []
    figures = {}
    vmid_code = None
    for name, scenario, corner, extra in plan:
        if only is not None and name not in only:
            continue

        # The starts from 0 V and vdd must choose the code chosen from vmid
        if name.startswith("c1_at") and vmid_code is not None:
            extra = extra + [f"+expect_code={vmid_code}"]
        extra = extra + [f"+vdd={params[corner][0]['vdd_v']}"]
        verdict, output = run_case(work, name, scenario, files[corner], extra)
        if name.startswith("c1_at") and vmid_code is None:
            verdict = "FAIL (no code chosen from vmid to compare with)"
        if name == "lock_slow":
            found = re.search(r"^  code (\d+),", output, re.M)
            vmid_code = int(found.group(1)) if found else None
        if name == "reference_stops_locked":
            figures.update(watchdog_times(name, output))
        print(f"case {name}: {verdict}", flush=True)
        results.append((name, verdict))

    for name, scenario, extra, bench, ring in selftest_plan:
        if only is not None and name not in only:
            continue

        # Magnify the samplers by the table's gain at the counts that the runs will read
        state_bits = FULL_STATE_BITS if bench == "selftest_tb" else SHORT_STATE_BITS
        counts = [run_count(period, state_bits) for period in ring_periods(*ring)]
        gain = sampler_gain(table, counts)
        print(f"{name}: ring {ring.period:.1f} ps, step {ring.step:.2%}, change after the first run {ring.move:.0%}, "
              f"counts {', '.join(map(str, counts))}, sampler gain {gain:.4f}", flush=True)
        ring_args = [f"+ring_ps={ring.period:.3f}", f"+ring_step={ring.step:.5f}", f"+ring_move={ring.move:.4f}",
                     f"+gain={gain:.6f}"]
        verdict, output = run_case(work, name, scenario, None, extra + ring_args, top=bench)

        # The logic's own count must agree with the estimate that set the gain, and the gain
        # agreement limit must start at the table's own
        if scenario != "ring_stopped":
            limit = re.search(r"^  gain agreement limit (\d+)", output, re.M)
            widened = any(arg.startswith("+gain_agree=") for arg in extra)
            if not widened and (not limit or int(limit.group(1)) != table.agree) and verdict == "PASS":
                verdict = f"FAIL (gain agreement limit not the table's {table.agree})"
            count, read_gain = read_count(name, output, state_bits)
            off = (count - counts[0]) / 2 ** table.step_bits
            print(f"  setting 0 read count {count} and gain {read_gain}, estimated {counts[0]} and "
                  f"{table.lookup(0, counts[0])[0]}, {off:+.3f} table steps apart", flush=True)
            if abs(off) > 0.125 and verdict == "PASS":
                verdict = "FAIL (count estimate off by more than an eighth of a table step)"
        print(f"case {name}: {verdict}", flush=True)
        results.append((name, verdict))

    for key, value in figures.items():
        print(f"{key} = {value}")
    failed = [name for name, verdict in results if verdict != "PASS"]
    if failed:
        print("failed cases: " + ", ".join(failed))
    print(f"failures = {len(failed)}")
    print(f"cases = {len(results)}")
    if only is not None:
        return failed

    print("run reset_tb", flush=True)
    output = simulate(work, "reset_tb", [])
    found = re.search(r"^unknown_outputs = (\d+)$", output, re.M)
    if not found:
        raise BenchError(f"reset_tb printed no unknown_outputs:\n{output}")
    for line in output.splitlines():
        if line.startswith("  "):
            print(line, flush=True)
    print(f"unknown_outputs = {found.group(1)}")
    return failed


def cold_start(work, params, vc1):
    scalars, _ = read_params(params)
    print("run cold_start", flush=True)
    output = simulate(work, "logic_tb", ["+case=cold_start", f"+params={params}", f"+vc1={vc1}",
                                         f"+vdd={scalars['vdd_v']}"])
    for line in output.splitlines():
        if line.startswith("  "):
            print(line, flush=True)
    names = ("code", "vctrl_settled_v", "lock_time_us", "locked", "cal_fail", "lost")
    for name in names:
        found = re.search(rf"^{name} = (\S+)$", output, re.M)
        if not found:
            raise BenchError(f"cold_start printed no {name}:\n{output}")
        print(f"{name} = {found.group(1)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="loop parameter file, for a single case")
    parser.add_argument("--case", choices=["cold_start"], help="single case to run with --params")
    parser.add_argument("--vc1", type=float, default=0.0, help="C1 at the start of cold_start, in volts")
    parser.add_argument("--cases-dir", default=os.path.join(ROOT, "tests", "cases"),
                        help="folder of loop_typical.txt, loop_slow.txt and loop_fast.txt")
    parser.add_argument("--drift", type=float, default=DRIFT,
                        help="fractional change of the QVCO frequency from -40 to 125 C")
    parser.add_argument("--only", help="comma-separated cases to run alone, without the reset test; the bench then "
                        "exits with 1 when one fails")
    parser.add_argument("--model-dir", default=os.path.join(ROOT, "model"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic")))
    args = parser.parse_args()
    if bool(args.params) != bool(args.case):
        parser.error("--params and --case go together")

    try:
        os.makedirs(args.work, exist_ok=True)
        compile_benches(args.work, args.model_dir)
        failed = []
        if args.case:
            cold_start(args.work, os.path.abspath(args.params), args.vc1)
        else:
            only = args.only.split(",") if args.only else None
            failed = all_cases(args.work, os.path.abspath(args.cases_dir), args.drift, only)
    except BenchError as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = usage.ru_utime + usage.ru_stime
    if args.case:
        print(f"simulation CPU time {seconds:.1f} s")
    else:
        print(f"cpu_s = {seconds:.1f}")
    return 1 if args.only and failed else 0


if __name__ == "__main__":
    sys.exit(main())
