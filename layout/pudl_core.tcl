# =============================================================================
# pudl_core.tcl  Drawn core: amplifier, buffer, pass array, MIMs
# =============================================================================

set out build/gds/pudl_core.gds
file mkdir [file dirname $out]
drc off
snap internal
load pudl_core -silent

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
               [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc pitch_of {l} { expr {$l + 0.38} }

# kit generator device centred at cx cy, no guard ring, gates joined on metal1
proc mos {name kind w l nf cx cy {gates 1}} {
    global dev
    set p [dict merge [sg13g2::${kind}_defaults] \
        [list w $w l $l nf $nf guard 0 conn_gates $gates viagate 0 viasrc 100 viadrn 100]]
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}] [expr {$cy - ($y2 - $y1) / 2.0}]
    select clear
    set dev($name) [list $kind $w $l $nf $cx $cy]
}

# stripe i of a device; even stripes are drains, odd ones sources
proc stripe_x {name i} {
    global dev
    lassign $dev($name) kind w l nf cx cy
    expr {$cx + ($i - $nf / 2.0) * [pitch_of $l]}
}

proc ladd {varname item} {
    upvar $varname v
    if {[lsearch -exact $v $item] < 0} {lappend v $item}
}

# metal3 up to TopMetal1 over one rectangle
proc stack {x1 y1 x2 y2 {top 1}} {
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    if {!$top} return
    rect metal5 $x1 $y1 $x2 $y2
    rect via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via5 [expr {$x1 + 0.35}] [expr {$y1 + 0.35}] [expr {$x2 - 0.35}] [expr {$y2 - 0.35}]
}

proc pin {net layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
}

# -----------------------------------------------------------------------------
# Rows of small devices
# -----------------------------------------------------------------------------
# Sources and gates rise on metal2 to metal3 tracks in the channel above the
# row, drains fall to tracks in the channel below. Every track ends on a metal4
# spine of its net at the right.

set track_pitch 0.8

proc half_width {d} {
    lassign $d name kind w l nf
    expr {$nf * [pitch_of $l] / 2.0 + 0.8}
}

# net and direction of every stripe: drains on even stripes fall and sources
# on odd ones rise; an interdigitated group gives a list with one net per
# stripe, and its stripes on the source net rise
proc stripe_nets {d} {
    lassign $d name kind w l nf dn gn sn
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {[llength $dn] > 1} {
            set net [lindex $dn $i]
            lappend stripes [list $net [expr {$net eq $sn ? "up" : "down"}]]
        } elseif {$i % 2} {
            lappend stripes [list $sn up]
        } else {
            lappend stripes [list $dn down]
        }
    }
    return $stripes
}

