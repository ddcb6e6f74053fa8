"""Power-down and wake while sending pulses, in three decks that hand on their state.

signoff runs it once for each corner, in the project root:
    python3 -m quietpulse.modebench            EN falls inside PD and rises inside the wake
    python3 -m quietpulse.modebench en-high    EN stays high while PD rises and falls
"""

import re
import sys
from pathlib import Path

import numpy as np

from . import post
from .trimbench import TANK_STEP, BenchError, bench_main, simulate
from .waveform import column

# mode sequence, in absolute time
# PD rises while SQ is low after the first pulse (SQ falls up to 52 ns after
# EN at FT = 8 on slow capacitors). In the order en-in-wake EN falls inside
# the power-down and rises again inside the wake, so the wake timer and not EN
# decides when the tails start.
PD_RISE = 58e-9
EN_FALL = 68e-9
PD_FALL = 84e-9
EN_AGAIN = PD_FALL + 10e-9
EDGE = 50e-12

# deck boundaries
# The tank has died 4 ns after PD rises, so the power-down and the wake need no
# tank step and run with gear at 0.5 ns. The wake deck stops when boost ends,
# which the bias cell places 7 to 9 ns before it releases run, so the tails
# start in the last deck, at the tank's step.
TANK_STOP = PD_RISE + 4e-9
WAKE_STEP = 0.5e-9
WAKE_LIMIT = 260e-9
BOOST_RISEN = 5e-9
AFTER_WAKE = 54e-9

COLUMNS = "tank out divout isupply enable powerdown run"


def pwl(points, start):
    """A PWL source's points from start on, in the deck's own time."""
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    later = times > start
    local = [(0.0, float(np.interp(start, times, values)))]
    local += [(time - start, value) for time, value in zip(times[later], values[later])]
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in local) + ")"


ORDERS = ("en-in-wake", "en-high")


def schedule(vdd, order="en-in-wake"):
    if order not in ORDERS:
        raise BenchError(f"no mode order {order!r}; the orders are {', '.join(ORDERS)}")
    enable = [(0.0, 0.0), (EDGE, vdd)]
    if order == "en-in-wake":
        enable += [(EN_FALL, vdd), (EN_FALL + EDGE, 0.0), (EN_AGAIN, 0.0), (EN_AGAIN + EDGE, vdd)]
    powerdown = [(0.0, 0.0), (PD_RISE, 0.0), (PD_RISE + EDGE, vdd), (PD_FALL, vdd), (PD_FALL + EDGE, 0.0)]
    return enable, powerdown


def deck(header, netlist, root, vdd, name, start, stop, step, method, kicks, state=None, until="",
         order="en-in-wake"):
    enable, powerdown = schedule(vdd, order)
    initial = f".include {state}" if state else ""
    return f"""quietpulse mode testbench, {name}
{header}
.include {netlist}
.include {root}/cells/quietpulse.spice
.param ft=8 wt=4 polarity=0
.include {root}/benches/harness.spice
VEN en_source 0 {pwl(enable, start)}
Ren en_source en 1k
VPD pd_source 0 {pwl(powerdown, start)}
Rpd pd_source pd 1k
{kicks}
{initial}
.options method={method}

.control
set num_threads=1
save v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(divout) i(vsense) v(en) v(pd) v(xdut.run) v(xdut.xbias.boost)
{until}
tran 1p {stop:.4g} 0 {step:.3g}
let tank = v(xdut.tp) - v(xdut.tn)
let out = v(outp) - v(outn)
let divout = v(divout)
let isupply = i(vsense)
let enable = v(en)
let powerdown = v(pd)
let run = v(xdut.run)
let boost = v(xdut.xbias.boost)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {COLUMNS} boost
wrnodev {name}.ic
.endc
.end
"""


# start-up kicks
# As the harness does at EN: 1.6 fC into the tank four times in the first
# 0.9 ns, and 1.6 fC into each CML master over the first 1 ns.
ENABLE_KICKS = """Ikickp 0 xdut.tp pwl(0 0 1p 32u 50p 32u 51p 0 300p 0 301p 32u 350p 32u 351p 0
+ 600p 0 601p 32u 650p 32u 651p 0 900p 0 901p 32u 950p 32u 951p 0)
Ikickn xdut.tn 0 pwl(0 0 1p 32u 50p 32u 51p 0 300p 0 301p 32u 350p 32u 351p 0
+ 600p 0 601p 32u 650p 32u 651p 0 900p 0 901p 32u 950p 32u 951p 0)
Ikick_first 0 xdut.xprescaler.xfirst.master_p pwl(0 0 1p 1.6u 1n 1.6u 1.001n 0)
Ikick_second 0 xdut.xprescaler.xsecond.master_p pwl(0 0 1p 1.6u 1n 1.6u 1.001n 0)"""

