#!/usr/bin/env bash
# one ngspice run in its deck's folder: result.txt, and cpu.txt with start, end and CPU seconds
set -u
folder=$1
cd "$folder" || exit 1
cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" .spiceinit
start=$(date +%s.%N)
TIMEFORMAT='%U %S'
{ time ngspice -b deck.sp > result.txt.partial 2>&1; } 2> cpu.partial
status=$?
echo "$start $(date +%s.%N) $(cat cpu.partial)" > cpu.txt
rm -f cpu.partial
if [ "$status" -ne 0 ]; then
    echo "char: ngspice stopped with status $status in $folder; see result.txt.partial"
    exit 1
fi
mv result.txt.partial result.txt
