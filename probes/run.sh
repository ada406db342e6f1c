#!/usr/bin/env bash
# Second review probes at the lock corners, figures printed as tables
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2

run_dir=${1:-$(mktemp -d)}
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
# the kit's .spiceinit with one thread a run, from the one place that writes it
(cd "$root" && python3 -m rhomatch.spice spiceinit "$run_dir") > /dev/null

# corner  mos  res/cap  temp  vdd
corners="
tt          tt typ  27 1.20
ss_hot      ss wcs 125 1.08
ss_cold     ss wcs -40 1.08
ff_cold     ff bcs -40 1.32
ff_hot      ff bcs 125 1.32
ss_lowr_hot ss bcs 125 1.08
ff_hot_low  ff bcs 125 1.08
"

# write a copy of a deck at one corner and run it, printing its log
simulate() {
    local deck=$1 corner=$2 mos passive temp vdd copy
    read -r mos passive temp vdd < <(awk -v c="$corner" '$1 == c {print $2, $3, $4, $5}' <<< "$corners")
    copy="$run_dir/$(basename "$deck" .sp)_$corner.sp"

    sed -e "/cornerMOSlv.lib/s/ mos_[a-z]*\$/ mos_$mos/" \
        -e "/cornerRES.lib/s/ res_[a-z]*\$/ res_$passive/" \
        -e "/cornerCAP.lib/s/ cap_[a-z]*\$/ cap_$passive/" \
        -e "s/^\.temp .*/.temp $temp/" \
        -e "s/^vdd vdd 0 .*/vdd vdd 0 $vdd/" "$deck" > "$copy"

    # A deck whose corner lines were reworded would otherwise run at the wrong corner unnoticed.
    if [ "$(grep -cE " (mos_$mos|res_$passive|cap_$passive)\$|^\.temp $temp\$|^vdd vdd 0 $vdd\$" "$copy")" -ne 5 ]; then
        echo "run.sh: could not set corner $corner in $copy" >&2
        exit 1
    fi

    (cd "$run_dir" && ngspice -b "$(basename "$copy")" > "${copy%.sp}.log" 2>&1)
    cat "${copy%.sp}.log"
}

# pick the number after a tag line such as "vod_mv rret=3"
figure() {
    awk -v tag="$1" -v field="$2" 'index($0, tag) == 1 {found = 1; value = $field} END {if (!found) exit 1; print value}'
}

echo "Vod with one half's NMOS source returned to vss through 0 and 3 ohm (mV)"
printf '%-12s %10s %10s\n' corner 0_ohm 3_ohm
for corner in ff_hot tt; do
    log=$(simulate "$here/tia_offset_ground.sp" "$corner")
    zero=$(figure "vod_mv rret=0 " 3 <<< "$log")
    three=$(figure "vod_mv rret=3 " 3 <<< "$log")
    printf '%-12s %10.3f %10.3f\n' "$corner" "$zero" "$three"
done

echo
echo "Output common mode of one half, ideal 0.8 mA reference (V, half current in mA)"
printf '%-12s %8s %8s %8s %8s\n' corner 16um 24um i_16um i_24um
for corner in tt ss_hot ss_cold ff_cold ff_hot ss_lowr_hot ff_hot_low; do
    log=$(simulate "$here/tia_output_cm.sp" "$corner")
    narrow=$(figure "vout wn=16u " 3 <<< "$log")
    wide=$(figure "vout wn=24u " 3 <<< "$log")
    narrow_ma=$(figure "vout wn=16u " 5 <<< "$log")
    wide_ma=$(figure "vout wn=24u " 5 <<< "$log")
    printf '%-12s %8.3f %8.3f %8.3f %8.3f\n' "$corner" "$narrow" "$wide" "$narrow_ma" "$wide_ma"
done

echo
echo "decks and logs in $run_dir"
