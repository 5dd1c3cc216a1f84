# ------------------------------------------------------------------------------------------
# hutsar_array.tcl    Unit-capacitor array, switches and drivers in Magic
# ------------------------------------------------------------------------------------------

# Run in an empty folder with the kit's magicrc; SCHEMATIC names the array's netlist.

# ---- Drawing helpers -------------------------------------------------------------------------

# Coordinates are in um, on the kit's 5 nm grid.
proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc port_label {name layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
}

# A cell left on disk by an earlier run would load with its old contents, so it is cleared.
# The kit's generators leave another cell in edit, so the tile's name is kept for going back.
proc start_cell {name} {
    global tile_cell
    set tile_cell $name
    load $name -force
    select top cell
    select area
    delete
    select clear
    box 0 0 0 0
}

# ---- Row tiles -------------------------------------------------------------------------------

set tile_height 16.0

# Rails, taps and the NWell band, common to every tile of the row
proc frame {width labels} {
    global tile_height
    set top $tile_height
    rect metal1              0 0 $width 0.8
    rect psubstratepdiff     0 0.15 $width 0.65
    rect psubstratepcontact  0.3 0.24 [expr {$width-0.3}] 0.56
    rect nwell               0 8.0 $width [expr {$top+0.6}]
    rect metal1              0 [expr {$top-0.8}] $width $top
    # The n tap stops 0.25 um short of the sides (NW.e), as a lone tile is checked too
    rect nsubstratendiff     0.25 [expr {$top-0.65}] [expr {$width-0.25}] [expr {$top-0.15}]
    rect nsubstratencontact  0.3 [expr {$top-0.56}] [expr {$width-0.3}] [expr {$top-0.24}]
    if {$labels} {
        port_label VSS metal1 0 0 $width 0.8
        port_label VDD metal1 0 [expr {$top-0.8}] $width $top
    }
}

namespace eval switch_tiles {

    # ---- Switch tile helpers -------------------------------------------------------

