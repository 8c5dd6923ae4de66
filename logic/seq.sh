#!/usr/bin/env bash
# Sequencer testbench and reset test in Icarus, figures for the seq bench
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/logic/seq}"
netlist="$root/build/logic/micwake_seq_synth.v"
mkdir -p "$out"

fail() {
  echo "seq: $*" >&2
  exit 1
}

compile() {
  local name=$1
  shift
  if ! iverilog -g2012 -o "$out/$name.vvp" "$@" >"$out/$name.compile.log" 2>&1; then
    cat "$out/$name.compile.log" >&2
    fail "$name does not compile"
  fi
}

# Each bench stops itself with an error past its own limit of port events and simulated time,
# so no wall-clock limit is set here.
count=0
run() {
  local name=$1 figure=$2 found
  if ! (cd "$out" && vvp -N "$name.vvp") >"$out/$name.log" 2>&1; then
    cat "$out/$name.log" >&2
    fail "$name stopped with an error"
  fi
  grep -v -E "^$figure = " "$out/$name.log" || true
  found=$(grep -c -E "^$figure = " "$out/$name.log" || true)
  [[ $found == 1 ]] || fail "$name printed $found lines of $figure, one expected"
  count=$(sed -n -E "s/^$figure = ([0-9]+)$/\1/p" "$out/$name.log")
  [[ -n $count ]] || fail "$name printed an unreadable $figure line"
}

# Self-checking bench
compile tb_micwake_seq -Wall "$root/logic/tb_micwake_seq.sv" "$root/logic/micwake_seq.sv"
run tb_micwake_seq failures
failures=$count

# Reset test, on the RTL and on the synthesised netlist that make build leaves
compile tb_micwake_seq_reset -Wall "$root/logic/tb_micwake_seq_reset.sv" "$root/logic/micwake_seq.sv"
run tb_micwake_seq_reset unknown_outputs
unknown=$count

[[ -f $netlist ]] || fail "no synthesised netlist at $netlist, run make build"
[[ $netlist -nt $root/logic/micwake_seq.sv ]] || fail "the synthesised netlist is older than the RTL, run make build"
cells="${PDK_ROOT:?}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
compile tb_micwake_seq_reset_gates "$root/logic/tb_micwake_seq_reset.sv" "$netlist" \
  "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"
run tb_micwake_seq_reset_gates unknown_outputs
echo "seq: reset test, $unknown unknown outputs on the RTL and $count on the synthesised netlist"
unknown=$((unknown + count))

echo "failures = $failures"
echo "unknown_outputs = $unknown"
