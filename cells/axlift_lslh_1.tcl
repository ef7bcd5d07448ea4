# ------------------------------------------------------------------
# axlift_lslh_1.tcl: low-to-high level shifter, X = A
# ------------------------------------------------------------------

# Double height.  The VDDL island splits the VPWR well band into a left
# and a right piece, and each piece has its own tap, so a kit cell
# beside either edge joins a tapped well.  Each piece holds one strip
# of hvt pull-ups with horizontal gates: MP1 on the left, MPO and MP2
# on the right.  N1 and N2 cross the VPWR rail in li through cuts in
# the li rail, and run along the cell in metal 1.

proc axlift_lslh_1 {outdir} {
    namespace import -force ::axlift::rect
    axlift::begin axlift_lslh_1 12 2 {A VDDL VGND VPWR X}
    set width 5.52

    # ------------------------------------------------------------------
    # Wells, rails and implant bands
    # ------------------------------------------------------------------

    rect nwell -0.19 1.305 0.835 4.135
    rect nwell  2.105 1.305 3.145 4.135
    rect nwell  4.50 1.305 5.71 4.135

    axlift::rail 0
    axlift::rail 2.72 {{0.93 1.44} {2.155 3.095}}
    axlift::rail 5.44

    foreach {x0 y0 x1 y1} [list \
            0     -0.19  $width 0.19   0.78  0.19  $width 1.015 \
            0      5.25  $width 5.63   0.78  4.425 $width 5.25 \
            0      2.995 0.78   4.045  2.56  2.975 3.09   4.045 \
            4.555  3.425 $width 4.045] {
        axlift::band NSDM $x0 $y0 $x1 $y1
    }
    foreach {x0 y0 x1 y1} [list \
            0     0.19  0.78   0.975   0     4.465 0.78   5.25 \
            0     1.355 0.78   2.995   0.78  1.355 2.56   4.085 \
            2.56  1.355 3.09   2.975   3.09  1.355 $width 3.425 \
            3.09  3.425 4.555  4.085] {
        axlift::band PSDM $x0 $y0 $x1 $y1
    }
    axlift::band HVTP 0     1.25 2.105  4.19
    axlift::band HVTP 3.145 1.25 $width 4.19
    axlift::band NPC  0     0.975 $width 1.345
    axlift::band NPC  0     4.095 $width 4.465

    # ------------------------------------------------------------------
    # Lower row: AB | A | VGND | A | N1 | A | VGND | N1 | X
    # ------------------------------------------------------------------

    rect ndiff 2.285 0.235 4.255 0.885
    foreach {gx0 gx1} {2.55 2.70  2.98 3.13  3.41 3.56  3.84 3.99} {
        rect poly   $gx0 0.105 $gx1 1.115
        rect scnfet $gx0 0.235 $gx1 0.885
    }
    foreach cx {2.325 2.755 3.185 3.615 4.045} {
        rect ndiffc $cx 0.295 [expr {$cx + 0.17}] 0.825
    }

    # A gates, joined below the well band
    rect poly 1.75 0.965 3.56 1.115
    axlift::polycontact 1.80 1.075

    # ------------------------------------------------------------------
    # Island: pfet on the first gate, and the VDDL tap
    # ------------------------------------------------------------------

    rect pdiff        2.285 1.55  2.965 2.55
    rect poly         2.55  1.115 2.70  2.68
    rect scpfet       2.55  1.55  2.70  2.55
    rect pdiffc       2.325 1.61  2.495 2.49
    rect pdiffc       2.755 1.61  2.925 2.49
    rect nsubdiff     2.685 3.10  2.965 3.92
    rect nsubdiffcont 2.755 3.22  2.925 3.80

    # ------------------------------------------------------------------
    # Left piece: MP1 (N1 | N2 gate | VPWR) and the VPWR tap
    # ------------------------------------------------------------------

    rect pdiff        0.235 1.52  0.655 2.85
    rect poly         0.105 1.785 1.32  2.585
    rect scpfethvt    0.235 1.785 0.655 2.585
    rect pdiffc       0.36  1.56  0.53  1.73
    rect pdiffc       0.36  2.64  0.53  2.81
    rect polycont     1.10  2.10  1.27  2.27
    rect nsubdiff     0.235 3.12  0.655 3.92
    rect nsubdiffcont 0.36  3.24  0.53  3.80

    # ------------------------------------------------------------------
    # Right piece: X | MPO | VPWR | MP2 | N2, and the VPWR tap
    # ------------------------------------------------------------------

    rect pdiff     4.68 1.52  5.10 3.28
    rect poly      3.84 1.115 3.99 3.015
    rect poly      3.84 1.785 5.23 1.935
    rect poly      3.84 2.215 5.23 3.015
    rect scpfethvt 4.68 1.785 5.10 1.935
    rect scpfethvt 4.68 2.215 5.10 3.015
    foreach cy {1.56 1.99 3.07} {
        rect pdiffc 4.805 $cy 4.975 [expr {$cy + 0.17}]
    }
    axlift::polycontact 3.615 1.42
    rect poly 3.565 1.34 3.99 1.67
    rect nsubdiff     4.68  3.55 5.10  3.92
    rect nsubdiffcont 4.805 3.62 4.975 3.85

    # ------------------------------------------------------------------
    # Upper row: N2 | AB | VGND | AB | N2
    # ------------------------------------------------------------------

    rect ndiff 3.145 4.555 4.255 5.205
    foreach {gx0 gx1} {3.41 3.56  3.84 3.99} {
        rect poly   $gx0 4.33  $gx1 5.335
        rect scnfet $gx0 4.555 $gx1 5.205
    }
    foreach cx {3.185 3.615 4.045} {
        rect ndiffc $cx 4.615 [expr {$cx + 0.17}] 5.145
    }
    rect poly 2.275 4.33 3.99 4.48
    rect poly 2.275 4.115 2.545 4.48
    rect polycont 2.325 4.195 2.495 4.365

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
    rect li 0.36  0.0 0.53  0.87
    rect li 2.755 0.0 2.925 0.905
    rect li 3.615 0.0 3.785 0.905
    rect li 0.36  4.57  0.53  5.44
    rect li 3.615 4.535 3.785 5.44

    # VPWR
    rect li 0.36  2.56 0.53  3.88
    rect li 4.725 1.99 5.055 2.72
    rect li 4.725 3.62 5.055 3.85

    # VDDL, island pfet source to island tap
    rect li 2.755 1.53 2.925 3.88

    # A
    rect li 1.72 1.075 2.05 1.50

    # AB
    rect li 2.245 0.295 2.575 0.825
    rect li 2.325 0.295 2.495 4.445

    # N1
    rect li 3.105 0.295 3.435 1.59
    rect li 3.105 1.42  3.865 1.59
    rect li 0.28  1.56  0.61  1.73

    # N2
    rect li 1.10  2.02  1.27  3.61
    rect li 3.105 3.07  3.435 5.145
    rect li 3.965 3.07  4.295 5.145
    rect li 3.105 3.07  5.055 3.24

    # X
    rect li 3.965 0.295 4.295 0.825
    rect li 4.045 0.295 4.215 1.245
    rect li 4.045 1.075 4.975 1.245
    rect li 4.805 1.075 4.975 1.73
    rect li 4.725 1.56  5.055 1.73

    # ------------------------------------------------------------------
    # Metal 1: N1 and N2 along the cell, right tap to the rail
    # ------------------------------------------------------------------

    axlift::mcon 0.36  1.56
    axlift::mcon 3.185 1.42
    rect metal1 0.33 1.50 3.385 1.79

    axlift::mcon 1.10  3.30
    axlift::mcon 3.185 3.30
    rect metal1 1.07 3.24 3.385 3.53

    axlift::mcon 4.805 3.65
    rect metal1 4.775 2.90 5.005 3.88

    # ------------------------------------------------------------------
    # VDDL track on metal 2
    # ------------------------------------------------------------------

    axlift::mcon 2.755 2.10
    axlift::via1 2.71  2.05
    rect metal2 2.71 0.07 2.97 5.37

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    axlift::port A    li     1.72  1.075 2.05  1.50  input  signal
    axlift::port VDDL metal2 2.71  0.07  2.97  5.37  inout  power
    axlift::port VGND metal1 0.0  -0.24  $width 0.24 inout  ground abutment
    axlift::port VGND metal1 0.0   5.20  $width 5.68 inout  ground abutment
    axlift::port VPWR metal1 0.0   2.48  $width 2.96 inout  power  abutment
    axlift::port X    li     4.805 1.075 4.975 1.73  output signal

    axlift::finish $outdir CORE unithddbl
}