# rows bottom to top; a row is a list of groups {tie_net devices}; a device is
# {name kind w l nf drain gate source}
proc draw_rows {rows x0 y0} {
    global track_pitch tracks
    set nrows [llength $rows]

    # nets that leave each row upwards and downwards
    for {set r 0} {$r < $nrows} {incr r} {
        set up($r) {}
        set down($r) {}
        foreach group [lindex $rows $r] {
            lassign $group tie devices
            ladd up($r) $tie
            foreach d $devices {
                lassign $d name kind w l nf dn gn sn
                ladd up($r) $sn
                ladd up($r) $gn
                foreach stripe [stripe_nets $d] {
                    lassign $stripe net dir
                    if {$dir eq "down"} { ladd down($r) $net }
                }
            }
        }
    }

    # channel r lies below row r
    set y $y0
    for {set r 0} {$r <= $nrows} {incr r} {
        set k 0
        if {$r > 0} {
            foreach net $up([expr {$r - 1}]) {
                set ty($r,up,$net) [expr {$y + 0.4 + $k * $track_pitch}]
                incr k
            }
        }
        if {$r < $nrows} {
            foreach net $down($r) {
                set ty($r,down,$net) [expr {$y + 0.4 + $k * $track_pitch}]
                incr k
            }
        }
        set y [expr {$y + 0.4 + $k * $track_pitch + 0.6}]
        if {$r == $nrows} break
        set maxw 0
        foreach group [lindex $rows $r] {
            foreach d [lindex $group 1] { set maxw [expr {max($maxw, [lindex $d 2])}] }
        }
        set rowc($r) [expr {$y + 0.6 + $maxw / 2.0}]
        set rowtop($r) [expr {$rowc($r) + $maxw / 2.0}]
        set rowbot($r) [expr {$rowc($r) - $maxw / 2.0}]
        set y [expr {$rowtop($r) + 2.6}]
    }

    set xmax $x0
    for {set r 0} {$r < $nrows} {incr r} {
        set x $x0
        set yc $rowc($r)
        set ru [expr {$r + 1}]
        foreach group [lindex $rows $r] {
            lassign $group tie devices
            set gx1 $x
            set pmos 0
            foreach d $devices {
                lassign $d name kind w l nf dn gn sn
                if {$kind eq "sg13_hv_pmos"} {set pmos 1}
                set hw [half_width $d]
                set cx [expr {$x + $hw}]
                mos $name $kind $w $l $nf $cx $yc
                set top [expr {$yc + $w / 2.0}]
                set bot [expr {$yc - $w / 2.0}]

                # source and drain stripes
                set gx {}
                set i 0
                foreach stripe [stripe_nets $d] {
                    lassign $stripe net dir
                    set sx [stripe_x $name $i]
                    if {$dir eq "up"} {
                        set yt $ty($ru,up,$sn)
                        rect metal2 [expr {$sx - 0.1}] [expr {$top - 0.1}] [expr {$sx + 0.1}] [expr {$yt + 0.15}]
                        rect via2 [expr {$sx - 0.1}] [expr {$yt - 0.1}] [expr {$sx + 0.1}] [expr {$yt + 0.1}]
                        lappend risers($ru,up,$sn) $sx
                    } else {
                        set yt $ty($r,down,$net)
                        rect metal2 [expr {$sx - 0.1}] [expr {$bot + 0.1}] [expr {$sx + 0.1}] [expr {$yt - 0.15}]
                        rect via2 [expr {$sx - 0.1}] [expr {$yt - 0.1}] [expr {$sx + 0.1}] [expr {$yt + 0.1}]
                        lappend risers($r,down,$net) $sx
                        if {$gx eq ""} {set gx $sx}
                    }
                    incr i
                }

                # gate, from the top strap over the first falling stripe
                set yt $ty($ru,up,$gn)
                rect metal1 [expr {$gx - 0.15}] [expr {$top + 0.14}] [expr {$gx + 0.15}] [expr {$top + 0.75}]
                rect via1 [expr {$gx - 0.1}] [expr {$top + 0.5}] [expr {$gx + 0.1}] [expr {$top + 0.7}]
                rect metal2 [expr {$gx - 0.1}] [expr {$top + 0.45}] [expr {$gx + 0.1}] [expr {$yt + 0.15}]
                rect via2 [expr {$gx - 0.1}] [expr {$yt - 0.1}] [expr {$gx + 0.1}] [expr {$yt + 0.1}]
                lappend risers($ru,up,$gn) $gx
                set x [expr {$cx + $hw + 1.0}]
            }
            set gx2 [expr {$x - 1.0}]

            # tie strip along the top of the group, and its own well
            set t1 [expr {$rowtop($r) + 1.0}]
            set t2 [expr {$rowtop($r) + 1.6}]
            if {$pmos} {
                rect hvnsubdiff [expr {$gx1 - 0.95}] [expr {$t1 - 0.15}] [expr {$gx2 + 0.95}] [expr {$t2 + 0.15}]
                rect hvnsubdiffcont [expr {$gx1 - 0.8}] $t1 [expr {$gx2 + 0.8}] $t2
                rect nwell [expr {$gx1 - 1.8}] [expr {$rowbot($r) - 0.9}] [expr {$gx2 + 1.8}] [expr {$t2 + 1.0}]
            } else {
                rect hvpsubdiff [expr {$gx1 - 0.95}] [expr {$t1 - 0.15}] [expr {$gx2 + 0.95}] [expr {$t2 + 0.15}]
                rect hvpsubdiffcont [expr {$gx1 - 0.8}] $t1 [expr {$gx2 + 0.8}] $t2
            }
            set bx [expr {$gx1 - 0.3}]
            set yt $ty($ru,up,$tie)
            rect via1 [expr {$bx - 0.1}] [expr {$t1 + 0.2}] [expr {$bx + 0.1}] [expr {$t1 + 0.4}]
            rect metal2 [expr {$bx - 0.1}] [expr {$t1 + 0.15}] [expr {$bx + 0.1}] [expr {$yt + 0.15}]
            rect via2 [expr {$bx - 0.1}] [expr {$yt - 0.1}] [expr {$bx + 0.1}] [expr {$yt + 0.1}]
            lappend risers($ru,up,$tie) $bx
            set x [expr {$x + 6.0}]
            set xmax [expr {max($xmax, $gx2)}]
        }
    }

    foreach key [array names ty] {
        lassign [split $key ,] r dir net
        lappend tracks($net) [list $ty($key) [::tcl::mathfunc::min {*}$risers($key)]]
    }
    return [list $xmax $y]
}

# join the tracks of a net on its metal4 spine at x, reaching ylo and yhi
proc spine {net x {ylo {}} {yhi {}} {half 0.3}} {
    global tracks
    set ys {}
    if {[info exists tracks($net)]} {
        foreach t $tracks($net) {
            lassign $t yt xl
            rect metal3 [expr {$xl - 0.3}] [expr {$yt - 0.15}] [expr {$x + 0.3}] [expr {$yt + 0.15}]
            rect via3 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
            lappend ys $yt
        }
    }
    if {$ylo ne ""} {lappend ys $ylo}
    if {$yhi ne ""} {lappend ys $yhi}
    set y1 [::tcl::mathfunc::min {*}$ys]
    set y2 [::tcl::mathfunc::max {*}$ys]
    rect metal4 [expr {$x - $half}] [expr {$y1 - 0.3}] [expr {$x + $half}] [expr {$y2 + 0.3}]
    return [list $y1 $y2]
}

# -----------------------------------------------------------------------------
# Pass array
# -----------------------------------------------------------------------------
# 10 um fingers at L 0.45 um in shared diffusion. Even stripes are vdd sources,
# odd stripes vout drains, and the odd stripe inside each sense pair is the
# sense drain. A one-finger dummy closes each row end; its gate contacts are
# left off the row strap and tied on metal1 to its outer stripe, so gate,
# source and drain all sit at vdd.

