#!/usr/bin/env bash
# Why leakage is taken at a DC operating point with gmin 1e-15 S: the supply current of inv_1 at
# its operating point under the default and the small gmin, and that of dfrtp_4 with every input
# high (Q high) after 3, 60 and 1000 ns of transient, Gear integration.
# Needs build/sample/tt/extracted from a run of cells/sample.toml.
set -euo pipefail
cd "$(dirname "$0")/../.."
extracted=build/sample/tt/extracted
[ -f "$extracted/sky130_fd_sc_hd__dfrtp_4.spice" ] || { echo "no $extracted: run invarro characterise cells/sample.toml first" >&2; exit 1; }
models="${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
mkdir -p build/probe/leakage
for gmin in default 1e-15; do
    options=""
    [ "$gmin" = default ] || options=".options gmin=$gmin"
    cat > build/probe/leakage/inv_1.sp <<DECK
* inv_1 leakage at the operating point
.lib $models tt
.include $PWD/$extracted/sky130_fd_sc_hd__inv_1.spice
$options
v_vpwr vpwr 0 1.8
v_a a 0 1.8
xdut a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
.control
op
print i(v_vpwr)
alter v_a dc 0
op
print i(v_vpwr)
quit
.endc
.end
DECK
    echo "inv_1, gmin $gmin, A high then A low:"
    ngspice -b build/probe/leakage/inv_1.sp | grep -E '^i\(v_vpwr\)'
done

cat > build/probe/leakage/dfrtp_4.sp <<DECK
* dfrtp_4 supply current long after the last edge
.lib $models tt
.include $PWD/$extracted/sky130_fd_sc_hd__dfrtp_4.spice
.options reltol=1e-4 gmin=1e-15 method=gear
v_vpwr vpwr 0 1.8
v_clk clk 0 pwl(0 0 0.3n 0 0.3167n 1.8)
v_d d 0 1.8
v_reset_b reset_b 0 pwl(0 0 0.1n 0 0.1167n 1.8)
c_q q 0 0.5f
xdut clk d reset_b 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_4
.control
tran 10p 1u
meas tran at_3ns avg i(v_vpwr) from=2.3n to=3.3n
meas tran at_60ns avg i(v_vpwr) from=50n to=60n
meas tran at_1us avg i(v_vpwr) from=0.9u to=1u
meas tran q avg v(q) from=0.9u to=1u
quit
.endc
.end
DECK
echo "dfrtp_4, every input high, supply current (A) averaged up to:"
ngspice -b build/probe/leakage/dfrtp_4.sp | grep -E '^(at_|q )'
