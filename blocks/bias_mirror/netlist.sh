#!/usr/bin/env bash
# Netlist bias_mirror.sch with the kit's xschemrc: netlist.sh [OUT], or netlist.sh --check FILE.
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
ports="VDD IN OUT VSS"

fail() {
    echo "bias_mirror netlist: $*" >&2
    exit 1
}

# a usable LVS reference: one .subckt bias_mirror with exactly our ports, devices and .ends
check() {
    local file=$1 header
    [ -f "$file" ] || fail "$file is missing"
    [ -s "$file" ] || fail "$file is empty"
    header=$(grep -i '^\.subckt[[:space:]]' "$file" || true)
    [ -n "$header" ] || fail "$file holds no .subckt"
    [ "$(printf '%s\n' "$header" | wc -l)" -eq 1 ] || fail "$file holds more than one .subckt"
    read -r -a words <<< "$header"
    [ "${words[1]}" = bias_mirror ] || fail "$file holds .subckt ${words[1]}, not .subckt bias_mirror"
    [ "${words[*]:2}" = "$ports" ] || fail "$file has ports '${words[*]:2}', not '$ports'"
    grep -q '^[Xx]' "$file" || fail "$file holds no device"
    ! grep -q '=?$' "$file" || fail "$file holds a size that xschem could not evaluate"
    grep -qi '^\.ends' "$file" || fail "$file has no .ends"
}

if [ "${1:-}" = --check ]; then
    [ $# -eq 2 ] || fail "usage: netlist.sh --check FILE"
    check "$2"
    exit 0
fi

out=${1:-$root/build/netlists/bias_mirror.spice}
mkdir -p "$(dirname "$out")"
out=$(cd "$(dirname "$out")" && pwd)/$(basename "$out")

# Remove the old netlist first, so a failed run never leaves a stale or empty LVS reference.
rm -f "$out"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

rcfile=${PDK_ROOT:-}/ihp-sg13g2/libs.tech/xschem/xschemrc
[ -f "$rcfile" ] || fail "no xschemrc at $rcfile (is PDK_ROOT set?)"
command -v xschem >/dev/null || fail "xschem is not on PATH"

# the unit and ratio come from the mirror section of the driver's sizing.json, as a Tcl array
sizes=$(PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}" "${PYTHON:-python3}" "$root/blocks/driver/netlist.py" --tcl) \
    || fail "no sizes from blocks/driver/sizing.json"

# Batch xschem can exit 1 without a netlist when HOME has no .xschem folder, as in CI.
mkdir -p "${HOME:?}/.xschem"

(cd "$work" && xschem --rcfile "$rcfile" --tcl "set top_is_subckt 1; set undo_type memory; $sizes" \
    -n -s -q -x -o "$work" -N bias_mirror.spice "$here/bias_mirror.sch") > "$work/xschem.log" 2>&1 \
    || { cat "$work/xschem.log" >&2; fail "xschem failed on $here/bias_mirror.sch"; }

# first line names the sources instead of xschem's absolute sch_path
{
    echo "* bias_mirror, written by xschem from blocks/bias_mirror/bias_mirror.sch" \
        "with the sizes of blocks/driver/sizing.json"
    grep -v '^\*\* sch_path:' "$work/bias_mirror.spice" || true
} > "$work/netlist.spice"
check "$work/netlist.spice"
mv "$work/netlist.spice" "$out"
echo "wrote $out"
