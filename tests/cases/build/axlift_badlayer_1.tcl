# ------------------------------------------------------------------
# axlift_badlayer_1.tcl: a cell that paints a misspelt layer
# ------------------------------------------------------------------

proc axlift_badlayer_1 {outdir} {
    namespace import -force ::axlift::rect
    axlift::begin axlift_badlayer_1 2 1 {VGND VPWR}

    axlift::rail 0
    axlift::rail 2.72
    rect metall 0.2 1.0 0.6 1.4

    axlift::port VGND metal1 0.0 -0.24 0.92 0.24 inout ground abutment
    axlift::port VPWR metal1 0.0  2.48 0.92 2.96 inout power  abutment
    axlift::finish $outdir CORE unithd
}
