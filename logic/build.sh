#!/usr/bin/env bash
# Compile the wake-up sequencer for Icarus and for d_cosim in ngspice
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
mkdir -p "$root/build/logic"

iverilog -g2012 -Wall -s micwake_seq \
  -o "$root/build/logic/micwake_seq.vvp" \
  "$root/logic/micwake_seq.sv"
