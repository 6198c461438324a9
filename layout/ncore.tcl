#-------------------------------------------------------------------------------
# ncore.tcl  Magic layout of the noise core
#-------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ncore.tcl

set build   build/layout
set kit     $env(PDK_ROOT)/ihp-sg13g2
file mkdir $build/cells

#-------------------------------------------------------------------------------
# sizes
#-------------------------------------------------------------------------------

# coupling caps of stages 1 to 3 (um, square) and the rail decoupling
set coupling   {8.1 16.2 16.2}
set decoupling 30

# one string per stage: A amplifier (npn13G2 Nx = 2), R replica (Nx = 1)
set pattern    {{A A R A A} {A A R A A} {A A R A A}}

set feeds      8
set emitters   8
set senses     2

set slice      46.0
set gap        0.4

#-------------------------------------------------------------------------------
# device cells
#-------------------------------------------------------------------------------

# IHP's PCells are generated one process at a time, because they share
# preprocessed module files.
proc pcell {name device params} {
    global build env
    set out $build/cells/$name.gds
    if {![file exists $out]} {
    exec env KLAYOUT_PATH=$env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
        klayout -zz -rd device=$device -rd params=$params -rd name=$name \
        -rd out=$out -r layout/pcell.py >@ stdout 2>@ stderr
    }
    gds read $out
}

gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

pcell npn13G2_nx2 npn13G2 Nx=2
pcell rppd_unit   rppd    w=0.5u,l=2u,b=0
pcell rsil_unit   rsil    w=2u,l=8u,b=0
pcell keep_pmos   pmos    w=0.15u,l=10u,ng=1
pcell ptap_unit   ptap1   w=0.78u,l=0.78u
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

# Tracks are horizontal Metal2 runs in a routing channel, one per net and
# channel. Stubs and straps widen a track's extent as they land on it.
set tracks [dict create]

proc track {key band} {
    global tracks
    dict set tracks $key [list {*}$band 1e9 -1e9]
}

proc touch {key x1 x2} {
    global tracks
    lassign [dict get $tracks $key] y1 y2 low high
    dict set tracks $key [list $y1 $y2 [expr {min($low, $x1)}] [expr {max($high, $x2)}]]
}

proc band {key} {
    global tracks
    return [lrange [dict get $tracks $key] 0 1]
}

# Metal1 from a pin to a track, via1 on the track
proc stub1 {key x1 x2 y} {
    lassign [band $key] t1 t2
    set far [expr {abs($t1 - $y) > abs($t2 - $y) ? $t1 : $t2}]
    paint_box metal1 $x1 $y $x2 $far
    paint_box via1 $x1 $t1 $x2 $t2
    touch $key $x1 $x2
}

# Metal3 from a point to a track, via2 on the track
proc stub3 {key x1 x2 y} {
    lassign [band $key] t1 t2
    set far [expr {abs($t1 - $y) > abs($t2 - $y) ? $t1 : $t2}]
    paint_box metal3 $x1 $y $x2 $far
    paint_box via2 $x1 $t1 $x2 $t2
    touch $key $x1 $x2
}

proc draw_tracks {} {
    global tracks
    dict for {key value} $tracks {
        lassign $value y1 y2 low high
        if {$high > $low} { paint_box metal2 $low $y1 $high $y2 }
    }
}

#-------------------------------------------------------------------------------
# floorplan, y of each row and channel
#-------------------------------------------------------------------------------

# npn row origin at y = 0, RF ports on the north edge
set y_c       {4.3 5.8}
set y_e       {6.6 8.1}
set y_base    {-5.5 -4.3}
set y_rbase   {-7.1 -6.3}
set y_remit   {-8.9 -7.9}
set y_ib      {-10.5 -9.7}
set y_rppd    -13.9
set y_rsil    -19.8
set y_pmos    -16.0
set y_vss     {-22.6 -21.0}
set y_vcc     {-25.0 -23.4}
set y_en      {-26.6 -25.8}
set y_sense   -39.0
set y_decap   -60.0
set y_south   -61.5
set y_cap     9.6

set y_north 0
foreach size $coupling {
    set y_north [expr {max($y_north, $y_cap + $size + 1.2)}]
}

set footprint(A) {-3.15 5.0}
set footprint(R) {-3.15 3.15}
set centre(A)    0.925
set centre(R)    0.0

track VSS $y_vss
track VCC $y_vcc

#-------------------------------------------------------------------------------
# one stage slice
#-------------------------------------------------------------------------------

