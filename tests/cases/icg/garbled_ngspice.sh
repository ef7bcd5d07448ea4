#!/bin/sh
# garbled_ngspice.sh: stand-in ngspice whose first waveform holds a garbled line
printf '%s\n' ' time v(gclk)' ' 0.0e+00 0.0e+00' ' 2.0e-12 1.8e-O3' > icg_runt_0.data
exit 0
