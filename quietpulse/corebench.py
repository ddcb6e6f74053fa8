"""Core testbench: the extracted VCO core trimmed from its tank frequency, then run at its corner.

signoff runs it once for each corner, in the project root:
    python3 -m quietpulse.corebench
The core comes from $SIGNOFF_NETLIST. The coil, the bias cell and the prescaler and
mixer inputs that load the tank are the schematic cells.
"""

import sys
from pathlib import Path

import numpy as np

from . import measure, trim
from .measure import MeasureError
from .trimbench import TANK_STEP, bench_main, simulate, trim_header
from .waveform import column

READING_CODES = (2, 13)
# the carrier is read after the tank and nbias settle, about 7 ns after EN,
# over 40 carrier cycles
STOP = 22e-9
SETTLED = 12e-9
LOADS = ("coil", "bias", "prescaler", "mixer")


def deck(header, netlist, root, ft, stop, name):
    cells = "\n".join(f".include {root}/cells/{cell}.spice" for cell in LOADS)
    return f"""quietpulse core testbench, {name}
{header}
.include {netlist}
{cells}
.param ft={ft}

* supply, bias current and enable, fed as the harness feeds the macro
VVDD vdd_source 0 {{vdd}}
Rsupply vdd_source vdd 0.2
IIBIAS vdd_source ibias 50u
Rbias_shunt vdd_source ibias 1Meg
VEN en_source 0 pulse(0 {{vdd}} 0 50p 50p 1 2)
Ren en_source en 1k

* code bits and vtune through 1 kohm
VFT3 ft3_source 0 {{vdd*(floor(ft/8)-2*floor(ft/16))}}
VFT2 ft2_source 0 {{vdd*(floor(ft/4)-2*floor(ft/8))}}
VFT1 ft1_source 0 {{vdd*(floor(ft/2)-2*floor(ft/4))}}
VFT0 ft0_source 0 {{vdd*(ft-2*floor(ft/2))}}
Rft3 ft3_source ft3 1k
Rft2 ft2_source ft2 1k
Rft1 ft1_source ft1 1k
Rft0 ft0_source ft0 1k
VVTUNE vtune_source 0 0.6
Rvtune vtune_source vtune 1k

* core, coil and the blocks whose inputs load the tank
* Between pulses both baseband inputs of the mixer sit at 0 V.
Xbias vdd 0 ibias en 0 tail nbias vblo vbclk vbdrv run bias
Xcore tp tn tail vtune ft0 ft1 ft2 ft3 0 vco_core
Xcoil tp tn vdd coil
Xprescaler vdd 0 run tp tn nbias vbclk ck prescaler
Xmixer tp tn vblo 0 0 rfp rfn 0 mixer

* start-up kick, 1 mV across the tank as EN rises
Vkickp kick_p 0 pwl(0 0 50p 1.6)
Vkickn kick_n 0 pwl(0 0 50p -1.6)
Ckickp kick_p tp 1f
Ckickn kick_n tn 1f

.options method=trap

.control
set num_threads=1
save v(tp) v(tn)
tran 1p {stop:.3g} 0 {TANK_STEP:.3g}
let tank = v(tp) - v(tn)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt tank
.endc
.end
"""


def tank_figures(table, settled=SETTLED):
    """Carrier and mean half-cycle peak of the tank after it has settled."""
    time, tank = table["time"], column(table, "tank")
    if time[-1] <= settled:
        raise MeasureError(f"record ends at {time[-1]:.3g} s, before the tank settles at {settled:.3g} s")
    frequency = measure.carrier_frequency(time, tank, settled, time[-1])
    keep = time >= settled
    peak_times, peaks = measure.cycle_peaks(time[keep], tank[keep])
    if len(peaks) < 4:
        raise MeasureError("too few tank cycles to take the amplitude")
    return frequency, float(np.mean(peaks[1:-1]))


def trimmed_code(frequencies):
    """Carrier code from the tank frequency at the reading codes, as DIVOUT would give it."""
    readings = [(code, frequency / trim.DIVIDE_RATIO) for code, frequency in frequencies]
    return trim.frequency_code(readings)


def run(environment, root):
    folder = Path(environment["SIGNOFF_DIR"])
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    netlist = environment["SIGNOFF_NETLIST"]
    figures = {}

    readings = []
    for code in READING_CODES:
        name = f"reading_ft{code}"
        table = simulate(folder, name, deck(trim_header(header), netlist, root, code, STOP, name))
        frequency, _ = tank_figures(table)
        readings.append((code, frequency))
        figures[f"tank_ft{code}_ghz"] = frequency / 1e9

    code = trimmed_code(readings)
    figures["ft_code"] = code

    name = f"final_ft{code}"
    table = simulate(folder, name, deck(header, netlist, root, code, STOP, name))
    carrier, amplitude = tank_figures(table)
    figures["carrier_ghz"] = carrier / 1e9
    figures["amp_v"] = amplitude
    return figures


def main():
    return bench_main("core", run)


if __name__ == "__main__":
    sys.exit(main())
