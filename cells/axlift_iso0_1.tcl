# ------------------------------------------------------------------
# axlift_iso0_1.tcl: isolation clamp to 0, X = A & !SLEEP
# ------------------------------------------------------------------

# SB = INV(SLEEP), N = NAND2(A, SB) and X = INV(N), on the gate columns
# SLEEP, SB, A and N.  The nmos strip breaks once, between A and N, and
# the pmos strip runs unbroken.  Inner nets stay on li and poly so that
# metal 1 is free over the pins.  SB wraps around the SLEEP pad and N
# around the A pad, each joining its nmos and pmos drains.

proc axlift_iso0_1 {outdir} {
    namespace import -force ::axlift::rect
    axlift::begin axlift_iso0_1 6 1 {A SLEEP VGND VNB VPB VPWR X}

    # ------------------------------------------------------------------
    # Wells, rails and implant bands
    # ------------------------------------------------------------------

    rect nwell -0.19 1.305 2.95 2.91
    rect pwell  0.135 0.0  2.625 0.885
    axlift::rail 0
    axlift::rail 2.72

    axlift::band NSDM 0 -0.19 2.76  1.015
    axlift::band PSDM 0  1.355 2.76 2.91
    axlift::band HVTP 0  1.25  2.76 2.72

    # One NPC band over every poly contact, held 0.09 um off the gates
    axlift::band NPC  0  0.745 2.105 1.37

    # ------------------------------------------------------------------
    # Strips: SB | SLEEP | VGND | SB | - | A | N || VGND | N | X
    # ------------------------------------------------------------------

    rect ndiff 0.135 0.235 1.675 0.655
    rect ndiff 1.945 0.235 2.625 0.885

    # pmos strip 0.42 um wide up to the source of MPO, 1.00 um beyond
    rect pdiff 0.135 2.065 2.625 2.485
    rect pdiff 1.96  1.485 2.625 2.485

    foreach gx {0.40 0.83 1.26 2.21} {
        rect poly $gx 0.105 [expr {$gx + 0.15}] 2.615
    }
    foreach gx {0.40 0.83 1.26} {
        rect scnfet    $gx 0.235 [expr {$gx + 0.15}] 0.655
        rect scpfethvt $gx 2.065 [expr {$gx + 0.15}] 2.485
    }
    rect scnfet    2.21 0.235 2.36 0.885
    rect scpfethvt 2.21 1.485 2.36 2.485

    # ------------------------------------------------------------------
    # Poly contacts
    # ------------------------------------------------------------------

    # SLEEP, off its column toward the cell edge, clear of the SB pad
    rect poly     0.205 0.92  0.55  1.25
    rect polycont 0.255 1.00  0.425 1.17

    # SB, on its column
    rect poly     0.77  0.765 1.04  1.095
    rect polycont 0.82  0.845 0.99  1.015

    # A, off its column toward the break, clear of the SB pad
    rect poly     1.26  1.02  1.575 1.35
    rect polycont 1.355 1.10  1.525 1.27

    # N, taken over the break into the ring
    rect poly     1.785 0.995 2.36  1.325
    rect polycont 1.835 1.075 2.005 1.245

    # ------------------------------------------------------------------
    # Diffusion contacts
    # ------------------------------------------------------------------

    # Each li strap runs 0.08 um past its contact along y, or 0.08 um
    # to either side where a ring passes close above.
    foreach cx {0.175 1.465} {
        rect ndiffc $cx 0.335 [expr {$cx + 0.17}] 0.505
    }
    rect ndiffc 0.605 0.275 0.775 0.445
    rect ndiffc 1.985 0.295 2.155 0.465
    rect ndiffc 2.415 0.335 2.585 0.825

    foreach cx {0.175 1.035} {
        rect pdiffc $cx 2.125 [expr {$cx + 0.17}] 2.295
    }
    foreach cx {0.605 1.465} {
        rect pdiffc $cx 2.205 [expr {$cx + 0.17}] 2.375
    }
    rect pdiffc 2.415 1.545 2.585 2.345

    # ------------------------------------------------------------------
    # Local interconnect
    # ------------------------------------------------------------------

    # VGND and VPWR
    rect li 0.525 0.275 0.855 0.445
    rect li 0.605 0.0   0.775 0.445
    rect li 1.905 0.295 2.235 0.465
    rect li 1.985 0.0   2.155 0.465
    foreach cx {0.605 1.465} {
        rect li $cx 2.125 [expr {$cx + 0.17}] 2.72
    }

    # SB ring: nmos drain below, pmos drain above, gate pad at the right
    rect li 0.175 0.255 0.345 0.785
    rect li 0.175 0.615 0.99  0.785
    rect li 0.82  0.615 0.99  1.555
    rect li 0.175 1.385 0.99  1.555
    rect li 0.175 1.385 0.345 2.375

    # N ring: nmos drain, gate pad over the break, pmos drain
    rect li 1.465 0.255 1.635 0.805
    rect li 1.465 0.635 2.005 0.805
    rect li 1.835 0.635 2.005 1.895
    rect li 1.035 1.725 2.005 1.895
    rect li 1.035 1.725 1.205 2.375

    # X
    rect li 2.415 0.255 2.585 2.425

    # A and SLEEP pads
    rect li 0.175 0.955 0.65  1.215
    rect li 1.19  0.975 1.665 1.555

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    axlift::port A     li     1.19  0.975 1.665 1.555 input  signal
    axlift::port SLEEP li     0.175 0.955 0.65  1.215 input  signal
    axlift::port X     li     2.415 0.255 2.585 2.425 output signal
    axlift::port VGND  metal1 0.0  -0.24  2.76  0.24  inout  ground abutment
    axlift::port VPWR  metal1 0.0   2.48  2.76  2.96  inout  power  abutment
    axlift::port VNB   pwell  0.14  0.25  0.18  0.30  inout  ground
    axlift::port VPB   nwell  0.02  1.33  0.12  1.43  inout  power

    axlift::finish $outdir CORE unithd
}
