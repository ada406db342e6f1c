#!/usr/bin/env bash
# DC balance of the two halves of tia_input_pair and tia_load_mirror, schematic against extraction
set -euo pipefail
shopt -s inherit_errexit

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2

run_dir=${1:-$(mktemp -d)}
extracted_dir=${2:-$root/build/signoff/tia/netlists}
# the TIA's point at tt: one diode unit against four per load, so a quarter of the 0.78 mA half
diode_current=${DIODE_CURRENT:-0.195m}
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
# the kit's .spiceinit with one thread a run, from the one place that writes it
(cd "$root" && python3 -m rhomatch.spice spiceinit "$run_dir") > /dev/null

# corner  mos  temp  vdd
corners="
tt      tt  27 1.20
ff_hot  ff 125 1.32
"

fail() {
    echo "subcell_dc.sh: $*" >&2
    exit 1
}

netlist() {
    local cell=$1 view=$2 path
    case $view in
        schematic) path=$root/build/netlist/$cell.spice ;;
        extracted) path=$extracted_dir/$cell.spice ;;
    esac
    [ -f "$path" ] || fail "$view netlist of $cell is missing ($path)"
    echo "$path"
}

for cell in tia_input_pair tia_load_mirror; do
    for view in schematic extracted; do
        netlist "$cell" "$view" > /dev/null
    done
done

# write one deck for a cell, view and corner, run it and give the log's path
simulate() {
    local deck=$1 cell=$2 view=$3 corner=$4 gate=$5 tag=${6:-} mos temp vdd path copy
    read -r mos temp vdd < <(awk -v c="$corner" '$1 == c {print $2, $3, $4}' <<< "$corners")
    path=$(netlist "$cell" "$view")
    copy=$run_dir/${cell}_${view}_$corner$tag.sp

    sed -e "s#NETLIST#$path#" \
        -e "s/CORNER/$mos/" \
        -e "s/TEMP/$temp/" \
        -e "s/VSUPPLY/$vdd/" \
        -e "s/VGATE/$gate/" \
        -e "s/IDIODE/$diode_current/" "$deck" > "$copy"
    if grep -qwE 'NETLIST|CORNER|TEMP|VSUPPLY|VGATE|IDIODE' "$copy"; then
        fail "placeholder left in $copy"
    fi

    (cd "$run_dir" && ngspice -b "$(basename "$copy")" > "${copy%.sp}.log" 2>&1) ||
        fail "ngspice failed on $copy, see ${copy%.sp}.log"
    echo "${copy%.sp}.log"
}

# number in a given field of the echo line that starts with a tag
figure() {
    local log=$1 tag=$2 field=$3 value
    value=$(awk -v tag="$tag" -v field="$field" '$1 == tag {value = $field} END {print value}' "$log")
    [[ $value =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]] || fail "no $tag (field $field) in $log"
    echo "$value"
}

# gate voltage
# One gate voltage is used for every run, the one that gives 0.78 mA a half on the schematic
# at tt, so the corners and the extraction show how the current moves at fixed bias.
if [ -n "${GATE_VOLTAGE:-}" ]; then
    [[ $GATE_VOLTAGE =~ ^[0-9]*\.?[0-9]+$ ]] || fail "GATE_VOLTAGE must be a number in volts"
    gate=$GATE_VOLTAGE
else
    log=$(simulate "$here/subcell_dc_pair.sp" tia_input_pair schematic tt vg_target _sweep)
    gate=$(figure "$log" target_gate_v 2)
fi

# input pair
echo "tia_input_pair, both gates at $gate V, drains at 0.65 V"
printf '%-7s %-10s %9s %9s %9s %9s %9s %8s %8s %6s\n' \
    corner view ip_mA in_mA diff_pct vos_uV hand_uV gm_mS vgt_V check
disagree=0
for corner in tt ff_hot; do
    for view in schematic extracted; do
        log=$(simulate "$here/subcell_dc_pair.sp" tia_input_pair "$view" "$corner" "$gate")
        ip=$(figure "$log" id_ma 2)
        in=$(figure "$log" id_ma 3)
        percent=$(figure "$log" delta_pct 2)
        offset=$(figure "$log" offset_uv 2)
        hand=$(figure "$log" hand_uv 2)
        gm=$(figure "$log" gm_ms 2)
        target=$(figure "$log" target_gate_v 2)

        # The hand estimate must be within 20 % of the simulated offset. Below 1 uV the
        # ratio means nothing, so there the limit is 0.2 uV.
        check=$(awk -v v="$offset" -v h="$hand" 'BEGIN {
            limit = 0.2 * (v < 0 ? -v : v); if (limit < 0.2) limit = 0.2
            d = h - v; if (d < 0) d = -d
            print (d <= limit ? "ok" : "DIFFER") }')
        [ "$check" = ok ] || disagree=1

        printf '%-7s %-10s %9.5f %9.5f %9.4f %9.2f %9.2f %8.3f %8.5f %6s\n' \
            "$corner" "$view" "$ip" "$in" "$percent" "$offset" "$hand" "$gm" "$target" "$check"
    done
done
echo "vos_uV is v(inn) - v(inp) at equal drain currents, hand_uV is (ip - in) / gm with gm of"
echo "one half from a 1 mV common gate step, and vgt_V is the gate voltage that would give"
echo "0.78 mA a half in that run"

# load mirror
echo
echo "tia_load_mirror, $diode_current out of pb, outputs at 0.65 V"
printf '%-7s %-10s %5s %8s %9s %9s %9s %8s %8s %9s\n' \
    corner view vdd vsg_V diode_mA ip_mA in_mA ratio_p ratio_n diff_pct
for corner in tt ff_hot; do
    vdd=$(awk -v c="$corner" '$1 == c {print $4}' <<< "$corners")
    for view in schematic extracted; do
        log=$(simulate "$here/subcell_dc_mirror.sp" tia_load_mirror "$view" "$corner" "$gate")
        vsg=$(figure "$log" diode_vsg_v 2)
        diode=$(figure "$log" diode_ma 2)
        ip=$(figure "$log" load_ma 2)
        in=$(figure "$log" load_ma 3)
        ratio_p=$(figure "$log" ratio 2)
        ratio_n=$(figure "$log" ratio 3)
        percent=$(figure "$log" delta_pct 2)
        printf '%-7s %-10s %5s %8.4f %9.5f %9.5f %9.5f %8.4f %8.4f %9.4f\n' \
            "$corner" "$view" "$vdd" "$vsg" "$diode" "$ip" "$in" "$ratio_p" "$ratio_n" "$percent"
    done
done

echo
echo "decks and logs in $run_dir"
[ "$disagree" -eq 0 ] || fail "hand estimate and simulated offset differ by more than 20 %"
