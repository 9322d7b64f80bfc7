#!/usr/bin/env bash
# logic bench: the trim register's self-checking testbench in Icarus
set -euo pipefail

out=${SIGNOFF_DIR:?signoff sets SIGNOFF_DIR}
iverilog -g2012 -Wall -o "$out/trimreg_tb" rtl/sevmir_trimreg.sv benches/trimreg_tb.sv
vvp -n "$out/trimreg_tb" | tee "$out/trimreg_tb.log"

# A testbench that stopped early prints no totals, and its rows then fail.
grep -q '^checks = ' "$out/trimreg_tb.log"
grep -q '^failures = ' "$out/trimreg_tb.log"
