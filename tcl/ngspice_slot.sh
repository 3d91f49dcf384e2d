#!/bin/sh
# ngspice_slot.sh STORE SLOTS DECK LOG: ngspice on DECK, its output in LOG, once one of SLOTS run
# slots in the sign-off's store STORE is free (benchdeck::launch). A slot is a folder holding
# its holder's process id; one whose holder has died is taken back.
store=$1
slots=$2
deck=$3
log=$4
mkdir -p "$store"
while :; do
    k=1
    while [ "$k" -le "$slots" ]; do
        slot="$store/slot_$k"
        if mkdir "$slot" 2>/dev/null; then
            echo $$ > "$slot/pid"
            trap 'rm -rf "$slot"' EXIT
            trap 'exit 1' INT TERM
            ngspice -b "$deck" > "$log" 2>&1
            exit $?
        fi
        holder=$(cat "$slot/pid" 2>/dev/null)
        if [ -n "$holder" ] && ! kill -0 "$holder" 2>/dev/null; then
            rm -rf "$slot"
            continue
        fi
        k=$((k + 1))
    done
    sleep 1
done