    proc via1 {x y} {
        rect metal1     [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
        rect metal2     [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
        rect m2contact  [expr {$x-0.1}]  [expr {$y-0.1}]  [expr {$x+0.1}]  [expr {$y+0.1}]
    }

    # Metal2 pin from the edge down (top) or up (bottom) to y
    proc pin {name x y edge labels} {
        global tile_height
        set edge_y [expr {$edge eq "top" ? $tile_height : 0.0}]
        set y0 [expr {min($y, $edge_y)}]
        set y1 [expr {max($y, $edge_y)}]
        rect metal2 [expr {$x-0.15}] $y0 [expr {$x+0.15}] $y1
        if {$labels} {
            set ly [expr {$edge eq "top" ? $tile_height - 0.3 : 0.0}]
            port_label $name metal2 [expr {$x-0.15}] $ly [expr {$x+0.15}] [expr {$ly+0.3}]
        }
    }

    # ---- Devices -----------------------------------------------------------------

    # Union bounding box of some paint types inside the cell being edited
    proc types_bbox {types area} {
        select clear
        box {*}$area
        select area $types
        set b [select bbox]
        select clear
        return $b
    }

    proc shifted {b dx dy} {
        lassign $b x0 y0 x1 y1
        lmap v [list [expr {$x0+$dx}] [expr {$y0+$dy}] [expr {$x1+$dx}] [expr {$y1+$dy}]] {
            expr {round($v*200)/200.0}
        }
    }

    # Place a kit device with the centre of its diffusion at (x, y), or with its
    # left strip at x when the first option is -left.  Returns a dict of absolute
    # boxes: diff, sd (source/drain contacts), gate (poly contacts).
    # Called through gencell_makecell, w is the width of one finger, not the total.
    proc device {type x y args} {
        global tile_cell
        set left [expr {[lindex $args 0] eq "-left"}]
        if {$left} {set args [lrange $args 1 end]}
        set cell [magic::gencell_makecell sg13g2::$type {*}$args viasrc 0 viadrn 0 viagate 0]
        load $cell
        select top cell
        set area [lmap v [box values] {format %sum $v}]
        set diff [types_bbox {ndiffusion,ndcontact,ntransistor,pdiffusion,pdcontact,ptransistor,hvndiffusion,hvndcontact,hvntransistor} $area]
        set sd   [types_bbox {ndcontact,pdcontact,hvndcontact} $area]
        set gate [types_bbox pcontact $area]
        load $tile_cell
        set anchor [expr {$left ? [lindex $sd 0] + 0.08 : ([lindex $diff 0] + [lindex $diff 2]) / 2.0}]
        set dx [expr {$x - $anchor}]
        set dy [expr {$y - ([lindex $diff 1] + [lindex $diff 3]) / 2.0}]
        box [um $x] [um $y] [um $x] [um $y]
        getcell $cell child 0 0 parent [um $dx] [um $dy]
        dict create diff [shifted $diff $dx $dy] sd [shifted $sd $dx $dy] gate [shifted $gate $dx $dy]
    }

    # Centre of the outer left or right source/drain strip
    proc strip {dev which} {
        lassign [dict get $dev sd] x0 y0 x1 y1
        expr {$which eq "left" ? $x0 + 0.08 : $x1 - 0.08}
    }
    proc mid_y {b} {expr {([lindex $b 1] + [lindex $b 3]) / 2.0}}

    # Metal1 along a strip from its contacts to y
    proc strip_to {x dev y} {
        lassign [dict get $dev sd] x0 y0 x1 y1
        rect metal1 [expr {$x-0.13}] [expr {min($y, $y0+0.1)}] [expr {$x+0.13}] [expr {max($y, $y1-0.1)}]
    }

    # Metal1 bar along the gate contacts from x, with a via pad at x raised (dir 1)
    # or lowered (dir -1) so that it clears the strips
    proc gate_bar {dev x dir} {
        lassign [dict get $dev gate] gx0 gy0 gx1 gy1
        set gy [mid_y [dict get $dev gate]]
        rect metal1 [expr {min($x-0.15, $gx0-0.05)}] [expr {$gy-0.08}] [expr {max($x+0.15, $gx1+0.05)}] [expr {$gy+0.08}]
        set vy [expr {$gy + 0.07*$dir}]
        via1 $x $vy
        return [expr {$vy - 0.15}]
    }

    # ---- Transmission gate -----------------------------------------------------------

    proc tile_tg {name wn wp labels} {
        start_cell $name
        set width 3.9
        set xc    2.35
        lassign [list 0.75 1.55 2.35 3.15] x_onb x_on x_a x_b
        frame $width $labels

        # nmos, A on the left or middle strip; two fingers keep a wide one inside its band
        set nf  [expr {$wn > 3 ? 2 : 1}]
        set wf  [expr {double($wn) / $nf}]
        set x   [expr {$nf == 1 ? $xc + 0.255 : $xc}]
        set n   [device sg13_lv_nmos $x [expr {1.5 + $wf/2}] w $wf l 0.13 nf $nf topc 1 botc 0]
        set bar [expr {$nf == 1 ? [list [strip $n right]] : [list [strip $n left] [strip $n right]]}]
        # bars keep 0.22 um to the rails (M1.e)
        foreach s $bar {strip_to $s $n 1.02}
        rect metal1 [expr {[lindex $bar 0]-0.13}] 1.02 [expr {$x_b+0.15}] 1.32
        via1 $x_b 1.17
        via1 $x_a [mid_y [dict get $n sd]]
        set y_on [gate_bar $n $x_on 1]

        # pmos, mirrored: gate below, bar above
        set nf  [expr {$wp > 5 ? 2 : 1}]
        set wf  [expr {double($wp) / $nf}]
        set x   [expr {$nf == 1 ? $xc + 0.255 : $xc}]
        set p   [device sg13_lv_pmos $x [expr {14.5 - $wf/2}] w $wf l 0.13 nf $nf topc 0 botc 1]
        set bar [expr {$nf == 1 ? [list [strip $p right]] : [list [strip $p left] [strip $p right]]}]
        foreach s $bar {strip_to $s $p 14.98}
        rect metal1 [expr {[lindex $bar 0]-0.13}] 14.68 [expr {$x_b+0.15}] 14.98
        via1 $x_b 14.83
        via1 $x_a [mid_y [dict get $p sd]]
        set y_onb [gate_bar $p $x_onb -1]

        # pins
        pin A   $x_a   [expr {[mid_y [dict get $n sd]] - 0.15}] top $labels
        pin B   $x_b   1.02   top $labels
        pin ON  $x_on  $y_on  top $labels
        pin ONB $x_onb $y_onb top $labels
        dict create width $width pins [dict create A [list $x_a top] B [list $x_b top] \
            ON [list $x_on top] ONB [list $x_onb top]]
    }

    # ---- Thick-oxide switch ----------------------------------------------------------

    proc tile_hvsw {name w labels} {
        start_cell $name
        set nf [expr {$w >= 4 ? 2 : 1}]
        set wf [expr {double($w) / $nf}]
        # The thick-oxide marker grows 0.27 um around the diffusion; keep it 0.6 um from the sides
        set xc    [expr {$nf == 2 ? 1.85 : 1.45}]
        set width [expr {2 * $xc}]
        frame $width $labels

        set m [device sg13_hv_nmos $xc [expr {1.45 + $wf/2}] w $wf l 0.45 nf $nf topc 1 botc 0]
        if {$nf == 2} {
            set x_d     $xc
            set sources [list [strip $m left] [strip $m right]]
        } else {
            set x_d     [strip $m right]
            set sources [list [strip $m left]]
        }
        set x_g [expr {$x_d - 0.8}]
        foreach s $sources {strip_to $s $m 0.4}
        set y_d [mid_y [dict get $m sd]]
        via1 $x_d $y_d
        set y_g [gate_bar $m $x_g 1]

        pin D $x_d [expr {$y_d - 0.15}] top $labels
        pin G $x_g $y_g top $labels
        dict create width $width pins [dict create D [list $x_d top] G [list $x_g top]]
    }

    # ---- Dummy plate driver ----------------------------------------------------------

    proc tile_dummy {name labels} {
        start_cell $name
        set width 4.05
        set xi    1.05
        set xh    2.6    ;# thick-oxide marker 0.27 um clear of the inverter (TGO.b)
        frame $width $labels

        # inverter, gates face each other across the well edge
        set n [device sg13_lv_nmos $xi 7.05 w 0.3 l 0.13 nf 1 topc 1 botc 0]
        set p [device sg13_lv_pmos $xi 8.9  w 0.6 l 0.13 nf 1 topc 0 botc 1]
        strip_to [strip $n left] $n 0.4
        strip_to [strip $p left] $p 15.6
        rect metal1 [expr {$xi-0.13}] [lindex [dict get $n gate] 1] [expr {$xi+0.13}] [lindex [dict get $p gate] 3]
        set y_on [expr {([mid_y [dict get $n gate]] + [mid_y [dict get $p gate]]) / 2.0}]
        set x_on [expr {$xi - 0.3}]
        via1 $x_on $y_on
        rect metal1 $x_on [expr {$y_on-0.15}] $xi [expr {$y_on+0.15}]

        # half-size thick-oxide dummy, drain and source on PLATE
        set h [device sg13_hv_nmos $xh 5.2 w 3 l 0.45 nf 1 topc 1 botc 0]
        set y_drv [mid_y [dict get $h gate]]
        rect metal1 [expr {$xi+0.31}] [expr {$y_drv-0.08}] [expr {$xi+0.47}] [expr {[lindex [dict get $p sd] 3]-0.05}]
        rect metal1 [expr {$xi+0.31}] [expr {$y_drv-0.08}] [expr {[lindex [dict get $h gate] 2]+0.05}] [expr {$y_drv+0.08}]
        set y_bar [expr {[lindex [dict get $h diff] 1] - 0.45}]
        foreach s [list [strip $h left] [strip $h right]] {strip_to $s $h $y_bar}
        rect metal1 [expr {[strip $h left]-0.13}] $y_bar [expr {[strip $h right]+0.13}] [expr {$y_bar+0.3}]
        set x_plate [strip $h right]
        set y_plate [mid_y [dict get $h sd]]
        via1 $x_plate $y_plate

        pin ON    $x_on    [expr {$y_on - 0.15}]    top $labels
        pin PLATE $x_plate [expr {$y_plate - 0.15}] top $labels
        dict create width $width pins [dict create ON [list $x_on top] PLATE [list $x_plate top]]
    }

    # ---- Break-before-make driver ----------------------------------------------------

    # Metal1 stub at y from x to a track, with a via pad shifted by 0.07 um in dir
    proc stub {x y track dir} {
        rect metal1 [expr {min($x, $track)}] [expr {$y-0.08}] [expr {max($x, $track)+0.15}] [expr {$y+0.08}]
        set vy [expr {$y + 0.07*$dir}]
        via1 $track $vy
        return $vy
    }

    # Devices stack in one column with their left strips on a supply spine; right
    # strips and gates reach Metal2 tracks through Metal1 stubs.  An nmos has its
    # gate above and its via pads moved down; a pmos is mirrored.
    proc tile_drv {name labels} {
        start_cell $name
        set width 5.4
        set x_left 0.98
        array set track {late 2.4 ONB 2.95 CTL 3.5 ON 4.05 slow 4.6}
        frame $width $labels
        foreach net [array names track] {set reach($net) {}}

        # nmos column, bottom up: diffusion bottoms leave 0.75 um for pads and poly
        set an_bn [device sg13_lv_nmos $x_left 1.45 -left w 0.5 l 0.13 nf 2 topc 1 botc 0]
        set on    [device sg13_lv_nmos $x_left 2.7  -left w 0.5 l 0.13 nf 1 topc 1 botc 0]
        set ln    [device sg13_lv_nmos $x_left 3.85 -left w 0.15 l 0.13 nf 1 topc 1 botc 0]
        set dc    [device sg13_lv_nmos $x_left 5.45 -left w 1 l 1 nf 1 topc 1 botc 0]    ;# gate load sets the delay
        set dn    [device sg13_lv_nmos $x_left 6.85 -left w 0.15 l 3 nf 1 topc 1 botc 0] ;# long L starves the fall

        # pmos column, top down
        set op [device sg13_lv_pmos $x_left 14.2  -left w 1 l 0.13 nf 1 topc 0 botc 1]
        set ap [device sg13_lv_pmos $x_left 12.7  -left w 0.5 l 0.13 nf 1 topc 0 botc 1]
        set bp [device sg13_lv_pmos $x_left 11.45 -left w 0.5 l 0.13 nf 1 topc 0 botc 1]
        set lp [device sg13_lv_pmos $x_left 10.3  -left w 0.3 l 0.13 nf 1 topc 0 botc 1]
        set dp [device sg13_lv_pmos $x_left 9.25  -left w 0.3 l 0.13 nf 1 topc 0 botc 1]  ;# fast reset of the delay

        # supply spines and left strips
        rect metal1 0.6 0.4 0.8 [lindex [dict get $dn sd] 3]
        rect metal1 0.6 [lindex [dict get $dp sd] 1] 0.8 15.6
        foreach dev [list $an_bn $on $ln $dc $dn $op $ap $bp $lp $dp] {
            lassign [dict get $dev sd] x0 y0 x1 y1
            rect metal1 0.6 $y0 [expr {$x0+0.21}] $y1
        }

        # drain of the capacitor back to the spine underneath
        lassign [dict get $dc sd] x0 y0 x1 y1
        set y_u [expr {[lindex [dict get $dc diff] 1] - 0.3}]
        rect metal1 0.6 [expr {$y_u-0.1}] [expr {$x1+0.05}] [expr {$y_u+0.1}]
        rect metal1 [expr {$x1-0.21}] [expr {$y_u-0.1}] [expr {$x1+0.05}] $y1

        # right strips
        foreach {dev net dir} [list $an_bn ONB -1 $on ON -1 $ln late -1 \
                                    $op ON 1 $ap ONB 1 $bp ONB 1 $lp late 1 $dp slow 1] {
            set y [mid_y [dict get $dev sd]]
            lappend reach($net) [stub [strip $dev right] $y $track($net) $dir]
        }
        set y [expr {[mid_y [dict get $dn sd]] - 0.07}]
        via1 $track(slow) $y
        lappend reach(slow) $y

        # gates
        foreach {dev net dir} [list $on ONB 1 $ln slow 1 $dc slow 1 \
                                    $op ONB -1 $ap CTL -1 $bp late -1 $lp slow -1 $dp CTL -1] {
            lassign [dict get $dev gate] gx0 gy0 gx1 gy1
            lappend reach($net) [stub [expr {$gx0-0.05}] [mid_y [dict get $dev gate]] $track($net) $dir]
        }
        lassign [dict get $dn gate] gx0 gy0 gx1 gy1
        set y [expr {[mid_y [dict get $dn gate]] + 0.07}]
        via1 $track(CTL) $y
        lappend reach(CTL) $y

        # an and bn share the nand node; the late gate leaves on Metal2 over the CTL stub
        lassign [dict get $an_bn gate] gx0 gy0 gx1 gy1
        set gy [mid_y [dict get $an_bn gate]]
        set x_bn [expr {$gx0 + 0.08}]
        lappend reach(CTL) [stub [expr {$gx1-0.21}] $gy $track(CTL) 1]
        via1 $x_bn [expr {$gy+0.07}]
        rect metal2 $x_bn [expr {$gy-0.08}] $track(late) [expr {$gy+0.22}]
        lappend reach(late) [expr {$gy+0.07}]

        # tracks and pins
        foreach net {late slow} {
            set ys [lsort -real $reach($net)]
            rect metal2 [expr {$track($net)-0.15}] [expr {[lindex $ys 0]-0.15}] \
                        [expr {$track($net)+0.15}] [expr {[lindex $ys end]+0.15}]
        }
        pin ONB $track(ONB) [expr {[lindex [lsort -real $reach(ONB)] 0]-0.15}]   top    $labels
        pin ON  $track(ON)  [expr {[lindex [lsort -real $reach(ON)] 0]-0.15}]    top    $labels
        pin CTL $track(CTL) [expr {[lindex [lsort -real $reach(CTL)] end]+0.15}] bottom $labels
        dict create width $width pins [dict create CTL [list $track(CTL) bottom] \
            ON [list $track(ON) top] ONB [list $track(ONB) top]]
    }

    # ---- Row end ---------------------------------------------------------------------------

    # Joins the bus's grounded tracks to the VSS rail.
    proc tile_end {name labels} {
        start_cell $name
        set width 2.0
        frame $width $labels
        via1 1.0 0.4
        pin VSS 1.0 0.4 top $labels
        dict create width $width pins [dict create VSS [list 1.0 top]]
    }
    namespace export tile_*
}
namespace import switch_tiles::tile_*

# ---- Step tiles ------------------------------------------------------------------------------

set step_pitch       1.02
set step_nmos_y      1.35
set step_vref_pmos_y 3.6
set step_band_pmos_y 10.0

namespace eval step_tiles {
    # ---- Step tile helpers ----

    proc via {x y} {
        rect m2contact [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }

    # The kit cell is centred on its poly, which a single gate pad shifts by
    # 0.095 um from the diffusion; place by the diffusion centre instead.
    proc fet {type w x y pad} {
        global fet_cells
        set key $type/$w/$pad
        if {![info exists fet_cells($key)]} {
            set top [expr {$pad eq "top"}]
            set fet_cells($key) [magic::gencell_makecell sg13g2::$type w $w l 0.13 nf 1 \
                viasrc 0 viadrn 0 viagate 0 topc $top botc [expr {!$top}]]
            # The generator leaves the edit cell on whatever its stack held before.
            load $::tile_cell
        }
        set shift [expr {$pad eq "top" ? 0.095 : -0.095}]
        box [um $x] [um $y] [um $x] [um $y]
        getcell $fet_cells($key) child 0 0 parent [um $x] [um [expr {$y + $shift}]]
    }

    proc strip {x y w side} {
        set xc [expr {$x + ($side eq "left" ? -0.255 : 0.255)}]
        return [list [expr {$xc - 0.13}] [expr {$y - $w / 2.0 + 0.07}] [expr {$xc + 0.13}] [expr {$y + $w / 2.0 - 0.07}]]
    }

    proc to_rail {x y w side} {
        lassign [strip $x $y $w $side] x0 y0 x1 y1
        rect metal1 $x0 0.8 $x1 $y1
    }

    proc bridge {x y w} {
        rect metal1 [expr {$x + 0.125}] [expr {$y - $w / 2.0 + 0.07}] [expr {$x + $::step_pitch - 0.125}] [expr {$y + $w / 2.0 - 0.07}]
    }

    # Gate pad with Via1
    proc gate_via {x y w dir} {
        set inner [expr {$y + $dir * ($w / 2.0 + 0.14)}]
        set outer [expr {$inner + $dir * 0.31}]
        rect metal1 [expr {$x - 0.16}] [expr {min($inner, $outer)}] [expr {$x + 0.16}] [expr {max($inner, $outer)}]
        via $x [expr {$inner + $dir * 0.155}]
        return [expr {$inner + $dir * 0.155}]
    }

    proc pin {name x ybottom labels} {
        upvar pins pins
        dict set pins $name [list [expr {round($x * 1000) / 1000.0}] top]
        rect metal2 [expr {$x - 0.15}] $ybottom [expr {$x + 0.15}] $::tile_height
        if {$labels} {
            box [um [expr {$x - 0.15}]] [um 15.7] [um [expr {$x + 0.15}]] [um $::tile_height]
            label $name c metal2
            port make
        }
    }

    # ---- VREF pull-up stack ----
    # One column per gate: pmos over nmos on a shared Metal1 link. The leftmost
    # pmos drains to S, the rightmost is sourced from VREF. Returns the link height.
    proc vref_stack {x0 count} {
        set yn $::step_nmos_y
        set yp $::step_vref_pmos_y
        set xlast [expr {$x0 + ($count - 1) * $::step_pitch}]
        set tap_y [expr {$yp + 1.4}]

        rect nwell [expr {$x0 - 0.72}] [expr {$yp - 1.31}] [expr {$xlast + 0.72}] [expr {$tap_y + 0.55}]
        rect nsubstratendiff    [expr {$x0 - 0.4}]  $tap_y [expr {$xlast + 0.4}]  [expr {$tap_y + 0.3}]
        rect nsubstratencontact [expr {$x0 - 0.33}] [expr {$tap_y + 0.07}] [expr {$xlast + 0.33}] [expr {$tap_y + 0.23}]
        rect metal1 [expr {$x0 - 0.4}] $tap_y [expr {$xlast + 0.95}] [expr {$tap_y + 0.3}]
        via [expr {$xlast + 0.8}] [expr {$tap_y + 0.15}]

        set link_y [expr {($yn + 0.39 + $yp - 1.14) / 2}]
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$x0 + $i * $::step_pitch}]
            fet sg13_lv_pmos 2   $x $yp bottom   ;# series stack from VREF
            fet sg13_lv_nmos 0.5 $x $yn top      ;# pulls S to ground within a ns
            rect metal1 [expr {$x - 0.15}] [expr {$yn + 0.39}] [expr {$x + 0.15}] [expr {$yp - 1.14}]
            if {$i > 0} { bridge [expr {$x - $::step_pitch}] $yp 2 }

            set drain [expr {$i % 2 ? "right" : "left"}]
            set source [expr {$i % 2 ? "left" : "right"}]
            to_rail $x $yn 0.5 $source
            via [expr {$x + ($drain eq "left" ? -0.255 : 0.255)}] $yn
        }

        # S out of the leftmost pmos, over to its pin column
        set s_right [lindex [strip $x0 $yp 2 left] 2]
        rect metal1 [expr {$x0 - 0.95}] [expr {$yp - 0.15}] $s_right [expr {$yp + 0.15}]
        via [expr {$x0 - 0.8}] $yp
        set s_end [expr {$xlast + ($count % 2 ? -0.255 : 0.255) + 0.15}]
        rect metal2 [expr {$x0 - 0.95}] [expr {$yn - 0.15}] $s_end [expr {$yn + 0.15}]

        lassign [strip $xlast $yp 2 right] vx0 vy0 vx1 vy1
        rect metal1 $vx0 $vy1 $vx1 $tap_y   ;# VREF source up to the tap
        return $link_y
    }

