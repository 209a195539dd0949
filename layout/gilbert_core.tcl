# ------------------------------------------------------------------------
# gilbert_core.tcl  Assembly of the drawn Gilbert core
# ------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

# The quad and DAC scripts set their geometry at namespace level, so they
# are drawn first, before any global of the same name exists.
foreach block {switching_quad trim_dac rf_transconductor load} {
    source [file join $here $block.tcl]
}

proc layout::draw_core {} {
    layout::begin gilbert_core

    # ====================================================================
    # Floorplan
    # ====================================================================
    # The pair sits at the bottom, the quad above it and the loads on top,
    # all on one vertical axis at x = 54 um. The trim DAC stands to the
    # right of the quad.
    layout::place rf_transconductor pair     0.00    0.00
    layout::place switching_quad    quad    11.24   87.12
    layout::place load              loads  -39.00  132.12
    layout::place trim_dac          dac    110.00   90.00

    # ====================================================================
    # Signal straps
    # ====================================================================

    # pair drains to the quad sources
    layout::straps {
        {metal3  52.00  79.12  53.50  82.50}
        {metal3  31.90  81.00  53.50  82.50}
        {metal3  31.90  81.00  33.40  87.12}
        {metal3  54.50  79.12  56.00  85.50}
        {metal3  54.50  84.00  78.10  85.50}
        {metal3  76.60  84.00  78.10  87.12}
    }

    # quad drains to the loads
    layout::straps {
        {metal3  76.60 124.12  78.10 128.50}
        {metal3  76.60 127.00 147.00 128.50}
        {metal3 144.00 127.00 147.00 132.12}
        {metal3  31.90 124.12  33.40 131.50}
        {metal3 -39.00 129.00  33.40 130.50}
        {metal3 -39.00 129.00 -36.00 132.12}
    }

    # DAC outputs onto the load nodes
    layout::straps {
        {metal3 104.00 100.75 111.50 102.25}
        {metal4 104.00 100.75 105.50 128.50}
        {metal3 107.00 102.60 111.50 104.10}
        {metal4 107.00 102.60 108.50 131.50}
        {metal4  31.90 130.00 108.50 131.50}
    }
    layout::via via3 metal3 metal4 104.00 100.75 105.50 102.25
    layout::via via3 metal3 metal4 104.00 127.00 105.50 128.50
    layout::via via3 metal3 metal4 107.00 102.60 108.50 104.10
    layout::via via3 metal3 metal4  31.90 130.00  33.40 131.50

    # ====================================================================
    # Bias and supplies
    # ====================================================================

    # vbc from the DAC to the pair, over the pair on Metal5
    layout::straps {
        {metal3 159.25  60.00 160.75  91.50}
        {metal5  -6.50  60.00 160.75  61.50}
        {metal3  -6.50  37.94  -5.00  61.50}
        {metal3  -6.50  37.94   2.00  39.54}
    }
    foreach x {-6.50 159.25} {
        layout::via via3 metal3 metal4 $x 60.00 [expr {$x + 1.5}] 61.50
        layout::via via4 metal4 metal5 $x 60.00 [expr {$x + 1.5}] 61.50
    }

    # vdd from the DAC to the load plate
    layout::straps {
        {metal4 163.25 117.75 164.75 171.00}
        {metal4 148.00 168.00 164.75 171.00}
    }
    layout::via via3 metal3 metal4 163.25 117.75 164.75 119.25
    layout::via via4 metal4 metal5 148.50 168.00 151.50 171.00

    # vss from the quad, the loads and the DAC to the pair's bottom rail
    layout::straps {
        {metal4  14.78   0.00  16.28  89.12}
        {metal3  41.45 125.00  42.95 133.62}
        {metal4  41.45   0.00  42.95 126.50}
        {metal3 104.00   0.00 168.75   2.40}
        {metal3 167.25   0.00 168.75  91.50}
    }
    foreach {x1 y1 x2 y2} {
        14.78  87.12  16.28  89.12
        14.78   0.00  16.28   2.40
        41.45 125.00  42.95 126.50
        41.45   0.00  42.95   2.40
    } {
        layout::via via3 metal3 metal4 $x1 $y1 $x2 $y2
    }

    # ====================================================================
    # Ports
    # ====================================================================

    layout::pin rfp  metal3   0.00  53.42   2.00  54.92
    layout::pin rfn  metal3   0.00  51.42   2.00  52.92
    layout::pin vcm  metal3   0.00  76.77   2.00  78.27
    layout::pin lop  metal3  11.24  98.12  13.24  99.62
    layout::pin lon  metal3  11.24  96.12  13.24  97.62
    layout::pin outp metal3 110.00 127.00 111.50 128.50
    layout::pin outn metal3 -30.00 129.00 -28.50 130.50
    foreach {name x} {b0 154.45 b1 146.45 b2 138.45 b3 130.45 b4 122.45 sign 113.45} {
        layout::pin $name metal3 $x 90.00 [expr {$x + 1.5}] 91.50
    }
    layout::pin vbn  metal3   0.00  13.58   2.00  15.18
    layout::pin vbc  metal3   0.00  37.94   2.00  39.54
    layout::pin vbu  metal3 171.25  90.00 172.75  91.50
    layout::pin vdd  metal5  48.50 181.12  51.50 183.12
    layout::pin vss  metal3  53.00   0.00  55.00   2.00

    layout::pin tail   metal3 105.50  47.14 107.50  48.74
    layout::pin drainp metal3  40.00  81.00  41.50  82.50
    layout::pin drainn metal3  64.00  84.00  65.50  85.50
}

layout::draw_core
