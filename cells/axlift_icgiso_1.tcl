# ------------------------------------------------------------------
# axlift_icgiso_1.tcl: clock gate held off in sleep, GCLK = CLK & E
# ------------------------------------------------------------------

# Three strips.  The left one holds the inverters of CLK and SLEEP.
# The middle one holds the clocked NAND2 of GATE and SB into M, its
# clock pair, the clocked feedback and the enable inverter.  The right
# one holds the NAND2 of CLK and E and the output inverter.  The clock
# pair on either side of M has CLK over CLKB in one column and CLKB
# over CLK in the next, so CLK crosses under the M strap in poly and
# CLKB on metal 1, which falls from a track above the strip.  CLK runs
# on a metal 1 track below the strip.  Every other net stays on li and
# poly, so metal 1 is free over the pins.

namespace eval axlift_icgiso_1 {}

# Poly contact at x0 y0 with its poly pad grown by px and py and its
# li pad by lx and ly
proc axlift_icgiso_1::pad {x0 y0 px py lx ly} {
    set x1 [expr {$x0 + 0.17}]
    set y1 [expr {$y0 + 0.17}]
    axlift::rect poly     [expr {$x0 - $px}] [expr {$y0 - $py}] [expr {$x1 + $px}] [expr {$y1 + $py}]
    axlift::rect polycont $x0 $y0 $x1 $y1
    axlift::rect li       [expr {$x0 - $lx}] [expr {$y0 - $ly}] [expr {$x1 + $lx}] [expr {$y1 + $ly}]
}

