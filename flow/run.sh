#!/usr/bin/env bash
set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

number='^-?[0-9]+(\.[0-9]+)?$'

# TOOLS AND KIT
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not point at OpenROAD-flow-scripts"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
for tool in make openroad yosys klayout magic python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow/sequencer
results=$work/results/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base
logs=$work/logs/sky130hd/sequencer/base
flow=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
rm -rf "$work"
mkdir -p "$work"

# CORNER LIBRARIES
declare -A liberty
for corner in slow fast; do
    line=$("${flow[@]}" -s "print-${corner^^}_LIB_FILES") || fail "the flow can't read flow/config.mk"
    liberty[$corner]=${line#*: }
    [[ -n ${liberty[$corner]} ]] || fail "flow/config.mk gives no ${corner^^}_LIB_FILES"
    for file in ${liberty[$corner]}; do
        [[ -f $file ]] || fail "missing $file"
    done
done

# PLACE AND ROUTE
# Yosys's abc can hang when TERM is unset and TMPDIR is long, as it may be in CI, so TMPDIR is kept short.
# The flow's own make lvs is left out, because its KLayout deck stops on a resistor without a value in the cells' CDL.
echo "flow: place and route, log in $work/flow.log" >&2
TMPDIR=/tmp "${flow[@]}" finish > "$work/flow.log" 2>&1 || fail "make finish failed, see $work/flow.log"
TMPDIR=/tmp "${flow[@]}" drc >> "$work/flow.log" 2>&1 || fail "make drc failed, see $work/flow.log"
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$reports/6_drc_count.rpt" \
            "$logs/5_2_route.json" "$logs/6_report.json"; do
    [[ -f $file ]] || fail "the flow left no $file"
done

# SIGN-OFF TIMING
# Each corner is loaded alone, with the flow's extracted parasitics and 5% derates.
declare -A slack unrouted
for corner in slow fast; do
    mkdir -p "$work/timing/$corner"
    LIBERTY=${liberty[$corner]} RESULTS=$results SDC=$root/flow/constraint.sdc REPORT_DIR=$work/timing/$corner \
        openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > "$work/timing/$corner/timing.log" 2>&1 \
        || fail "timing at the $corner corner failed, see $work/timing/$corner/timing.log"
    setup=$(sed -n 's/^result setup //p' "$work/timing/$corner/timing.log")
    hold=$(sed -n 's/^result hold //p' "$work/timing/$corner/timing.log")
    unrouted[$corner]=$(sed -n 's/^result unrouted //p' "$work/timing/$corner/timing.log")
    [[ $setup =~ $number && $hold =~ $number && ${unrouted[$corner]} =~ ^[0-9]+$ ]] \
        || fail "no slack or net count in $work/timing/$corner/timing.log"
    slack[$corner]=$(awk -v setup="$setup" -v hold="$hold" 'BEGIN { print (setup < hold) ? setup : hold }')
done

# MAGIC DRC
# The full rule deck of Magic on the final GDS, as a second opinion beside the flow's KLayout deck.
cat > "$work/magic_drc.tcl" <<TCL
gds read $results/6_final.gds
load sequencer
select top cell
drc style drc(full)
drc check
drc catchup
set count 0
foreach {why boxes} [drc listall why] {
    puts "magic drc: \$why: [llength \$boxes]"
    incr count [llength \$boxes]
}
puts "result magic_drc \$count"
quit -noprompt
TCL
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$work/magic_drc.tcl" \
    > "$work/magic_drc.log" 2>&1 || fail "Magic DRC failed, see $work/magic_drc.log"
magic_drc=$(sed -n 's/^result magic_drc //p' "$work/magic_drc.log")
[[ $magic_drc =~ ^[0-9]+$ ]] || fail "no Magic DRC count in $work/magic_drc.log"

# VIOLATIONS
# Counted: detailed-route DRC errors, nets that break the antenna rule after routing, max slew, capacitance and
# fanout violations at the finish stage, KLayout and Magic DRC errors on the final GDS, and nets without a wire.
violations=$(python3 - "$logs" "$reports/6_drc_count.rpt" <<'PYTHON'
import json
import sys

logs, drc_count = sys.argv[1:]
route = json.load(open(f"{logs}/5_2_route.json"))
finish = json.load(open(f"{logs}/6_report.json"))
keys = [
    (route, "detailedroute__route__drc_errors"),
    (route, "detailedroute__antenna__violating__nets"),
    (finish, "finish__timing__drv__max_slew"),
    (finish, "finish__timing__drv__max_cap"),
    (finish, "finish__timing__drv__max_fanout"),
]
total = 0
for metrics, key in keys:
    value = metrics[key]
    if not isinstance(value, int) or value < 0:
        sys.exit(f"flow: {key} is {value!r}")
    total += value
total += int(open(drc_count).read().strip())
print(total)
PYTHON
) || fail "could not read the flow's violation counts"
[[ $violations =~ ^[0-9]+$ ]] || fail "violation count '$violations' is not a number"
violations=$((violations + magic_drc + unrouted[slow]))

# FIGURES
# signoff names each figure after the bench, so these become flow.slack_slow_ns and so on.
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "violations = $violations"
