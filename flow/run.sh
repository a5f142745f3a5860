#!/usr/bin/env bash
# Stock ORFS flow of invref_tctl into OUT, the kit's DRC, then the flow's figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:?usage: flow/run.sh OUT}}
mkdir -p "$out"
out=$(cd "$out" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
python=${PYTHON_EXE:-python3}

# Yosys's abc hangs under a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
if [ -z "${TERM:-}" ] || [ "$TERM" = dumb ]; then
    export TERM=xterm
fi

orfs() {
    ( cd "$out" && make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        FLOW_HOME="$flow_home" NUM_CORES=2 "$@" )
}

# flow, from a fresh folder
rm -rf "$out/objects" "$out/logs" "$out/reports" "$out/results" "$out/drc" "$out/timing.txt"
orfs finish > "$out/flow.log" 2>&1 \
    || { tail -30 "$out/flow.log" >&2; echo "flow failed, see $out/flow.log" >&2; exit 1; }
results=$out/$(orfs -s print-RESULTS_DIR | sed -n 's/^RESULTS_DIR: //p')
test -s "$results/6_final.gds" || { echo "no final GDS in $results" >&2; exit 1; }

# Kit DRC. Density is left to the chip, where fill is added: a 140 um block
# with ten cells can't reach the global densities alone.
"$python" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
    --path="$results/6_final.gds" --topcell=invref_tctl --run_dir="$out/drc" \
    --mp=2 --no_density > "$out/drc.log" 2>&1 \
    || { tail -20 "$out/drc.log" >&2; echo "kit DRC failed, see $out/drc.log" >&2; exit 1; }

# timing and routing of the final database
TCTL_RESULTS=$results \
TCTL_SLOW_LIB=$(orfs -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p') \
TCTL_FAST_LIB=$(orfs -s print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p') \
TCTL_SDC=$root/flow/constraint.sdc \
    openroad -no_init -threads 2 -exit "$root/flow/report.tcl" > "$out/timing.txt" 2>&1 \
    || { tail -20 "$out/timing.txt" >&2; echo "timing report failed" >&2; exit 1; }

cd "$root" && python3 -m invref.flow "$out"