    # ---- Step tile (S1..S5) ----
    proc tile_step {name labels} {
        set width  8.45
        set topon  1.05
        set raw    [expr {$topon + $::step_pitch}]
        set x0     [expr {$raw + 1.6}]
        set yn     $::step_nmos_y
        set yb     $::step_band_pmos_y
        start_cell $name
        frame $width $labels

        # NOR of TOPON and RAW into held
        fet sg13_lv_pmos 1   $topon $yb bottom   ;# minimum NOR
        fet sg13_lv_pmos 1   $raw   $yb top
        fet sg13_lv_nmos 0.3 $topon $yn top
        fet sg13_lv_nmos 0.3 $raw   $yn top
        lassign [strip $topon $yb 1 left] x0v y0v x1v y1v
        rect metal1 $x0v $y1v $x1v 15.2
        bridge $topon $yb 1
        to_rail $topon $yn 0.3 left
        to_rail $raw   $yn 0.3 right
        bridge $topon $yn 0.3
        set topon_low [gate_via $topon $yn 0.3 1]
        set raw_low   [gate_via $raw   $yn 0.3 1]
        gate_via $topon $yb 1 -1
        gate_via $raw   $yb 1 1

        # held to the stack's first link
        set link_y [vref_stack $x0 3]
        set held_y0 [expr {$yn + 0.8}]
        set held_y1 [expr {$yn + 1.0}]
        set riser [expr {$topon + $::step_pitch / 2}]
        rect metal1 [expr {$riser - 0.1}] [expr {$yn - 0.08}] [expr {$riser + 0.1}] $held_y1
        rect metal1 [expr {$riser - 0.1}] $held_y0 $x0 $held_y1
        lassign [strip $raw $yb 1 right] hx0 hy0 hx1 hy1
        rect metal1 $hx0 $held_y0 $hx1 $hy0

        # Pins
        set bypon   [expr {$x0 + $::step_pitch}]
        set reseton [expr {$x0 + 2 * $::step_pitch}]
        set vref    [expr {$reseton + 0.8}]
        set s       [expr {$x0 - 0.8}]
        set pins {}
        pin TOPON   $topon   [expr {$topon_low - 0.15}]    $labels
        pin RAW     $raw     [expr {$raw_low - 0.15}]      $labels
        pin S       $s       [expr {$yn - 0.15}]           $labels
        pin BYPON   $bypon   [expr {$link_y - 0.15}]       $labels
        pin RESETON $reseton [expr {$link_y - 0.15}]       $labels
        pin VREF    $vref    [expr {$::step_vref_pmos_y + 1.4}] $labels
        via $bypon   $link_y
        via $reseton $link_y
        return [dict create width $width pins $pins]
    }

