#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# signoff_stage.sh -- run one sign-off and judge its verdict
# ---------------------------------------------------------------------------
set -uo pipefail

if [ "$#" -ne 1 ]; then
    echo "usage: signoff_stage.sh CONFIG" >&2
    exit 2
fi

config=$1
name=$(basename "$config" .toml)

if [ ! -f "$config" ]; then
    echo "edris: sign-off $name failed: no configuration file '$config'" >&2
    exit 1
fi

case "$config" in
    /*) ;;
    *)  config=$PWD/$config ;;
esac

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1

stage_dir=${EDRIS_STAGE_DIR:-build/stage}
mkdir -p "$stage_dir" || exit 1
out=$stage_dir/$name.out

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

start=$SECONDS

signoff run "$config" 2>&1 | tee "$out"
statuses=("${PIPESTATUS[@]}")
status=${statuses[0]}

echo "stage signoff $name: $((SECONDS - start)) s"

# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------

if [ "${statuses[1]}" -ne 0 ]; then
    echo "edris: sign-off $name failed: its output could not be written to $out" >&2
    exit 1
fi

last=$(awk 'NF { last = $0 } END { print last }' "$out")

failed=0

if [ "$status" -ne 0 ]; then
    echo "edris: sign-off $name failed: signoff exited with status $status" >&2
    failed=1
fi

if [ -z "$last" ]; then
    echo "edris: sign-off $name failed: signoff printed no verdict (empty output)" >&2
    failed=1
elif ! [[ "$last" =~ ^SIGNOFF\ (PASS|OPEN)(\ |$) ]]; then
    echo "edris: sign-off $name failed: last line is '$last', not a SIGNOFF PASS or SIGNOFF OPEN verdict" >&2
    failed=1
fi

if [ "$failed" -ne 0 ]; then
    echo "edris: full output in $out" >&2
    exit 1
fi

echo "edris: stage signoff $name accepted the verdict: $last"
