#!/bin/sh
# transition_ngspice.sh: stand-in ngspice whose second copy prints a garbled transition
printf '%s\n' 'copy 1 0 1.8 0 0.056 0.028' 'copy 2 0 1.8 0 0.O57 0.029' 'copy 3 0 1.8 0 0.056 0.028' 'copy 4 0 1.8 0 0.057 0.029'
exit 0