    # ---- Last step tile (S6) ----
    proc tile_step_last {name labels} {
        set width 6.5
        set x0    2.72
        start_cell $name
        frame $width $labels

        set link_y  [vref_stack $x0 2]
        set toponb  $x0
        set reseton [expr {$x0 + $::step_pitch}]
        set vref    [expr {$reseton + 0.8}]
        set s       [expr {$x0 - 0.8}]
        set pins {}
        pin S       $s       [expr {$::step_nmos_y - 0.15}]     $labels
        pin TOPONB  $toponb  [expr {$link_y - 0.15}]       $labels
        pin RESETON $reseton [expr {$link_y - 0.15}]       $labels
        pin VREF    $vref    [expr {$::step_vref_pmos_y + 1.4}] $labels
        via $toponb  $link_y
        via $reseton $link_y
        return [dict create width $width pins $pins]
    }
    namespace export tile_*
}
namespace import step_tiles::tile_*

# ---- Capacitors ------------------------------------------------------------------------------

namespace eval caps {
    variable quarter       {}      ;# side of units 2 to 7 and the dummies, from the schematic
    variable quarter_lsb   {}      ;# side of unit 1, which is trimmed
    variable slot          26.99   ;# quarter plus Metal5 surround, 0.6 each side
    variable m5_over        0.6    ;# Metal5 beyond MIM (MIM.c)
    variable top_inset      0.2    ;# Vmim and TopMetal1 inside MIM, as the generator draws
    variable pair_gap       1.2
    variable unit_gap       2.0
    variable margin         3.0    ;# room under the bottom dummy row for its tie
    variable channel_full  11.5    ;# two pairs of down-wires
    variable channel_half   7.5    ;# one top-plate down-wire
    variable b_offset       1.25   ;# bottom-plate wire from the plate edge
    variable t_offset       3.75   ;# top-plate wire from the plate edge
    variable wire           0.5
    variable strap          4.0
    variable tm1_strap      2.0    ;# TopMetal1 stub, above TM1.a 1.64
    variable least_mim      1.145  ;# MIM.a 1.14 and MIM.f 1.3 um2 on the 5 nm grid
}