set pass_pitch_y 13.2

proc dummy_ties {name side yc} {
    set gx [expr {[stripe_x $name 0] + 0.415}]
    foreach s {1 -1} {
        set y1 [expr {$yc + $s * 4.8}]
        set y2 [expr {$yc + $s * 5.3}]
        set y3 [expr {$yc + $s * 5.14}]
        if {$side eq "left"} {
            rect metal1 [expr {$gx - 0.565}] $y1 [expr {$gx - 0.265}] $y2
            rect metal1 [expr {$gx - 0.565}] $y3 [expr {$gx + 0.205}] $y2
        } else {
            rect metal1 [expr {$gx + 0.265}] $y1 [expr {$gx + 0.565}] $y2
            rect metal1 [expr {$gx - 0.205}] $y3 [expr {$gx + 0.565}] $y2
        }
    }
}

proc tap_strip {x1 x2 y} {
    rect hvnsubdiff [expr {$x1 - 0.15}] [expr {$y - 0.45}] [expr {$x2 + 0.15}] [expr {$y + 0.45}]
    rect hvnsubdiffcont $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# rows bottom to top as {gates sense_stripe}, sense_stripe 0 for none
proc pass_array {rows x0 y0} {
    global pass_pitch_y pass
    set nmax 0
    foreach row $rows { set nmax [expr {max($nmax, [lindex $row 0])}] }
    set half [expr {($nmax + 2) * 0.83 / 2.0}]
    set xc [expr {$x0 + $half + 4.0}]
    set xl [expr {$xc - $half - 2.5}]
    set xr [expr {$xc + $half + 4.5}]
    array set pass [list xl $xl xr $xr xc $xc rows {} taps {} sense {}]
    set yc [expr {$y0 + 8.0}]
    set r 0
    foreach row $rows {
        lassign $row n sense
        set name XPR$r
        mos $name sg13_hv_pmos 10 0.45 $n $xc $yc
        set x0s [stripe_x $name 0]
        set xns [stripe_x $name $n]
        mos XPD${r}l sg13_hv_pmos 10 0.45 1 [expr {$x0s - 0.415}] $yc 0
        mos XPD${r}r sg13_hv_pmos 10 0.45 1 [expr {$xns + 0.415}] $yc 0
        dummy_ties XPD${r}l left $yc
        dummy_ties XPD${r}r right $yc

        # vdd strap over the upper half, vout strap over the lower half
        rect metal3 $xl [expr {$yc + 0.5}] [expr {$xns + 1.0}] [expr {$yc + 4.5}]
        rect metal3 [expr {$x0s - 1.0}] [expr {$yc - 4.5}] [expr {$xns + 1.0}] [expr {$yc - 0.5}]
        foreach sx [list [expr {$x0s - 0.83}] [expr {$xns + 0.83}]] {
            rect via2 [expr {$sx - 0.1}] [expr {$yc + 0.5}] [expr {$sx + 0.1}] [expr {$yc + 4.5}]
        }
        for {set i 0} {$i <= $n} {incr i} {
            set sx [stripe_x $name $i]
            if {$i % 2 == 0} {
                rect via2 [expr {$sx - 0.1}] [expr {$yc + 0.5}] [expr {$sx + 0.1}] [expr {$yc + 4.5}]
            } elseif {$i == $sense} {
                rect metal2 [expr {$sx - 0.1}] [expr {$yc - 4.9}] [expr {$sx + 0.1}] [expr {$yc - 6.35}]
                rect via2 [expr {$sx - 0.1}] [expr {$yc - 6.3}] [expr {$sx + 0.1}] [expr {$yc - 5.9}]
                rect metal3 [expr {$sx - 0.3}] [expr {$yc - 6.4}] $xr [expr {$yc - 5.8}]
                lappend pass(sense) [expr {$yc - 6.1}]
            } else {
                rect via2 [expr {$sx - 0.1}] [expr {$yc - 4.5}] [expr {$sx + 0.1}] [expr {$yc - 0.5}]
                rect metal1 [expr {$sx - 0.15}] [expr {$yc + 5.14}] [expr {$sx + 0.15}] [expr {$yc + 6.25}]
                rect via1 [expr {$sx - 0.1}] [expr {$yc + 5.8}] [expr {$sx + 0.1}] [expr {$yc + 6.0}]
            }
        }

        # gate bus above the row
        rect metal2 [expr {$x0s + 0.3}] [expr {$yc + 5.6}] $xr [expr {$yc + 6.2}]
        lappend pass(rows) $yc

        # n-well ties between rows, on the vdd bus at the left
        set ties [list [expr {$yc + 6.9}]]
        if {$r == 0} { lappend ties [expr {$yc - $pass_pitch_y + 6.9}] }
        foreach ty $ties {
            tap_strip [expr {$xl + 0.2}] [expr {$xns + 1.0}] $ty
            rect via1 [expr {$xl + 0.3}] [expr {$ty - 0.2}] [expr {$xl + 1.7}] [expr {$ty + 0.2}]
            lappend pass(taps) $ty
        }
        set yc [expr {$yc + $pass_pitch_y}]
        incr r
    }
    set pass(taps) [lsort -real $pass(taps)]
    set pass(ytop) [expr {$yc - $pass_pitch_y + 7.8}]
    set pass(ybot) [expr {$y0 + 8.0 - $pass_pitch_y + 5.5}]
    rect nwell [expr {$xl - 1.0}] $pass(ybot) [expr {$xr - 3.5}] [expr {$pass(ytop) + 0.5}]

    # vdd tie bus on the left, gate bus on the right
    rect metal2 $xl [lindex $pass(taps) 0] [expr {$xl + 2.0}] [lindex $pass(taps) end]
    foreach yc $pass(rows) {
        rect via2 [expr {$xl + 0.3}] [expr {$yc + 0.6}] [expr {$xl + 1.7}] [expr {$yc + 4.4}]
    }
    rect metal2 [expr {$xr - 3.0}] [expr {[lindex $pass(rows) 0] + 5.6}] $xr [expr {[lindex $pass(rows) end] + 6.2}]

    # TopMetal1 spines, vdd left of the centre and vout right of it
    set pass(xvdd) [expr {$xc - 8.0}]
    set pass(xvout) [expr {$xc + 8.0}]
    foreach yc $pass(rows) {
        stack [expr {$pass(xvdd) - 3.0}] [expr {$yc + 0.5}] [expr {$pass(xvdd) + 3.0}] [expr {$yc + 4.5}]
        stack [expr {$pass(xvout) - 3.0}] [expr {$yc - 4.5}] [expr {$pass(xvout) + 3.0}] [expr {$yc - 0.5}]
    }
}

# -----------------------------------------------------------------------------
# MIM capacitors
# -----------------------------------------------------------------------------

proc mim {name size cx cy} {
    set p [dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size]]
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}] [expr {$cy - ($y2 - $y1) / 2.0}]
    select clear
}