proc axlift_icgiso_1 {outdir} {
    namespace import -force ::axlift::rect
    axlift::begin axlift_icgiso_1 16 1 {CLK GATE SLEEP VGND VNB VPB VPWR GCLK}
    set width 7.36

    # ------------------------------------------------------------------
    # Wells, rails and implant bands
    # ------------------------------------------------------------------

    rect nwell -0.19 1.305 [expr {$width + 0.19}] 2.91
    rect pwell  0.135 0.0  [expr {$width - 0.135}] 0.885
    axlift::rail 0
    axlift::rail 2.72

    axlift::band NSDM 0 -0.19 $width 1.015
    axlift::band PSDM 0  1.355 $width 2.91
    axlift::band HVTP 0  1.25  $width 2.72

    # NPC over the poly contacts, held 0.09 um off the gates
    axlift::band NPC 0     0.745 1.72  1.655
    axlift::band NPC 1.72  0.745 3.46  1.115
    axlift::band NPC 3.46  0.745 5.35  1.955
    axlift::band NPC 5.35  0.745 6.93  1.115

    # ------------------------------------------------------------------
    # Left strip: CLKB | CLK | VGND | SLEEP | SB
    # ------------------------------------------------------------------

    rect ndiff 0.135 0.235 1.495 0.655
    rect pdiff 0.135 2.065 1.495 2.485
    foreach gx {0.525 0.955} {
        rect scnfet    $gx 0.235 [expr {$gx + 0.15}] 0.655
        rect poly      $gx 0.105 [expr {$gx + 0.15}] 0.235
    }
    foreach gx {0.525 0.955} {
        rect scpfethvt $gx 2.065 [expr {$gx + 0.15}] 2.485
        rect poly      $gx 0.655 [expr {$gx + 0.15}] 2.065
        rect poly      $gx 2.485 [expr {$gx + 0.15}] 2.615
    }

    foreach cx {0.175 0.73 1.285} {
        rect ndiffc $cx 0.335 [expr {$cx + 0.17}] 0.505
        rect pdiffc $cx 2.165 [expr {$cx + 0.17}] 2.335
    }

    # CLK pad low for the track below, SLEEP pad above it
    axlift_icgiso_1::pad 0.515 0.845 0.05 0.08 0 0.08
    axlift_icgiso_1::pad 0.945 1.385 0.05 0.08 0 0.08

    # ------------------------------------------------------------------
    # Middle strip, pmos: PT | SB | VPWR | GATE | PT | CLK | M | CLKB | - | E | VPWR | M | E
    # Middle strip, nmos: VGND | SB | - | GATE | - | CLKB | M | CLK | - | E | VGND | M | E
    # ------------------------------------------------------------------

    # The three pfets that pull M up are 0.84 um wide
    rect ndiff 1.765 0.235 5.20 0.655
    rect pdiff 1.765 1.645 3.37 2.485
    rect pdiff 3.37  2.065 5.20 2.485

    foreach gx {2.03 2.46 4.23 4.66} {
        rect scnfet $gx 0.235 [expr {$gx + 0.15}] 0.655
        rect poly   $gx 0.105 [expr {$gx + 0.15}] 0.235
        rect poly   $gx 2.485 [expr {$gx + 0.15}] 2.615
    }
    foreach gx {2.03 2.46} {
        rect scpfethvt $gx 1.645 [expr {$gx + 0.15}] 2.485
        rect poly      $gx 0.655 [expr {$gx + 0.15}] 1.645
    }
    foreach gx {4.23 4.66} {
        rect scpfethvt $gx 2.065 [expr {$gx + 0.15}] 2.485
        rect poly      $gx 0.655 [expr {$gx + 0.15}] 2.065
    }

    # Clock pair: CLKB under CLK at MNT and MPT, CLK under CLKB at MNFC
    # and MPFC.  CLK leaves MPT over the CLKB pad of MNT, passes under
    # the M strap and drops to the CLK pad of MNFC before the column of
    # MPFC, whose CLKB pad stands off to the right.
    rect scnfet    2.97 0.235 3.12 0.655
    rect scpfethvt 2.97 1.645 3.12 2.485
    rect scnfet    3.65 0.235 3.80 0.655
    rect scpfethvt 3.65 2.065 3.80 2.485
    foreach gx {2.97 3.65} {
        rect poly $gx 0.105 [expr {$gx + 0.15}] 0.235
        rect poly $gx 2.485 [expr {$gx + 0.15}] 2.615
    }
    rect poly 2.97 0.655 3.12 0.765
    rect poly 2.97 1.305 3.12 1.645
    rect poly 2.97 1.305 3.54 1.455
    rect poly 3.39 0.795 3.54 1.455
    rect poly 3.39 0.795 3.89 1.065
    rect poly 3.65 0.655 3.80 0.795
    rect poly 3.65 1.665 3.80 2.065

    foreach cx {1.805 3.30 4.435 4.99} {
        rect ndiffc $cx 0.335 [expr {$cx + 0.17}] 0.505
    }
    foreach cx {2.235 3.30 4.435 4.99} {
        rect pdiffc $cx 2.165 [expr {$cx + 0.17}] 2.335
    }
    foreach cx {1.805 2.665} {
        rect pdiffc $cx 1.745 [expr {$cx + 0.17}] 1.915
    }

    # SB pad out in the gap between strips, on a poly tab to MPB and MNB
    axlift_icgiso_1::pad 1.50 0.845 0.08 0.05 0 0.08
    rect poly 1.75 0.855 2.03 1.005

    # GATE, CLKB of MNT, CLK of MNFC and CLKB of MPFC
    axlift_icgiso_1::pad 2.45 0.845 0.05 0.08 0 0.08
    axlift_icgiso_1::pad 2.96 0.845 0.05 0.08 0 0.08
    axlift_icgiso_1::pad 3.64 0.845 0.08 0.05 0 0.08
    axlift_icgiso_1::pad 3.80 1.62  0.05 0.08 0.08 0

    # E of MPF and MNF, M of the enable inverter
    axlift_icgiso_1::pad 4.22 0.845 0.05 0.08 0 0.08
    axlift_icgiso_1::pad 4.65 1.355 0.05 0.08 0 0.08

    # ------------------------------------------------------------------
    # Right strip, pmos: VPWR | E | N | CLK | VPWR | N | GCLK
    # Right strip, nmos: N | E | - | CLK | VGND | N | GCLK
    # ------------------------------------------------------------------

    # MPO stands 1.00 um tall, MNO no taller than the strip: a taller
    # MNO would bring its diffusion within 0.19 um of the CLK pad.
    rect ndiff 5.49  0.235 7.205 0.655
    rect pdiff 5.49  2.065 7.205 2.485
    rect pdiff 6.415 1.485 7.205 2.485

    foreach gx {5.755 6.185} {
        rect scpfethvt $gx 2.065 [expr {$gx + 0.15}] 2.485
        rect poly      $gx 0.655 [expr {$gx + 0.15}] 2.065
    }
    foreach gx {5.755 6.185 6.665} {
        rect scnfet $gx 0.235 [expr {$gx + 0.15}] 0.655
        rect poly   $gx 0.105 [expr {$gx + 0.15}] 0.235
        rect poly   $gx 2.485 [expr {$gx + 0.15}] 2.615
    }
    rect scpfethvt 6.665 1.485 6.815 2.485
    rect poly 6.665 0.655 6.815 1.485

    foreach cx {5.53 6.415 6.995} {
        rect ndiffc $cx 0.335 [expr {$cx + 0.17}] 0.505
    }
    foreach cx {5.53 5.96 6.415} {
        rect pdiffc $cx 2.165 [expr {$cx + 0.17}] 2.335
    }
    rect pdiffc 6.995 1.585 7.165 2.355

    # E pad under the E strap, on a poly tab to MPN2 and MNN2; CLK and N
    # pads low, CLK for the track below
    axlift_icgiso_1::pad 5.125 0.845 0.08 0.05 0 0.08
    rect poly 5.375 0.855 5.755 1.005
    axlift_icgiso_1::pad 6.175 0.845 0.05 0.08 0 0.08
    axlift_icgiso_1::pad 6.655 0.845 0.05 0.08 0 0.08

    # ------------------------------------------------------------------
    # Local interconnect
    # ------------------------------------------------------------------

    # VGND and VPWR
    foreach cx {0.73 1.805 4.435 6.415} {
        rect li $cx 0.0 [expr {$cx + 0.17}] 0.585
    }
    foreach cx {0.73 2.235 4.435 5.53 6.415} {
        rect li $cx 2.085 [expr {$cx + 0.17}] 2.72
    }

    # CLKB, SB, M, E and GCLK straps from nmos to pmos
    rect li 0.175 0.255 0.345 2.415
    rect li 1.285 0.255 1.455 2.415
    rect li 3.30  0.255 3.47  2.415
    rect li 4.99  0.255 5.16  2.415
    rect li 6.995 0.255 7.165 2.435

    # SB to its pad
    rect li 1.285 0.765 1.67 1.095

    # PT under the VPWR contact of MPB and MPG
    rect li 1.725 1.745 2.915 1.915

    # M across the clock pair to the enable inverter
    rect li 3.30 1.265 4.82 1.435

    # E to MPF and MNF, and to its own pad
    rect li 4.22 0.845 5.295 1.015

    # N: up from the nmos drain, across to the pmos drain and down to
    # the output pair
    rect li 5.53  0.255 5.70  1.90
    rect li 5.53  1.73  6.685 1.90
    rect li 5.96  1.73  6.13  2.415
    rect li 6.515 0.765 6.685 1.90

    # CLK, SLEEP and GATE pin pads
    rect li 0.515 0.765 0.685 1.55
    rect li 0.945 1.305 1.115 1.70
    rect li 2.45  0.765 2.62  1.45

    # ------------------------------------------------------------------
    # Metal 1: CLK below, CLKB above
    # ------------------------------------------------------------------

    foreach cx {0.515 3.64 6.175} {
        axlift::mcon $cx 0.845 0.03 0.06
        rect metal1 [expr {$cx + 0.015}] 0.40 [expr {$cx + 0.155}] 0.845
    }
    rect metal1 0.53 0.40 6.33 0.54

    axlift::mcon 0.175 2.05 0.03 0.06
    axlift::mcon 2.96  0.845 0.03 0.06
    axlift::mcon 3.80  1.62 0.03 0.06
    rect metal1 0.145 2.05 4.00 2.22
    rect metal1 2.975 1.0  3.115 2.22
    rect metal1 3.77  1.56 4.00 2.22

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    axlift::port CLK   li     0.515 1.20  0.685 1.55  input  signal
    axlift::port GATE  li     2.45  1.10  2.62  1.45  input  signal
    axlift::port SLEEP li     0.945 1.305 1.115 1.70  input  signal
    axlift::port GCLK  li     6.995 0.335 7.165 2.435 output signal
    axlift::port VGND  metal1 0.0  -0.24  $width 0.24  inout  ground abutment
    axlift::port VPWR  metal1 0.0   2.48  $width 2.96  inout  power  abutment
    axlift::port VNB   pwell  0.14  0.25  0.18  0.30  inout  ground
    axlift::port VPB   nwell  0.02  1.33  0.12  1.43  inout  power

    axlift::finish $outdir CORE unithd
}
