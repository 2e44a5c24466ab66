#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
folder=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$folder"
cd "$folder"

iverilog -g2012 -o offset_search_tb.vvp "$root/rtl/offset_search.sv" "$root/benches/offset_search_tb.sv"
vvp -n offset_search_tb.vvp | tee offset_search_tb.log

# A bench that stops early leaves no figures, which must not read as a pass.
for figure in failures searches; do
    if ! grep -Eq "^$figure = [0-9]+$" offset_search_tb.log; then
        echo "the bench printed no $figure"
        exit 1
    fi
done
