#!/usr/bin/env bash
# tia_feedback from its schematic and from signoff's extraction, side by side
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2

run_dir=${1:-$(mktemp -d)}
mkdir -p "$run_dir"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run_dir/"

for view in schematic extracted; do
    case $view in
        schematic) netlist=$root/build/netlist/tia_feedback.spice ;;
        extracted) netlist=$root/build/signoff/tia/netlists/tia_feedback.spice ;;
    esac
    [ -f "$netlist" ] || { echo "feedback_ac.sh: $netlist is missing" >&2; exit 1; }
    sed "s#NETLIST#$netlist#" "$here/feedback_ac.sp" > "$run_dir/feedback_$view.sp"
    (cd "$run_dir" && ngspice -b "feedback_$view.sp" > "feedback_$view.log" 2>&1)
    echo "$view"
    grep -E '^(rf[pn]|c[a-z]*_ff) =' "$run_dir/feedback_$view.log" || { echo "feedback_ac.sh: no figures" >&2; exit 1; }
done
