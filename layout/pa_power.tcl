# pa_power: the drawn power stage of Piaro and its replica (xschem/pa_power.sch).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pa_power.tcl
#
# writes $PA_POWER_OUT/pa_power.gds and $PA_POWER_OUT/pa_power_straps.spice (PA_POWER_OUT is
# build/layout unless set; run from the project's root). `make layout` runs it.
#
# One row of unit columns. Each column holds an M3 unit (sg13_lv_nmos) with its M4 cascode unit
# (sg13_hv_nmos) right above it, so that mid is one Metal3 plate a few um long. The replica's
# columns (the same two units) sit at mirrored places in the row, so the replica and the power
# stage share one centroid; a dummy column (every terminal on vss) closes each end.
#
# Column, bottom to top:
#   g line (Metal1-3) | rg line (Metal2) | M3 gate contacts | M3 unit | substrate tie | M4 unit |
#   vcg line (Metal1-3) | rd line (Metal4) | substrate tie
# Both ties run the whole row, so every part of the units' N+ Activ is within 20 um of one (LU.b):
# the top of an M4 unit lies 21.2 um from the lower tie alone.
# Metal2 stripes of the kit's generator on every source/drain; Metal3 bands over them: vss over
# the M3 unit's lower half, the mid plate from its upper half to the M4 unit's lower half, d over
# the M4 unit's upper half. vss runs on Metal4, Metal5, TopMetal1 and TopMetal2 over the lower
# part of the row, d on TopMetal1 and TopMetal2 over the upper part; both are labelled in the
# middle of the row, where the level above feeds them.

# ---------------------------------------------------------------------------------------------
# Sizes: the circuit's (xschem/pa_power.sch); the re-sized design changes these only.
set n_ps   22      ;# power units; the power stage is n_ps x (M3 unit + M4 unit)
set n_rep  2       ;# replica units, so N = n_ps / n_rep (11)
set n_dum  1       ;# dummy columns at each end of the row
set m3_w   80      ;# M3 unit: total width (um), fingers, length (um)
set m3_nf  16
set m3_l   0.13
set m4_w   200     ;# M4 unit: total width (um), fingers, length (um) (sg13_hv_nmos minimum L)
set m4_nf  10
set m4_l   0.45
# Straps (um). Peak current 150-190 mA, 55 mA DC (architecture, pa_power). Limits of the kit at
# 105 C (SG13G2_os_process_spec Rev. 1.2, 2.15): Metal2-5 2 mA/um, TopMetal1 15 mA/um,
# TopMetal2 16 mA/um, Via1-4 0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA a cut. vss and d are fed at
# the middle, so each half of a strap carries at most half the current: 95 mA peak needs 6.3 um of
# TopMetal1 alone; the straps are the full height of their part of the column (about 10 um each).
set w_g    6.0     ;# g line, Metal1+2+3: carries M3's gate current at f0 (about 45 mA)
set w_rg   0.6     ;# rg line, Metal2: the replica's gate (DC)
set w_vcg  5.0     ;# vcg line, Metal1+2+3: M4's gate carries about half its drain current at f0
set w_mid  3.0     ;# mid line, Metal4: ties the units' mid plates (only their mismatch flows)
set w_rmid 1.0     ;# rmid line, Metal4: ties the replica's mid plates
set w_rd   1.0     ;# rd line, Metal4: the replica's drain (2.5 mA)
set w_tie  1.0     ;# upper tie's strap, Metal1+2+3: reaches vss at the dummy columns (no current)
set gap    0.6     ;# between unrelated metal lines (Mn.f for lines over 10 um wide)
set colgap 1.2     ;# between the diffusions of neighbouring M4 units
# Sheet resistance at 27 C (mohm/sq) and TC1 (ppm/K), SG13G2_os_process_spec Rev. 1.2, 2.13;
# R(T) = R(T0) (1 + TC1 (T - T0)), T0 = 300 K (A.af). Via resistance (ohm a cut), 2.14.
array set rsh  {m1 110 m2 88 m3 88 m4 88 m5 88 tm1 18 tm2 11}
array set tc1  {m1 3400 m2 3500 m3 3500 m4 3500 m5 3500 tm1 3700 tm2 3800}
array set rvia {via1 9 via2 9 via3 9 via4 9 via5 2.2 via6 1.1}
set t_hot  105.0   ;# C: the straps' resistance is written at the hottest corner