# ---- Capacitor helpers ------------------------------------------------------

# Below 1.54 um the generator's 0.2 um Vmim inset leaves no room for one
# 0.42 um cut with its 0.36 um MIM enclosure, so the inset shrinks.
proc caps::vmim_inset {side} {
    variable top_inset
    return [expr {min($top_inset, floor(($side - 1.14) / 2.0 / 0.005) * 0.005)}]
}

# The kit's 2 um wmin would clamp a small cap if the cell were regenerated, so
# the cell records MIM.a instead. Ports stay off: flattened copies would short.
proc caps::mim_cell {side} {
    return [magic::gencell_makecell sg13g2::cap_cmim w $side l $side \
                wmin 1.14 lmin 1.14 doports 0 cap_surround [vmim_inset $side]]
}

proc caps::pin {net x labels} {
    variable wire
    upvar 1 pins pins
    dict lappend pins $net [format %.3f $x]
    if {$labels} {
        rect metal4 [expr {$x - $wire / 2}] 0 [expr {$x + $wire / 2}] $wire
        label $net c metal4
        port make
    }
}

# ---- Array geometry ---------------------------------------------------------

proc caps::unit_at {column row} {
    if {$column < 0 || $column > 6 || $row < 0 || $row > 3} {return 0}
    if {$row < 2} {return [expr {$column + 1}]}
    return [expr {7 - $column}]
}

proc caps::channel_width {k} {
    variable channel_full
    variable channel_half
    if {$k == 0 || $k == 7} {return $channel_half}
    return $channel_full
}

proc caps::column_x {column} {
    variable slot
    set x 0.0
    for {set j -1} {$j < $column} {incr j} {
        set x [expr {$x + $slot + [channel_width [expr {$j + 1}]]}]
    }
    return $x
}

proc caps::row_y {row} {
    variable slot
    variable margin
    variable pair_gap
    variable unit_gap
    set gaps [list $unit_gap $pair_gap $unit_gap $pair_gap $unit_gap]
    set y $margin
    for {set r -1} {$r < $row} {incr r} {
        set y [expr {$y + $slot + [lindex $gaps [expr {$r + 1}]]}]
    }
    return $y
}

# Metal5 and TopMetal1 plates of the quarter in a slot, as x1 y1 x2 y2
proc caps::plates {column row} {
    variable slot
    variable quarter
    variable quarter_lsb
    variable m5_over
    variable top_inset
    set side $quarter
    if {[unit_at $column $row] == 1} {set side $quarter_lsb}
    set inset [expr {($slot - $side) / 2.0 - $m5_over}]
    set x [column_x $column]
    set y [row_y $row]
    set m5 [list [expr {$x + $inset}] [expr {$y + $inset}] \
                 [expr {$x + $slot - $inset}] [expr {$y + $slot - $inset}]]
    set cut [expr {$m5_over + $top_inset}]
    lassign $m5 x1 y1 x2 y2
    set tm1 [list [expr {$x1 + $cut}] [expr {$y1 + $cut}] \
                  [expr {$x2 - $cut}] [expr {$y2 - $cut}]]
    return [list $m5 $tm1]
}

# Side of the column on which each pair of a column comes down
proc caps::pair_side {column lower_row} {
    set bottom_side [dict get {0 right 1 left 2 left 3 left 4 right 5 right 6 right} $column]
    if {$lower_row == 0} {return $bottom_side}
    return [expr {$bottom_side eq "left" ? "right" : "left"}]
}

# ---- Array pieces -------------------------------------------------------------

# Join the two quarters of a pair (or two dummies) across the row gap
proc caps::vertical_straps {column row with_tm1 m5_offsets} {
    variable slot
    variable strap
    lassign [plates $column $row] low_m5 low_tm1
    lassign [plates $column [expr {$row + 1}]] high_m5 high_tm1
    set xc [expr {[column_x $column] + $slot / 2.0}]
    set h [expr {$strap / 2.0}]
    if {$with_tm1} {
        rect metal6 [expr {$xc - $h}] [expr {[lindex $low_tm1 3] - 0.5}] \
             [expr {$xc + $h}] [expr {[lindex $high_tm1 1] + 0.5}]
    }
    foreach dx $m5_offsets {
        rect metal5 [expr {$xc + $dx - $h}] [expr {[lindex $low_m5 3] - 0.5}] \
             [expr {$xc + $dx + $h}] [expr {[lindex $high_m5 1] + 0.5}]
    }
}

# Join two side-by-side slots across a channel at a given height
proc caps::horizontal_strap {left_column right_column row yc layers} {
    variable strap
    lassign [plates $left_column $row] left_m5 left_tm1
    lassign [plates $right_column $row] right_m5 right_tm1
    set h [expr {$strap / 2.0}]
    foreach layer $layers {
        if {$layer eq "metal6"} {
            set x1 [lindex $left_tm1 2]
            set x2 [lindex $right_tm1 0]
        } else {
            set x1 [lindex $left_m5 2]
            set x2 [lindex $right_m5 0]
        }
        rect $layer [expr {$x1 - 0.5}] [expr {$yc - $h}] [expr {$x2 + 0.5}] [expr {$yc + $h}]
    }
}

