#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# check_tools.sh -- stop when a flow tool is missing
# ---------------------------------------------------------------------------
set -uo pipefail

tools=(ngspice magic netgen yosys openroad sta klayout iverilog vvp patch signoff)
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

# OpenROAD-flow-scripts for the control block
if [ -z "${FLOW_HOME:-}" ]; then
    echo "edris: FLOW_HOME is not set" >&2
    missing=1
elif [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "edris: FLOW_HOME ($FLOW_HOME) holds no ORFS Makefile" >&2
    missing=1
fi

# Python that runs the kit's DRC deck
if [ -z "${PYTHON_EXE:-}" ]; then
    echo "edris: PYTHON_EXE is not set" >&2
    missing=1
else
    # A bare name is looked up on PATH, as the trial in edris/flexcell.py does.
    python_path=$PYTHON_EXE
    if [[ "$python_path" != */* ]]; then
        python_path=$(type -P "$python_path" 2>/dev/null) || python_path=""
    fi

    if [ -z "$python_path" ] || [ ! -e "$python_path" ]; then
        echo "edris: PYTHON_EXE ($PYTHON_EXE) does not exist" >&2
        missing=1
    elif [ ! -f "$python_path" ] || [ ! -x "$python_path" ]; then
        echo "edris: PYTHON_EXE ($PYTHON_EXE) is not an executable file" >&2
        missing=1
    elif ! "$python_path" -c 'import klayout.db' >/dev/null 2>&1; then
        echo "edris: PYTHON_EXE ($PYTHON_EXE) can't import klayout.db" >&2
        missing=1
    fi
fi

if [ "$missing" -ne 0 ]; then
    exit 1
fi

echo "edris: tools found: ${tools[*]}; kit $kit in $PDK_ROOT; ORFS in $FLOW_HOME; klayout.db in $PYTHON_EXE"
