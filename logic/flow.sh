#!/usr/bin/env bash
# Run the wake-up sequencer through the stock ORFS flow for ihp-sg13g2: "flow.sh" for the whole
# flow and its figures, "flow.sh synth" for the synthesised netlist only
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
stage="${1:-all}"
if [[ "$stage" != all && "$stage" != synth ]]; then
  echo "usage: flow.sh [synth]" >&2
  exit 2
fi
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
log="$work/flow.log"
# A parent make's job server (make -j in make test) must not reach ORFS, whose stages then
# race and stop on a missing 2_1_floorplan.sdc.
orfs=(env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" --no-print-directory
      DESIGN_CONFIG="$root/logic/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)
results="$work/results/ihp-sg13g2/micwake_seq/base"

# The flow's own output goes to its log, so that only the figures reach stdout
run_flow() {
  if ! "${orfs[@]}" "$@" > "$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "flow.sh: ORFS failed, see $log" >&2
    exit 1
  fi
}

# Every run starts from an empty flow tree, because ORFS does not rebuild a stage when only the
# configuration changed.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

case "$stage" in
  synth)
    run_flow "$results/1_2_yosys.v"
    mkdir -p "$root/build/logic"
    cp "$results/1_2_yosys.v" "$root/build/logic/micwake_seq_synth.v"
    ;;
  all)
    run_flow finish
    MICWAKE_RESULTS="$results" MICWAKE_SDC="$root/logic/flow/constraint.sdc" \
      openroad -no_init -no_splash -exit -threads 2 "$root/logic/flow/figures.tcl" > "$work/figures.log"
    python3 "$root/logic/flow/figures.py" "$work" < "$work/figures.log"
    ;;
esac
