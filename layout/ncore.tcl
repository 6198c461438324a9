#-------------------------------------------------------------------------------
# ncore.tcl  Magic layout of the noise core
#-------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ncore.tcl

set build   build/layout
set kit     $env(PDK_ROOT)/ihp-sg13g2
file mkdir $build/cells

#-------------------------------------------------------------------------------
# devices of one stage
#-------------------------------------------------------------------------------

# The coupling caps (um, square) and the replica emitter rsil length are read
# from the schematic, so that a retuned value there redraws the layout.
set schematic [read [open blocks/ncore.spice]]

proc size_of {device key} {
    global schematic
    if {![regexp -line "^$device\\s.*\\s$key=(\[0-9.\]+)u" $schematic -> value]} {
        error "ncore.tcl: no $key of $device in blocks/ncore.spice"
    }
    return $value
}

set coupling   [list [size_of XCc1 w] [size_of XCc2 w] [size_of XCc3 w]]
set decoupling [size_of XCd1 w]

# npn row of each stage, west to east: A amplifier (npn13G2 Nx = 2),
# R replica (Nx = 1), mirrored about its centre
set pattern    {{A R A R R A R A} {A R A R R A R A} {A R A R R A R A}}

set degenerate_length [size_of XRd11 l]

# cell, PCell and parameters of each device kind
set kinds [subst {
    amplifier   npn13G2_nx2  npn13G2  Nx=2
    feed        rppd_unit    rppd     w=0.5u,l=2u,b=0
    emitter     rhigh_unit   rhigh    w=16u,l=0.9u,b=0
    degenerate  rsil_long    rsil     w=0.5u,l=${degenerate_length}u,b=0
    sense       rsil_unit    rsil     w=2u,l=8u,b=0
    keepalive   keep_pmos    pmos     w=0.15u,l=10u,ng=1
    tie         ptap_unit    ptap1    w=0.78u,l=0.78u
}]

set feeds      8
set senses     2

set slice      80.0
set gap        0.4

#-------------------------------------------------------------------------------
# device cells
#-------------------------------------------------------------------------------

# Every KLayout start writes IHP's preprocessed PCell modules into the
# temporary folder, so the PCells run one at a time with a folder of their
# own. A cell already built is reused, and make starts from an empty folder.
file mkdir $build/tmp
proc pcell {name device params} {
    global build env
    set out $build/cells/$name.gds
    if {![file exists $out]} {
        exec env KLAYOUT_PATH=$env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
            TMPDIR=[file normalize $build/tmp] \
            klayout -zz -rd device=$device -rd params=$params -rd name=$name \
            -rd out=$out -r layout/pcell.py >@ stdout 2>@ stderr
    }
    gds read $out
}

# the replica npn13G2 is the kit's own cell
gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

foreach {kind cell device params} $kinds {
    pcell $cell $device $params
}
foreach size [lsort -unique [concat $coupling $decoupling]] {
    pcell cmim_[string map {. p} $size] cmim w=${size}u,l=${size}u
}

#-------------------------------------------------------------------------------
# drawing helpers
#-------------------------------------------------------------------------------

load ncore

proc grid {value} { return [expr {round($value * 200) / 200.0}] }

proc paint_box {layers x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    foreach layer $layers { paint $layer }
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [grid $x] [grid $y]
}

proc pin {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name n $layer
    port make
}

# Tracks are horizontal runs in a routing channel, one per net and channel,
# on Metal2 unless named. Stubs and straps widen a track as they land on it.
set tracks [dict create]
set stack(metal2,1) via1
set stack(metal4,1) {via1 via2 via3}
set stack(metal2,3) via2
set stack(metal4,3) via3

proc track {key band {layer metal2}} {
    global tracks
    dict set tracks $key [list {*}$band 1e9 -1e9 $layer]
}

proc touch {key x1 x2} {
    global tracks
    lassign [dict get $tracks $key] y1 y2 low high layer
    dict set tracks $key [list $y1 $y2 [expr {min($low, $x1)}] [expr {max($high, $x2)}] $layer]
}