# a TopMetal1 bar from a MIM's top plate at x0 to the metal4 spine of net at
# height y, with the stack down to the spine
proc plate_to_spine {net x0 y {half 3.0}} {
    global sx
    rect metal6 $x0 [expr {$y - $half}] [expr {$sx($net) + 2.0}] [expr {$y + $half}]
    rect metal5 [expr {$sx($net) - 2.0}] [expr {$y - 2.0}] [expr {$sx($net) + 2.0}] [expr {$y + 2.0}]
    rect via5 [expr {$sx($net) - 1.6}] [expr {$y - 1.6}] [expr {$sx($net) + 1.6}] [expr {$y + 1.6}]
    rect via4 [expr {$sx($net) - 0.2}] [expr {$y - 1.9}] [expr {$sx($net) + 0.2}] [expr {$y + 1.9}]
    rect metal4 [expr {$sx($net) - 0.3}] [expr {$y - 2.0}] [expr {$sx($net) + 0.3}] [expr {$y + 2.0}]
}

# =============================================================================
# Floorplan
# =============================================================================

set P sg13_hv_pmos
set N sg13_hv_nmos

# -----------------------------------------------------------------------------
# Amplifier and buffer rows, bottom to top
# -----------------------------------------------------------------------------
# The input pair is eight four-finger devices, ABBA over BAAB in two rows, in
# one well at the tail with a dummy at each end of each row.

proc side_a {name} { list $name sg13_hv_pmos 10 0.5 4 ea_f1 fb tail }
proc side_b {name} { list $name sg13_hv_pmos 10 0.5 4 ea_f2 vref tail }
proc pair_dummy {name} { list $name sg13_hv_pmos 10 0.5 1 tail tail tail }

# Interdigitated groups, one net per stripe. A stripe between two fingers
# serves both, so each drain stripe is two fingers, and a finger between two
# source stripes is a dummy.
# folding sinks ABBA-N-ABBA about their reference, dummies at both ends
set sinks {vss vss ea_f1 vss ea_f2 vss ea_f2 vss ea_f1 vss ea_ns
           vss ea_f1 vss ea_f2 vss ea_f2 vss ea_f1 vss vss}
# mirror load ABBA, dummies at both ends
set loads {vdd vdd ea_p1 vdd ea_p2 vdd ea_p2 vdd ea_p1 vdd vdd}
# follower diode and the 1:4 shunt, dummies at both ends
set shunt {vss vss gate vss gate vss gate vss buf_drain vss gate vss gate
           vss buf_drain vss gate vss gate vss gate vss vss}
# sense diode (11 fingers), adapt (2) and share (6) copies; the diode's odd
# finger sits on the end stripe, so the dummy is at the other end only
set mirror {vss vss buf_ns vss buf_nc vss buf_ns vss buf_na vss buf_ns
            vss buf_nc vss buf_ns vss buf_nc vss buf_ns vss buf_ns}

