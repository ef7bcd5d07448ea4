#!/bin/sh
# ------------------------------------------------------------------
# ngspice_missing.sh: ngspice stand-in that leaves out a leakage value
# ------------------------------------------------------------------

# Every value the deck asks for, less the last, as a finished session
# would echo them: the stand-in reads the echo lines of the deck
deck=$(ls *.sp | head -1)
grep '^echo "@ ' "$deck" | sed 's/^echo "\(@ [^ ]* [^ ]*\) .*/\1 1e-12/' | sed '$d'
