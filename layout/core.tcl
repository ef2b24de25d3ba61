# core layout: squarer cells with their bias and replica mirrors, and the x8 mirror
#
# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# writes build/layout/core.mag and its device cells

set root [pwd]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "$root/build/layout"}]
file mkdir $out

# units of 5 nm throughout
units internal
snap internal

# spice reading

proc spice_lines {path} {
    set handle [open $path]
    set text [string tolower [read $handle]]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc read_subckts {paths} {
    set subckts [dict create]
    foreach path $paths {
        set name ""
        foreach line [spice_lines $path] {
            set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
            if {[lindex $words 0] eq ".subckt"} {
                set name [lindex $words 1]
                set ports {}
                set params [dict create]
                foreach word [lrange $words 2 end] {
                    if {$word eq "params:"} continue
                    if {[string match *=* $word]} {
                        lassign [split $word =] key value
                        dict set params $key $value
                    } else {
                        lappend ports $word
                    }
                }
                dict set subckts $name [dict create ports $ports params $params body {}]
            } elseif {[lindex $words 0] eq ".ends"} {
                set name ""
            } elseif {$name ne ""} {
                dict with subckts $name { lappend body $words }
            }
        }
    }
    return $subckts
}

# a value such as 4.6 or {10*n} with the subcircuit's parameters
proc evaluate {text params} {
    set text [string trim $text "{}'"]
    dict for {key value} $params {
        set text [regsub -all "\\m$key\\M" $text "($value)"]
    }
    return [expr double($text)]
}

# devices of a subcircuit, flattened, with instance paths joined by '.'
proc flatten {subckts name prefix netmap params} {
    set devices {}
    set definition [dict get $subckts $name]
    set scope [dict merge [dict get $definition params] $params]
    foreach words [dict get $definition body] {
        set instance [lindex $words 0]
        set local {}
        set nodes {}
        set model ""
        set settings [dict create]
        foreach word [lrange $words 1 end] {
            if {$word eq "params:"} continue
            if {[string match *=* $word]} {
                lassign [split $word =] key value
                dict set settings $key [evaluate $value $scope]
            } elseif {$model eq "" && ([dict exists $subckts $word] || [string match sky130_* $word])} {
                set model $word
            } else {
                lappend nodes $word
            }
        }
        set mapped {}
        foreach node $nodes {
            if {[dict exists $netmap $node]} {
                lappend mapped [dict get $netmap $node]
            } elseif {$node in {vss 0}} {
                lappend mapped vss
            } else {
                lappend mapped $prefix$node
            }
        }
        if {[string index $instance 0] ne "x"} {
            error "core: element $instance is not a transistor; wire loads go once the core is drawn"
        }
        if {[dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            set inner [dict create]
            foreach port $ports net $mapped { dict set inner $port $net }
            lappend devices {*}[flatten $subckts $model "$prefix$instance." $inner $settings]
        } elseif {[regexp {sky130_fd_pr__([np])fet_g5v0d10v5} $model -> kind]} {
            set fingers [expr {[dict exists $settings nf] ? int([dict get $settings nf]) : 1}]
            lappend devices [dict create name $prefix$instance kind $kind \
                w [expr {[dict get $settings w] / $fingers}] l [dict get $settings l] \
                fingers $fingers nets $mapped]
        } else {
            error "core: no layout for model $model of $prefix$instance"
        }
    }
    return $devices
}

# device cells, one per kind and size, copied for every unit

set spare 0
set cells [dict create]

proc park {} {
    global spare
    incr spare 200000
    select clear
    box ${spare}i -400000i ${spare}i -400000i
}

proc unit {kind w l instance} {
    global cells
    set key "$kind [format %.4f $w] [format %.4f $l]"
    park
    if {[dict exists $cells $key]} {
        getcell [dict get $cells $key]
        identify $instance
    } else {
        magic::gencell sky130::sky130_fd_pr__${kind}fet_g5v0d10v5 $instance w $w l $l nf 1 guard 0
        dict set cells $key [instance list celldef $instance]
    }
    select cell $instance
    return [box values]
}

# painting helpers, coordinates in internal units

proc paintbox {layer x1 y1 x2 y2} {
    box ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

# metal1 pad with a via stack to metal3, centred on x y
proc stack {x y} {
    box [expr {$x - 26}]i [expr {$y - 26}]i [expr {$x + 26}]i [expr {$y + 26}]i
    sky130::via1_draw
    box [expr {$x - 28}]i [expr {$y - 28}]i [expr {$x + 28}]i [expr {$y + 28}]i
    sky130::via2_draw
}

# via2 from a metal2 track up to a metal3 line at x y
proc landing {x y} {
    box [expr {$x - 28}]i [expr {$y - 28}]i [expr {$x + 28}]i [expr {$y + 28}]i
    sky130::via2_draw
}

# li tap strip with its contacts, and one mcon up to metal1 at x
proc tapstrip {kind x1 x2 y} {
    set contact [expr {$kind eq "n" ? "mvpsc" : "mvnsc"}]
    set diffusion [expr {$kind eq "n" ? "mvpsd" : "mvnsd"}]
    paintbox $diffusion [expr {$x1 - 40}] [expr {$y - 57}] [expr {$x2 + 40}] [expr {$y + 57}]
    paintbox li $x1 [expr {$y - 41}] $x2 [expr {$y + 41}]
    paintbox $contact [expr {$x1 + 20}] [expr {$y - 17}] [expr {$x2 - 20}] [expr {$y + 17}]
}

proc tapcontact {x y} {
    box [expr {$x - 17}]i [expr {$y - 17}]i [expr {$x + 17}]i [expr {$y + 17}]i
    sky130::mcon_draw
    stack $x $y
}

# placement

set spice [expr {[info exists env(LAYOUT_SPICE)] ? $env(LAYOUT_SPICE) : "$root/spice"}]
set subckts [read_subckts [list $spice/squarer.sp $spice/core.sp]]
set ports [dict get $subckts core ports]
set netmap [dict create]
foreach port $ports { dict set netmap $port $port }
set devices [dict create]
foreach device [flatten $subckts core "" $netmap {}] {
    dict set devices [dict get $device name] $device
}

load core -force
box 0 0 0 0

set gap 300
set pitch 140
set spinepitch 160
set track 80
set margin 400
set rail(n) vss
set rail(p) vdd

# every finger of every device is placed once, dummies come from the arrangement
set used [dict create]
set rowtop 0
set channels {}
set terminals {}
set rowindex 0
set leftmost 0
set rightmost 0

# fingers of a matched group, placed in pairs from both ends inwards so that every device of the
# group shares its centre; an odd finger goes to the middle
proc centroid {names} {
    global devices
    set left {}
    set right {}
    set middle {}
    set remaining [dict create]
    foreach name $names {
        if {![dict exists $devices $name]} { error "core: no device $name in the schematic" }
        dict set remaining $name [dict get $devices $name fingers]
    }
    set placed 1
    while {$placed} {
        set placed 0
        foreach name $names {
            set count [dict get $remaining $name]
            set total [dict get $devices $name fingers]
            if {$count >= 2} {
                lappend left "$name:[expr {$total - $count}]"
                set right [linsert $right 0 "$name:[expr {$total - $count + 1}]"]
                dict set remaining $name [expr {$count - 2}]
                set placed 1
            }
        }
    }
    foreach name $names {
        if {[dict get $remaining $name] == 1} {
            lappend middle "$name:[expr {[dict get $devices $name fingers] - 1}]"
        }
    }
    return [concat $left $middle $right]
}

# arrangement: for each squarer, its matched loop devices (main and replica together) in one
# common-centroid array, its matched pmos sources and mirrors in another, then the rest of its devices;
# the x8 mirror last. a long array is folded into rows whose halves mirror each other.

set maxwidth 300

# drawn width of a unit along the row, gate length plus contacts and spacing, in um
proc span {entry} {
    global devices
    return [expr {[dict get $devices [lindex [split $entry :] 0] l] + 2.1}]
}

proc length_of {entries} {
    set total 0
    foreach entry $entries { set total [expr {$total + [span $entry]}] }
    return $total
}

proc members {prefix kind patterns} {
    global devices
    set found {}
    foreach pattern $patterns {
        foreach name [lsort -dictionary [dict keys $devices]] {
            if {$prefix eq "" && [string first . $name] >= 0} continue
            if {[string match $prefix$pattern $name] && [dict get $devices $name kind] eq $kind
                && $name ni $found} {
                lappend found $name
            }
        }
    }
    return $found
}

proc fingers {names} {
    global devices
    set total 0
    foreach name $names { incr total [dict get $devices $name fingers] }
    return $total
}

set rows {}
set taken {}
set bank 0

# a matched array: its centroid sequence cut into an even number of rows, row k the mirror of the
# row counted k from the far end
proc matched {kind names} {
    global rows taken maxwidth bank
    if {$names eq {}} return
    lappend taken {*}$names
    set sequence [centroid $names]
    set count [llength $sequence]
    set parts 1
    while {[length_of $sequence] / $parts > $maxwidth && $count / $parts >= 4} { set parts [expr {$parts * 2}] }
    set size [expr {int(ceil(double($count) / $parts))}]
    for {set part 0} {$part < $parts} {incr part} {
        lappend rows [list $bank $kind [lrange $sequence [expr {$part * $size}] [expr {($part + 1) * $size - 1}]]]
    }
}

# unmatched devices in plain rows, fingers of one device side by side
proc plain {kind names} {
    global rows taken maxwidth bank
    set row {}
    foreach name $names {
        if {$name in $taken} continue
        lappend taken $name
        set units [centroid [list $name]]
        if {[length_of $row] + [length_of $units] > $maxwidth && $row ne {}} {
            lappend rows [list $bank $kind $row]
            set row {}
        }
        lappend row {*}$units
    }
    if {$row ne {}} { lappend rows [list $bank $kind $row] }
}

proc squarer_rows {cell} {
    matched n [members $cell. n {*.xm1 *.xm3 *.xm2 *.xm4 *.xm4c *.xm2c}]
    matched p [members $cell. p {*.xp1 *.xp3 xs1 xs2}]
    matched p [members $cell. p {*.xp2 *.xp4}]
    matched p [members $cell. p {xr1 xr2}]
    plain n [members $cell. n {*}]
    plain p [members $cell. p {*}]
}

# two banks of rows of about equal height: SQo and SQ2 on the left, SQa, the u mirror and SQb on the right
set bank 0
squarer_rows xsqo
squarer_rows xsq2
set bank 1
squarer_rows xsqa
matched p [members "" p {xud xu?}]
plain p [members "" p {*}]
plain n [members "" n {*}]
squarer_rows xsqb

load core -force
box 0 0 0 0

set gap 300
set pitch 140
set spinepitch 160
set track 80
set margin 400
set rail(n) vss
set rail(p) vdd

# every finger of every device is placed once, dummies at both ends of every row
set used [dict create]
set channels {}
set terminals {}
set rowindex 0
set origin 0
set rowtop 0
set bankright(0) 0
set bankright(1) 0
set banktop(0) 0
set banktop(1) 0
set current 0

foreach row $rows {
    lassign $row bank kind sequence

    # the right bank starts past the left one and the width of its own nwell and taps
    if {$bank != $current} {
        set banktop($current) $rowtop
        set current $bank
        set origin [expr {$bankright(0) + 3000}]
        set rowtop 0
    }

    # unit list of name and finger, with a dummy at both ends of the row
    set entries [concat dummy $sequence dummy]
    set units {}
    foreach entry $entries {
        if {$entry eq "dummy"} {
            lappend units dummy
            continue
        }
        lassign [split $entry :] name finger
        if {![dict exists $devices $name]} { error "core: no device $name in the schematic" }
        set device [dict get $devices $name]
        if {[dict get $device kind] ne $kind} { error "core: $name is not a ${kind}fet" }
        if {$finger eq ""} { set finger 0 }
        if {[dict exists $used "$name:$finger"]} { error "core: $name:$finger placed twice" }
        dict set used "$name:$finger" 1
        lappend units [list $name $finger]
    }

    # sizes, dummies take their neighbour's
    set sizes {}
    foreach unitentry $units index [lsearch -all $units *] {
        if {$unitentry eq "dummy"} {
            set neighbour [expr {$index == 0 ? [lindex $units 1] : [lindex $units [expr {$index - 1}]]}]
            set device [dict get $devices [lindex $neighbour 0]]
        } else {
            set device [dict get $devices [lindex $unitentry 0]]
        }
        lappend sizes [list [dict get $device w] [dict get $device l]]
    }
    set height 0
    foreach size $sizes {
        set height [expr {max($height, round([lindex $size 0] * 200) + 220)}]
    }

    # row: bottom tap, devices on a centre line, top tap
    set bottomtap [expr {$rowtop + 300}]
    set centre [expr {$bottomtap + 300 + $height / 2}]
    set toptap [expr {$centre + $height / 2 + 300}]
    set x $origin
    set count 0
    foreach unitentry $units size $sizes {
        lassign $size w l
        set instance [expr {$unitentry eq "dummy" ? "dummy_${rowindex}_$count" : "[join $unitentry _]"}]
        set instance [string map {. _} $instance]
        set bounds [unit $kind $w $l $instance]
        set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
        set tall [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
        select cell $instance
        move to ${x}i [expr {$centre - $tall / 2}]i
        set middle [expr {$x + $width / 2}]
        set halflength [expr {round($l * 100)}]
        set halfwidth [expr {round($w * 100)}]
        if {$unitentry eq "dummy"} {
            set nets [list $rail($kind) $rail($kind) $rail($kind)]
        } else {
            lassign [dict get $devices [lindex $unitentry 0] nets] drain gate source
            set nets [list $drain $gate $source]
        }
        # source and drain strips at the diffusion ends, gate strip along the top
        lappend terminals [list $rowindex [expr {$middle - $halflength - 29}] $centre [lindex $nets 2]]
        lappend terminals [list $rowindex [expr {$middle + $halflength + 29}] $centre [lindex $nets 0]]
        set gatey [expr {$centre + $halfwidth + 55}]
        if {$halflength < 200} {
            # short gate: a metal2 jog past the drain column keeps the metal3 drops apart
            set gatex [expr {$middle + $halflength + 29 + 140}]
            box [expr {$middle - 26}]i [expr {$gatey - 26}]i [expr {$middle + 26}]i [expr {$gatey + 26}]i
            sky130::via1_draw
            paintbox m2 [expr {$middle - 26}] [expr {$gatey - 31}] [expr {$gatex + 28}] [expr {$gatey + 31}]
            lappend terminals [list $rowindex $gatex $gatey [lindex $nets 1] landing]
        } else {
            lappend terminals [list $rowindex $middle $gatey [lindex $nets 1]]
        }
        set x [expr {$x + $width + $gap}]
        incr count
    }
    set rowright [expr {$x - $gap}]

    tapstrip $kind [expr {$origin - 600}] [expr {$rowright + 200}] $bottomtap
    tapstrip $kind [expr {$origin - 600}] [expr {$rowright + 200}] $toptap
    tapcontact [expr {$origin - 500}] $bottomtap
    tapcontact [expr {$origin - 300}] $toptap
    lappend terminals [list $rowindex [expr {$origin - 500}] $bottomtap $rail($kind)]
    lappend terminals [list $rowindex [expr {$origin - 300}] $toptap $rail($kind)]
    if {$kind eq "p"} {
        paintbox nwell [expr {$origin - 1000}] [expr {$bottomtap - 400}] [expr {$rowright + 600}] [expr {$toptap + 400}]
    }

    # channel above the row, one metal2 track per net of the row
    set nets {}
    foreach terminal $terminals {
        if {[lindex $terminal 0] == $rowindex && [lindex $terminal 3] ni $nets} {
            lappend nets [lindex $terminal 3]
        }
    }
    set base [expr {$toptap + $margin + 400}]
    set tracks [dict create]
    foreach net $nets index [lsearch -all $nets *] {
        dict set tracks $net [expr {$base + $index * $pitch}]
    }
    lappend channels [list $rowindex $tracks $bank]
    set rowtop [expr {$base + [llength $nets] * $pitch + $margin}]
    set bankright($bank) [expr {max($bankright($bank), $rowright)}]
    incr rowindex
}
set banktop($current) $rowtop

# every device finger placed
dict for {name device} $devices {
    for {set finger 0} {$finger < [dict get $device fingers]} {incr finger} {
        if {![dict exists $used "$name:$finger"]} { error "core: $name finger $finger is not placed" }
    }
}

# spines: metal3 lines beside each bank (left of the left bank, right of the right one) for every net
# that is a port, spans channels or reaches both banks
set spans [dict create]
foreach channel $channels {
    lassign $channel rowindex tracks bank
    dict for {net y} $tracks { dict lappend spans "$bank $net" $y }
}
set shared {}
dict for {key ys} $spans {
    lassign $key bank net
    if {$bank == 0 && [dict exists $spans "1 $net"]} { lappend shared $net }
}
foreach port $ports {
    if {![dict exists $spans "0 $port"] && ![dict exists $spans "1 $port"]} {
        dict set spans "0 $port" [list $banktop(0)]
    }
}

# bus below both banks, one metal2 track per net that reaches both
set bus [dict create]
foreach net [lsort $shared] index [lsearch -all [lsort $shared] *] {
    dict set bus $net [expr {-600 - $index * $pitch}]
}

# nets whose spans do not overlap share a spine column, packed outwards from the bank
set spines [dict create]
set spinecount {}
foreach bank {0 1} {
    set wanted {}
    dict for {key ys} $spans {
        lassign $key side net
        if {$side != $bank} continue
        if {[llength $ys] > 1 || $net in $ports || [dict exists $bus $net]} {
            if {[dict exists $bus $net]} { lappend ys [dict get $bus $net] }
            set y1 [tcl::mathfunc::min {*}$ys]
            set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + 400)}]
            lappend wanted [list $net $y1 $y2]
        }
    }
    set columns {}
    foreach entry [lsort -integer -index 1 $wanted] {
        lassign $entry net y1 y2
        set column 0
        while {$column < [llength $columns] && [lindex $columns $column] + 400 > $y1} { incr column }
        if {$column == [llength $columns]} { lappend columns $y2 } else { lset columns $column $y2 }
        if {$bank == 0} {
            set x [expr {-1400 - $column * $spinepitch}]
        } else {
            set x [expr {$bankright(1) + 1400 + $column * $spinepitch}]
        }
        dict set spines "$bank $net" [list $x $y1 $y2]
    }
    lappend spinecount [llength $columns]
}

# tracks, from the spine or the first terminal to the last terminal
foreach channel $channels {
    lassign $channel rowindex tracks bank
    dict for {net y} $tracks {
        set xs {}
        foreach terminal $terminals {
            if {[lindex $terminal 0] == $rowindex && [lindex $terminal 3] eq $net} {
                lappend xs [lindex $terminal 1]
            }
        }
        if {[dict exists $spines "$bank $net"]} { lappend xs [lindex [dict get $spines "$bank $net"] 0] }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        paintbox m2 [expr {$x1 - 40}] [expr {$y - $track / 2}] [expr {$x2 + 40}] [expr {$y + $track / 2}]
        if {[dict exists $spines "$bank $net"]} { landing [lindex [dict get $spines "$bank $net"] 0] $y }
    }
}

# terminal drops: via stack at the terminal, metal3 up to its track
foreach terminal $terminals {
    lassign $terminal rowindex x y net kind
    set y2 [dict get [lindex [lindex $channels $rowindex] 1] $net]
    if {$kind eq "landing"} { landing $x $y } else { stack $x $y }
    paintbox m3 [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y2 + 30}]
    landing $x $y2
}

