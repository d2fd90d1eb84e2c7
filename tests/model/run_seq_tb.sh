#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

build="${SIGNOFF_DIR:-build/model}"
mkdir -p "$build"

iverilog -g2012 -Wall -Wno-timescale -o "$build/seq_tb.vvp" \
  tests/model/seq_tb.sv model/wickstart_model.sv rtl/handover_seq.sv
vvp -n "$build/seq_tb.vvp" +params=tests/cases/model_params_tt.txt | tee "$build/seq_tb.log"

# A run that stops before its summary has not passed.
grep -q '^failures = [0-9]*$' "$build/seq_tb.log"
