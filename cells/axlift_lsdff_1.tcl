# ------------------------------------------------------------------
# axlift_lsdff_1.tcl: level-converting flip-flop, Q takes D at CLK rise
# ------------------------------------------------------------------

# Double height, 18 sites.  The lower half holds the sense-amplifier
# master: the precharge and cross-coupled hvt pfets in two strips at
# the cell edges, and two nmos chains in the bottom row whose input
# devices MI1 and MI2 stand tall in the psub columns beside the VDDL
# island.  The island holds the two fingers of MPI; MNI sits below
# it in the right chain.  The upper half holds the NAND2 SR slave, one
# gate at each edge, and MSH above MI1.  S and R rise to the slave in
# li through cuts in the li rail; S, R, T and CLK cross the lower half
# in metal 1, and Q, QB and Y the upper half.

proc axlift_lsdff_1 {outdir} {
    namespace import -force ::axlift::rect
    axlift::begin axlift_lsdff_1 18 2 {CLK D VDDL VGND VPWR Q}
    set width 8.28

    # ------------------------------------------------------------------
    # Wells and rails
    # ------------------------------------------------------------------

    rect nwell -0.19 1.305 1.445 4.135
    rect nwell  2.805 1.305 4.275 4.135
    rect nwell  5.665 1.305 8.47  4.135

    axlift::rail 0
    axlift::rail 2.72 {{0.455 0.965} {1.655 2.165} {2.855 4.225} {4.915 5.425} {6.145 6.655}}
    axlift::rail 5.44

    # ------------------------------------------------------------------
    # Implant bands
    # ------------------------------------------------------------------

    # Rows n+ with p+ boxes over the substrate taps.  The band is p+ at
    # both edges over its full height, as in kit rows, so that the cell
    # abuts every neighbour; the VPWR taps sit inside it in n+ boxes.
    # The psub columns carry n+ over MI1, the island tap, MI2 and MSH.
    foreach {x0 y0 x1 y1} [list \
            0     -0.19  $width 0.19   0     0.19  2.61   1.015 \
            3.27   0.19  7.475  1.015  0     5.25  $width 5.63 \
            0      4.425 1.47   5.25   2.13  4.425 7.475  5.25 \
            0.72   2.12  1.47   2.815  1.66  1.015 3.65   1.86 \
            4.49   1.015 5.42   1.86   1.47  1.015 2.59   3.745 \
            7.225  1.395 7.895  4.045] {
        axlift::band NSDM $x0 $y0 $x1 $y1
    }
    foreach {x0 y0 x1 y1} [list \
            2.61   0.19  3.27   0.975  7.475 0.19  $width 0.975 \
            1.47   4.465 2.13   5.25   7.475 4.465 $width 5.25 \
            0      1.355 1.47   2.12   0     2.12  0.72   2.815 \
            0      2.815 1.47   4.085  2.86  2.33  4.22   4.085 \
            5.72   1.355 7.225  4.085  7.895 1.355 $width 4.085] {
        axlift::band PSDM $x0 $y0 $x1 $y1
    }
    axlift::band HVTP 0    1.25 1.47   4.19
    axlift::band HVTP 5.6  1.25 $width 4.19

    # NPC held 0.09 um off the contact columns of MI1 and MI2
    axlift::band NPC 0     0.975 1.735  1.345
    axlift::band NPC 2.515 0.975 4.565  1.345
    axlift::band NPC 5.345 0.975 $width 1.345
    axlift::band NPC 0    4.095 $width 4.465

    # ------------------------------------------------------------------
    # Master pfets: VPWR | CLK | S | R | VPWR and VPWR | S | R | CLK | VPWR
    # ------------------------------------------------------------------

    foreach x0 {0.155 5.845} {
        rect pdiff $x0 1.485 [expr {$x0 + 1.11}] 1.905
        foreach dx {0.04 0.47 0.90} {
            set cx [expr {$x0 + $dx}]
            rect pdiffc $cx 1.585 [expr {$cx + 0.17}] 1.825
        }
        foreach dx {0.265 0.695} {
            set gx [expr {$x0 + $dx}]
            rect scpfethvt $gx 1.485 [expr {$gx + 0.15}] 1.905
        }
    }

    # CLK of MPC1 and R of MP1 and MN1, pads in the lower band
    rect poly     0.42  0.995 0.57  2.035
    rect poly     0.15  0.995 0.57  1.325
    rect polycont 0.20  1.075 0.37  1.245
    rect poly     0.85  0.105 1.00  2.035
    rect poly     0.85  0.995 1.25  1.325
    rect polycont 1.03  1.075 1.20  1.245

    # S of MP2 and MN2, its pad above the strip; CLK of MPC2
    rect poly     6.11  0.105 6.26  2.345
    rect poly     5.435 2.015 6.26  2.345
    rect polycont 5.485 2.095 5.655 2.265
    rect poly     6.54  0.995 6.69  2.035
    rect poly     6.54  0.995 7.00  1.325
    rect polycont 6.78  1.075 6.95  1.245

    # ------------------------------------------------------------------
    # Left chain: S | R | X | D | T, MI1 tall in the psub column
    # ------------------------------------------------------------------

    rect ndiff  0.585 0.235 1.785 0.885
    rect ndiff  1.785 0.235 2.465 1.735
    rect scnfet 0.85  0.235 1.00  0.885
    rect scnfet 2.05  0.235 2.20  1.735
    rect poly   2.05  0.105 2.20  1.96
    rect ndiffc 0.625 0.375 0.795 0.745
    rect ndiffc 1.055 0.375 1.225 0.745
    rect ndiffc 1.825 0.375 1.995 1.595
    rect ndiffc 2.255 0.375 2.425 1.595

    # D from MI1 across the island to MNI and MPI, with the D pin pad
    rect poly     2.05  1.81  3.83  1.96
    rect poly     2.605 1.75  2.875 2.08
    rect polycont 2.655 1.83  2.825 2.00

    # ------------------------------------------------------------------
    # Right chain: DB | D | VGND | CLK | T | DB | Y | S | R
    # ------------------------------------------------------------------

    # MNI, MT, MI2 (tall) and MN2
    rect ndiff  3.415 0.235 4.615 0.885
    rect ndiff  4.615 0.235 5.295 1.735
    rect ndiff  5.295 0.235 6.525 0.885
    rect scnfet 3.68  0.235 3.83  0.885
    rect scnfet 4.39  0.235 4.54  0.885
    rect scnfet 4.88  0.235 5.03  1.735
    rect scnfet 6.11  0.235 6.26  0.885
    rect ndiffc 3.455 0.375 3.625 0.745
    rect ndiffc 3.885 0.375 4.335 0.745
    rect ndiffc 4.655 0.375 4.825 1.595
    rect ndiffc 5.085 0.375 5.255 1.595
    rect ndiffc 5.885 0.375 6.055 0.745
    rect ndiffc 6.315 0.375 6.485 0.745

    # CLK of MT, its pad toward the island
    rect poly     4.39  0.105 4.54  1.325
    rect poly     4.04  0.995 4.54  1.325
    rect polycont 4.09  1.075 4.26  1.245

    # DB of MI2, its pad at the island edge
    rect poly     4.88  0.105 5.03  1.97
    rect poly     4.205 1.82  5.03  1.97
    rect poly     4.205 1.82  4.475 2.15
    rect polycont 4.255 1.90  4.425 2.07

    # ------------------------------------------------------------------
    # Island: MPI, VDDL | D | DB | D | VDDL, and the VDDL tap
    # ------------------------------------------------------------------

    rect pdiff  2.985 2.455 4.095 3.955
    rect scpfet 3.25  2.455 3.40  3.955
    rect scpfet 3.68  2.455 3.83  3.955
    foreach cx {3.025 3.885} {
        rect pdiffc $cx 2.535 [expr {$cx + 0.17}] 3.875
    }
    rect pdiffc 3.455 2.535 3.625 3.795

    # f1 runs down to MNI; f0 joins it below the strip
    rect poly 3.68  0.105 3.83  4.085
    rect poly 3.25  2.175 3.40  4.085
    rect poly 3.25  2.175 3.83  2.325

    rect nsubdiff     2.995 1.485 3.405 1.735
    rect nsubdiffcont 3.115 1.525 3.285 1.695

    # ------------------------------------------------------------------
    # Slave: NAND2 pairs QB | S and Q | R over the master strips
    # ------------------------------------------------------------------

    foreach x0 {0.155 5.845} {
        rect pdiff $x0 3.385 [expr {$x0 + 1.11}] 3.955
        rect ndiff $x0 4.555 [expr {$x0 + 1.11}] 5.205
        foreach dx {0.04 0.47 0.90} {
            set cx [expr {$x0 + $dx}]
            rect pdiffc $cx 3.455 [expr {$cx + 0.17}] 3.875
        }
        foreach dx {0.04 0.90} {
            set cx [expr {$x0 + $dx}]
            rect ndiffc $cx 4.695 [expr {$cx + 0.17}] 5.065
        }
        foreach dx {0.265 0.695} {
            set gx [expr {$x0 + $dx}]
            rect scpfethvt $gx 3.385 [expr {$gx + 0.15}] 3.955
            rect scnfet    $gx 4.555 [expr {$gx + 0.15}] 5.205
        }
    }

    # QB and Q pads in the upper band
    rect poly     0.42  3.255 0.57  5.335
    rect poly     0.15  4.115 0.57  4.445
    rect polycont 0.20  4.195 0.37  4.365
    rect poly     6.11  3.255 6.26  5.335
    rect poly     5.84  4.115 6.26  4.445
    rect polycont 5.89  4.195 6.06  4.365

    # S and R pads below the strips, where their li rises from the master
    rect poly     0.85  2.895 1.00  5.335
    rect poly     0.78  2.895 1.05  3.225
    rect polycont 0.83  2.975 1.00  3.145
    rect poly     6.54  2.895 6.69  5.335
    rect poly     6.47  2.895 6.74  3.225
    rect polycont 6.52  2.975 6.69  3.145

    # ------------------------------------------------------------------
    # MSH above MI1, gate tied to the VPWR rail
    # ------------------------------------------------------------------

    rect ndiff    1.785 3.20  2.465 3.62
    rect scnfet   2.05  3.20  2.20  3.62
    rect poly     2.05  2.76  2.20  3.75
    rect poly     2.05  2.76  2.475 3.09
    rect polycont 2.255 2.84  2.425 3.01
    rect ndiffc   1.825 3.28  1.995 3.54
    rect ndiffc   2.255 3.28  2.425 3.54

    # ------------------------------------------------------------------
    # Taps
    # ------------------------------------------------------------------

    rect nsubdiff     0.845 2.245 1.255 2.69
    rect nsubdiffcont 0.965 2.365 1.135 2.57
    rect nsubdiff     7.35  1.52  7.77  3.92
    rect nsubdiffcont 7.475 1.64  7.645 3.80

    foreach {x0 x1 y0 y1} {2.735 3.145 0.32 0.85  7.60 8.02 0.32 0.85  1.595 2.005 4.59 5.12  7.60 8.02 4.59 5.12} {
        rect psubdiff $x0 $y0 $x1 $y1
        set cx [expr {($x0 + $x1) / 2.0 - 0.085}]
        rect psubdiffcont $cx [expr {$y0 + 0.06}] [expr {$cx + 0.17}] [expr {$y1 - 0.06}]
    }

    # ------------------------------------------------------------------
    # Local interconnect
    # ------------------------------------------------------------------

    # Every contact is overlapped 0.08 um past both ends along one axis.

    # VGND
    rect li 3.885 0.0   4.335 0.825
    rect li 2.855 0.0   3.025 0.87
    rect li 7.725 0.0   7.895 0.87
    rect li 0.195 4.535 0.365 5.44
    rect li 5.885 4.535 6.055 5.44
    rect li 1.715 4.57  1.885 5.44
    rect li 7.725 4.57  7.895 5.44

    # VPWR: strip sources, taps and the MSH gate
    rect li 0.195 1.505 0.365 3.955
    rect li 0.965 2.285 1.135 2.72
    rect li 1.055 1.505 1.225 2.72
    rect li 1.055 3.375 1.225 3.955
    rect li 1.055 3.315 1.47  3.485
    rect li 1.30  2.72  1.47  3.485
    rect li 5.885 1.505 6.055 3.955
    rect li 6.745 1.505 6.915 2.72
    rect li 6.745 3.375 6.915 3.955
    rect li 6.745 3.315 7.17  3.485
    rect li 7.00  2.72  7.17  3.485
    rect li 7.475 1.56  7.645 3.88
    rect li 2.175 2.72  2.505 3.01

    # VDDL: tap, both MPI sources and the strap above the strip
    rect li 3.115 1.445 3.285 2.30
    rect li 3.025 2.13  3.285 2.30
    rect li 3.025 2.13  3.195 4.27
    rect li 3.885 2.455 4.055 4.27
    rect li 3.025 4.10  4.055 4.27

    # CLK pads, the right one stretched for the pin
    rect li 0.12  1.075 0.45  1.245
    rect li 4.01  1.075 4.34  1.245
    rect li 6.70  1.075 7.555 1.245

    # D; DB from MNI up to MPI, and over to MI2
    rect li 2.655 1.75  2.825 2.08
    rect li 3.455 0.295 3.625 3.875
    rect li 3.455 1.82  4.425 2.15
    rect li 4.255 1.82  4.425 2.15

    # S: master node up to the slave pad
    rect li 0.625 0.295 0.795 3.145
    rect li 0.625 2.975 1.08  3.145
    rect li 1.03  0.995 1.20  1.325

    # R: master node up to the slave pad
    rect li 6.315 0.295 6.485 3.145
    rect li 6.315 2.975 6.77  3.145
    rect li 5.485 2.015 5.655 2.345

    # X and Y: input pair drains, MN1 and MN2 sources, MSH
    rect li 1.055 0.295 1.225 0.825
    rect li 1.055 0.295 1.995 0.465
    rect li 1.825 0.295 1.995 3.62
    rect li 5.885 0.295 6.055 0.825
    rect li 5.085 0.295 6.055 0.465
    rect li 5.085 0.295 5.255 3.56
    rect li 2.255 3.20  2.425 3.62

    # T
    rect li 2.255 0.295 2.425 1.675
    rect li 4.655 0.295 4.825 1.675

    # Q and QB
    rect li 0.12  4.195 0.45  4.365
    rect li 0.625 3.375 0.795 4.705
    rect li 0.625 4.535 1.225 4.705
    rect li 1.055 4.535 1.225 5.145
    rect li 5.81  4.195 6.14  4.365
    rect li 6.315 3.375 6.485 4.705
    rect li 6.315 4.535 6.915 4.705
    rect li 6.745 4.535 6.915 5.145

    # ------------------------------------------------------------------
    # Metal 1, lower half: T, CLK, R and S
    # ------------------------------------------------------------------

    axlift::mcon 2.255 0.41 0.06 0.03
    axlift::mcon 4.655 0.41 0.06 0.03
    rect metal1 2.255 0.425 4.825 0.565

    # Band pads take their metal 1 across x, clear of the tracks
    axlift::mcon 0.20 1.075 0.06 0.03
    axlift::mcon 4.09 1.075 0.06 0.03
    axlift::mcon 6.78 1.075 0.06 0.03
    rect metal1 0.14 0.75 7.01 0.89
    rect metal1 0.14 0.75 0.43 1.275
    rect metal1 4.03 0.75 4.32 1.275
    rect metal1 6.72 0.75 7.01 1.275

    axlift::mcon 1.03  1.075 0.06 0.03
    axlift::mcon 6.315 1.415 0.06 0.03
    rect metal1 0.97 1.045 1.26 1.57
    rect metal1 0.97 1.43  6.545 1.57

    axlift::mcon 0.625 2.14  0.06 0.03
    axlift::mcon 5.485 2.095 0.06 0.03
    rect metal1 0.565 2.17 5.715 2.31

    # ------------------------------------------------------------------
    # Metal 1, upper half: Y, QB and Q
    # ------------------------------------------------------------------

    axlift::mcon 2.255 3.31 0.06 0.03
    axlift::mcon 5.085 3.31 0.06 0.03
    rect metal1 2.195 3.34 5.315 3.48

    axlift::mcon 6.315 3.705 0.06 0.03
    axlift::mcon 0.20  4.195
    rect metal1 0.17 3.72 6.545 3.86
    rect metal1 0.17 3.72 0.40  4.425

    axlift::mcon 0.625 4.475 0.06 0.03
    axlift::mcon 5.89  4.195
    rect metal1 0.565 4.49 6.09 4.63
    rect metal1 5.86  4.135 6.09 4.63

    # ------------------------------------------------------------------
    # VDDL track on metal 2, joined at the strap above MPI
    # ------------------------------------------------------------------

    axlift::mcon 3.49  4.10
    axlift::via1 3.445 4.055
    rect metal2 3.445 0.07 3.705 5.37

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    axlift::port CLK  li     7.385 1.075 7.555 1.245 input  signal
    axlift::port D    li     2.655 1.83  2.825 2.00  input  signal
    axlift::port VDDL metal2 3.445 0.07  3.705 5.37  inout  power
    axlift::port VGND metal1 0.0  -0.24  $width 0.24 inout  ground abutment
    axlift::port VGND metal1 0.0   5.20  $width 5.68 inout  ground abutment
    axlift::port VPWR metal1 0.0   2.48  $width 2.96 inout  power  abutment
    axlift::port Q    li     1.055 4.615 1.225 5.145 output signal

    axlift::finish $outdir CORE unithddbl
}
