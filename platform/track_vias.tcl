# ----------------------------------------------------------------------
# track_vias.tcl        Supply stripes joined to power tracks in cells
# ----------------------------------------------------------------------

# pdngen puts no via onto a power pin inside a core cell, so each pin of
# vorsa(track_pins) is joined to VDD here, once the cells are placed. The
# via arrays are special wiring of VDD, so the DEF carries them.

# ----------------------------------------------------------------------
# Via rule of the kit between the track and the stripe layer
# ----------------------------------------------------------------------
proc track_via_rule {tech lower_name upper_name} {
    set lower [$tech findLayer $lower_name]
    if {$lower eq "NULL"} {
        error "vorsa: no layer $lower_name in the technology LEF"
    }
    set cut [$lower getUpperLayer]
    if {$cut eq "NULL" || [$cut getType] ne "CUT" || [$cut getUpperLayer] eq "NULL"
        || [[$cut getUpperLayer] getName] ne $upper_name} {
        error "vorsa: no cut layer between $lower_name and $upper_name"
    }

    foreach rule [$tech getViaGenerateRules] {
        set found [dict create]
        for {set index 0} {$index < [$rule getViaLayerRuleCount]} {incr index} {
            set layer_rule [$rule getViaLayerRule $index]
            dict set found [[$layer_rule getLayer] getName] $layer_rule
        }
        if {[lsort [dict keys $found]] ne [lsort [list $lower_name [$cut getName] $upper_name]]} {
            continue
        }

        set cut_rule [dict get $found [$cut getName]]
        if {![$cut_rule hasRect] || ![$cut_rule hasSpacing]} {
            error "vorsa: via rule [$rule getName] gives no cut size or spacing"
        }
        set margin 0
        foreach name [list $lower_name $upper_name] {
            set layer_rule [dict get $found $name]
            if {![$layer_rule hasEnclosure]} {
                error "vorsa: via rule [$rule getName] gives no enclosure on $name"
            }
            foreach value [$layer_rule getEnclosure] {
                set margin [expr {max($margin, $value)}]
            }
        }
        set box [$cut_rule getRect]
        lassign [$cut_rule getSpacing] pitch_x pitch_y
        return [dict create rule $rule lower $lower cut $cut upper [$cut getUpperLayer] \
                    cut_x [$box dx] cut_y [$box dy] pitch_x $pitch_x pitch_y $pitch_y margin $margin]
    }
    error "vorsa: the technology LEF has no via rule from $lower_name to $upper_name"
}

# ----------------------------------------------------------------------
# Via array in a crossing
# ----------------------------------------------------------------------
# The array keeps the rule's larger enclosure on every side inside the
# crossing, because the crossing's edges are the edges of the track or of
# the stripe. It is centred on the manufacturing grid.
proc track_cuts {span cut pitch margin} {
    set room [expr {$span - 2 * $margin - $cut}]
    if {$room < 0} {
        return 0
    }
    return [expr {$room / $pitch + 1}]
}

proc track_array {via_rule grid x0 y0 x1 y1} {
    set array {}
    foreach axis {x y} low [list $x0 $y0] high [list $x1 $y1] {
        set cut   [dict get $via_rule cut_$axis]
        set pitch [dict get $via_rule pitch_$axis]
        set count [track_cuts [expr {$high - $low}] $cut $pitch [dict get $via_rule margin]]
        if {$count < 1} {
            return {}
        }
        set extent [expr {($count - 1) * $pitch + $cut}]
        if {$extent % 2} {
            error "vorsa: a via array of $count cuts is an odd number of database units across"
        }
        set start [expr {$low + (($high - $low - $extent) / 2 / $grid) * $grid}]
        lappend array $count [expr {$start + $extent / 2}]
    }
    return $array
}

