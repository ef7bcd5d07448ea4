# ------------------------------------------------------------------
# axlift_lsiso_1.tcl: level shifter with clamp to 0, X = A & !SLEEP
# ------------------------------------------------------------------

# Double height, 13 sites.  The island splits the VPWR well band into
# two pieces, each with its own tap.  The left piece holds a tap column
# and the strip N1 | MP1 | P1 | MH1 | VPWR | MH2 | Q, the right piece
# the strip N2 | MP2 | Q | MPO | X under its tap.  MNO and MNS sit in
# the upper row beside X, and every other nfet in the lower row.  N1
# and N2 run below the VPWR rail in metal 1, Q and SLEEP above it.

proc axlift_lsiso_1 {outdir} {
    namespace import -force ::axlift::rect
    axlift::begin axlift_lsiso_1 13 2 {A SLEEP VDDL VGND VPWR X}
    set width 5.98

    # ------------------------------------------------------------------
    # Wells, rails and implant bands
    # ------------------------------------------------------------------

    rect nwell -0.19  1.305 1.525 4.135
    rect nwell  2.795 1.305 3.835 4.135
    rect nwell  5.105 1.305 6.17  4.135

    axlift::rail 0
    axlift::rail 2.72 {{2.845 3.785} {4.225 5.98}}
    axlift::rail 5.44

    foreach {x0 y0 x1 y1} [list \
            0     -0.19  $width 0.19   0.78  0.19  $width 1.015 \
            0      5.25  $width 5.63   0.78  4.425 $width 5.25 \
            0      1.395 0.78   4.045  3.25  2.975 3.78   4.045 \
            5.16   3.425 $width 4.045] {
        axlift::band NSDM $x0 $y0 $x1 $y1
    }
    foreach {x0 y0 x1 y1} [list \
            0     0.19  0.78   0.975   0     4.465 0.78   5.25 \
            0.78  1.355 3.25   4.085   3.25  1.355 3.78   2.975 \
            3.78  1.355 $width 3.425   3.78  3.425 5.16   4.085] {
        axlift::band PSDM $x0 $y0 $x1 $y1
    }
    axlift::band HVTP 0     1.25 2.795  4.19
    axlift::band HVTP 3.835 1.25 $width 4.19
    axlift::band NPC  0     0.975 $width 1.345
    axlift::band NPC  0     4.095 $width 4.465

    # ------------------------------------------------------------------
    # Lower row: AB | A | VGND | A | N1 | A | VGND | AB | N2 | AB | VGND
    # ------------------------------------------------------------------

    rect ndiff 2.975 0.235 5.375 0.885
    foreach {gx0 gx1} {3.24 3.39  3.67 3.82  4.10 4.25  4.53 4.68  4.96 5.11} {
        rect poly   $gx0 0.105 $gx1 1.115
        rect scnfet $gx0 0.235 $gx1 0.885
    }
    foreach cx {3.015 3.445 3.875 4.305 4.735 5.165} {
        rect ndiffc $cx 0.295 [expr {$cx + 0.17}] 0.825
    }

    # A gates joined above the row, AB gates likewise.  The A contact
    # is placed at the left edge, clear of the inner metal 1, so that a
    # via lands on the pin.
    rect poly 0.39 0.965 4.25 1.115
    axlift::polycontact 0.44 1.10
    rect poly 4.53 0.965 5.41 1.115
    axlift::polycontact 5.19 1.075

    # ------------------------------------------------------------------
    # Island: MPI on the first A gate, and the VDDL tap
    # ------------------------------------------------------------------

    rect pdiff        2.975 1.52  3.655 2.52
    rect poly         3.24  1.115 3.39  2.65
    rect scpfet       3.24  1.52  3.39  2.52
    rect pdiffc       3.015 1.58  3.185 2.46
    rect pdiffc       3.445 1.58  3.615 2.46
    rect nsubdiff     3.375 3.10  3.655 3.92
    rect nsubdiffcont 3.445 3.22  3.615 3.80

    # ------------------------------------------------------------------
    # Left piece: tap column, and N1 | MP1 | P1 | MH1 | VPWR | MH2 | Q
    # ------------------------------------------------------------------

    rect nsubdiff     0.235 1.52 0.655 3.92
    rect nsubdiffcont 0.36  1.64 0.53  3.80

    rect pdiff 0.925 1.52 1.345 3.64
    foreach {gy0 gy1 px1} {1.785 2.585 1.77  2.795 2.945 1.625  3.225 3.375 1.625} {
        rect poly      0.795 $gy0 $px1 $gy1
        rect scpfethvt 0.925 $gy0 1.345 $gy1
    }
    foreach cy {1.56 3.00 3.43} {
        rect pdiffc 1.05 $cy 1.22 [expr {$cy + 0.17}]
    }

    # MP1 gate (N2) taken down to its contact
    rect poly 1.53 1.34 1.80 1.785
    axlift::polycontact 1.58 1.42

    # MH1 and MH2 gates (SLEEP) joined and taken up to their contact
    rect poly 1.475 2.795 1.625 4.25
    axlift::polycontact 1.50 4.195

    # ------------------------------------------------------------------
    # Right piece: N2 | MP2 | Q | MPO | X, and the VPWR tap
    # ------------------------------------------------------------------

    rect pdiff 5.285 1.52 5.705 3.28
    foreach {gy0 gy1} {1.785 2.585  2.865 3.015} {
        rect poly      4.70  $gy0 5.835 $gy1
        rect scpfethvt 5.285 $gy0 5.705 $gy1
    }
    foreach cy {1.56 2.64 3.07} {
        rect pdiffc 5.41 $cy 5.58 [expr {$cy + 0.17}]
    }
    rect nsubdiff     5.285 3.55 5.705 3.92
    rect nsubdiffcont 5.41  3.62 5.58  3.85

    # N1 gates: MP2, MPO and MNO on one poly
    rect poly 4.70 1.82 4.85 5.335
    axlift::polycontact 4.69 1.965

    # ------------------------------------------------------------------
    # Upper row: VGND | N1 | X | SLEEP | VGND
    # ------------------------------------------------------------------

    rect ndiff  4.435 4.555 5.545 5.205
    rect scnfet 4.70  4.555 4.85  5.205
    rect poly   5.13  4.115 5.28  5.335
    rect scnfet 5.13  4.555 5.28  5.205
    foreach cx {4.475 4.905 5.335} {
        rect ndiffc $cx 4.615 [expr {$cx + 0.17}] 5.145
    }
    axlift::polycontact 5.325 4.195

    # ------------------------------------------------------------------
    # Substrate taps
    # ------------------------------------------------------------------

    rect psubdiff     0.235 0.32  0.655 0.85
    rect psubdiffcont 0.36  0.38  0.53  0.79
    rect psubdiff     0.235 4.59  0.655 5.12
    rect psubdiffcont 0.36  4.65  0.53  5.06

    # ------------------------------------------------------------------
    # Local interconnect
    # ------------------------------------------------------------------

    # VGND
    rect li 0.36  0.0   0.53  0.87
    foreach cx {3.445 4.305 5.165} {
        rect li $cx 0.0 [expr {$cx + 0.17}] 0.905
    }
    rect li 0.36  4.57  0.53  5.44
    rect li 4.475 4.535 4.645 5.44
    rect li 5.335 4.535 5.505 5.44

    # VPWR
    rect li 0.36  1.56  0.53  3.88
    rect li 0.36  3.00  1.30  3.17
    rect li 5.33  3.62  5.66  3.85

    # VDDL, island pfet source to tap and via
    rect li 3.445 1.075 3.615 3.88

    # A
    rect li 0.36  1.10  0.69  1.39

    # AB
    rect li 2.935 0.295 3.265 0.825
    rect li 3.015 0.295 3.185 2.54

    # N1
    rect li 0.97  1.56  1.30  1.73
    rect li 1.05  1.56  1.22  2.135
    rect li 3.795 0.295 4.125 0.825
    rect li 3.875 0.295 4.045 2.135

    # N2
    rect li 1.50  1.42  1.83  1.705
    rect li 4.655 0.295 4.985 0.825
    rect li 4.735 0.295 4.905 1.73
    rect li 4.735 1.56  5.66  1.73

    # Q, under the VPWR rail where its li is cut
    rect li 0.97  3.34  1.30  3.60
    rect li 4.395 2.64  5.66  2.81
    rect li 4.395 2.64  4.565 3.51

    # X
    rect li 4.825 4.615 5.155 5.145
    rect li 4.905 3.07  5.075 5.145
    rect li 4.905 3.07  5.66  3.24

    # SLEEP, its pin above the metal 1 obstruction
    rect li 1.42  3.75  1.75  4.95

    # ------------------------------------------------------------------
    # Metal 1
    # ------------------------------------------------------------------

    # AB over the lower row to its gate contact
    axlift::mcon 3.015 0.47
    axlift::mcon 5.19  1.075
    rect metal1 2.985 0.41 5.39 0.70
    rect metal1 5.16  0.41 5.39 1.305

    # N2 below N1
    axlift::mcon 1.58  1.535
    axlift::mcon 4.735 1.535
    rect metal1 1.52 1.475 4.935 1.765

    # N1
    axlift::mcon 1.05  1.965
    axlift::mcon 3.875 1.965
    axlift::mcon 4.69  1.965
    rect metal1 1.02 1.905 4.89 2.195

    # Q
    axlift::mcon 1.05  3.34
    axlift::mcon 4.395 3.34
    rect metal1 1.02 3.28 4.595 3.57

    # SLEEP
    axlift::mcon 1.50  4.195
    axlift::mcon 5.325 4.195
    rect metal1 1.47 4.135 5.525 4.425

    # Right tap to the rail
    axlift::mcon 5.41 3.65
    rect metal1 5.38 2.90 5.61 3.88

    # ------------------------------------------------------------------
    # VDDL track on metal 2
    # ------------------------------------------------------------------

    # The via sits below the rail so that the upper obstruction ends at
    # the SLEEP track and leaves the SLEEP and X pins open.
    axlift::mcon 3.445 1.075
    axlift::via1 3.40  1.045
    rect metal2 3.40 0.07 3.66 5.37

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    axlift::port A     li     0.36  1.10  0.69  1.39  input  signal
    axlift::port SLEEP li     1.42  4.60  1.75  4.95  input  signal
    axlift::port VDDL  metal2 3.40  0.07  3.66  5.37  inout  power
    axlift::port VGND  metal1 0.0  -0.24  $width 0.24 inout  ground abutment
    axlift::port VGND  metal1 0.0   5.20  $width 5.68 inout  ground abutment
    axlift::port VPWR  metal1 0.0   2.48  $width 2.96 inout  power  abutment
    axlift::port X     li     4.825 4.615 5.155 5.145 output signal

    axlift::finish $outdir CORE unithddbl
}
