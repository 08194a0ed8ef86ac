#!/bin/sh
# Rebuilds the ngspice outputs in this folder from the decks beside them,
# and the broken copies that the tests must refuse.
set -e
cd "$(dirname "$0")"
for deck in pad6db amp amp_swapped fet pad_noise pulse; do
    ngspice -b "$deck.cir" > /dev/null
done
{ head -n 8 pad6db.s2p; sed -n 9p pad6db.s2p | cut -c 1-45; } > truncated.s2p
{ head -n 8 pad6db.s2p; echo "Error: simulation interrupted"; tail -n +9 pad6db.s2p; } > garbled.s2p
{ head -n 20 pulse_pos.txt; echo " 2.00000000e-08  nan"; tail -n +21 pulse_pos.txt; } > pulse_nan.txt