# bus tracks between the two spines of a net
dict for {net y} $bus {
    set x1 [lindex [dict get $spines "0 $net"] 0]
    set x2 [lindex [dict get $spines "1 $net"] 0]
    paintbox m2 [expr {$x1 - 40}] [expr {$y - $track / 2}] [expr {$x2 + 40}] [expr {$y + $track / 2}]
    landing $x1 $y
    landing $x2 $y
}

# spines, and port labels on the left bank's spine where the net has one
dict for {key spine} $spines {
    lassign $key bank net
    lassign $spine x y1 y2
    paintbox m3 [expr {$x - 40}] [expr {$y1 - 40}] [expr {$x + 40}] [expr {$y2 + 40}]
    if {$net in $ports && ($bank == 0 || ![dict exists $spines "0 $net"])} {
        box ${x}i ${y2}i ${x}i ${y2}i
        label $net FreeSans 0.2um 0 0 0 c metal3
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

select top cell
cd $out
writeall force
set width [expr {($bankright(1) + 1400 + [lindex $spinecount 1] * $spinepitch + 1400 + [lindex $spinecount 0] * $spinepitch) / 200}]
set height [expr {(max($banktop(0), $banktop(1)) + 600 + [dict size $bus] * $pitch) / 200}]
puts "banks [expr {$banktop(0)/200}] and [expr {$banktop(1)/200}] um tall, [expr {$bankright(0)/200}] and [expr {($bankright(1)-$bankright(0))/200}] um wide"
puts "core: [dict size $devices] devices in [llength $rows] rows, [dict size $spines] spines in $spinecount columns, [dict size $bus] bus tracks, about $width by $height um"
quit -noprompt