# After the wake the tails start whenever the timer lets run rise, so the
# kicks are held over the whole last deck: 32 uA through the coil halves
# leaves 0.1 mV across the tank and 1.6 uA about 1 mV in each master latch,
# which the tail step turns into a start, and neither moves a figure.
WAKE_KICKS = """Ikickp 0 xdut.tp 32u
Ikickn xdut.tn 0 32u
Ikick_first 0 xdut.xprescaler.xfirst.master_p 1.6u
Ikick_second 0 xdut.xprescaler.xsecond.master_p 1.6u"""


# Nodes that a voltage source, the coil's 1.52 ohm or a MIM's 55 mohm series
# resistor ties to another node are left to the operating point. Held on both
# ends at six-digit values, such a branch once carried megaamperes and stopped
# the wake deck at its first step.
TIED = re.compile(r"(vdd|vdd_sense|\w+_source|xdut\.tp|xdut\.tn|xdut\.xcoil\..+|.+\.1)")


def held_state(written, held):
    """The node voltages that a deck wrote, as .ic lines for the next deck, without the tied nodes.

    The next deck holds these nodes at their values for its operating point
    and starts its transient from there, so every charge carries over.
    """
    lines = []
    for line in Path(written).read_text().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        match = re.fullmatch(r"\.ic v\((\S+)\) = [-+]?\d+(\.\d*)?([eE][-+]?\d+)?", line.strip())
        if not match:
            raise BenchError(f"{written}: unexpected line {line!r}")
        if not TIED.fullmatch(match.group(1)):
            lines.append(line.strip())
    if len(lines) < 100:
        raise BenchError(f"{written}: only {len(lines)} node voltages to hand on")
    Path(held).write_text("\n".join(lines) + "\n")
    return Path(held).name


def joined(tables, starts):
    """One table from the decks' tables, each shifted to its start and without its repeated first sample."""
    names = ["time"] + COLUMNS.split()
    parts = {name: [] for name in names}
    for index, (table, start) in enumerate(zip(tables, starts)):
        keep = slice(1, None) if index else slice(None)
        parts["time"].append(table["time"][keep] + start)
        for name in names[1:]:
            parts[name].append(column(table, name)[keep])
    return {name: np.concatenate(values) for name, values in parts.items()}


def run(environment, root, order="en-in-wake"):
    folder = Path(environment["SIGNOFF_DIR"])
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    netlist = environment["SIGNOFF_NETLIST"]
    vdd = float(environment["SIGNOFF_VDD"])

    first = simulate(folder, "running", deck(header, netlist, root, vdd, "running", 0.0, TANK_STOP,
                                             TANK_STEP, "trap", ENABLE_KICKS, order=order))

    boost_risen = PD_FALL + BOOST_RISEN - TANK_STOP
    until = f"stop when time gt {boost_risen:.4g} when v(xdut.xbias.boost) lt {0.5 * vdd:.4g}"
    wake = simulate(folder, "wake", deck(header, netlist, root, vdd, "wake", TANK_STOP,
                                         WAKE_LIMIT - TANK_STOP, WAKE_STEP, "gear", "",
                                         state=held_state(folder / "running.ic", folder / "running_held.ic"),
                                         until=until, order=order))
    handover = TANK_STOP + wake["time"][-1]
    boost = column(wake, "boost")
    if not boost[wake["time"] > boost_risen].max() > 0.9 * vdd or not boost[-1] < 0.5 * vdd:
        raise BenchError(f"boost did not rise and end in the wake deck, which ended at {handover * 1e9:.4g} ns")
    if column(wake, "run").max() > 0.1 * vdd:
        raise BenchError("run rose in the wake deck, before the handover")

    last = simulate(folder, "started", deck(header, netlist, root, vdd, "started", handover, AFTER_WAKE,
                                            TANK_STEP, "trap", WAKE_KICKS,
                                            state=held_state(folder / "wake.ic", folder / "wake_held.ic"),
                                            order=order))

    table = joined((first, wake, last), (0.0, TANK_STOP, handover))
    figures = post.mode_figures(table, vdd)
    figures["handover_ns"] = handover * 1e9
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    order = argv[0] if argv else "en-in-wake"
    if len(argv) > 1 or order not in ORDERS:
        print(f"usage: python3 -m quietpulse.modebench [{'|'.join(ORDERS)}]", file=sys.stderr)
        return 2
    return bench_main("mode", lambda environment, root: run(environment, root, order))


if __name__ == "__main__":
    sys.exit(main())
