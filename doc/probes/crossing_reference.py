"""inv_1's rise delay and transition at (0.01 ns, 0.5 fF) at a 10 ps and a 1 ps largest step, each
read with a line and with a cubic through the solver points, on the extracted netlist, tt models.
Needs build/sample/tt/extracted from a run of cells/sample.toml."""
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build/sample/tt/extracted/sky130_fd_sc_hd__inv_1.spice"
FOLDER = ROOT / "build/probe/crossing_reference"
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")


def simulate(step_ps):
    # the input falls over 16.667 ps, the full ramp of a 10 ps slew between 20 and 80 percent
    out = FOLDER / f"out_{step_ps}.txt"
    deck = FOLDER / f"inv_1_{step_ps}.sp"
    deck.write_text(f"""* inv_1 crossing reference, {step_ps} ps
.lib {PDK}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {NETLIST}
.options reltol=1e-4 trtol=1
.temp 25
v_vpwr vpwr 0 1.8
v_vgnd vgnd 0 0
v_a a 0 pwl(0 1.8 0.2n 1.8 0.216667n 0)
xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
c_y y 0 0.5f
.control
tran {step_ps}p 1n 0 {step_ps}p
wrdata {out} v(a) v(y)
quit
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True)
    data = np.loadtxt(out)
    keep = np.concatenate([[True], np.diff(data[:, 0]) > 0])
    return data[keep, 0], data[keep, 1], data[keep, 3]


def crossing(t, y, level, rising, cubic):
    above = (y >= level) if rising else (y <= level)
    found = np.where(~above[:-1] & above[1:])[0]
    if len(found) == 0:
        sys.exit(f"no crossing of {level} V")
    i = found[0]
    if not cubic:
        return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])

    # Lagrange cubic in the interval's own time, root by bisection inside the interval
    points = [k for k in (i - 1, i, i + 1, i + 2) if 0 <= k < len(t)]
    u = (t[points] - t[i]) / (t[i + 1] - t[i])
    v = y[points]

    def value(x):
        return sum(v[k] * np.prod([(x - u[j]) / (u[k] - u[j]) for j in range(len(u)) if j != k]) for k in range(len(u)))

    sign = 1.0 if rising else -1.0
    low, high = 0.0, 1.0
    while high - low > 2.2e-16:
        middle = 0.5 * (low + high)
        if sign * (value(middle) - level) < 0:
            low = middle
        else:
            high = middle
    return t[i] + high * (t[i + 1] - t[i])


if not NETLIST.exists():
    sys.exit(f"no {NETLIST}: run invarro characterise cells/sample.toml first")
FOLDER.mkdir(parents=True, exist_ok=True)
print("| largest step (ps) | crossing | delay (ps) | transition (ps) |")
print("|---|---|---|---|")
for step in (1, 10):
    t, a, y = simulate(step)
    t_in = crossing(t, a, 0.9, False, False)
    for cubic in (False, True):
        delay = crossing(t, y, 0.9, True, cubic) - t_in
        transition = crossing(t, y, 1.44, True, cubic) - crossing(t, y, 0.36, True, cubic)
        print(f"| {step} | {'cubic' if cubic else 'line'} | {delay * 1e12:.3f} | {transition * 1e12:.3f} |")