# Bring one pair down its channel
proc caps::pair_down {column lower_row labels} {
    variable slot
    variable b_offset
    variable t_offset
    variable wire
    variable tm1_strap
    upvar 1 pins pins
    set unit [unit_at $column $lower_row]
    lassign [plates $column $lower_row] m5 tm1
    lassign $m5 m5x1 y0 m5x2
    set ytm [lindex $tm1 1]
    if {[pair_side $column $lower_row] eq "left"} {
        set dir -1
        set edge [column_x $column]
        set m5_edge $m5x1
        set tm1_edge [lindex $tm1 0]
    } else {
        set dir 1
        set edge [expr {[column_x $column] + $slot}]
        set m5_edge $m5x2
        set tm1_edge [lindex $tm1 2]
    }
    set w [expr {$wire / 2.0}]

    # bottom plate
    if {$unit != 7} {
        set xb [expr {$edge + $dir * $b_offset}]
        rect metal5 [expr {$m5_edge - $dir * 0.5}] $y0 [expr {$xb + $dir * 0.35}] [expr {$y0 + 1.0}]
        rect via4 [expr {$xb - $w}] [expr {$y0 + 0.25}] [expr {$xb + $w}] [expr {$y0 + 0.75}]
        rect metal4 [expr {$xb - $w}] 0 [expr {$xb + $w}] [expr {$y0 + 0.75}]
        pin B$unit $xb $labels
    }

    # top plate
    set xt [expr {$edge + $dir * $t_offset}]
    set ymid [expr {$ytm + $tm1_strap / 2.0}]
    rect metal6 [expr {$tm1_edge - $dir * 0.5}] $ytm [expr {$xt + $dir * 0.82}] [expr {$ytm + $tm1_strap}]
    rect via5 [expr {$xt - 0.31}] [expr {$ymid - 0.31}] [expr {$xt + 0.31}] [expr {$ymid + 0.31}]
    rect metal5 [expr {$xt - 0.36}] [expr {$y0 + 0.2}] [expr {$xt + 0.36}] [expr {$ymid + 0.36}]
    rect via4 [expr {$xt - $w}] [expr {$y0 + 0.3}] [expr {$xt + $w}] [expr {$y0 + 0.8}]
    rect metal4 [expr {$xt - $w}] 0 [expr {$xt + $w}] [expr {$y0 + 0.8}]
    pin T$unit $xt $labels
}

# Tie a bottom-row dummy's plates together and down to VSS
proc caps::dummy_tie {column labels} {
    variable slot
    variable margin
    upvar 1 pins pins
    set xc [expr {[column_x $column] + $slot / 2.0}]
    rect metal5 [expr {$xc - 1.5}] 0.6 [expr {$xc + 1.5}] [expr {$margin + 0.5}]
    rect metal6 [expr {$xc - 1.5}] 0.6 [expr {$xc + 0.3}] [expr {$margin + 1.3}]
    rect via5 [expr {$xc - 0.91}] 1.0 [expr {$xc - 0.29}] 1.62
    rect via4 [expr {$xc + 0.5}] 0.9 [expr {$xc + 1.0}] 1.4
    rect metal4 [expr {$xc + 0.5}] 0 [expr {$xc + 1.0}] 1.4
    pin VSS [expr {$xc + 0.75}] $labels
}

# ---- Capacitor array ----------------------------------------------------------

proc cap_array {name labels} {
    set unit_cell  [caps::mim_cell $caps::quarter]
    set lsb_cell   [caps::mim_cell $caps::quarter_lsb]
    start_cell $name
    set pins [dict create]

    # quarters
    for {set column -1} {$column <= 7} {incr column} {
        for {set row -1} {$row <= 4} {incr row} {
            lassign [caps::plates $column $row] m5
            set cell [expr {[caps::unit_at $column $row] == 1 ? $lsb_cell : $unit_cell}]
            place $cell [lindex $m5 0] [lindex $m5 1]
        }
    }

    # pair straps
    for {set column 0} {$column <= 6} {incr column} {
        foreach row {0 2} {
            caps::vertical_straps $column $row 1 {-8.0 8.0}
        }
    }

    # dummy ring
    foreach column {-1 7} {
        for {set row -1} {$row < 4} {incr row} {
            caps::vertical_straps $column $row 1 {0.0}
        }
    }
    set ytop [expr {[caps::row_y 4] + $caps::slot / 2.0}]
    for {set column -1} {$column < 7} {incr column} {
        caps::horizontal_strap $column [expr {$column + 1}] 4 $ytop {metal5 metal6}
    }

    # unit 7 bottom plates to the ring
    caps::horizontal_strap -1 0 3 [expr {[caps::row_y 3] + $caps::slot / 2.0}] metal5
    caps::horizontal_strap 6 7 1 [expr {[caps::row_y 1] + $caps::slot / 2.0}] metal5

    # down-wires
    for {set column 0} {$column <= 6} {incr column} {
        foreach row {0 2} {
            caps::pair_down $column $row $labels
        }
    }
    for {set column -1} {$column <= 7} {incr column} {
        caps::dummy_tie $column $labels
    }

    set width  [expr {[caps::column_x 7] + $caps::slot}]
    set height [expr {[caps::row_y 4] + $caps::slot}]
    box 0 0 [um $width] [um $height]
    property FIXED_BBOX [box values]
    return [dict create width [format %.3f $width] height [format %.3f $height] pins $pins]
}

# ---- Metal-finger capacitor ------------------------------------------------------

# Interdigitated fingers on Metal3 to Metal5, the island's from the left spine and the step
# node's from the right, over a Metal2 plate on the step node that keeps the island off the
# substrate. Extraction gave 0.91 fF for each pair of fingers and um of length. Fingers of
# 6.6 um keep the cell narrow enough for the gaps between the array's down-wires.
proc finger_cap {name value labels} {
    set width   0.3
    set space   0.3
    set spine   0.6
    set pairs   [expr {max(1, min(20, int(ceil($value / (0.91 * 6.6)))))}]
    set length  [expr {max(1.0, round($value / (0.91 * $pairs) / 0.05) * 0.05)}]
    set right   [expr {$spine + $space + $length + $space + $spine}]
    set height  [expr {2 * $pairs * ($width + $space) + $space}]
    start_cell $name

    foreach layer {metal3 metal4 metal5} {
        rect $layer 0 0 $spine $height
        rect $layer [expr {$right - $spine}] 0 $right $height
        for {set k 0} {$k < 2 * $pairs} {incr k} {
            set y [expr {$space + $k * ($width + $space)}]
            if {$k % 2 == 0} {
                rect $layer 0 $y [expr {$spine + $length}] [expr {$y + $width}]
            } else {
                rect $layer [expr {$right - $spine - $length}] $y $right [expr {$y + $width}]
            }
        }
    }
    for {set y 0.2} {$y < $height - 0.5} {set y [expr {$y + 0.8}]} {
        foreach x [list 0.1 [expr {$right - 0.5}]] {
            rect via3 $x $y [expr {$x + 0.4}] [expr {$y + 0.4}]
            rect via4 $x $y [expr {$x + 0.4}] [expr {$y + 0.4}]
        }
        rect m3contact [expr {$right - 0.5}] $y [expr {$right - 0.1}] [expr {$y + 0.4}]
    }
    rect metal2 0 0 $right $height

    set pins [dict create ISLAND [expr {$spine / 2}] STEP [expr {$right - $spine / 2}]]
    if {$labels} {
        dict for {net x} $pins {
            port_label $net metal4 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
        }
    }
    return [dict create width $right height $height pins $pins]
}

# ---- Compensation capacitor ---------------------------------------------------