set rows [list \
  [list \
    [list vss [list \
      [list XEA_XMNF   $N 1    8   1 ea_nf  ea_nf  vss] \
      [list XEA_XMNC3  $N 1    6   1 ea_vnc ea_vnc vss] \
      [list XEA_XMNC4  $N 1    8   1 ea_vpl ea_nf  vss] \
      [list XEA_XSINK  $N 12.8 2  20 $sinks ea_ns vss] \
      [list XEA_XMNC1  $N 10   0.5 2 ea_c1  ea_vnc ea_f1] \
      [list XEA_XMNC2  $N 10   0.5 2 n1     ea_vnc ea_f2] ]]] \
  [list \
    [list tail [list [pair_dummy XEA_XMPX1] [side_b XEA_XMP2A] [side_a XEA_XMP1A] [side_a XEA_XMP1B] [side_b XEA_XMP2B] [pair_dummy XEA_XMPX2]]] \
    [list ea_vpc [list \
      [list XEA_XMPC2  $P 2    4   1 vss    vss    ea_vpc] ]] \
    [list vdd [list \
      [list XEA_XMPB   $P 2    4   2 ib_ea  ib_ea  vdd] \
      [list XEA_XMPF   $P 2    4   1 ea_nf  ib_ea  vdd] \
      [list XEA_XMPC1  $P 2    4   1 ea_vpc ib_ea  vdd] \
      [list XEA_XMPC3  $P 2    4   1 ea_vnc ib_ea  vdd] \
      [list XEA_XMPC4  $P 1    4   1 ea_vpl ea_vpl vdd] \
      [list XEA_XMPFS  $P 2    4   1 ea_ns  ib_ea  vdd] \
      [list XEA_XMPT1  $P 2    4   4 ea_t1  ib_ea  vdd] ]]] \
  [list \
    [list tail [list [pair_dummy XEA_XMPX3] [side_a XEA_XMP1C] [side_b XEA_XMP2C] [side_b XEA_XMP2D] [side_a XEA_XMP1D] [pair_dummy XEA_XMPX4]]] \
    [list vdd [list \
      [list XEA_XMPA   $P 8    1   5 adapt  adapt  vdd] \
      [list XEA_XMPAS  $P 8    1   1 ea_ns  adapt  vdd] \
      [list XEA_XMPT2  $P 8    1   5 ea_t1  adapt  vdd] \
      [list XEA_XMPTC  $P 10   0.5 4 tail   ea_vpc ea_t1] \
      [list XEA_XLOAD  $P 8    2  10 $loads ea_c1 vdd] \
      [list XEA_XMPLC1 $P 10   0.5 2 ea_c1  ea_vpl ea_p1] \
      [list XEA_XMPLC2 $P 10   0.5 2 n1     ea_vpl ea_p2] ]]] \
  [list \
    [list vss [list \
      [list XBUF_XSHNT $N 5    0.5 22 $shunt   buf_drain vss] \
      [list XBUF_XSNS  $N 2    1   20 $mirror  sense     vss] \
      [list XBUF_XMSC  $N 8    1   11 sense    sense     buf_ns] \
      [list XBUF_XMAC  $N 8    1   2 adapt     sense     buf_na] \
      [list XBUF_XMCC  $N 8    1   6 buf_share sense     buf_nc] ]]] \
  [list \
    [list gate [list \
      [list XBUF_XMF   $P 10   0.4 20 buf_drain bin gate] ]] \
    [list vdd [list \
      [list XBUF_XMPB  $P 4    1   1 ib_buf    ib_buf    vdd] \
      [list XBUF_XMPF  $P 4    1   7 gate      ib_buf    vdd] \
      [list XBUF_XMPD  $P 4    0.5 4 buf_share buf_share vdd] \
      [list XBUF_XMPS  $P 4    0.5 11 gate     buf_share vdd] ]]] \
  [list \
    [list vss [list \
      [list XEDGE_XMNF $N 1    2   1 edge_nf  edge_nf  vss] \
      [list XEDGE_XMD  $N 1    2   1 edge_x   edge_x   vss] \
      [list XEDGE_XMB1 $N 1    2   1 edge_vb  edge_vb  edge_vb2] \
      [list XEDGE_XMB2 $N 4    2   1 edge_vb2 edge_vb2 vss] \
      [list XEDGE_XMC  $N 1    2   1 edge_yf  edge_vb  edge_x] \
      [list XEDGE_XMRM $N 1    2   1 edge_q   edge_x   vss] \
      [list XEDGE_XMRT $N 3.3  2   1 edge_z   edge_nf  vss] \
      [list XEDGE_XMRD $N 1    1   1 edge_z   edge_z   vss] \
      [list XEDGE_XMRB $N 1    1   1 edge_z   edge_g   vss] \
      [list XEDGE_XMRW $N 4    1   1 edge_w   edge_z   vss] \
      [list XEDGE_XMFT $N 3.3  2   1 edge_zf  edge_nf  vss] \
      [list XEDGE_XMFD $N 1    0.5 1 edge_zf  edge_zf  vss] \
      [list XEDGE_XMFB $N 1    1   1 edge_zf  edge_h   vss] \
      [list XEDGE_XMFO $N 8    0.5 2 edge_fo  edge_zf  vss] \
      [list XEDGE_XMFL $N 4    1   1 aid      edge_nf  edge_fo] \
      [list XEDGE_XMKC $N 8    1   1 edge_kp  sense    edge_kn] \
      [list XEDGE_XMKD $N 2    1   1 edge_kn  sense    vss] \
      [list XEDGE_XMRV $N 1    8   1 edge_ro  edge_nf  vss] \
      [list XEDGE_XMDA $N 2    8   1 edge_da  edge_da  vss] \
      [list XEDGE_XMDB $N 2    8   1 edge_db  edge_db  vss] \
      [list XEDGE_XMAN $N 2    8   1 edge_pa  edge_da  vss] \
      [list XEDGE_XMBN $N 2    8   1 edge_pb  edge_db  vss] \
      [list XEDGE_XMGD $N 4    8   1 edge_g   edge_db  vss] \
      [list XEDGE_XMHD $N 4    8   1 edge_h   edge_da  vss] ]]] \
  [list \
    [list edge_gt [list \
      [list XEDGE_XMGA $P 4    1   1 edge_da  fb       edge_gt] \
      [list XEDGE_XMGB $P 4    1   1 edge_db  vref     edge_gt] ]] \
    [list vdd [list \
      [list XEDGE_XMT  $P 1    8   1 edge_x   ib_ea    vdd] \
      [list XEDGE_XMTB $P 1    8   1 edge_vb  ib_ea    vdd] \
      [list XEDGE_XMTF $P 1    8   1 edge_nf  ib_ea    vdd] \
      [list XEDGE_XMGT $P 1    12  1 edge_gt  ib_ea    vdd] \
      [list XEDGE_XMRQ $P 1    1   1 edge_q   edge_q   vdd] \
      [list XEDGE_XMRZ $P 2    1   1 edge_z   edge_q   vdd] \
      [list XEDGE_XMRP $P 2    0.5 1 edge_w   edge_w   vdd] \
      [list XEDGE_XMRO $P 8    0.5 2 edge_ro  edge_w   vdd] \
      [list XEDGE_XMRL $P 8    0.5 3 aid      edge_kp  edge_ro] \
      [list XEDGE_XMKP $P 2    0.5 1 edge_kp  edge_kp  vdd] \
      [list XEDGE_XMRU $P 1    8   1 edge_w   ib_ea    vdd] \
      [list XEDGE_XMFU $P 1    8   1 edge_fo  ib_ea    vdd] \
      [list XEDGE_XMRS $P 4    0.5 1 sense    edge_w   vdd] \
      [list XEDGE_XMFQ $P 1    1   1 edge_yf  edge_yf  vdd] \
      [list XEDGE_XMFZ $P 2    1   1 edge_zf  edge_yf  vdd] \
      [list XEDGE_XMAP $P 2    8   1 edge_pa  edge_pa  vdd] \
      [list XEDGE_XMBP $P 2    8   1 edge_pb  edge_pb  vdd] \
      [list XEDGE_XMGU $P 2    8   1 edge_g   edge_pa  vdd] \
      [list XEDGE_XMHU $P 2    8   1 edge_h   edge_pb  vdd] ]]] \
  [list \
    [list vss [list \
      [list XLINE_XMNR2 $N 1   2    1 line_vb  line_vb  line_rb] \
      [list XLINE_XMNR1 $N 1   2    1 line_rb  line_rb  vss] \
      [list XLINE_XMND  $N 1   2    1 line_sx  line_sx  vss] \
      [list XLINE_XMNG  $N 1   2    1 line_cg  line_vb  line_sx] \
      [list XLINE_XMNU  $N 1   2    2 line_su  line_sx  vss] \
      [list XLINE_XMNDT $N 1   2    3 line_sd  line_rb  vss] \
      [list XLINE_XMNDD $N 1   0.5  1 line_sd  line_sd  vss] \
      [list XLINE_XMNDO $N 1   0.5  4 aid      line_sd  vss] \
      [list XLIM_XMLC   $N 0.5 5.7  1 lim_lz   sense    lim_lm] \
      [list XLIM_XMLD   $N 0.5 22.7 1 lim_lm   sense    vss] ]]] \
  [list \
    [list vdd [list \
      [list XLINE_XMPR  $P 0.5 20   1 line_vb  ib_ea    vdd] \
      [list XLINE_XMPG  $P 2   2    1 line_cg  line_cg  vdd] \
      [list XLINE_XMPUT $P 0.5 5.7  1 line_su  ib_ea    vdd] \
      [list XLINE_XMPU  $P 1   0.5  1 line_su  line_su  vdd] \
      [list XLINE_XMPUO $P 1   0.5  4 aid      line_su  vdd] \
      [list XLINE_XMPD  $P 2   2    2 line_sd  line_cg  vdd] \
      [list XLIM_XMLR   $P 0.5 5    1 lim_lz   ib_ea    vdd] \
      [list XLIM_XMLF1  $P 0.5 40   1 lim_lf   vss      vdd] \
      [list XLIM_XMLF2  $P 0.5 40   1 lim_lz   vss      lim_lf] \
      [list XLIM_XMLO   $P 5   1    2 aid      lim_lz   vdd] ]]] \
]

