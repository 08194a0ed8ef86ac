#!/bin/sh
# Rebuilds the ngspice outputs in this folder from the decks beside them,
# and the broken copies that the tests must refuse.
set -e
cd "$(dirname "$0")"
for deck in pad6db amp amp_swapped fet pad_noise pulse pulse_mp; do
    ngspice -b "$deck.cir" > /dev/null
done
{ head -n 8 pad6db.s2p; sed -n 9p pad6db.s2p | cut -c 1-45; } > truncated.s2p
{ head -n 8 pad6db.s2p; echo "Error: simulation interrupted"; tail -n +9 pad6db.s2p; } > garbled.s2p
{ head -n 20 pulse_pos.txt; echo " 2.00000000e-08  1.80000000e+00  9.00000000e-01  nan  6.00000000e-01"; tail -n +21 pulse_pos.txt; } > pulse_nan.txt
{ head -n 40 pulse_pos.txt; sed -n 41p pulse_pos.txt | cut -c 1-40; } > pulse_truncated.txt
awk '{ print $1, $2 }' pulse_pos.txt > pulse_m1_only.txt
