#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# check_tools.sh -- stop when a flow tool is missing
# ---------------------------------------------------------------------------
set -uo pipefail

tools=(ngspice magic netgen yosys openroad klayout iverilog vvp signoff)
kit=ihp-sg13g2

missing=0

for tool in "${tools[@]}"; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "edris: required tool '$tool' is not on PATH" >&2
        missing=1
    fi
done

if [ -z "${PDK_ROOT:-}" ]; then
    echo "edris: PDK_ROOT is not set" >&2
    missing=1
elif [ ! -d "$PDK_ROOT/$kit" ]; then
    echo "edris: process kit '$kit' is not in PDK_ROOT ($PDK_ROOT)" >&2
    missing=1
fi

if [ "$missing" -ne 0 ]; then
    exit 1
fi

echo "edris: tools found: ${tools[*]}; kit $kit in $PDK_ROOT"