# MIM block at the bottom, rows above it, pass array on top
set mim_size 29
set mim_pitch 34.0
set mim_y0 0.0
set rows_y0 [expr {$mim_y0 + 2 * $mim_pitch + 4.0}]
lassign [draw_rows $rows 4.0 $rows_y0] rows_xmax rows_ytop

# the same row plan types out the schematic in circuits/pudl_pass.py
pass_array { {102 77} {100 0} {100 0} {102 25} } 0.0 [expr {$rows_ytop + 4.0}]

# -----------------------------------------------------------------------------
# Metal4 spines right of the rows and the array
# -----------------------------------------------------------------------------
# n1 and bin are neighbours so their pins sit side by side.

set spines {
    vdd 1.0  vss 0.5  gate 1.0  sense 0.5  adapt 0.3  ib_ea 0.3  ib_buf 0.3
    fb 0.3  vref 0.3  n1 0.5  bin 0.3  tail 0.3  ea_f1 0.3  ea_f2 0.3
    ea_nf 0.3  ea_vnc 0.3  ea_vpl 0.3  ea_vpc 0.3  ea_ns 0.3  ea_t1 0.3
    ea_c1 0.3  ea_p1 0.3  ea_p2 0.3  buf_drain 0.3  buf_ns 0.3
    buf_na 0.3  buf_nc 0.3  buf_share 0.3  aid 0.3
    edge_x 0.3  edge_nf 0.3  edge_vb 0.3  edge_vb2 0.3  edge_yf 0.3  edge_q 0.3
    edge_z 0.3  edge_w 0.3  edge_ro 0.3  edge_zf 0.3  edge_g 0.3  edge_h 0.3
    edge_gt 0.3  edge_da 0.3  edge_db 0.3  edge_pa 0.3  edge_pb 0.3  edge_fo 0.3  edge_kp 0.3  edge_kn 0.3
    line_vb 0.3  line_rb 0.3  line_sx 0.3  line_cg 0.3  line_su 0.3  line_sd 0.3
    lim_lz 0.3  lim_lm 0.3  lim_lf 0.3
}
set mx0 [expr {4.0 + $mim_pitch / 2.0}]
set mx3 [expr {$mx0 + 3 * $mim_pitch}]
set x [expr {max($rows_xmax, $pass(xr), $mx3 + 15.1) + 4.0}]
foreach {net half} $spines {
    set x [expr {$x + $half}]
    set sx($net) $x
    set sh($net) $half
    set x [expr {$x + $half + 0.9}]
}
set ports {vss fb vref n1 bin ib_ea ib_buf aid}
set ypin [expr {$rows_y0 - 1.0}]

