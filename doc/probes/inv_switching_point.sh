#!/usr/bin/env bash
# DC switching point of inv_1 (input equal to output) on the extracted netlist, tt models.
# Needs build/sample/tt/extracted from a run of cells/sample.toml.
set -euo pipefail
cd "$(dirname "$0")/../.."
netlist=build/sample/tt/extracted/sky130_fd_sc_hd__inv_1.spice
[ -f "$netlist" ] || { echo "no $netlist: run invarro characterise cells/sample.toml first" >&2; exit 1; }
mkdir -p build/probe/switching_point
deck=build/probe/switching_point/inv_1.sp
cat > "$deck" <<DECK
* inv_1 switching point
.lib ${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PWD/$netlist
v_vpwr vpwr 0 1.8
v_a a 0 0
xdut a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
.control
dc v_a 0 1.8 0.001
meas dc switching_point when v(y)=v(a)
quit
.endc
.end
DECK
ngspice -b "$deck" | grep -E '^switching_point'