proc track_via {block via_rule columns rows} {
    set name "[[dict get $via_rule cut] getName]_track_${columns}x${rows}"
    set via [$block findVia $name]
    if {$via ne "NULL"} {
        return $via
    }
    set margin [dict get $via_rule margin]
    set params [odb::dbViaParams]
    $params setBottomLayer [dict get $via_rule lower]
    $params setCutLayer    [dict get $via_rule cut]
    $params setTopLayer    [dict get $via_rule upper]
    $params setXCutSize    [dict get $via_rule cut_x]
    $params setYCutSize    [dict get $via_rule cut_y]
    $params setXCutSpacing [expr {[dict get $via_rule pitch_x] - [dict get $via_rule cut_x]}]
    $params setYCutSpacing [expr {[dict get $via_rule pitch_y] - [dict get $via_rule cut_y]}]
    $params setNumCutCols  $columns
    $params setNumCutRows  $rows
    foreach setter {setXBottomEnclosure setYBottomEnclosure setXTopEnclosure setYTopEnclosure} {
        $params $setter $margin
    }
    set via [odb::dbVia_create $block $name]
    $via setViaGenerateRule [dict get $via_rule rule]
    $via setViaParams $params
    return $via
}

# ----------------------------------------------------------------------
# Join
# ----------------------------------------------------------------------
set block    [ord::get_db_block]
set tech     [ord::get_db_tech]
set dbu      [$tech getDbUnitsPerMicron]
set grid     [expr {[$tech hasManufacturingGrid] ? [$tech getManufacturingGrid] : 1}]
set net      [$block findNet VDD]
set via_rule [track_via_rule $tech $vorsa(track_layer) $vorsa(stripe_layer)]
if {$net eq "NULL"} {
    error "vorsa: the block has no VDD net to join the power tracks to"
}

# VDD stripes, each {x_low y_low x_high y_high}
set stripes {}
foreach swire [$net getSWires] {
    foreach box [$swire getWires] {
        if {![$box isVia] && [[$box getTechLayer] getName] eq $vorsa(stripe_layer)} {
            lappend stripes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
        }
    }
}

set pins [dict create]
foreach {master_name pin_name} $vorsa(track_pins) {
    set master [[ord::get_db] findMaster $master_name]
    if {$master eq "NULL"} {
        error "vorsa: no cell $master_name was read"
    }
    set mterm [$master findMTerm $pin_name]
    if {$mterm eq "NULL" || [$mterm getSigType] ne "POWER"} {
        error "vorsa: $master_name has no power pin $pin_name"
    }
    dict lappend pins $master_name $pin_name
}

set swire    [odb::dbSWire_create $net ROUTED]
set cut_name [[dict get $via_rule cut] getName]
set failures {}
set joined   0
set arrays   0
foreach inst [$block getInsts] {
    set master_name [[$inst getMaster] getName]
    if {![dict exists $pins $master_name]} {
        continue
    }
    lassign [$inst getLocation] inst_x inst_y
    set where "[$inst getName] ($master_name at [expr {double($inst_x) / $dbu}]\
               [expr {double($inst_y) / $dbu}] um, [$inst getOrient])"

    foreach pin_name [dict get $pins $master_name] {
        set iterm [$inst findITerm $pin_name]
        $iterm connect $net
        $iterm setSpecial

        set tracks 0
        set placed 0
        foreach geometry [$iterm getGeometries] {
            lassign $geometry layer box
            if {[$layer getName] ne $vorsa(track_layer)} {
                continue
            }
            incr tracks
            foreach stripe $stripes {
                lassign $stripe stripe_x0 stripe_y0 stripe_x1 stripe_y1
                if {$stripe_y0 > [$box yMin] || $stripe_y1 < [$box yMax]} {
                    continue
                }
                set array [track_array $via_rule $grid [expr {max([$box xMin], $stripe_x0)}] [$box yMin] \
                               [expr {min([$box xMax], $stripe_x1)}] [$box yMax]]
                if {$array eq ""} {
                    continue
                }
                lassign $array columns x rows y
                odb::dbSBox_create $swire [track_via $block $via_rule $columns $rows] $x $y STRIPE
                incr placed
            }
        }
        if {$tracks == 0} {
            lappend failures "$where: pin $pin_name has no shape on $vorsa(track_layer)"
        } elseif {$placed == 0} {
            lappend failures "$where: no VDD stripe on $vorsa(stripe_layer) crosses its $pin_name track\
                              with room for a $cut_name array"
        }
        incr joined
        incr arrays $placed
    }
}

if {[llength $failures]} {
    error "vorsa: [join $failures "\nvorsa: "]"
}
if {$joined == 0} {
    error "vorsa: no instance of [join [dict keys $pins] {, }] to join"
}
puts "vorsa: $joined power tracks joined to VDD by $arrays $cut_name arrays"
