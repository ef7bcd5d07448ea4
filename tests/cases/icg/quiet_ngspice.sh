#!/bin/sh
# quiet_ngspice.sh: stand-in ngspice that runs and writes no waveform
exit 0