# ---------------------------------------------------------------------------------------------
if {[info exists env(PA_POWER_OUT)]} {set out $env(PA_POWER_OUT)} else {set out build/layout}
file mkdir $out
set out [file normalize $out]
set scratch $out/pa_power.magic      ;# Magic's own cells: a clean folder, so nothing stale loads
file delete -force $scratch
file mkdir $scratch
cd $scratch
units microns
snap internal

proc q {v} {return [format %.3f [expr {round($v / 0.005) * 0.005}]]}
proc rect {layer x0 y0 x1 y1} {
    box values [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}
proc bbox_of {cell layer} {
    load $cell
    select top cell
    select area $layer
    set b [select bbox]
    select clear
    return $b
}

# Column order: replica units at mirrored places (common centroid), the power units between.
set nunit [expr {$n_ps + $n_rep}]
if {$n_rep % 2 == 1 && $nunit % 2 == 0} {
    error "an odd replica count needs an odd number of unit columns for a common centroid"
}
set kinds [lrepeat $nunit P]
for {set k 0} {$k < $n_rep / 2} {incr k} {
    set pos [expr {int(round((2 * $k + 1) * $nunit / (2.0 * $n_rep) - 0.5))}]
    lset kinds $pos R
    lset kinds [expr {$nunit - 1 - $pos}] R
}
if {$n_rep % 2 == 1} {lset kinds [expr {$nunit / 2}] R}
set kinds [concat [lrepeat $n_dum D] $kinds [lrepeat $n_dum D]]
set ncol [llength $kinds]
puts "pa_power row: [join $kinds {}]"

# ---------------------------------------------------------------------------------------------
# The two unit cells, by the kit's generators: M3 with its gate contacts below (bar joined by the
# generator), M4 with its gate contacts above (joined by the vcg line). Via1 and Metal2 cover only
# the half of each stripe under its own Metal3 band (the generator's "drain", the even stripes, the
# lower half; the odd ones the upper half), so that neighbouring stripes of d and mid face each
# other on Metal1 alone and no band crosses a stripe of the other net on Metal2.
set p3 [dict merge [sg13g2::sg13_lv_nmos_defaults] [list w [expr {double($m3_w) / $m3_nf}] \
    l $m3_l nf $m3_nf topc 0 botc 1 conn_gates 1 doports 0 viadrn +50 viasrc -50]]
set p4 [dict merge [sg13g2::sg13_hv_nmos_defaults] [list w [expr {double($m4_w) / $m4_nf}] \
    l $m4_l nf $m4_nf topc 1 botc 0 conn_gates 0 doports 0 viadrn +50 viasrc -50]]
load pa_power_m3
box values 0 0 0 0
sg13g2::sg13_lv_nmos_draw $p3
load pa_power_m4
box values 0 0 0 0
sg13g2::sg13_hv_nmos_draw $p4

# Measured on the drawn cells: diffusion and gate contact rows (cell coordinates).
lassign [bbox_of pa_power_m3 ndiff] - d3lo - d3hi
lassign [bbox_of pa_power_m3 polycont] - c3lo - c3hi
lassign [bbox_of pa_power_m4 hvndiff] x4lo d4lo - d4hi
lassign [bbox_of pa_power_m4 polycont] - c4lo - c4hi
set gc3 [expr {($c3lo + $c3hi) / 2.0}]
set gc4 [expr {($c4lo + $c4hi) / 2.0}]
# Source/drain stripe j (0..nf) sits at (j - nf/2) * pitch; pitch = L + 2 x 0.19 (the generator's
# gate-to-contact distance). Even stripes are sources (vss for M3, mid for M4), odd ones drains.
set pitch3 [expr {$m3_l + 0.38}]
set pitch4 [expr {$m4_l + 0.38}]
proc stripes {nf pitch parity} {
    set xs {}
    for {set j $parity} {$j <= $nf} {incr j 2} {lappend xs [expr {($j - $nf / 2.0) * $pitch}]}
    return $xs
}
set e3 [expr {$m3_nf / 2.0 * $pitch3 + 0.1}]   ;# half width over the M3 unit's stripes
set e4 [expr {$m4_nf / 2.0 * $pitch4 + 0.1}]   ;# the same over the M4 unit
set pitch [expr {2 * max(-$x4lo, $e3 + 0.1) + $colgap}]

# ---------------------------------------------------------------------------------------------
# Heights, bottom to top (row coordinates, um).
set yg0   0.0
set yg1   $w_g
set yrg0  [expr {$yg1 + $gap}]
set yrg1  [expr {$yrg0 + $w_rg}]
set ypad  [expr {$yrg1 + 0.5}]                 ;# Metal2 pad under M3's gate bar
set yc3   [expr {$ypad + 0.6}]                 ;# M3's gate contact row
set Y3    [expr {$yc3 - $gc3}]                 ;# M3 cell origin
set D3lo  [expr {$Y3 + $d3lo}]
set D3hi  [expr {$Y3 + $d3hi}]
set D3c   [expr {($D3lo + $D3hi) / 2.0}]
set ytap0 [expr {$D3hi + 0.5}]                 ;# substrate tie (pSD Activ), row long
set ytap1 [expr {$ytap0 + 0.44}]
set D4lo  [expr {$ytap1 + 1.2}]                ;# ThickGateOx clears the tie (TGO.b) and M3's gates (TGO.d)
set Y4    [expr {$D4lo - $d4lo}]
set D4hi  [expr {$Y4 + $d4hi}]
set D4c   [expr {($D4lo + $D4hi) / 2.0}]
set yc4   [expr {$Y4 + $gc4}]                  ;# M4's gate contact row
set yv0   [expr {$D4hi + 0.17}]                ;# vcg line's Metal1 (0.24 from the drain stripes)
set yv1   [expr {$yv0 + $w_vcg}]
set yrd0  [expr {$yv1 + 1.0}]
set yrd1  [expr {$yrd0 + $w_rd}]
set yt0   [expr {$yrd1 + $gap}]                ;# upper tie's strap
set yt1   [expr {$yt0 + $w_tie}]
set ytt0  [expr {$yt0 + 0.28}]                 ;# upper substrate tie (pSD Activ), row long
set ytt1  [expr {$ytt0 + 0.44}]
set yvss1 [expr {$D3c - 0.3}]                  ;# top of the vss straps
set yd0   [expr {$D4c + 0.3}]                  ;# bottom of the d straps
set ymid0 [expr {$D3c + 0.3}]
set ymid1 [expr {$ymid0 + $w_mid}]
set yrm0  [expr {$ymid1 + $gap}]
set yrm1  [expr {$yrm0 + $w_rmid}]
if {$yrm1 > $yd0 - $gap} {error "mid and rmid lines do not fit between the vss and d straps"}

proc xc {i} {global pitch; return [expr {($i + 0.5) * $pitch}]}
# x span of the columns of some kinds
proc span {want} {
    global kinds e4
    set lo {}; set hi {}
    for {set i 0} {$i < [llength $kinds]} {incr i} {
        if {[lsearch $want [lindex $kinds $i]] >= 0} {
            if {$lo eq {}} {set lo $i}
            set hi $i
        }
    }
    return [list [expr {[xc $lo] - $e4}] [expr {[xc $hi] + $e4}]]
}

# ---------------------------------------------------------------------------------------------
load pa_power
set ux [span {P R}]        ;# unit columns
set px [span P]
set rx [span R]
set ax [list [expr {[xc 0] - $e4}] [expr {[xc [expr {$ncol - 1}]] + $e4}]]
set xmid [expr {$ncol * $pitch / 2.0}]

for {set i 0} {$i < $ncol} {incr i} {
    set x [xc $i]
    set kind [lindex $kinds $i]
    box values [q $x]um [q $Y3]um [q $x]um [q $Y3]um
    getcell pa_power_m3 child 0 0 parent [q $x]um [q $Y3]um
    box values [q $x]um [q $Y4]um [q $x]um [q $Y4]um
    getcell pa_power_m4 child 0 0 parent [q $x]um [q $Y4]um

    # M3's sources reach the substrate tie on Metal1 (a tie in every column, LU.b).
    foreach s [stripes $m3_nf $pitch3 0] {
        rect m1 [expr {$x + $s - 0.08}] [expr {$D3hi - 0.3}] [expr {$x + $s + 0.08}] [expr {$ytap0 + 0.2}]
    }

    if {$kind eq "D"} {
        # Dummy: both units' stripes and gates on one Metal3 plate, down to the vss straps and up
        # to the upper tie.
        rect m2 [expr {$x - $e3 + 0.1}] $ypad [expr {$x + $e3 - 0.1}] $yc3
        rect m1 [expr {$x - $e4}] $yv0 [expr {$x + $e4}] $yt1
        rect m2 [expr {$x - $e4}] [expr {$D4hi + 0.21}] [expr {$x + $e4}] $yt1
        rect m3 [expr {$x - $e4}] $ypad [expr {$x + $e4}] $yt1
        rect m4 [expr {$x - $e4}] $yg0 [expr {$x + $e4}] $yt1
        rect via1 [expr {$x - $e4 + 0.1}] [expr {$D4hi + 0.6}] [expr {$x + $e4 - 0.1}] [expr {$yt1 - 0.1}]
        rect via2 [expr {$x - $e4 + 0.1}] [expr {$D4hi + 0.45}] [expr {$x + $e4 - 0.1}] [expr {$yt1 - 0.1}]
        rect via2 [expr {$x - $e3 + 0.2}] [expr {$ypad + 0.06}] [expr {$x + $e3 - 0.2}] [expr {$ypad + 0.34}]
        foreach s [stripes $m3_nf $pitch3 0] {
            rect via2 [expr {$x + $s - 0.1}] [expr {$D3lo + 0.3}] [expr {$x + $s + 0.1}] [expr {$D3hi - 0.3}]
        }
        foreach s [stripes $m3_nf $pitch3 1] {
            rect via2 [expr {$x + $s - 0.1}] [expr {$D3lo + 0.3}] [expr {$x + $s + 0.1}] [expr {$D3hi - 0.3}]
        }
        foreach s [concat [stripes $m4_nf $pitch4 0] [stripes $m4_nf $pitch4 1]] {
            rect via2 [expr {$x + $s - 0.1}] [expr {$D4lo + 0.3}] [expr {$x + $s + 0.1}] [expr {$D4hi - 0.3}]
        }
        rect via3 [expr {$x - $e4 + 0.1}] [expr {$ypad + 0.1}] [expr {$x + $e4 - 0.1}] [expr {$yt1 - 0.1}]
        continue
    }

    # --- M3 unit: gate, sources (vss band), drains (mid plate)
    if {$kind eq "R"} {set gnet rg} else {set gnet g}
    if {$gnet eq "g"} {
        # pad under the gate bar, Via2, Metal3 down across the rg line to the g line
        rect m2 [expr {$x - $e3 + 0.1}] $ypad [expr {$x + $e3 - 0.1}] $yc3
        rect m3 [expr {$x - $e3 + 0.1}] $yg0 [expr {$x + $e3 - 0.1}] [expr {$ypad + 0.4}]
        rect via2 [expr {$x - $e3 + 0.2}] [expr {$ypad + 0.06}] [expr {$x + $e3 - 0.2}] [expr {$ypad + 0.34}]
    } else {
        # Metal2 from the gate bar down to the rg line
        rect m2 [expr {$x - $e3 + 0.1}] $yrg0 [expr {$x + $e3 - 0.1}] $yc3
    }
    rect m3 [expr {$x - $e3}] [expr {$D3lo + 0.25}] [expr {$x + $e3}] $yvss1
    foreach s [stripes $m3_nf $pitch3 0] {
        rect via2 [expr {$x + $s - 0.1}] [expr {$D3lo + 0.3}] [expr {$x + $s + 0.1}] [expr {$yvss1 - 0.05}]
    }
    rect via3 [expr {$x - $e3 + 0.05}] [expr {$D3lo + 0.3}] [expr {$x + $e3 - 0.05}] [expr {$yvss1 - 0.05}]
    # mid plate: M3's drain half, the gap, M4's source half
    rect m3 [expr {$x - $e3}] $ymid0 [expr {$x + $e3}] [expr {$D4c - 0.3}]
    rect m3 [expr {$x - $e4}] [expr {$D3hi + 0.3}] [expr {$x + $e4}] [expr {$D4c - 0.3}]
    foreach s [stripes $m3_nf $pitch3 1] {
        rect via2 [expr {$x + $s - 0.1}] [expr {$ymid0 + 0.05}] [expr {$x + $s + 0.1}] [expr {$D3hi - 0.3}]
    }
    foreach s [stripes $m4_nf $pitch4 0] {
        rect via2 [expr {$x + $s - 0.1}] [expr {$D4lo + 0.3}] [expr {$x + $s + 0.1}] [expr {$D4c - 0.35}]
    }
    if {$kind eq "P"} {
        rect via3 [expr {$x - $e3 + 0.05}] [expr {$ymid0 + 0.05}] [expr {$x + $e3 - 0.05}] [expr {$ymid1 - 0.05}]
    } else {
        rect via3 [expr {$x - $e3 + 0.05}] [expr {$yrm0 + 0.05}] [expr {$x + $e3 - 0.05}] [expr {$yrm1 - 0.05}]
    }
    # --- M4 unit: drains (d band)
    rect m3 [expr {$x - $e4}] $yd0 [expr {$x + $e4}] [expr {$D4hi - 0.25}]
    foreach s [stripes $m4_nf $pitch4 1] {
        rect via2 [expr {$x + $s - 0.1}] [expr {$yd0 + 0.05}] [expr {$x + $s + 0.1}] [expr {$D4hi - 0.3}]
    }
    if {$kind eq "P"} {
        # up to TopMetal1 (the d straps)
        rect m4 [expr {$x - $e4}] $yd0 [expr {$x + $e4}] [expr {$D4hi - 0.25}]
        rect m5 [expr {$x - $e4}] $yd0 [expr {$x + $e4}] [expr {$D4hi - 0.25}]
        rect via3 [expr {$x - $e4 + 0.05}] [expr {$yd0 + 0.05}] [expr {$x + $e4 - 0.05}] [expr {$D4hi - 0.3}]
        rect via4 [expr {$x - $e4 + 0.05}] [expr {$yd0 + 0.05}] [expr {$x + $e4 - 0.05}] [expr {$D4hi - 0.3}]
        rect via5 [expr {$x - $e4 + 0.35}] [expr {$yd0 + 0.35}] [expr {$x + $e4 - 0.35}] [expr {$D4hi - 0.25}]
    } else {
        # up on Metal4, across the vcg line, to the rd line
        rect m4 [expr {$x - $e4}] $yd0 [expr {$x + $e4}] $yrd1
        rect via3 [expr {$x - $e4 + 0.05}] [expr {$yd0 + 0.05}] [expr {$x + $e4 - 0.05}] [expr {$D4hi - 0.3}]
    }
}

# ---------------------------------------------------------------------------------------------
# Row-long lines and straps.
lassign $ux u0 u1
lassign $ax a0 a1
# substrate tie under the whole row
rect psd $a0 $ytap0 $a1 $ytap1
rect m1 $a0 $ytap0 $a1 $ytap1
rect psc [expr {$a0 + 0.1}] [expr {$ytap0 + 0.14}] [expr {$a1 - 0.1}] [expr {$ytap1 - 0.14}]
# upper substrate tie over the whole row, its strap joined to the dummy columns' vss stacks
rect psd $a0 $ytt0 $a1 $ytt1
rect psc [expr {$a0 + 0.1}] [expr {$ytt0 + 0.14}] [expr {$a1 - 0.1}] [expr {$ytt1 - 0.14}]
rect m1 $a0 $yt0 $a1 $yt1
rect m2 $a0 $yt0 $a1 $yt1
rect m3 $a0 $yt0 $a1 $yt1
rect via1 [expr {$a0 + 0.1}] [expr {$yt0 + 0.1}] [expr {$a1 - 0.1}] [expr {$yt1 - 0.1}]
rect via2 [expr {$a0 + 0.1}] [expr {$yt0 + 0.1}] [expr {$a1 - 0.1}] [expr {$yt1 - 0.1}]
# g: Metal1+2+3 with Via1 and Via2 along it
rect m1 $u0 $yg0 $u1 $yg1
rect m2 $u0 $yg0 $u1 $yg1
rect m3 $u0 $yg0 $u1 $yg1
rect via1 [expr {$u0 + 0.1}] [expr {$yg0 + 0.1}] [expr {$u1 - 0.1}] [expr {$yg1 - 0.1}]
rect via2 [expr {$u0 + 0.1}] [expr {$yg0 + 0.1}] [expr {$u1 - 0.1}] [expr {$yg1 - 0.1}]
# rg: Metal2 between the replica columns
rect m2 [lindex $rx 0] $yrg0 [lindex $rx 1] $yrg1
# vcg: Metal1+2+3 over every unit's gate contacts (its Via1 0.28 um clear of the generator's gate
# vias, V1.b)
rect m1 $u0 $yv0 $u1 $yv1
rect m2 $u0 [expr {$D4hi + 0.21}] $u1 $yv1
rect m3 $u0 [expr {$D4hi + 0.35}] $u1 $yv1
rect via1 [expr {$u0 + 0.1}] [expr {$D4hi + 0.6}] [expr {$u1 - 0.1}] [expr {$yv1 - 0.1}]
rect via2 [expr {$u0 + 0.1}] [expr {$D4hi + 0.45}] [expr {$u1 - 0.1}] [expr {$yv1 - 0.1}]
# mid and rmid: Metal4
rect m4 [lindex $px 0] $ymid0 [lindex $px 1] $ymid1
rect m4 [lindex $rx 0] $yrm0 [lindex $rx 1] $yrm1
# rd: Metal4 above the vcg line
rect m4 [lindex $rx 0] $yrd0 [lindex $rx 1] $yrd1
# vss: Metal5, TopMetal1, TopMetal2 over the lower part of the whole row, Metal4 only from the rg
# line up (Metal4 right over the g line added 0.1 pF to g: 0.38 pF from g to vss, 0.28 pF without)
set yvss4 [expr {$yrg1 + $gap}]
rect m4 $a0 $yvss4 $a1 $yvss1
rect m5 $a0 $yg0 $a1 $yvss1
rect m6 $a0 $yg0 $a1 $yvss1
rect m7 $a0 $yg0 $a1 $yvss1
rect via4 [expr {$a0 + 0.05}] [expr {$yvss4 + 0.05}] [expr {$a1 - 0.05}] [expr {$yvss1 - 0.05}]
rect via5 [expr {$a0 + 0.35}] [expr {$yg0 + 0.35}] [expr {$a1 - 0.35}] [expr {$yvss1 - 0.35}]
rect via6 $a0 [expr {$yg0 + 0.1}] $a1 $yvss1
# d: TopMetal1 and TopMetal2 over the upper part of the unit columns
rect m6 $u0 $yd0 $u1 $yv1
rect m7 $u0 $yd0 $u1 $yv1
rect via6 $u0 [expr {$yd0 + 0.1}] $u1 $yv1

# Ports, labelled on metal in the middle of the row, in the schematic's order.
set pi 0
# (on each line's lower edge, where no via lies under the label)
foreach {name layer y} [list g m3 [expr {$yg0 + 0.05}] \
                             d m7 [expr {$yd0 + 0.05}] \
                             vcg m3 [expr {$D4hi + 0.4}] \
                             rg m2 [expr {($yrg0 + $yrg1) / 2}] \
                             rd m4 [expr {($yrd0 + $yrd1) / 2}] \
                             vss m7 [expr {$yg0 + 0.05}]] {
    box values [q $xmid]um [q $y]um [q $xmid]um [q $y]um
    label $name c $layer
    select area label
    port make [incr pi]
    select clear
}

# ---------------------------------------------------------------------------------------------
# Strap resistance (design review R2-2): the extraction is C only, so the straps' resistance is
# written here from the same geometry, at t_hot, as series resistors on the ports.
# A strap is fed at the middle of the row and tapped evenly along it: each half carries half the
# current, and the lumped resistance that gives the same loss is a third of the half's end-to-end
# value, taken twice in parallel: R = R_end_to_end / 12. Layers of one strap are in parallel.
# rg and rd are tapped only at the replica columns: R = R(middle to one column) / (columns).
# The via stack of one column (its cuts counted as the GDS writer places them) is added, divided
# by the columns in parallel.
proc rsq105 {layer} {
    global rsh tc1 t_hot
    return [expr {$rsh($layer) * 1e-3 * (1 + $tc1($layer) * 1e-6 * ($t_hot - 26.85))}]
}
# resistance of a strap of length len, each layer with its own height: {layer height ...}
proc strap {len layers} {
    set g 0.0
    foreach {layer h} $layers {set g [expr {$g + $h / [rsq105 $layer]}]}
    return [expr {$len / $g}]
}
# cuts in a via area (w x h): border, size, space of the GDS writer (ihp-sg13g2-cifout.tech)
proc cuts {via w h} {
    array set rule {via1 {0.005 0.19 0.22 0.29} via2 {0.005 0.19 0.22 0.29} via3 {0.005 0.19 0.22 0.29}
                    via4 {0.005 0.19 0.22 0.29} via5 {0.1 0.42 0.42 0.42} via6 {0.5 0.9 1.06 1.06}}
    lassign $rule($via) b sz sp sp2
    set nx [expr {int(floor(($w - 2 * $b + $sp) / ($sz + $sp)))}]
    set ny [expr {int(floor(($h - 2 * $b + $sp) / ($sz + $sp)))}]
    if {$nx > 3 && $ny > 3} {
        set nx [expr {int(floor(($w - 2 * $b + $sp2) / ($sz + $sp2)))}]
        set ny [expr {int(floor(($h - 2 * $b + $sp2) / ($sz + $sp2)))}]
    }
    return [expr {max($nx, 0) * max($ny, 0)}]
}
proc rcuts {via n} {global rvia t_hot; return [expr {$rvia($via) * (1 + 3500e-6 * ($t_hot - 26.85)) / $n}]}
set nsrc3 [llength [stripes $m3_nf $pitch3 0]]
set ndrn3 [llength [stripes $m3_nf $pitch3 1]]
set nsrc4 [llength [stripes $m4_nf $pitch4 0]]
set ndrn4 [llength [stripes $m4_nf $pitch4 1]]
set hv3 [expr {$yvss1 - 0.05 - ($D3lo + 0.3)}]
set hd4 [expr {$D4hi - 0.3 - ($yd0 + 0.05)}]
# vss: Metal4/5 and TopMetal1/2 over the whole row; a column's Via2 (sources) and Via3 (band)
set r_vss_strap [expr {[strap [expr {$a1 - $a0}] [list m4 [expr {$yvss1 - $yvss4}] m5 $yvss1 tm1 $yvss1 tm2 $yvss1]] / 12}]
set r_vss_col [expr {[rcuts via2 [expr {$nsrc3 * [cuts via2 0.2 $hv3]}]] + \
    [rcuts via3 [cuts via3 [expr {2 * $e3 - 0.1}] $hv3]]}]
set r_vss [expr {$r_vss_strap + $r_vss_col / $n_ps}]
# d: TopMetal1/2 over the unit columns; a column's Via2 (drains), Via3, Via4 and TopVia1
set r_d_strap [expr {[strap [expr {$u1 - $u0}] [list tm1 [expr {$yv1 - $yd0}] tm2 [expr {$yv1 - $yd0}]]] / 12}]
set r_d_col [expr {[rcuts via2 [expr {$ndrn4 * [cuts via2 0.2 $hd4]}]] + \
    [rcuts via3 [cuts via3 [expr {2 * $e4 - 0.1}] $hd4]] + \
    [rcuts via4 [cuts via4 [expr {2 * $e4 - 0.1}] $hd4]] + \
    [rcuts via5 [cuts via5 [expr {2 * $e4 - 0.7}] [expr {$D4hi - 0.25 - $yd0 - 0.35}]]]}]
set r_d [expr {$r_d_strap + $r_d_col / $n_ps}]
# g: Metal1/2/3 under the unit columns; a column's Via2 from the gate bar to its Metal3 jumper
set r_g_strap [expr {[strap [expr {$u1 - $u0}] [list m1 $w_g m2 $w_g m3 $w_g]] / 12}]
set r_g_col [rcuts via2 [cuts via2 [expr {2 * $e3 - 0.4}] 0.28]]
set r_g [expr {$r_g_strap + $r_g_col / $n_ps}]
# vcg: Metal1/2/3 over the gate contacts of every unit (tapped without vias)
set r_vcg [expr {[strap [expr {$u1 - $u0}] [list m1 [expr {$yv1 - $yv0}] \
    m2 [expr {$yv1 - $D4hi - 0.21}] m3 [expr {$yv1 - $D4hi - 0.35}]]] / 12}]
# rg (Metal2) and rd (Metal4, and a column's Via2 and Via3): tapped at the replica columns only
set xr [expr {abs([xc [lsearch $kinds R]] - $xmid)}]
set r_rg [expr {[strap $xr [list m2 $w_rg]] / $n_rep}]
set r_rd [expr {([strap $xr [list m4 $w_rd]] + [rcuts via2 [expr {$ndrn4 * [cuts via2 0.2 $hd4]}]] + \
    [rcuts via3 [cuts via3 [expr {2 * $e4 - 0.1}] $hd4]]) / $n_rep}]
# mid, inside the cell (no port): a column's Via2 on M3's drains and M4's sources, and its plate
set r_mid_col [expr {[rcuts via2 [expr {$ndrn3 * [cuts via2 0.2 [expr {$D3hi - 0.3 - $ymid0 - 0.05}]]}]] + \
    [rcuts via2 [expr {$nsrc4 * [cuts via2 0.2 [expr {$D4c - 0.35 - $D4lo - 0.3}]]}]] + \
    [rsq105 m3] * ($D4c - $D3c) / (2 * $e3)}]

set f [open $out/pa_power_straps.spice w]
puts $f "* Generated by `make layout` (layout/pa_power.tcl in Magic) from the drawn straps; do not edit."
puts $f "* pa_power_r: pa_power with the resistance of its straps on its ports (design review R2-2),"
puts $f "* which the C-only extraction leaves out. Sheet resistance at [format %.0f $t_hot] C: typical value at"
puts $f "* 27 C times (1 + TC1 (T - 27 C)), SG13G2_os_process_spec Rev. 1.2, 2.13 (metals) and 2.14 (vias,"
puts $f "* with the metals' 3500 ppm/K: the kit gives no via TC)."
puts $f "* Rule: a strap fed at the middle of the row and tapped evenly along it counts R_end_to_end/12"
puts $f "* (each half a third of its end-to-end value, the halves in parallel); rg and rd, tapped at the"
puts $f "* replica columns only, count the run from the middle to one column over the columns. A column's"
puts $f "* via stack (cuts as placed by the GDS writer) is added over the columns in parallel."
puts $f [format "* row: %d columns (%s), pitch %.3f um, vss strap %.2f um high, d strap %.2f um" \
    $ncol [join $kinds {}] $pitch [expr {$yvss1 - $yg0}] [expr {$yv1 - $yd0}]]
puts $f [format "* vss %.4f = strap %.4f (Metal4/5, TopMetal1/2) + column vias %.4f / %d" $r_vss $r_vss_strap $r_vss_col $n_ps]
puts $f [format "* d   %.4f = strap %.4f (TopMetal1/2) + column vias %.4f / %d" $r_d $r_d_strap $r_d_col $n_ps]
puts $f [format "* g   %.4f = strap %.4f (Metal1/2/3) + column vias %.4f / %d" $r_g $r_g_strap $r_g_col $n_ps]
puts $f [format "* vcg %.4f = strap (Metal1/2/3)" $r_vcg]
puts $f [format "* mid, inside the cell and not placed: %.4f a column, %.4f for the %d in parallel" \
    $r_mid_col [expr {$r_mid_col / $n_ps}] $n_ps]
puts $f ".subckt pa_power_r g d vcg rg rd vss"
foreach {port r} [list g $r_g d $r_d vcg $r_vcg rg $r_rg rd $r_rd vss $r_vss] {
    puts $f [format "R%s %s %s_s %.4g" $port $port $port $r]
}
puts $f "Xcore g_s d_s vcg_s rg_s rd_s vss_s pa_power"
puts $f ".ends"
close $f
puts "wrote $out/pa_power_straps.spice"

select top cell
lassign [box values] bx0 by0 bx1 by1
puts [format "pa_power: %d columns of %.3f um, %.2f x %.2f um" $ncol $pitch \
    [expr {$bx1 - $bx0}] [expr {$by1 - $by0}]]

gds write $out/pa_power.gds
puts "wrote $out/pa_power.gds"
quit -noprompt