proc comp_cap {name side labels} {
    if {$side < $caps::least_mim} {
        error "comp_cap: side $side is under the least MIM of $caps::least_mim um"
    }
    set cell [caps::mim_cell $side]
    start_cell $name
    set pins [dict create]
    set plate [expr {$side + 2 * $caps::m5_over}]
    set inset [caps::vmim_inset $side]
    set xs    0.4
    set xc    [expr {max($xs + 3.0, $plate / 2.0)}]
    set xp    [expr {$xc - $plate / 2.0}]
    set yb    3.0
    set ytm   [expr {$yb + $caps::m5_over + $inset}]
    place $cell $xp $yb

    # bottom plate
    rect metal5 0 0.3 0.8 [expr {$yb + 0.5}]
    if {$xp > 0.3} {
        rect metal5 0 $yb [expr {$xp + 0.5}] [expr {$yb + 1.0}]
    }
    rect via4 0.15 0.5 0.65 1.0
    rect metal4 0.15 0 0.65 1.0
    caps::pin STEP $xs $labels

    # top plate
    rect metal6 [expr {$xc - 1.0}] 0.9 [expr {$xc + 1.0}] [expr {$ytm + 0.5}]
    rect via5 [expr {$xc - 0.31}] 1.25 [expr {$xc + 0.31}] 1.87
    rect metal5 [expr {$xc - 0.36}] 0.3 [expr {$xc + 0.36}] 1.95
    rect via4 [expr {$xc - 0.25}] 0.5 [expr {$xc + 0.25}] 1.0
    rect metal4 [expr {$xc - 0.25}] 0 [expr {$xc + 0.25}] 1.0
    caps::pin ISLAND $xc $labels

    set width  [expr {max($xp + $plate, $xc + 1.0)}]
    set height [expr {$yb + $plate}]
    return [dict create width [format %.3f $width] height [format %.3f $height] pins $pins]
}

# ---- Sizes from the schematic ----------------------------------------------------------------

# The capacitors' sides come from the schematic's netlist, so that the fit has one home.
set compensation {}
set netlist [open $env(SCHEMATIC)]
foreach line [split [read $netlist] \n] {
    if {[regexp {^XCc_\S+ (\S+) (\S+) cap_cmim w=([0-9.]+)u} $line -> island step side]} {
        lappend compensation $island $step $side
    } elseif {[regexp {^XC([1-7])a \S+ \S+ cap_cmim w=([0-9.]+)u} $line -> unit side]} {
        if {$unit == 1} { set caps::quarter_lsb $side } else { set caps::quarter $side }
    }
}
close $netlist

# ---- Wiring compensation --------------------------------------------------------------------

# The islands lose their charge to wiring and junctions, which do not follow the MIM corner, so
# part of their compensation is drawn in metal too: fF from each island to its step node, from
# the fit of model/fit_compensation.py on the extracted array. The MIM part is in the schematic.
set wiring_compensation {
    X  S1  45.5   X  S3   1.6   X  S4  10.0   X  S6  14.6
    B1 S2 161.5   B1 S3  78.9   B1 S4  31.0   B1 S5  18.9
    B2 S3  31.7   B2 S4  17.0   B2 S5  10.6
    B3 S4  13.3   B3 S5  14.9   B3 S6   5.9
    B4 S5   9.7
}

# ---- Row of switches and drivers -------------------------------------------------------------

# Each entry: tile kind, instance name, tile arguments, and the net on each of its pins.
set row {}
set drivers 0

proc chain {index} {
    if {$index == 0} { return X }
    return N$index
}

proc add {kind name arguments nets} {
    global row drivers local
    if {$kind eq "drv"} {
        set parity [expr {$drivers % 2}]
        incr drivers
        foreach {pin track} [list ON LON$parity ONB LONB$parity] {
            if {[dict exists $nets $pin] && ![info exists local([dict get $nets $pin])]} {
                set local([dict get $nets $pin]) $track
            }
        }
    }
    lappend row [list $kind $name $arguments $nets]
}

# Nets that run beyond their own slice keep a track of their own.
array set local {reset_on RESET}

add end  end_left  {}   {VSS VSS}
add hvsw reset_x   {1}  {D X G reset_on}
add drv  reset     {}   {CTL CTL0 ON reset_on}
add drv  pre       {}   {CTL CTL1 ON pre_on ONB pre_on_b}
add tg   pre       {2 10} {A VREF B T1 ON pre_on ONB pre_on_b}
for {set u 1} {$u <= 6} {incr u} {
    set next [expr {$u + 1}]
    add drv  gnd$u     {}  [list CTL CTL[expr {1 + $u}] ON gnd${u}_on]
    add hvsw gnd$u     {6} [list D B$u G gnd${u}_on]
    if {$u <= 5} {
        add dummy gnd${u}_dummy {} [list ON gnd${u}_on PLATE B$u]
    }
    add hvsw reset_t$u {4} [list D T$u G reset_on]
    if {$u <= 5} { set local(top${u}_on) TOPON }
    add drv  top$u     {}  [list CTL CTL[expr {7 + $u}] ON top${u}_on ONB top${u}_on_b]
    add tg   top$u     [list 2 [expr {$u == 1 ? 8 : 0.5}]] \
        [list A T$u B [chain [expr {$u - 1}]] ON top${u}_on ONB top${u}_on_b]
    if {$u <= 5} {
        add drv  bot$u {}      [list CTL CTL[expr {13 + $u}] ON bot${u}_on ONB bot${u}_on_b]
        add tg   bot$u {2 0.5} [list A B$u B N$u ON bot${u}_on ONB bot${u}_on_b]
        add drv  byp$u {}      [list CTL CTL[expr {18 + $u}] ON byp${u}_on ONB byp${u}_on_b]
        add tg   byp$u {2 0.5} [list A [chain [expr {$u - 1}]] B N$u ON byp${u}_on ONB byp${u}_on_b]
        set local(CTL[expr {18 + $u}]) RAW
        add step S$u {} [list TOPON top${u}_on RAW CTL[expr {18 + $u}] BYPON byp${u}_on \
                              RESETON reset_on VREF VREF S S$u]
    } else {
        add step_last S$u {} [list RESETON reset_on TOPONB top${u}_on_b VREF VREF S S$u]
    }
    add drv  share$u {} [list CTL CTL[expr {23 + $u}] ON share${u}_on ONB share${u}_on_b]
    add tg   share$u [expr {$u == 1 ? {6 2} : {2 0.5}}] \
        [list A T$u B T$next ON share${u}_on ONB share${u}_on_b]
}
add hvsw reset_t7  {4}  {D T7 G reset_on}
add end  end_right {}   {VSS VSS}

# ---- Bus tracks ------------------------------------------------------------------------------

# Metal3 tracks above the row, bottom up: the drivers' own nets, the floating islands, then
# the step nodes behind a grounded shield. The islands lie in chain order, so that each
# track's neighbours are nodes that its switches join to it anyway, and close, so that the
# stubs that reach them from the row stay short.
set tracks {}
foreach track {RAW LON0 LONB0 LON1 LONB1 TOPON RESET VREF} {
    lappend tracks $track 0.8
}
lset tracks end 1.4
foreach track {T7 B6 T6 N5 B5 T5 N4 B4 T4 N3 B3 T3 N2 B2 T2 N1 B1 T1 X VSS} {
    lappend tracks $track 1.4
}
foreach track {S1 S2 S3 S4 S5 S6 VSS} {
    lappend tracks $track 1.0
}

set row_height   16.0
set bus_bottom   18.0
set track_width  0.4

set y $bus_bottom
set track_y {}
foreach {track spacing} $tracks {
    dict lappend track_y $track $y
    set y [expr {$y + $spacing}]
}
set bus_top $y