# Metal1 (from 1) or Metal3 (from 3) between a pin and a track, vias on the track
proc stub {from key x1 x2 y} {
    global tracks stack
    lassign [dict get $tracks $key] t1 t2 low high layer
    set far [expr {abs($t1 - $y) > abs($t2 - $y) ? $t1 : $t2}]
    paint_box metal$from $x1 $y $x2 $far
    paint_box $stack($layer,$from) $x1 $t1 $x2 $t2
    touch $key $x1 $x2
}

proc stub1 {key x1 x2 y} { stub 1 $key $x1 $x2 $y }
proc stub3 {key x1 x2 y} { stub 3 $key $x1 $x2 $y }

proc draw_tracks {} {
    global tracks
    dict for {key value} $tracks {
        lassign $value y1 y2 low high layer
        if {$high > $low} { paint_box $layer $low $y1 $high $y2 }
    }
}

#-------------------------------------------------------------------------------
# floorplan, y of each row and channel
#-------------------------------------------------------------------------------

# npn row origin at y = 0, RF ports on the north edge; the base and
# collector runs lie over the row itself, on Metal4
set y_c       {2.2 2.8}
set y_base    {-1.9 -1.3}
set y_e       {4.3 5.8}
set y_rbase   {-6.1 -5.5}
set y_ib      {-7.7 -6.9}
set y_bias    -8.7
set y_rppd    -11.3
set y_pmos    -13.5
set y_vss     {-33.4 -31.8}
set y_vcc     {-35.8 -34.2}
set y_en      {-37.4 -36.6}
set y_sense   -46.8
set y_decap   -68.8
set y_south   -70.3

# the north edge rises when the largest coupling cap outgrows the row
set y_north   [expr {max(9.3, $y_bias + 1.4 + [tcl::mathfunc::max {*}$coupling])}]

set footprint(A) {-3.15 5.0}
set footprint(R) {-3.15 3.15}

track VSS $y_vss
track VCC $y_vcc

#-------------------------------------------------------------------------------
# one stage slice
#-------------------------------------------------------------------------------

proc row_width {row} {
    global footprint gap
    set total [expr {-$gap}]
    foreach kind $row {
        lassign $footprint($kind) left right
        set total [expr {$total + $right - $left + $gap}]
    }
    return $total
}

# amplifier instance: collector and base stacked straight up to their runs,
# emitter up to E
proc amplifier {k x} {
    place npn13G2_nx2 $x 0
    set e [expr {$x + 0.925}]
    stub1 C$k [expr {$x + 1.9}] [expr {$x + 2.7}] 1.02
    paint_box via2 [expr {$e - 0.4}] -0.4 [expr {$e + 0.4}] 0.4
    stub3 E$k [expr {$e - 0.4}] [expr {$e + 0.4}] -0.4
    stub1 base$k [expr {$e - 0.6}] [expr {$e + 0.6}] -1.02
}

# replica instance: collector jogs west in its ring and drops to IB, base
# down to rbase, emitter down to its own rhigh and rsil column at x_column
proc replica {k x x_column} {
    global y_bias
    place npn13G2 $x 0
    paint_box metal1 [expr {$x - 0.6}] 1.01 [expr {$x + 0.6}] 2.4
    paint_box metal1 [expr {$x - 2.8}] 1.6 [expr {$x + 0.6}] 2.4
    paint_box {via1 via2} [expr {$x - 2.8}] 1.6 [expr {$x - 1.8}] 2.4
    stub3 IB$k [expr {$x - 2.8}] [expr {$x - 1.8}] 2.4
    stub1 rbase$k [expr {$x - 0.6}] [expr {$x + 0.6}] -1.02
    paint_box via2 [expr {$x - 0.4}] -0.4 [expr {$x + 0.4}] 0.4

    set land [expr {$x_column - 0.8}]
    set y_jog [expr {$y_bias + 0.6}]
    paint_box metal3 [expr {$x - 0.4}] -0.4 [expr {$x + 0.4}] $y_jog
    paint_box metal3 [expr {min($x, $land) - 0.4}] [expr {$y_jog - 0.8}] [expr {max($x, $land) + 0.4}] $y_jog
    paint_box metal3 [expr {$land - 0.4}] [expr {$y_bias - 2.2}] [expr {$land + 0.4}] $y_jog
    column $x_column
}

