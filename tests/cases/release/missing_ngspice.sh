#!/bin/sh
# ------------------------------------------------------------------
# missing_ngspice.sh: ngspice stand-in that leaves out one figure
# ------------------------------------------------------------------

echo "Circuit: * release: glitch of axlift_iso0_1 when SLEEP falls"
for level in 0 1; do
    for pace in fast slow; do
        for weight in light heavy; do
            for sleep in short long; do
                name=a${level}_${pace}_${weight}_$sleep
                echo "${name}_before = 0"
                echo "${name}_top = 0"
                echo "${name}_bottom = 0"
                echo "${name}_top_at = 1.1e-06"
                echo "${name}_bottom_at = 1.1e-06"
                if [ $name != a0_fast_heavy_short ]; then
                    echo "${name}_end = 0"
                fi
            done
        done
    done
done