proc track_of {net} {
    global local
    if {[info exists local($net)]} { return $local($net) }
    return $net
}

# ---- Placement -------------------------------------------------------------------------------

# Each distinct cell is drawn once, by the given command, and its dict kept for every copy.
proc made_cell {cell args} {
    global made
    if {![info exists made($cell)]} {
        set made($cell) [{*}$args]
        load hutsar_array
    }
    return $made($cell)
}

# Stubs: net, x, the end of the pin, and the side it comes from (below, above or riser).
set stubs {}
set ports {}

load hutsar_array -force
set x 0
foreach entry $row {
    lassign $entry kind name arguments nets
    set cell [string map {. p} [join [concat $kind $arguments] _]]
    set tile [made_cell $cell tile_$kind $cell {*}$arguments 0]
    place $cell $x 0
    dict for {pin where} [dict get $tile pins] {
        if {![dict exists $nets $pin]} { continue }
        set net [dict get $nets $pin]
        lassign $where pin_x edge
        set pin_x [expr {$x + $pin_x}]
        if {$edge eq "top"} {
            lappend stubs [list $net $pin_x $row_height below]
        } else {
            lappend ports [list $net $pin_x]
        }
    }
    set x [expr {$x + [dict get $tile width]}]
}
set row_width $x

# ---- Control inputs --------------------------------------------------------------------------

# A control enters at the foot of its driver. The bypass controls also reach their step gate,
# over the row on Metal4.
set port_bottom -3.0
set riser_foot  -2.0
foreach port $ports {
    lassign $port net pin_x
    rect metal2 [expr {$pin_x - 0.15}] $port_bottom [expr {$pin_x + 0.15}] 0
    port_label $net metal2 [expr {$pin_x - 0.15}] $port_bottom [expr {$pin_x + 0.15}] [expr {$port_bottom + 0.3}]
    if {[lsearch -index 0 $stubs $net] >= 0} {
        set riser_x [expr {$pin_x + 1.2}]
        rect m3contact [expr {$pin_x - 0.2}] [expr {$riser_foot - 0.2}] [expr {$pin_x + 0.2}] [expr {$riser_foot + 0.2}]
        rect metal3 [expr {$pin_x - 0.2}] [expr {$riser_foot - 0.25}] [expr {$riser_x + 0.25}] [expr {$riser_foot + 0.25}]
        rect via3 [expr {$riser_x - 0.2}] [expr {$riser_foot - 0.2}] [expr {$riser_x + 0.2}] [expr {$riser_foot + 0.2}]
        lappend stubs [list $net $riser_x $riser_foot riser]
    }
}

# ---- Unit capacitors -------------------------------------------------------------------------

# The array is centred over the row, above a strip for the compensation capacitors.
set caps [cap_array caps 0]
load hutsar_array
set strip_bottom [expr {$bus_top + 2.0}]
set strip_height 25.0
set caps_left    [expr {($row_width - [dict get $caps width]) / 2}]
set caps_bottom  [expr {$strip_bottom + $strip_height + 2.0}]
place caps $caps_left $caps_bottom
set taken {}
dict for {net xs} [dict get $caps pins] {
    foreach pin_x $xs {
        set pin_x [expr {$caps_left + $pin_x}]
        lappend stubs [list $net $pin_x $caps_bottom above]
        lappend taken [list [expr {$pin_x - 1.5}] [expr {$pin_x + 1.5}]]
    }
}

# ---- Compensation capacitors -----------------------------------------------------------------

# First place from x at which width fits between the array's down-wires and the capacitors
# already placed.
proc free_x {x width} {
    global taken
    set moved 1
    while {$moved} {
        set moved 0
        foreach span $taken {
            lassign $span low high
            if {$x + $width + 1.0 > $low && $x - 1.0 < $high} {
                set x [expr {$high + 1.0}]
                set moved 1
            }
        }
    }
    return $x
}

# Each capacitor goes beside the island that it serves, from the left end of the island's
# other stubs. A MIM's island is on its top plate, so that the Metal5 plate's larger parasitic
# falls on the driven step node.
set capacitors {}
foreach {island step side} $compensation {
    lappend capacitors comp_cap $island $step $side
}
foreach {island step value} $wiring_compensation {
    lappend capacitors finger_cap $island $step $value
}
foreach {kind island step size} $capacitors {
    set cell [string map {. p} ${kind}_$size]
    set comp [made_cell $cell $kind $cell $size 0]
    set start [tcl::mathfunc::min {*}[lmap stub $stubs {
        expr {[lindex $stub 0] eq $island ? [lindex $stub 1] : 1e9}}]]
    set x [free_x [expr {max(1.0, $start - 2.0)}] [dict get $comp width]]
    place $cell $x $strip_bottom
    lappend taken [list $x [expr {$x + [dict get $comp width]}]]
    lappend stubs [list $island [expr {$x + [dict get $comp pins ISLAND]}] $strip_bottom above]
    lappend stubs [list $step [expr {$x + [dict get $comp pins STEP]}] $strip_bottom above]
}

# ---- Bus -------------------------------------------------------------------------------------

# A stub from the row or a riser joins every track of its net that it reaches; one from above
# joins the nearest.
set half_track [expr {$track_width / 2}]
foreach stub $stubs {
    lassign $stub net stub_x stub_end side
    set track [track_of $net]
    set ys [dict get $track_y $track]
    if {$side eq "above"} { set ys [list [lindex $ys end]] }
    if {$side eq "riser" || $side eq "above"} {
        set layer metal4
        set via via3
        set half_stub 0.25
    } else {
        set layer metal2
        set via m3contact
        set half_stub 0.15
    }
    set far [expr {$side eq "above" ? [lindex $ys 0] - $half_track : [lindex $ys end] + $half_track}]
    rect $layer [expr {$stub_x - $half_stub}] [expr {min($stub_end, $far)}] \
        [expr {$stub_x + $half_stub}] [expr {max($stub_end, $far)}]
    foreach track_at $ys {
        rect $via [expr {$stub_x - 0.2}] [expr {$track_at - 0.2}] [expr {$stub_x + 0.2}] [expr {$track_at + 0.2}]
        dict lappend reach "$net $track_at" $stub_x
    }
}
dict for {key xs} $reach {
    lassign $key net track_at
    set xs [lsort -real $xs]
    rect metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$track_at - $half_track}] \
        [expr {[lindex $xs end] + 0.25}] [expr {$track_at + $half_track}]
}

# ---- Ports -----------------------------------------------------------------------------------

foreach net {VREF X} {
    set track_at [lindex [dict get $track_y $net] 0]
    set xs [lsort -real [dict get $reach "$net $track_at"]]
    set x0 [expr {[lindex $xs 0] - 0.25}]
    port_label $net metal3 $x0 [expr {$track_at - $half_track}] [expr {$x0 + 0.5}] [expr {$track_at + $half_track}]
}
port_label VSS metal1 0 0 1 0.8
port_label VDD metal1 0 15.2 1 16.0

select top cell
puts "hutsar_array: [box values]"
writeall force
gds write hutsar_array.gds
quit -noprompt
