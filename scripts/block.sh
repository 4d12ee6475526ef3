#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# block.sh -- place and route edris_ctrl on ed_hv rows
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

fail() {
    echo "edris: block failed: $*" >&2
    exit 1
}

need() {
    local file
    for file in "$@"; do
        [ -f "$file" ] || fail "missing $file"
    done
}

for variable in FLOW_HOME PDK_ROOT; do
    [ -n "${!variable:-}" ] || fail "$variable is not set"
done

design=edris_ctrl
platform=build/platform/ed_hv
work=build/$design
results=$work/results/ed_hv/$design/base

kit=$PDK_ROOT/ihp-sg13g2
tech_lef=$kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
klayout_tech=$kit/libs.tech/klayout/tech
orfs_platform=$FLOW_HOME/platforms/ihp-sg13g2

row_cells="ed_hv_buf_2 ed_hv_dfrbp_1 ed_hv_fill ed_hv_hdrsw_8 ed_hv_inv_1 ed_hv_inv_4
           ed_hv_mux2_1 ed_hv_nand2_1 ed_hv_nor2_1 ed_hv_tap ed_hv_tie ed_hv_xor3_1"
typical_lib=ed_hv_typ_3p30V_25C.lib
slow_lib=ed_hv_slow_3p00V_125C.lib

cores=$(nproc)
if [ "$cores" -gt 2 ]; then
    cores=2
fi

start=$SECONDS

# ---------------------------------------------------------------------------
# Platform
# ---------------------------------------------------------------------------

need rtl/$design.v flow/$design/config.mk flow/$design/constraint.sdc flow/$design/synth.ys \
     flow/$design/dont_touch.tcl \
     flow/sta.tcl flow/check_rows.tcl flow/ed_hv/gates_map.v flow/ed_hv/config.mk flow/ed_hv/make_tracks.tcl flow/ed_hv/pdn.tcl \
     flow/ed_hv/tapcell.tcl views/lef/ed_hv_site.lef \
     views/liberty/$typical_lib views/liberty/$slow_lib \
     "$tech_lef" "$klayout_tech/sg13g2.lyt" "$klayout_tech/sg13g2.lyp" \
     "$klayout_tech/sg13g2.map" "$orfs_platform/setRC.tcl" \
     "$orfs_platform/rcx_patterns.rules"

lefs=(views/lef/ed_hv_site.lef)
for cell in $row_cells; do
    need views/lef/$cell.lef
    [ -f build/gds/$cell.gds ] || fail "missing build/gds/$cell.gds (run make gds)"
    lefs+=(views/lef/$cell.lef)
done

rm -rf "$platform"
mkdir -p "$platform/lef" "$platform/gds" "$platform/lib"

cp flow/ed_hv/config.mk flow/ed_hv/make_tracks.tcl flow/ed_hv/pdn.tcl \
   flow/ed_hv/tapcell.tcl "$platform/"
cp "$orfs_platform/setRC.tcl" "$orfs_platform/rcx_patterns.rules" "$platform/"
cp "$tech_lef" "$platform/lef/"
cp views/liberty/$typical_lib views/liberty/$slow_lib "$platform/lib/"
for cell in $row_cells; do
    cp build/gds/$cell.gds "$platform/gds/"
done

# ORFS reads a single cell LEF, so the site and the row cells are joined
{
    printf 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
    for lef in "${lefs[@]}"; do
        sed -e '/^VERSION /d' -e '/^BUSBITCHARS /d' -e '/^DIVIDERCHAR /d' \
            -e '/^END LIBRARY/d' "$lef"
    done
    echo "END LIBRARY"
} > "$platform/lef/ed_hv.lef"

# The GDS merge looks for a layer map only under FLOW_HOME/platforms, so
# the copied .lyt names its map by the absolute path.
map=$root/$platform/sg13g2.map
cp "$klayout_tech/sg13g2.lyp" "$klayout_tech/sg13g2.map" "$platform/"
sed "s|<map-file>sg13g2.map</map-file>|<map-file>$map</map-file>|" \
    "$klayout_tech/sg13g2.lyt" > "$platform/sg13g2.lyt"
grep -q "<map-file>$map</map-file>" "$platform/sg13g2.lyt" \
    || fail "no layer map could be named in $platform/sg13g2.lyt"

# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------

# yosys maps the RTL here with the typical Liberty: the flops by dfflibmap,
# the multiplexers and inverters left over one to one, the constants onto
# ed_hv_tie; the decode, header drivers and parity tree are instantiated in
# the RTL.
rm -rf "$work"
mkdir -p "$work/synth"

TMPDIR=/tmp yosys -q -l "$work/synth/yosys.log" flow/$design/synth.ys \
    || fail "synthesis failed, see $work/synth/yosys.log"

# every constant must come from a tie cell
if grep -q "1'b[01x]" "$work/synth/$design.v"; then
    fail "the netlist ties a pin to a constant that hilomap left, see $work/synth/$design.v"
fi

# ---------------------------------------------------------------------------
# Place and route
# ---------------------------------------------------------------------------

flow() {
    TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" --no-print-directory \
        DESIGN_CONFIG="$root/flow/$design/config.mk" \
        WORK_HOME="$root/$work" \
        NUM_CORES="$cores" "$@"
}

flow finish

need "$results/6_final.odb" "$results/6_final.gds" "$results/6_final.spef" \
     "$results/6_final.v"

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# every site of every row must be taken, as a gap splits the NWell
EDRIS_ODB=$results/6_final.odb openroad -no_init -no_splash -exit flow/check_rows.tcl \
    | tee "$work/rows.txt" \
    || fail "rows are not filled, see $work/rows.txt"

# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

EDRIS_RESULTS=$results EDRIS_TIMING_REPORT=$work/timing_short.txt \
    sta -no_init -no_splash -exit flow/sta.tcl \
    | tee "$work/timing.txt" \
    || fail "timing could not be read, see $work/timing.txt"

# the committed report must be the one this run writes
if ! diff -u flow/$design/timing.txt "$work/timing_short.txt"; then
    fail "flow/$design/timing.txt differs from this run's $work/timing_short.txt; copy it after a change that moves the figures"
fi

echo "stage block $design: $((SECONDS - start)) s"
