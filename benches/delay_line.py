#!/usr/bin/env python3
"""Delay-line bench: the delay of every code with the clock held between code steps.

Run by signoff as a command bench (SIGNOFF_* in the environment) at one corner.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from golane import delay_bench, delay_static, delay_steps, delay_table  # noqa: E402
from golane.delay_bench import LAST, PERIOD  # noqa: E402

# two low pulses of ck a code, a half period long and a half period apart, so that the
# measured rising edge follows a period of clock. one pulse, whose falling edge follows the rest
# between codes, read 12 ps short at code 94 at ss. at ss with doubled wire loads the first
# pulse is lost in the line from code 79 up, and code 94 reads 2.3 ps short
WIDTH = PERIOD / 2
PULSES = 2

# the line has settled from start-up and rx_divider has left reset before QUIET, and the first
# pulse starts at FIRST
RELEASE = 200e-12
QUIET = 300e-12
FIRST = 400e-12

# the pre-run's codes 0 and LAST get this long for their edges, enough for delays up to
# about 550 and 950 ps
PRE_REACH = {0: 600e-12, LAST: 1000e-12}

# reach of the sweep's codes over the straight line between the pre-run's
BOUND = 1.05

# the sweep runs as RANGES processes, at most PARALLEL side by side, each a range of codes from
# its own start-up. high codes take longer, so the ranges are cut from the pre-run's timing for
# about equal simulated time. the units that a range never moves are merged on each stage, so
# a shorter range has fewer devices, but each range adds a start-up of its own
RANGES = 6
PARALLEL = RANGES

# the capacitor nets of the units held off start at 0 V and charge through their switches'
# leakage for nanoseconds, and at 105 C a range's first code reads up to 0.03 ps long. every
# range but the first runs WARM_UP codes of the range before it and drops them
WARM_UP = 1


def clock_lines(plan, vdd):
    """ck from a source that is its inverse, and ckb from one that follows it."""
    inverse = delay_bench.level_pwl([(t, vdd * (1 - level)) for t, level in plan.levels],
                                    plan.t_end)
    follow = delay_bench.level_pwl([(t, vdd * level) for t, level in plan.levels], plan.t_end)
    return delay_bench.clock_inputs(f"vclk clks 0 pwl({delay_bench.points_text(inverse)})",
                                    f"vclkb clkbs 0 pwl({delay_bench.points_text(follow)})")


def job(env, netlist, name, plan):
    vdd = float(env["vdd"])
    rails = delay_bench.pin_rails(plan.schedule, "p", held_first=True)
    sources, nodes = delay_bench.rail_sources(plan.schedule, rails, vdd, plan.t_end)
    line, pins = delay_bench.merged_dut(netlist, plan.schedule, rails, nodes)
    body = ([delay_bench.supply()] + clock_lines(plan, vdd) + sources + line
            + delay_bench.loads(RELEASE))
    text = delay_bench.deck(env, f"delay line at {env['corner']}, {name}", body, plan.t_end,
                            [([], f"{name}.dat", delay_bench.VECTORS, vdd)], pins)
    delay_bench.write_schedule(env["dir"], name, plan.schedule)
    return name, text, [f"{name}.dat"], plan.t_end


def measure(env):
    vdd = float(env["vdd"])
    netlist = delay_bench.read_netlist(env)
    plans = {"bound": delay_static.plan([0, LAST], FIRST, WIDTH, delay_static.Lags(0, 0, 0),
                                        PRE_REACH.get, PULSES)}
    ranges = {}

    def delays_of(name, waves):
        return delay_static.sweep(waves[name][0], plans[name].schedule, vdd, PERIOD, QUIET,
                                  PULSES)

    # the ranges' timing and cuts from the pre-run at codes 0 and LAST
    def then(name, waves):
        if name != "bound":
            return []
        found = delays_of(name, waves)
        lags, reach = delay_static.timing(waves[name][0], plans[name].pulses,
                                          plans[name].schedule, found, vdd)

        def bound(code):
            return BOUND * (reach[0] + code * (reach[LAST] - reach[0]) / LAST)

        def range_plan(codes):
            return delay_static.plan(delay_static.lead_in(codes, WARM_UP), FIRST, WIDTH, lags,
                                     bound, PULSES)

        cuts = delay_static.cut(range(LAST + 1), RANGES, lambda codes: range_plan(codes).t_end)
        for index, codes in enumerate(cuts):
            ranges[f"sweep{index + 1}"] = codes
            plans[f"sweep{index + 1}"] = range_plan(codes)
        return [job(env, netlist, range_name, plans[range_name]) for range_name in ranges]

    first = job(env, netlist, "bound", plans["bound"])
    waves = delay_bench.run_jobs(env["dir"], [first], then, parallel=PARALLEL,
                                 failures=(delay_static.StaticError,))
    delays = delay_static.merge([delay_static.only(delays_of(name, waves), codes)
                                 for name, codes in ranges.items()])
    return [1e12 * delay for delay in delay_steps.delay_list(delays)]


def main():
    try:
        env = delay_bench.environment()
        before = delay_bench.cpu_seconds()
        table = measure(env)
    except (delay_bench.RunError, delay_static.StaticError, delay_steps.StepError) as error:
        sys.exit(f"delay_line: {error}")
    cpu = delay_bench.cpu_seconds() - before

    path = Path(env["dir"]) / delay_table.NAME
    path.write_text("".join(f"{code} {delay:.4f}\n" for code, delay in enumerate(table)))
    if delay_table.main(["delay_table", str(path)]) != 0:
        sys.exit("delay_line: the table could not be read back")
    print(f"delay_code0_ps = {table[0]:.2f}")
    print(f"delay_code{LAST}_ps = {table[LAST]:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
