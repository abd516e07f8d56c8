#!/bin/sh
# Area attempts of the SG13G2 head, each on its own copy of commit "SG13G2 head: layout branch of
# the writer, ...", patched, then sized and laid out by make sg13g2. Attempt 5 is the commit as it is.
# Run from the tree root: studies/area/run.sh [ATTEMPT ...]; the copies go to build/studies/area.

set -e
commit=7971a13e2e0af309599d833836e027768af0f393
root=$(pwd)
attempts=${*:-0 1 2 3 4 5}

for attempt in $attempts; do
    copy=$root/build/studies/area/attempt_$attempt
    rm -rf $copy
    mkdir -p $copy
    git -C $root archive $commit | tar -x -C $copy
    if [ $attempt != 5 ]; then
        patch -s -p1 -d $copy < $root/studies/area/attempt_$attempt.patch
    fi
    if ! make -C $copy sg13g2 > $copy/make.log 2>&1; then
        echo "attempt $attempt: make sg13g2 failed, see $copy/make.log"
        exit 1
    fi

    # bounding box and split from Magic's log, sizing from the size report
    if ! grep '^head_layout: bbox' $copy/build/sg13g2/magic.log > /dev/null; then
        echo "attempt $attempt: no bbox line in $copy/build/sg13g2/magic.log"
        exit 1
    fi
    {
        grep '^head_layout:' $copy/build/sg13g2/magic.log
        grep -E '^(gain g|settling coefficient a|S1a and S1b width)' $copy/build/sg13g2/size.txt
        grep -E '^\| C[123b] ' $copy/build/sg13g2/size.txt
    } | sed "s/^/attempt $attempt: /"
done