# emitter resistors of one replica: rhigh turned upright, then the long rsil
proc column {x} {
    global y_bias degenerate_length
    set top [expr {$y_bias - 1.0}]
    getcell rhigh_unit 90 child 0 0 parent [grid $x] [grid [expr {$top - 0.2}]]
    paint_box metal1 [expr {$x - 1.2}] [expr {$y_bias - 2.2}] [expr {$x - 0.15}] [expr {$y_bias - 1.3}]
    paint_box {via1 via2} [expr {$x - 1.2}] [expr {$y_bias - 2.2}] [expr {$x - 0.4}] [expr {$y_bias - 1.4}]

    set xr [expr {$x + 2.2}]
    set yr [expr {$y_bias - $degenerate_length - 0.53}]
    set pin [expr {$yr + $degenerate_length + 0.07}]
    place rsil_long $xr $yr
    paint_box metal1 [expr {$x + 1.05}] $pin [expr {$xr + 0.48}] [expr {$pin + 0.26}]
    paint_box metal1 [expr {$x + 1.05}] [expr {$top - 1.6}] [expr {$x + 1.45}] [expr {$pin + 0.26}]
    stub1 VSS [expr {$xr + 0.02}] [expr {$xr + 0.48}] [expr {$yr - 0.33}]
}