# pass array: vdd straps, gate bus and sense lines reach their spines
foreach yc $pass(rows) {
    rect metal3 [expr {$pass(xr) - 5.5}] [expr {$yc + 0.5}] [expr {$sx(vdd) + 1.0}] [expr {$yc + 4.5}]
    rect via3 [expr {$sx(vdd) - 0.9}] [expr {$yc + 0.6}] [expr {$sx(vdd) + 0.9}] [expr {$yc + 4.4}]
    rect metal3 [expr {$pass(xr) - 2.8}] [expr {$yc + 5.6}] [expr {$sx(gate) + 1.0}] [expr {$yc + 6.2}]
    rect via2 [expr {$pass(xr) - 2.7}] [expr {$yc + 5.7}] [expr {$pass(xr) - 0.3}] [expr {$yc + 6.1}]
    rect via3 [expr {$sx(gate) - 0.9}] [expr {$yc + 5.7}] [expr {$sx(gate) + 0.9}] [expr {$yc + 6.1}]
}
foreach ys $pass(sense) {
    rect metal3 [expr {$pass(xr) - 0.5}] [expr {$ys - 0.3}] [expr {$sx(sense) + 0.5}] [expr {$ys + 0.3}]
    rect via3 [expr {$sx(sense) - 0.4}] [expr {$ys - 0.2}] [expr {$sx(sense) + 0.4}] [expr {$ys + 0.2}]
}
set ygate [expr {[lindex $pass(rows) end] + 5.9}]
set ysense [lindex [lsort -real $pass(sense)] end]
set yvdd [expr {[lindex $pass(rows) end] + 2.5}]

# -----------------------------------------------------------------------------
# Miller capacitor, 8 units, n1 on the top plates, and the transient path's MIMs
# -----------------------------------------------------------------------------

set my0 [expr {$mim_y0 + $mim_pitch / 2.0}]
for {set i 0} {$i < 8} {incr i} {
    set cx [expr {$mx0 + ($i % 4) * $mim_pitch}]
    set cy [expr {$my0 + ($i / 4) * $mim_pitch}]
    mim XEA_XCM[expr {$i + 1}] $mim_size $cx $cy
}

# bottom plates joined on metal5 between the rows, top plates on TopMetal1
set ymid [expr {$my0 + $mim_pitch / 2.0}]
rect metal5 [expr {$mx0 - 15.0}] [expr {$ymid - 2.0}] [expr {$mx3 + 15.0}] [expr {$ymid + 2.0}]
for {set c 0} {$c < 4} {incr c} {
    set cx [expr {$mx0 + $c * $mim_pitch}]
    rect metal6 [expr {$cx - 4.0}] [expr {$my0 + 10.0}] [expr {$cx + 4.0}] [expr {$my0 + $mim_pitch - 10.0}]
}
set yn1 $my0
rect metal6 [expr {$mx0 + 10.0}] [expr {$yn1 - 4.0}] [expr {$sx(n1) + 2.0}] [expr {$yn1 + 4.0}]
rect metal5 [expr {$sx(n1) - 2.0}] [expr {$yn1 - 2.0}] [expr {$sx(n1) + 2.0}] [expr {$yn1 + 2.0}]
rect via5 [expr {$sx(n1) - 1.6}] [expr {$yn1 - 1.6}] [expr {$sx(n1) + 1.6}] [expr {$yn1 + 1.6}]
rect via4 [expr {$sx(n1) - 0.4}] [expr {$yn1 - 1.9}] [expr {$sx(n1) + 0.4}] [expr {$yn1 + 1.9}]
rect metal4 [expr {$sx(n1) - 0.5}] [expr {$yn1 - 2.0}] [expr {$sx(n1) + 0.5}] [expr {$yn1 + 2.0}]

