#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

root=$PWD
work=${1:-build/control/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# STOCK FLOW
# Its output goes to a log, because its own messages hold lines of the form "name = number".
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/control/config.mk" \
     WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# TIMING, ONE CORNER AT A TIME
results=$work/results/sky130hd/control/base
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  cat > "$work/sta_$name.tcl" <<EOF
read_liberty $liberty/sky130_fd_sc_hd__${corner#*:}.lib
read_verilog $results/6_final.v
link_design control
read_spef $results/6_final.spef
read_sdc $root/flow/control/constraint.sdc
puts "constraints complete = [check_setup -verbose]"
report_checks -path_delay min_max -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
EOF
  sta -no_init -no_splash -exit "$work/sta_$name.tcl" > "$work/sta_$name.log" 2>&1
done

# FIGURES
python3 -m lodoubler.control_reports flow "$work"