proc stage {k x0} {
    global coupling decoupling pattern feeds senses gap footprint
    global y_c y_e y_base y_rbase y_ib y_bias y_rppd y_pmos y_vss y_vcc y_en
    global y_sense y_decap y_south y_north slice
    set s [expr {$k - 1}]
    set row [lindex $pattern $s]

    # The RF base and collector runs go on Metal4, away from the substrate.
    foreach net {C E base rbase IB EN} band [list $y_c $y_e $y_base $y_rbase $y_ib $y_en] \
            layer {metal4 metal2 metal4 metal2 metal2 metal2} {
        track $net$k $band $layer
    }

    # npn row at the east end of the slice, the coupling cap west of it;
    # a replica column is kept east of the feed chain
    set x [expr {$x0 + $slice - [row_width $row] - 1.2}]
    set row_start $x
    set amplifiers {}
    set bias [expr {$x0 + 14.0}]
    set west_column [expr {$bias + 15.0}]
    foreach kind $row {
        lassign $footprint($kind) left right
        set origin [expr {$x - $left}]
        if {$kind eq "A"} {
            amplifier $k $origin
            lappend amplifiers $origin
        } else {
            replica $k $origin [expr {max($origin + 0.8, $west_column)}]
        }
        set x [expr {$x + $right - $left + $gap}]
    }

    # coupling cap beside the row, its top plate on the north edge and its
    # bottom plate tabbed east onto the base run
    set size [lindex $coupling $s]
    set x_cap [expr {$row_start - 1.2 - $size}]
    set y_cap [expr {$y_north - 0.8 - $size}]
    place cmim_[string map {. p} $size] $x_cap $y_cap
    set east_plate [expr {$x_cap + $size}]
    paint_box metal5 [expr {$east_plate - 1.0}] [expr {min([lindex $y_base 0], $y_cap - 0.6)}] \
        [expr {$east_plate + 1.6}] [expr {max([lindex $y_base 1], $y_cap + 0.5)}]
    paint_box via4 [expr {$east_plate + 0.7}] {*}[lindex $y_base 0] [expr {$east_plate + 1.6}] [lindex $y_base 1]
    touch base$k [expr {$east_plate + 0.7}] [expr {$east_plate + 1.6}]

    # RF ports, the collector at the east end next to the following stage
    set middle [expr {$x_cap + $size / 2}]
    pin B$k metal6 [expr {$middle - 1.0}] [expr {$y_cap + $size - 2.0}] [expr {$middle + 1.0}] $y_north
    set north_c [expr {[lindex $amplifiers 3] + 1.6}]
    stub3 C$k $north_c [expr {$north_c + 1.6}] $y_north
    pin C$k metal3 $north_c [expr {$y_north - 1.0}] [expr {$north_c + 1.6}] $y_north
    set north_e [expr {[lindex $amplifiers 1] + 3.4}]
    stub3 E$k $north_e [expr {$north_e + 1.6}] $y_north
    pin E$k metal3 $north_e [expr {$y_north - 1.0}] [expr {$north_e + 1.6}] $y_north

    # base feed, its IB end detours west and up
    set xb [expr {$bias + 1.0}]
    place rppd_unit $xb $y_rppd
    stub1 base$k [expr {$xb + 0.02}] [expr {$xb + 0.48}] [expr {$y_rppd + 2.13}]
    paint_box metal1 [expr {$xb + 0.02}] [expr {$y_rppd - 1.0}] [expr {$xb + 0.48}] [expr {$y_rppd - 0.13}]
    paint_box metal1 [expr {$xb - 0.8}] [expr {$y_rppd - 1.0}] [expr {$xb + 0.48}] [expr {$y_rppd - 0.6}]
    stub1 IB$k [expr {$xb - 0.8}] [expr {$xb - 0.3}] [expr {$y_rppd - 1.0}]

    # replica feed, a serpentine from IB to rbase
    for {set n 0} {$n < $feeds} {incr n} {
        set xf [expr {$bias + 2.4 + 1.4 * $n}]
        place rppd_unit $xf $y_rppd
        if {$n < $feeds - 1} {
            set y [expr {$n % 2 == 0 ? $y_rppd - 0.43 : $y_rppd + 2.13}]
            paint_box metal1 [expr {$xf + 0.02}] $y [expr {$xf + 1.88}] [expr {$y + 0.3}]
        }
    }
    set xf [expr {$bias + 2.4}]
    stub1 IB$k [expr {$xf + 0.02}] [expr {$xf + 0.48}] [expr {$y_rppd + 2.13}]
    set xf [expr {$bias + 2.4 + 1.4 * ($feeds - 1)}]
    stub1 rbase$k [expr {$xf + 0.02}] [expr {$xf + 0.48}] [expr {$y_rppd + 2.13}]

    # keep-alive PMOS, its well tap and gate contact
    set xp [expr {$bias + 2.5}]
    place keep_pmos $xp $y_pmos
    # Magic grows nBuLay under a tapped well, and an island narrower than
    # 2.28 um with pdiff in it reads back as a pnpMPA, so the well is wide.
    paint_box nwell [expr {$xp - 2.1}] [expr {$y_pmos - 1.2}] [expr {$xp + 11.1}] [expr {$y_pmos + 1.2}]
    paint_box ntapc [expr {$xp - 1.8}] [expr {$y_pmos - 0.35}] [expr {$xp - 0.8}] [expr {$y_pmos + 0.65}]
    paint_box metal1 [expr {$xp - 0.9}] [expr {$y_pmos + 0.02}] [expr {$xp + 0.23}] [expr {$y_pmos + 0.28}]
    stub1 VCC [expr {$xp - 1.6}] [expr {$xp - 1.0}] [expr {$y_pmos - 0.3}]
    paint_box poly [expr {$xp + 4.97}] [expr {$y_pmos - 1.5}] [expr {$xp + 5.77}] [expr {$y_pmos - 0.105}]
    paint_box pc [expr {$xp + 5.07}] [expr {$y_pmos - 1.4}] [expr {$xp + 5.67}] [expr {$y_pmos - 0.8}]
    stub1 EN$k [expr {$xp + 5.07}] [expr {$xp + 5.67}] [expr {$y_pmos - 1.1}]
    stub1 IB$k [expr {$xp + 10.45}] [expr {$xp + 10.85}] [expr {$y_pmos + 0.02}]

    # substrate ties under VSS
    foreach xt [list [expr {$x0 + 10.5}] [expr {$x0 + 40.0}]] {
        place ptap_unit $xt [expr {[lindex $y_vss 0] + 0.4}]
        paint_box via1 [expr {$xt + 0.14}] [expr {[lindex $y_vss 0] + 0.54}] [expr {$xt + 0.64}] [expr {[lindex $y_vss 0] + 1.04}]
        touch VSS $xt [expr {$xt + 0.78}]
    }

    # rail decoupling, its top plate is the VCCk port
    set xd [expr {$x0 + 22.0}]
    set dcell cmim_[string map {. p} $decoupling]
    place $dcell $xd $y_decap
    set xc [expr {$xd + $decoupling / 2.0}]
    set top [expr {$y_decap + $decoupling + 0.6}]
    paint_box metal5 [expr {$xc - 1.0}] $top [expr {$xc + 1.0}] [lindex $y_vss 1]
    paint_box {via2 via3 via4} [expr {$xc - 1.0}] {*}[lindex $y_vss 0] [expr {$xc + 1.0}] [lindex $y_vss 1]
    touch VSS [expr {$xc - 1.0}] [expr {$xc + 1.0}]
    pin VCC$k metal6 [expr {$xc - 1.0}] $y_south [expr {$xc + 1.0}] [expr {$y_decap + 10.0}]

    # sense resistors from VCC to the local rail
    set xs [expr {$x0 + 53.6}]
    for {set n 0} {$n < $senses} {incr n} {
        place rsil_unit [expr {$xs + 2.8 * $n}] $y_sense
    }
    set xl [expr {$xs + 2.8 * ($senses - 1) + 1.98}]
    paint_box metal1 [expr {$xs + 0.02}] [expr {$y_sense + 8.07}] $xl [expr {$y_sense + 8.33}]
    paint_box metal1 [expr {$xs + 0.02}] [expr {$y_sense - 0.33}] $xl [expr {$y_sense - 0.07}]
    stub1 VCC [expr {$xs + 0.4}] [expr {$xs + 1.2}] [expr {$y_sense + 8.07}]
    set tower [list [expr {$xs + 0.9}] [expr {$y_sense - 3.5}] [expr {$xs + 3.9}] [expr {$y_sense - 1.0}]]
    paint_box metal1 [expr {$xs + 0.9}] [expr {$y_sense - 1.0}] [expr {$xs + 3.9}] [expr {$y_sense - 0.07}]
    paint_box {via1 via2 via3 via4 via5} {*}$tower
    paint_box metal6 [expr {$xd + $decoupling - 5.0}] [expr {[lindex $tower 1] - 0.5}] \
        [expr {[lindex $tower 2] + 0.5}] [expr {[lindex $tower 3] + 0.5}]

    # bias ports on the south edge
    set xi [expr {$bias + 4.7}]
    stub3 IB$k $xi [expr {$xi + 0.8}] $y_south
    pin IB$k metal3 $xi $y_south [expr {$xi + 0.8}] [expr {$y_south + 1.0}]
    set xn [expr {$bias + 3.4}]
    stub3 EN$k $xn [expr {$xn + 0.8}] $y_south
    pin EN$k metal3 $xn $y_south [expr {$xn + 0.8}] [expr {$y_south + 1.0}]
}

#-------------------------------------------------------------------------------
# three slices side by side
#-------------------------------------------------------------------------------

# A slice widens when a row or a coupling cap grows.
set widest 0
foreach row $pattern {
    set widest [expr {max($widest, [row_width $row])}]
}
set slice [expr {max($slice, $widest + [tcl::mathfunc::max {*}$coupling] + 3.2)}]

for {set k 1} {$k <= 3} {incr k} {
    stage $k [expr {($k - 1) * $slice}]
}

stub3 VSS 0.4 1.4 $y_south
pin VSS metal3 0.4 $y_south 1.4 [expr {$y_south + 1.0}]
stub3 VCC 1.9 2.9 $y_south
pin VCC metal3 1.9 $y_south 2.9 [expr {$y_south + 1.0}]

draw_tracks

#-------------------------------------------------------------------------------
# output
#-------------------------------------------------------------------------------

select top cell
gds write $build/ncore.gds
quit -noprompt
