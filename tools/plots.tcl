# ============================================================================
# plots.tcl      datasheet plots from the plot runs, by gnuplot
# ============================================================================
package require Tcl 8.6

set root    [file normalize [file join [file dirname [info script]] ..]]
set flipfe  [file join $root tools flipfe.tcl]
set corners {tt_3v0_27c ss_2v0_0c ff_3v6_70c}
set typical tt_3v0_27c

# ---- helpers ----------------------------------------------------------------
proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc require_file {path} {
    if {![file isfile $path] || [file size $path] == 0} { fail "missing or empty file $path" }
    return $path
}

proc read_text {path} {
    set channel [open [require_file $path]]
    try { return [read $channel] } finally { close $channel }
}

proc write_text {path text} {
    set channel [open $path w]
    try { puts -nonewline $channel $text } finally { close $channel }
}

# Supply of a corner from its name (ss_2v0_0c runs at 2.0 V).
proc corner_vs {corner} {
    if {![regexp {^[a-z]+_([0-9]+)v([0-9]+)_} $corner -> whole tenths]} {
        fail "no supply in corner name $corner"
    }
    return "$whole.$tenths"
}

# ---- run logs ---------------------------------------------------------------
# A bench prints one line "BENCH CORNER: key=value, ..." and the Makefile adds elapsed_s.
proc log_figures {log bench corner} {
    set text [read_text $log]
    if {![regexp -line "^$bench $corner: (.*)\$" $text -> pairs]} {
        fail "$log holds no '$bench $corner:' line"
    }
    set figures [dict create]
    foreach pair [split $pairs ,] {
        if {![regexp {^\s*([A-Za-z0-9_]+)=(\S+)\s*$} $pair -> key value]} {
            fail "$log: unparsed figure '$pair'"
        }
        dict set figures $key $value
    }
    if {![regexp -line {^elapsed_s = ([0-9]+)$} $text -> elapsed]} {
        fail "$log holds no run time"
    }
    dict set figures elapsed_s $elapsed
    return $figures
}

proc figure {figures key log} {
    if {![dict exists $figures $key]} { fail "$log has no figure $key" }
    set value [dict get $figures $key]
    if {![string is double -strict $value]} { fail "$log: $key = '$value' is not a number" }
    return $value
}

# ---- flip efficiency per flip -----------------------------------------------
proc flip_curve {table flips} {
    global flipfe
    require_file $table
    if {[catch {exec tclsh $flipfe $table --flips $flips --each 2>@1} output]} {
        fail "flipfe on $table failed: $output"
    }
    set points {}
    set summary [dict create]
    foreach line [split $output \n] {
        if {[regexp {^flip ([0-9]+) at ([-+.0-9eE]+) us: .*, fe ([-+.0-9eE]+)$} $line -> k t fe]} {
            lappend points [list $k $t $fe]
        } elseif {[regexp {^(fe|flips|order_ok) = (\S+)$} $line -> key value]} {
            dict set summary $key $value
        } elseif {[string trim $line] ne "" && ![regexp {^fe_first = } $line]} {
            fail "flipfe on $table: unparsed line '$line'"
        }
    }
    if {[llength $points] != $flips} {
        fail "$table holds [llength $points] flips, $flips expected"
    }
    foreach key {fe order_ok} {
        if {![dict exists $summary $key]} { fail "flipfe on $table printed no $key" }
    }
    return [list $points $summary]
}

proc write_flips {path points} {
    set text "# flip  t_us  fe\n"
    foreach point $points {
        append text [format "%5d  %12.3f  %.5f\n" {*}$point]
    }
    write_text $path $text
}