# vout: the array's TopMetal1 spine leaves at one point, the pin, and runs
# round the left of the capacitors to the joined bottom plates
set vx $pass(xvout)
set xleft [expr {$mx0 - 21.0}]
set yjog [expr {$pass(ybot) - 6.0}]
rect metal6 [expr {$vx - 3.0}] $pass(ybot) [expr {$vx + 3.0}] $pass(ytop)
rect metal6 [expr {$xleft - 3.0}] [expr {$yjog - 3.0}] [expr {$vx + 3.0}] [expr {$yjog + 3.0}]
rect metal6 [expr {$vx - 3.0}] [expr {$yjog - 3.0}] [expr {$vx + 3.0}] $pass(ybot)
rect metal6 [expr {$xleft - 3.0}] [expr {$ymid - 3.0}] [expr {$xleft + 3.0}] $yjog
rect metal5 [expr {$xleft - 3.0}] [expr {$ymid - 3.0}] [expr {$mx0 - 14.0}] [expr {$ymid + 3.0}]
rect via5 [expr {$xleft - 2.6}] [expr {$ymid - 2.6}] [expr {$xleft + 2.6}] [expr {$ymid + 2.6}]
pin vout metal6 $vx [expr {$pass(ybot) + 0.5}]

# vdd: the array's TopMetal1 spine, pin at its top
rect metal6 [expr {$pass(xvdd) - 3.0}] $pass(ybot) [expr {$pass(xvdd) + 3.0}] $pass(ytop)
pin vdd metal6 $pass(xvdd) [expr {$pass(ytop) - 0.5}]

# supply-edge aid's MIM under the spines: its bottom plate meets the vdd
# spine, its top plate reaches the line_sx spine beyond the plate's edge
set dcx [expr {$sx(vdd) + 12.0}]
set dcy [expr {$my0 + $mim_pitch}]
mim XLINE_XCD $mim_size $dcx $dcy
rect via4 [expr {$sx(vdd) - 0.9}] [expr {$dcy - 10.0}] [expr {$sx(vdd) + 0.9}] [expr {$dcy + 10.0}]
set ysx $dcy
plate_to_spine line_sx [expr {$dcx + 4.0}] $ysx

# current limit's MIM likewise, its bottom plate on the aid spine and its top
# plate on the lim_lz spine
set lcx [expr {$sx(aid) + 6.0}]
set lcy [expr {$my0 + 6.0}]
mim XLIM_XCL 18 $lcx $lcy
rect via4 [expr {$sx(aid) - 0.2}] [expr {$lcy - 7.0}] [expr {$sx(aid) + 0.2}] [expr {$lcy + 7.0}]
set ylz $lcy
plate_to_spine lim_lz [expr {$lcx + 4.0}] $ylz

# load-edge detector MIMs in a row below the Miller block: their bottom plates
# join the Miller bottom plates (vout) on metal5 between the rows, their top
# plates reach the edge_x spine on TopMetal1
set yx [expr {$my0 - $mim_pitch}]
for {set i 0} {$i < 3} {incr i} {
    mim XEDGE_XCC[expr {$i + 1}] $mim_size [expr {$mx0 + $i * $mim_pitch}] $yx
}
rect metal5 [expr {$mx0 - 15.0}] [expr {$mim_y0 - 2.0}] [expr {$mx0 + 2 * $mim_pitch + 15.0}] [expr {$mim_y0 + 2.0}]
plate_to_spine edge_x [expr {$mx0 + 10.0}] $yx 4.0

# -----------------------------------------------------------------------------
# Spines and pins
# -----------------------------------------------------------------------------

foreach {net half} $spines {
    set lo {}
    set hi {}
    if {[lsearch $ports $net] >= 0} {set lo $ypin}
    switch $net {
        vdd   {set lo [expr {$dcy - 10.0}]; set hi $yvdd}
        gate  {set hi $ygate}
        sense {set hi $ysense}
        n1    {set lo $yn1}
        line_sx {set lo $ysx}
        lim_lz {set lo $ylz}
        aid    {set lo [expr {$lcy - 7.0}]}
        edge_x {set lo $yx}
    }
    set span($net) [spine $net $sx($net) $lo $hi $half]
}
foreach net $ports { pin $net metal4 $sx($net) $ypin }
pin gate metal4 $sx(gate) $ygate
pin sense metal4 $sx(sense) $ysense
pin line_sx metal4 $sx(line_sx) $ysx
pin lim_lz metal4 $sx(lim_lz) $ylz
pin line_su metal4 $sx(line_su) [lindex $span(line_su) 0]
pin edge_x metal4 $sx(edge_x) $yx

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
gds write $out
puts "pudl_core: wrote $out"
quit -noprompt
