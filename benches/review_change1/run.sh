#!/bin/sh
# Review decks for plan change 1
# usage: run.sh DECK [CORNER] [W L]   or   run.sh all
set -e
cd "$(dirname "$0")"

run_one() {
    deck=$1
    corner=$2
    tmp=$(mktemp /tmp/review_change1.XXXXXX.sp)

    # swap the corner, and the loop or pair unit size when one is given
    if [ -n "$3" ]; then
        sed -e "s/sky130.lib.spice tt\$/sky130.lib.spice $corner/" \
            -e "s/^\.param wd=[0-9.]* ld=[0-9.]*\$/.param wd=$3 ld=$4/" "$deck" > "$tmp"
    else
        sed -e "s/sky130.lib.spice tt\$/sky130.lib.spice $corner/" "$deck" > "$tmp"
    fi
    echo "deck = $deck corner = $corner unit = $(grep -m1 '^\.param wd=' "$tmp" | cut -c8-)"
    ngspice -b "$tmp" 2>&1 | grep -E '^"?[a-z_0-9]+ = ' | tr -d '"'
    rm -f "$tmp"
}

if [ "$1" = all ]; then
    for deck in tl_stacked.sp tl_shared.sp headroom.sp excess_phase.sp diode_drive.sp; do
        for corner in tt ss ff sf fs; do
            run_one $deck $corner
        done
    done
    run_one offset_mc.sp tt_mm
    run_one f0_sigma_mc.sp tt_mm
    run_one lag_q.sp tt
else
    run_one "$1" "${2:-tt}" "$3" "$4"
fi
