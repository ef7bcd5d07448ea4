#!/bin/sh
# ------------------------------------------------------------------
# garbled_ngspice.sh: ngspice stand-in with one unreadable figure
# ------------------------------------------------------------------

echo "Circuit: * release: glitch of axlift_iso0_1 when SLEEP falls"
for level in 0 1; do
    for pace in fast slow; do
        for weight in light heavy; do
            for sleep in short long; do
                name=a${level}_${pace}_${weight}_$sleep
                echo "${name}_before = 0"
                if [ $name = a1_slow_light_long ]; then
                    echo "${name}_top = 1.8E+0O"
                else
                    echo "${name}_top = 1.8"
                fi
                echo "${name}_bottom = 0"
                echo "${name}_top_at = 1.1e-06"
                echo "${name}_bottom_at = 1.1e-06"
                echo "${name}_end = 1.8"
            done
        done
    done
done
