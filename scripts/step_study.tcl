# usage: tclsh scripts/step_study.tcl run NAME DIVISOR
#        tclsh scripts/step_study.tcl table FILE...
# 'run' simulates one long deck at its worst corner in a copy of the project under build/step,
# with every maximum step of the deck divided by DIVISOR, and prints its figures and CPU.
# 'table' sets the runs at divisor 1 beside those at divisor 5 and judges each figure.
set root [file dirname [file dirname [file normalize [info script]]]]

# run name: bench, deck, corner and sweep values
set runs {
    column   {column   benches/column.sp   ss {temp=-20}}
    macro    {macro    benches/macro.sp    tt {}}
    reset    {reset    benches/reset.sp    ff {temp=-20}}
    power    {power    benches/power.sp    tt {}}
    standby  {standby  benches/standby.sp  ff {}}
    sag_fs   {sag      benches/sag.tcl     fs {}}
    sag_ss   {sag      benches/sag.tcl     ss {}}
    coupling {coupling benches/coupling.sp ss {temp=-20 offset=-0.25}}
    model    {model    benches/model.tcl   ss {}}
}

# every 'tran STEP STOP 0 MAX' in the deck, STEP and MAX in ps
set tran_pattern {tran ([0-9.]+)p (\S+) 0 ([0-9.]+)p}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc maximum_steps {text} {
    global tran_pattern
    set steps {}
    foreach {match print stop step} [regexp -all -inline $tran_pattern $text] {
        lappend steps [format %g $step]
    }
    return $steps
}

proc run {name divisor} {
    global root runs tran_pattern
    if {![dict exists $runs $name] || ![string is double -strict $divisor] || $divisor <= 0} {
        error "usage: tclsh scripts/step_study.tcl run NAME DIVISOR, NAME one of [dict keys $runs]"
    }
    lassign [dict get $runs $name] bench deck corner sweep

    # copy with the built layout, controller, reduced core and stimuli
    set copy [file join $root build step $name-$divisor]
    file delete -force $copy
    file mkdir [file join $copy build]
    exec rsync -a --exclude /build --exclude /.git $root/ $copy/
    foreach folder {layout ctrl spice stim} {
        exec rsync -a $root/build/$folder $copy/build/
    }

    # A deck without a maximum step would fall back to its print step, so it stops the study.
    set text [slurp [file join $copy $deck]]
    set steps [maximum_steps $text]
    if {[llength $steps] == 0} {
        error "$deck has no tran line with a maximum step"
    }
    # The print step is held at or below the maximum step.
    set finer {}
    set rest $text
    set text ""
    while {[regexp -indices $tran_pattern $rest match print stop step]} {
        set value [expr {[string range $rest {*}$step] / double($divisor)}]
        set print [expr {min([string range $rest {*}$print], $value)}]
        append text [string range $rest 0 [lindex $match 0]-1] \
            [format "tran %gp %s 0 %gp" $print [string range $rest {*}$stop] $value]
        set rest [string range $rest [lindex $match 1]+1 end]
        lappend finer [format %g $value]
    }
    append text $rest
    set handle [open [file join $copy $deck] w]
    puts -nonewline $handle $text
    close $handle

    set command [list signoff sim signoff/rosmid.toml $bench --corner $corner]
    foreach value $sweep {
        lappend command --at $value
    }
    cd $copy
    set started [clock seconds]
    set status [catch {exec /usr/bin/time -f "cpu_s %U %S" {*}$command 2>@1} log]
    set wall [expr {[clock seconds] - $started}]
    if {![regexp -line {^cpu_s ([0-9.]+) ([0-9.]+)$} $log -> user system]} {
        puts stderr $log
        error "$name at divisor $divisor gave no CPU time"
    }

    # figures as signoff prints them, name=value, the bench's intermediate measures left out
    set figures {}
    foreach {match figure value} [regexp -all -inline {\m([a-z][a-z0-9_]*)=(-?[0-9.]+(?:e[-+]?[0-9]+)?)} $log] {
        if {[regexp {_(passed|ns|ua|mv|pj|v|pct)$} $figure]} {
            dict set figures $figure $value
        }
    }
    if {[dict size $figures] == 0} {
        puts stderr $log
        error "$name at divisor $divisor printed no figure"
    }
    puts [list run $name bench $bench corner $corner sweep $sweep steps_ps $finer divisor $divisor \
        cpu_s [format %.1f [expr {$user + $system}]] wall_s $wall \
        date [clock format $started -format %Y-%m-%d -gmt 1] figures $figures]
}

# Counts must agree exactly and every other figure within 1%. An error in per cent is the ratio
# of two times that are judged themselves, so its difference is printed in points and not judged.
proc judge {figure coarse fine} {
    if {[string match *_passed $figure]} {
        return [list [format %+g [expr {$coarse - $fine}]] [expr {$coarse == $fine}]]
    }
    if {[string match *_pct $figure]} {
        return [list [format "%+.3f pt" [expr {$coarse - $fine}]] -]
    }
    if {$fine == 0} {
        return [list [format %+g $coarse] [expr {$coarse == 0}]]
    }
    set change [expr {100.0 * ($coarse - $fine) / abs($fine)}]
    return [list [format %+.2f%% $change] [expr {abs($change) <= 1.0}]]
}

proc table {files} {
    set results {}
    foreach path $files {
        foreach line [split [string trim [slurp $path]] \n] {
            if {[lindex $line 0] eq "run"} {
                dict set results [dict get $line run] [dict get $line divisor] $line
            }
        }
    }
    set failed 0
    puts [format "%-9s %-8s %-24s %12s %12s %10s %5s %7s %7s" run steps_ps figure chosen fine difference ok cpu_s fine_s]
    dict for {name pair} $results {
        if {![dict exists $pair 1] || ![dict exists $pair 5]} {
            puts "$name: the run at the chosen step or at a fifth of it is missing"
            incr failed
            continue
        }
        set coarse [dict get $pair 1]
        set fine [dict get $pair 5]
        set first 1
        dict for {figure value} [dict get $coarse figures] {
            if {![dict exists $fine figures $figure]} {
                puts "$name: $figure is missing from the fine run"
                incr failed
                continue
            }
            set other [dict get $fine figures $figure]
            lassign [judge $figure $value $other] difference ok
            if {$ok eq "0"} {
                incr failed
            }
            set steps [expr {$first ? [join [dict get $coarse steps_ps] /] : ""}]
            set cpu [expr {$first ? [dict get $coarse cpu_s] : ""}]
            set fine_cpu [expr {$first ? [dict get $fine cpu_s] : ""}]
            puts [format "%-9s %-8s %-24s %12s %12s %10s %5s %7s %7s" [expr {$first ? $name : ""}] \
                $steps $figure $value $other $difference [string map {1 yes 0 NO} $ok] $cpu $fine_cpu]
            set first 0
        }
    }
    puts "$failed figures outside the rule"
    return $failed
}

switch -- [lindex $argv 0] {
    run {
        run {*}[lrange $argv 1 end]
    }
    table {
        exit [expr {[table [lrange $argv 1 end]] > 0}]
    }
    default {
        puts stderr "usage: tclsh scripts/step_study.tcl run NAME DIVISOR | table FILE..."
        exit 2
    }
}