# ---- cold-start waveform ----------------------------------------------------
# ngspice writes every time step, so one sample per microsecond is kept.
proc cold_curve {table path} {
    set lines [split [string trim [read_text $table]] \n]
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $head] != 2 || [string tolower [lindex $head 1]] ni {v(vs) vs}} {
        fail "$table: header '$head' is not 'time v(vs)'"
    }
    set text "# t_ms  vs_v\n"
    set last_bin -1
    set count 0
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != 2 || ![string is double -strict [lindex $row 0]]
                || ![string is double -strict [lindex $row 1]]} {
            fail "$table: unparsed line '$line'"
        }
        lassign $row t vs
        set bin [expr {int($t * 1e6)}]
        if {$bin == $last_bin} { continue }
        set last_bin $bin
        append text [format "%.4f  %.5f\n" [expr {$t * 1e3}] $vs]
        incr count
    }
    if {$count < 100} { fail "$table holds only $count samples" }
    write_text $path $text
}

proc find_one {folder pattern} {
    set found [exec find $folder -name $pattern -type f]
    if {[llength $found] != 1} { fail "expected one $pattern under $folder, found [llength $found]" }
    return [lindex $found 0]
}

# ---- gnuplot ----------------------------------------------------------------
proc terminal {} {
    if {[catch {exec gnuplot -e {set terminal pngcairo} 2>@1}]} {
        return {png size 640,400 font "DejaVuSans,10"}
    }
    return {pngcairo size 640,400 font "Sans,10"}
}

proc draw {script_path png script} {
    file delete -force $png
    write_text $script_path "set terminal [terminal]\nset output '$png'\n$script\nset output\n"
    if {[catch {exec gnuplot $script_path 2>@1} output]} {
        fail "gnuplot $script_path failed: $output"
    }
    if {[string trim $output] ne ""} { fail "gnuplot $script_path: $output" }
    require_file $png
}

# ---- command line -----------------------------------------------------------
if {[llength $argv] != 2} {
    puts stderr "usage: plots.tcl RUNS DOC"
    exit 2
}
lassign [lmap path $argv { file normalize $path }] runs doc
if {![file isdirectory $runs]} { fail "no run folder $runs" }
if {[auto_execok gnuplot] eq ""} { fail "gnuplot is not installed" }

# ---- figures of every corner ------------------------------------------------
foreach corner $corners {
    set log [file join $runs model_$corner.log]
    set model [log_figures $log model $corner]
    foreach key {mems_fe bulk_fe} {
        dict set fig $corner model_$key [figure $model $key $log]
    }
    dict set fig $corner model_s [dict get $model elapsed_s]

    set log [file join $runs mems_$corner.log]
    set mems [log_figures $log mems_flip $corner]
    dict set fig $corner mems_fe [figure $mems fe $log]
    dict set fig $corner mems_s [dict get $mems elapsed_s]

    set log [file join $runs cold_$corner.log]
    set cold [log_figures $log cold_start $corner]
    set t_2v0 [figure $cold t_2v0_ms $log]
    if {[figure $cold vs_end_v $log] <= 2.0} { fail "$log: V_S never reached 2.0 V" }
    dict set fig $corner t_2v0_ms $t_2v0
    dict set fig $corner cold_s [dict get $cold elapsed_s]
    cold_curve [find_one [file join $runs cold_$corner] cold_start.txt] [file join $runs cold_$corner.dat]
}

# ---- flips at the typical corner --------------------------------------------
set model_run [file join $runs model_$typical spec model $typical]
lassign [flip_curve [file join $model_run model_mems.txt] 10] mems_points mems_summary
write_flips [file join $runs fe_mems.dat] $mems_points

# The bench keeps only the last ten bulk flips, so the compiled model is rerun for them all.
set bulk_table [file join $runs model_${typical}_bulk.txt]
file delete -force $bulk_table
set start [clock seconds]
require_file [file join $model_run sshc_model.vvp]
cd $model_run
if {[catch {
    exec vvp -n sshc_model.vvp +params=sshc.par +range=bulk +t_stop=0.75 +record_from=0 +record=$bulk_table 2>@1
} output]} {
    fail "bulk rerun of the model failed: $output"
}
cd $root
set bulk_s [expr {[clock seconds] - $start}]
lassign [flip_curve $bulk_table 300] bulk_points bulk_summary
write_flips [file join $runs fe_bulk.dat] $bulk_points

