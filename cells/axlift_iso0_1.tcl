# ------------------------------------------------------------------
# axlift_iso0_1.tcl: isolation clamp to 0, X = A & !SLEEP
# ------------------------------------------------------------------

# Two NOR2 gates, AN = NOR(A, SLEEP) and X = NOR(AN, SLEEP), share one
# strip of each type.  The gate order A, SLEEP, SLEEP, AN lets both
# strips run unbroken.

proc axlift_iso0_1 {outdir} {
    namespace import -force ::axlift::rect
    axlift::begin axlift_iso0_1 6 1 {A SLEEP VGND VNB VPB VPWR X}

    # ------------------------------------------------------------------
    # Wells and rails
    # ------------------------------------------------------------------

    rect nwell -0.19 1.305 2.95 2.91
    rect pwell  0.14 0.0   2.62 0.885
    axlift::rail 0
    axlift::rail 2.72

    axlift::band NSDM 0 -0.19 2.76 1.015
    axlift::band PSDM 0  1.355 2.76 2.91
    axlift::band HVTP 0  1.25  2.76 2.72
    axlift::band NPC  0  0.975 2.76 1.345

    # ------------------------------------------------------------------
    # Strips and gates
    # ------------------------------------------------------------------

    rect ndiff 0.14 0.235 2.62 0.885
    rect pdiff 0.14 1.485 2.62 2.485

    foreach {gx0 gx1} {0.405 0.555  0.905 1.055  1.405 1.555  2.205 2.355} {
        rect poly      $gx0 0.105 $gx1 2.615
        rect scnfet    $gx0 0.235 $gx1 0.885
        rect scpfethvt $gx0 1.485 $gx1 2.485
    }

    # SLEEP gates joined by a poly bar
    rect poly 0.845 0.995 1.615 1.325

    axlift::polycontact 0.395 1.075
    axlift::polycontact 1.145 1.075
    axlift::polycontact 2.195 1.075

    # ------------------------------------------------------------------
    # Diffusion contacts
    # ------------------------------------------------------------------

    foreach cx {0.18 0.645 1.145 1.645 2.41} {
        rect ndiffc $cx 0.295 [expr {$cx + 0.17}] 0.825
    }
    foreach cx {0.18 1.145 2.41} {
        rect pdiffc $cx 1.545 [expr {$cx + 0.17}] 2.425
    }

    # ------------------------------------------------------------------
    # Local interconnect
    # ------------------------------------------------------------------

    # VGND and VPWR
    foreach cx {0.18 1.145 2.41} {
        rect li $cx 0.0 [expr {$cx + 0.17}] 0.905
    }
    rect li 1.145 1.465 1.315 2.72

    # AN
    rect li 0.565 0.295 0.895 0.825
    rect li 0.10  1.545 0.43  2.425

    # X
    rect li 1.565 0.295 1.895 1.635
    rect li 1.565 1.465 2.66  1.635
    rect li 2.33  1.465 2.66  2.425

    # A and SLEEP pads, raised for area
    rect li 0.315 1.075 0.645 1.375
    rect li 1.065 1.075 1.395 1.295

    # ------------------------------------------------------------------
    # Metal 1: AN to the second NOR
    # ------------------------------------------------------------------

    axlift::mcon 0.645 0.45
    axlift::mcon 2.195 1.075
    axlift::mcon 0.18  1.80
    rect metal1 0.615 0.39 2.395 0.68
    rect metal1 2.165 0.39 2.395 1.305
    rect metal1 0.615 0.39 0.845 2.03
    rect metal1 0.15  1.74 0.845 2.03

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    axlift::port A     li     0.315 1.075 0.645 1.375 input  signal
    axlift::port SLEEP li     1.065 1.075 1.395 1.295 input  signal
    axlift::port X     li     2.33  1.465 2.66  2.425 output signal
    axlift::port VGND  metal1 0.0  -0.24  2.76  0.24  inout  ground abutment
    axlift::port VPWR  metal1 0.0   2.48  2.76  2.96  inout  power  abutment
    axlift::port VNB   pwell  0.14  0.25  0.18  0.30  inout  ground
    axlift::port VPB   nwell  0.02  1.33  0.12  1.43  inout  power

    axlift::finish $outdir CORE unithd
}