proc stage {k x0} {
    global coupling decoupling pattern feeds emitters senses gap footprint centre
    global y_c y_e y_base y_rbase y_remit y_ib y_rppd y_rsil y_pmos y_vss y_vcc y_en
    global y_sense y_decap y_south y_cap y_north
    set s [expr {$k - 1}]
    set row [lindex $pattern $s]

    foreach net {C E base rbase remit IB EN} band [list $y_c $y_e $y_base $y_rbase $y_remit $y_ib $y_en] {
        track $net$k $band
    }

    # npn row, centred in the slice
    set width [expr {[gap_total $row]}]
    set x [expr {$x0 + (46.0 - $width) / 2}]
    set index 0
    foreach kind $row {
        lassign $footprint($kind) left right
        set origin [expr {$x - $left}]
        set ecx [expr {$origin + $centre($kind)}]
        if {$kind eq "A"} {
            place npn13G2_nx2 $origin 0
            lappend amplifiers $origin
            stub1 C$k [expr {$ecx - 0.6}] [expr {$ecx + 0.6}] 1.02
            paint_box via2 [expr {$ecx - 0.4}] -0.4 [expr {$ecx + 0.4}] 0.4
            stub3 E$k [expr {$ecx - 0.4}] [expr {$ecx + 0.4}] -0.4
            stub1 base$k [expr {$ecx - 0.6}] [expr {$ecx + 0.6}] -1.02
        } else {
            place npn13G2 $origin 0
            set replica $origin
            stub1 rbase$k [expr {$ecx - 0.6}] [expr {$ecx + 0.6}] -1.02
            paint_box via2 [expr {$ecx - 0.4}] -0.4 [expr {$ecx + 0.4}] 0.4
            stub3 remit$k [expr {$ecx - 0.4}] [expr {$ecx + 0.4}] -0.4

            # collector jogs east inside the ring, then drops to IB on Metal3
            paint_box metal1 [expr {$ecx - 0.6}] 1.01 [expr {$ecx + 0.6}] 2.4
            paint_box metal1 [expr {$ecx - 0.6}] 1.6 [expr {$ecx + 2.8}] 2.4
            paint_box {via1 via2} [expr {$ecx + 1.8}] 1.6 [expr {$ecx + 2.8}] 2.4
            stub3 IB$k [expr {$ecx + 1.8}] [expr {$ecx + 2.8}] 2.4
        }
        set x [expr {$x + $right - $left + $gap}]
        incr index
    }

    # coupling cap over the replica, base riser west of it
    set size [lindex $coupling $s]
    set cell cmim_[string map {. p} $size]
    set rx $replica
    place $cell [expr {$rx - $size / 2}] $y_cap
    set riser [list [expr {$rx - 2.6}] [expr {$rx - 1.6}]]
    stub3 base$k {*}$riser [expr {$y_cap - 1.2}]
    paint_box {via3 via4} {*}[lindex $riser 0] [expr {$y_cap - 1.2}] [lindex $riser 1] [expr {$y_cap - 0.2}]
    paint_box metal5 {*}[lindex $riser 0] [expr {$y_cap - 1.2}] [lindex $riser 1] [expr {$y_cap - 0.3}]
    paint_box metal5 [lindex $riser 0] [expr {$y_cap - 0.6}] [lindex $riser 1] [expr {$y_cap - 0.3}]

    # RF ports
    pin B$k metal6 [expr {$rx - 1.0}] [expr {$y_cap + $size - 2.0}] [expr {$rx + 1.0}] $y_north
    set west [expr {[lindex $amplifiers 0] + 4.2}]
    stub3 C$k $west [expr {$west + 2.0}] $y_north
    pin C$k metal3 $west [expr {$y_north - 1.0}] [expr {$west + 2.0}] $y_north
    set east [expr {[lindex $amplifiers 2] + 4.2}]
    stub3 E$k $east [expr {$east + 2.0}] $y_north
    pin E$k metal3 $east [expr {$y_north - 1.0}] [expr {$east + 2.0}] $y_north

    # base feed, its IB end detours west and up
    set xb [expr {$x0 + 1.0}]
    place rppd_unit $xb $y_rppd
    stub1 base$k [expr {$xb + 0.02}] [expr {$xb + 0.48}] [expr {$y_rppd + 2.13}]
    paint_box metal1 [expr {$xb + 0.02}] [expr {$y_rppd - 1.0}] [expr {$xb + 0.48}] [expr {$y_rppd - 0.13}]
    paint_box metal1 [expr {$xb - 0.8}] [expr {$y_rppd - 1.0}] [expr {$xb + 0.48}] [expr {$y_rppd - 0.6}]
    stub1 IB$k [expr {$xb - 0.8}] [expr {$xb - 0.3}] [expr {$y_rppd - 1.0}]

    # replica feed, a serpentine from IB to rbase
    for {set n 0} {$n < $feeds} {incr n} {
        set xf [expr {$x0 + 2.4 + 1.4 * $n}]
        place rppd_unit $xf $y_rppd
        if {$n < $feeds - 1} {
            set y [expr {$n % 2 == 0 ? $y_rppd - 0.43 : $y_rppd + 2.13}]
            paint_box metal1 [expr {$xf + 0.02}] $y [expr {$xf + 1.88}] [expr {$y + 0.3}]
        }
    }
    set xf [expr {$x0 + 2.4}]
    stub1 IB$k [expr {$xf + 0.02}] [expr {$xf + 0.48}] [expr {$y_rppd + 2.13}]
    set xf [expr {$x0 + 2.4 + 1.4 * ($feeds - 1)}]
    stub1 rbase$k [expr {$xf + 0.02}] [expr {$xf + 0.48}] [expr {$y_rppd + 2.13}]

    # replica degeneration, units in parallel
    set xe [expr {$x0 + 15.0}]
    for {set n 0} {$n < $emitters} {incr n} {
        place rsil_unit [expr {$xe + 2.8 * $n}] $y_rsil
    }
    set xl [expr {$xe + 2.8 * ($emitters - 1) + 1.98}]
    paint_box metal1 [expr {$xe + 0.02}] [expr {$y_rsil + 8.07}] $xl [expr {$y_rsil + 8.33}]
    paint_box metal1 [expr {$xe + 0.02}] [expr {$y_rsil - 0.33}] $xl [expr {$y_rsil - 0.07}]
    set xm [expr {$xe + 1.0}]
    stub1 remit$k [expr {$xm - 0.5}] [expr {$xm + 0.5}] [expr {$y_rsil + 8.07}]
    stub1 VSS [expr {$xm - 0.5}] [expr {$xm + 0.5}] [expr {$y_rsil - 0.33}]

    # keep-alive PMOS, its well tap and gate contact
    set xp [expr {$x0 + 2.5}]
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
    foreach xt [list [expr {$x0 + 10.5}] [expr {$x0 + 30.0}]] {
        place ptap_unit $xt [expr {[lindex $y_vss 0] + 0.4}]
        paint_box via1 [expr {$xt + 0.14}] [expr {[lindex $y_vss 0] + 0.54}] [expr {$xt + 0.64}] [expr {[lindex $y_vss 0] + 1.04}]
        touch VSS $xt [expr {$xt + 0.78}]
    }

    # rail decoupling, its top plate is the VCCk port
    set xd [expr {$x0 + 7.0}]
    set dcell cmim_[string map {. p} $decoupling]
    place $dcell $xd $y_decap
    set xc [expr {$xd + $decoupling / 2.0}]
    set top [expr {$y_decap + $decoupling + 0.6}]
    paint_box metal5 [expr {$xc - 1.0}] $top [expr {$xc + 1.0}] [lindex $y_vss 1]
    paint_box {via2 via3 via4} [expr {$xc - 1.0}] {*}[lindex $y_vss 0] [expr {$xc + 1.0}] [lindex $y_vss 1]
    touch VSS [expr {$xc - 1.0}] [expr {$xc + 1.0}]
    pin VCC$k metal6 [expr {$xc - 1.0}] $y_south [expr {$xc + 1.0}] [expr {$y_decap + 10.0}]

    # sense resistors from VCC to the local rail
    set xs [expr {$x0 + 38.6}]
    for {set n 0} {$n < $senses} {incr n} {
        place rsil_unit [expr {$xs + 2.8 * $n}] $y_sense
    }
    set xl [expr {$xs + 2.8 * ($senses - 1) + 1.98}]
    paint_box metal1 [expr {$xs + 0.02}] [expr {$y_sense + 8.07}] $xl [expr {$y_sense + 8.33}]
    paint_box metal1 [expr {$xs + 0.02}] [expr {$y_sense - 0.33}] $xl [expr {$y_sense - 0.07}]
    stub1 VCC [expr {$xs + 0.4}] [expr {$xs + 1.2}] [expr {$y_sense + 8.07}]
    set stack [list [expr {$xs + 0.9}] [expr {$y_sense - 3.5}] [expr {$xs + 3.9}] [expr {$y_sense - 1.0}]]
    paint_box metal1 [expr {$xs + 0.9}] [expr {$y_sense - 1.0}] [expr {$xs + 3.9}] [expr {$y_sense - 0.07}]
    paint_box {via1 via2 via3 via4 via5} {*}$stack
    paint_box metal6 [expr {$xd + $decoupling - 5.0}] [expr {[lindex $stack 1] - 0.5}] \
        [expr {[lindex $stack 2] + 0.5}] [expr {[lindex $stack 3] + 0.5}]

    # bias ports on the south edge
    set xi [expr {$x0 + 4.7}]
    stub3 IB$k $xi [expr {$xi + 0.8}] $y_south
    pin IB$k metal3 $xi $y_south [expr {$xi + 0.8}] [expr {$y_south + 1.0}]
    set xn [expr {$x0 + 3.4}]
    stub3 EN$k $xn [expr {$xn + 0.8}] $y_south
    pin EN$k metal3 $xn $y_south [expr {$xn + 0.8}] [expr {$y_south + 1.0}]
}

proc gap_total {row} {
    global footprint gap
    set total [expr {-$gap}]
    foreach kind $row {
        lassign $footprint($kind) left right
        set total [expr {$total + $right - $left + $gap}]
    }
    return $total
}

#-------------------------------------------------------------------------------
# three slices side by side
#-------------------------------------------------------------------------------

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