# ---- fe against V_S ---------------------------------------------------------
set text "# vs_v  model_mems_fe  model_bulk_fe  mems_fe  corner\n"
foreach corner [lsort -command {apply {{a b} { expr {[corner_vs $a] < [corner_vs $b] ? -1 : 1} }}} $corners] {
    append text [format "%s  %s  %s  %s  %s\n" [corner_vs $corner] [dict get $fig $corner model_mems_fe] \
                     [dict get $fig $corner model_bulk_fe] [dict get $fig $corner mems_fe] $corner]
}
write_text [file join $runs fe_vs.dat] $text

# ---- plots ------------------------------------------------------------------
set style {
set grid xtics ytics lw 1 lc rgb "#c4c4c4" dt solid
set key box opaque height 0.8
set border lw 1
}

draw [file join $runs fe_flips.gp] [file join $doc fe_flips.png] [string map [list @RUNS@ $runs] [join [list $style {
set logscale x 10
set xrange [0.8:400]
set yrange [0:0.6]
set xlabel "flip number"
set ylabel "flip efficiency"
set key bottom right
plot "@RUNS@/fe_mems.dat" using 1:3 with linespoints pt 7 ps 0.8 lw 2 title "MEMS range, 10 flips", \
     "@RUNS@/fe_bulk.dat" using 1:3 with lines lw 2 title "bulk range, 300 flips"
}]]]

set labels {}
foreach corner $corners {
    lappend labels "set label \"$corner\" at [corner_vs $corner], graph 0.94 center noenhanced"
}
draw [file join $runs fe_vs.gp] [file join $doc fe_vs.png] [string map [list @RUNS@ $runs @LABELS@ [join $labels \n]] [join [list $style {
set xrange [1.8:3.8]
set yrange [0:0.6]
set xtics 0.2
@LABELS@
set xlabel "V_S (V)"
set ylabel "flip efficiency"
set key bottom right
plot "@RUNS@/fe_vs.dat" using 1:3 with linespoints pt 5 lw 2 title "model, bulk range", \
     "@RUNS@/fe_vs.dat" using 1:2 with linespoints pt 7 lw 2 title "model, MEMS range", \
     "@RUNS@/fe_vs.dat" using 1:4 with linespoints pt 9 lw 2 title "transistors, MEMS range"
}]]]

set curves {}
foreach corner $corners {
    lappend curves [format {"%s/cold_%s.dat" using 1:2 with lines lw 2 title "%s, %.2f ms to 2.0 V" noenhanced} \
                        $runs $corner $corner [dict get $fig $corner t_2v0_ms]]
}
draw [file join $runs cold_start.gp] [file join $doc cold_start.png] [string map [list @CURVES@ [join $curves ", \\\n     "]] [join [list $style {
set xrange [0:*]
set yrange [0:2.4]
set xlabel "time (ms)"
set ylabel "V_S (V)"
set key bottom right
set arrow from graph 0, first 2.0 to graph 1, first 2.0 nohead dt 2 lw 1.5 lc rgb "#606060"
set label "2.0 V" at graph 0.02, first 2.08 tc rgb "#606060"
plot @CURVES@
}]]]

# ---- figures shown ----------------------------------------------------------
puts [format "%-12s %9s %9s %9s %9s  %s" corner model_mems model_bulk mems_fe t_2v0_ms "run time (s): model, mems_flip, cold_start"]
foreach corner $corners {
    puts [format "%-12s %9s %9s %9s %9s  %s, %s, %s" $corner {*}[lmap key {model_mems_fe model_bulk_fe mems_fe t_2v0_ms model_s mems_s cold_s} {
        dict get $fig $corner $key }]]
}
puts [format "%s model curves: MEMS fe = %s (order_ok %s), bulk fe = %s (order_ok %s), bulk rerun %d s" $typical \
          [dict get $mems_summary fe] [dict get $mems_summary order_ok] \
          [dict get $bulk_summary fe] [dict get $bulk_summary order_ok] $bulk_s]
foreach name {fe_flips fe_vs cold_start} {
    puts "wrote [file join $doc $name.png]"
}
