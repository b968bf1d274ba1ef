# usage: tclsh scripts/step_study.tcl run NAME DIVISOR ?SETTING?
#        tclsh scripts/step_study.tcl table FILE...
# 'run' simulates one long deck at its worst corner in a copy of the project under build/step,
# with every maximum step of the deck divided by DIVISOR and its options changed to SETTING,
# and prints its figures and CPU.
# 'table' sets each run beside the run of the same setting at a fifth of its step (divisor 1
# beside 5, or 0.625 beside 3.125) and judges each figure, and prints the difference to the
# deck's own options at divisor 1 beside it.
set root [file dirname [file dirname [file normalize [info script]]]]

# run name: configuration, bench, deck, corner, sweep values and other arguments of signoff sim
# (the read margin bench at its nominal devices, whose rows take the worst of 40 seeds)
set runs {
    column    {rosmid   column   benches/column.sp    ss {temp=-20}}
    macro     {rosmid   macro    benches/macro.sp     tt {}}
    reset     {rosmid   reset    benches/reset.sp     ff {temp=-20}}
    power     {rosmid   power    benches/power.sp     tt {}}
    standby   {rosmid   standby  benches/standby.sp   ff {}}
    sag_fs    {rosmid   sag      benches/sag.tcl      fs {}}
    sag_ss    {rosmid   sag      benches/sag.tcl      ss {}}
    coupling  {rosmid   coupling benches/coupling.sp  ss {temp=-20 offset=-0.25}}
    coupling_sf {rosmid coupling benches/coupling.sp sf {temp=-20 offset=0.5}}
    model     {rosmid   model    {benches/model.tcl benches/model_blocks.tcl} ss {}}
    model32   {rosmid32 model    {benches/model32.tcl benches/model_blocks.tcl} ss {}}
    column32  {rosmid32 column   benches/column32.sp  ss {temp=-20}}
    macro32   {rosmid32 macro    benches/macro32.sp   tt {bank=1}}
    power32   {rosmid32 power    benches/power32.sp   tt {}}
    standby32 {rosmid32 standby  benches/standby32.sp ff {}}
    read_margin {rosmid read_margin benches/read_margin.sp sf {temp=-20} {--samples 0}}
}

# setting name: options put on every .options line of the deck, 'deck' leaving them as they are
set settings {
    deck         {}
    trap         {method=trap}
    gear         {method=gear}
    reltol       {reltol=2e-3}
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

# Each option of the setting replaces the deck's own option of that name or is added.
proc set_options {text options} {
    set result ""
    while {[regexp -indices {\.options([^\n"]*)} $text match line]} {
        set words [string range $text {*}$line]
        foreach option $options {
            set key [lindex [split $option =] 0]
            set kept {}
            foreach word $words {
                if {[lindex [split $word =] 0] ne $key} {
                    lappend kept $word
                }
            }
            set words [linsert $kept end-[expr {[lindex $kept end] eq "klu"}] $option]
        }
        append result [string range $text 0 [lindex $match 0]-1] ".options [join $words]"
        set text [string range $text [lindex $match 1]+1 end]
    }
    return $result$text
}

proc run {name divisor {setting deck}} {
    global root runs settings tran_pattern
    if {![dict exists $runs $name] || ![string is double -strict $divisor] || $divisor <= 0
            || ![dict exists $settings $setting]} {
        error "usage: tclsh scripts/step_study.tcl run NAME DIVISOR ?SETTING?,\
            NAME one of [dict keys $runs], SETTING one of [dict keys $settings]"
    }
    lassign [dict get $runs $name] config bench deck corner sweep arguments

    # copy with the built layout, controller, reduced core and stimuli
    set copy [file join $root build step $name-$divisor-$setting]
    file delete -force $copy
    file mkdir [file join $copy build]
    exec rsync -a --exclude /build --exclude /.git $root/ $copy/
    foreach folder {layout ctrl spice stim} {
        exec rsync -a $root/build/$folder $copy/build/
    }

    # A deck without a maximum step would fall back to its print step, so it stops the study. A
    # bench whose decks are spread over files (the model benches and their block runs) names them
    # all, and each file is changed alike.
    set finer {}
    set options [dict get $settings $setting]
    foreach file $deck {
        set text [slurp [file join $copy $file]]
        if {[llength [maximum_steps $text]] == 0} {
            error "$file has no tran line with a maximum step"
        }
        # The print step is held at or below the maximum step.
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
        if {[llength $options] > 0 && [regexp {\.options} $text]} {
            set text [set_options $text $options]
            set optioned $file
        }
        set handle [open [file join $copy $file] w]
        puts -nonewline $handle $text
        close $handle
    }
    if {[llength $options] > 0 && ![info exists optioned]} {
        error "$deck has no .options line"
    }

    set command [list signoff sim signoff/$config.toml $bench -j 1 --corner $corner]
    foreach value $sweep {
        lappend command --at $value
    }
    lappend command {*}$arguments
    cd $copy
    set load [lindex [slurp /proc/loadavg] 0]
    set started [clock seconds]
    set status [catch {exec /usr/bin/time -f "cpu_s %U %S" {*}$command 2>@1} log]
    set wall [expr {[clock seconds] - $started}]
    if {![regexp -line {^cpu_s ([0-9.]+) ([0-9.]+)$} $log -> user system]} {
        puts stderr $log
        error "$name at divisor $divisor with $setting gave no CPU time"
    }

    # figures as signoff prints them, name=value, the bench's intermediate measures left out
    set figures {}
    foreach {match figure value} [regexp -all -inline {\m([a-z][a-z0-9_]*)=(-?[0-9.]+(?:e[-+]?[0-9]+)?)} $log] {
        if {[regexp {_(passed|held|ns|ua|mv|pj|v|pct)$} $figure]} {
            dict set figures $figure $value
        }
    }
    if {[dict size $figures] == 0} {
        puts stderr $log
        error "$name at divisor $divisor with $setting printed no figure"
    }
    # A deck that stops short can still print a figure, so every stop is recorded with the run.
    set stops 0
    catch {exec grep -r -h -c --include=*.log {too small} [file join $copy build signoff]} counts
    foreach count [split $counts \n] {
        if {[string is integer -strict $count]} {
            incr stops $count
        }
    }
    puts [list run $name bench $bench corner $corner sweep $sweep steps_ps $finer divisor $divisor \
        setting $setting options $options cpu_s [format %.1f [expr {$user + $system}]] wall_s $wall \
        date [clock format $started -format %Y-%m-%d -gmt 1] load $load stops $stops figures $figures]
}

# Counts must agree exactly and every other figure within 1%. An error in per cent is the ratio
# of two times that are judged themselves, so its difference is printed in points and not judged.
proc judge {figure coarse fine} {
    if {[string match *_passed $figure] || [string match *_held $figure]} {
        return [list [format %+g [expr {$coarse - $fine}]] [expr {$coarse == $fine}]]
    }
    if {[string match *_pct $figure]} {
        return [list [format "%+.3f pt" [expr {$coarse - $fine}]] -]
    }
    # A skew is the difference of two loop ends that are not printed, so its difference is
    # printed in ps and not judged.
    if {[string match *_skew_ns $figure]} {
        return [list [format "%+.1f ps" [expr {($coarse - $fine) * 1e3}]] -]
    }
    if {$fine == 0} {
        return [list [format %+g $coarse] [expr {$coarse == 0}]]
    }
    set change [expr {100.0 * ($coarse - $fine) / abs($fine)}]
    return [list [format %+.2f%% $change] [expr {abs($change) <= 1.0}]]
}

# One run against the run at a fifth of its step, figure by figure, with the difference to the
# deck's own options at its own step beside it. Returns the number of failures.
proc judge_pair {name setting coarse fine reference layout} {
    set failed 0
    # A run that stopped with a time step too small may still have printed its figures.
    foreach run [list $coarse $fine] {
        if {![dict exists $run stops] || [dict get $run stops] != 0} {
            puts "$name $setting at divisor [dict get $run divisor]: stopped with a time step\
                too small, or its stops were not counted"
            incr failed
        }
    }
    set first 1
    dict for {figure value} [dict get $coarse figures] {
        if {![dict exists $fine figures $figure]} {
            puts "$name $setting: $figure is missing from the fine run"
            incr failed
            continue
        }
        set other [dict get $fine figures $figure]
        lassign [judge $figure $value $other] difference ok
        if {$ok eq "0"} {
            incr failed
        }
        set to_deck -
        if {[dict exists $reference figures $figure]} {
            set to_deck [lindex [judge $figure $value [dict get $reference figures $figure]] 0]
        }
        set steps [expr {$first ? [join [dict get $coarse steps_ps] /] : ""}]
        set cpu [expr {$first ? [dict get $coarse cpu_s] : ""}]
        set fine_cpu [expr {$first ? [dict get $fine cpu_s] : ""}]
        set deck_cpu [expr {$first && $reference ne "" ? [dict get $reference cpu_s] : ""}]
        puts [format $layout [expr {$first ? $name : ""}] [expr {$first ? $setting : ""}] \
            $steps $figure $value $other $difference [string map {1 yes 0 NO} $ok] $to_deck \
            $cpu $fine_cpu $deck_cpu]
        set first 0
    }
    return $failed
}

proc table {files} {
    set results {}
    foreach path $files {
        foreach line [split [string trim [slurp $path]] \n] {
            if {[lindex $line 0] eq "run"} {
                set setting [expr {[dict exists $line setting] ? [dict get $line setting] : "deck"}]
                dict set results [list [dict get $line run] $setting] [dict get $line divisor] $line
            }
        }
    }
    set failed 0
    set layout "%-9s %-12s %-8s %-18s %10s %10s %8s %4s %8s %7s %7s %7s"
    puts [format $layout run setting steps_ps figure chosen fine difference ok to_deck cpu_s fine_s deck_s]
    dict for {key pair} $results {
        lassign $key name setting
        # The deck's own options at the chosen step may stand alone as the reference of the
        # other settings, when the deck's own step was judged in an earlier study.
        if {$setting eq "deck" && [dict keys $pair] eq "1"
                && [llength [dict keys $results [list $name *]]] > 1} {
            continue
        }
        # Each run is judged against the run at a fifth of its step, and a run that is neither
        # judged nor a judge is missing its partner.
        set pairs {}
        set used {}
        foreach divisor [lsort -real [dict keys $pair]] {
            foreach other [dict keys $pair] {
                if {abs($other - 5.0 * $divisor) < 1e-9 * $divisor} {
                    lappend pairs $divisor $other
                    lappend used $divisor $other
                }
            }
        }
        foreach divisor [dict keys $pair] {
            if {$divisor ni $used} {
                puts "$name $setting: the run at divisor $divisor has no run at a fifth of its step\
                    or at five times it"
                incr failed
            }
        }
        set reference [expr {[dict exists $results [list $name deck] 1]
            ? [dict get $results [list $name deck] 1] : {}}]
        foreach {chosen finer} $pairs {
            incr failed [judge_pair $name $setting [dict get $pair $chosen] [dict get $pair $finer] \
                $reference $layout]
        }
    }
    puts "$failed figures outside the rule"
    return $failed
}

# The tests source this file for its procedures.
if {[file normalize $argv0] ne [file normalize [info script]]} {
    return
}

switch -- [lindex $argv 0] {
    run {
        run {*}[lrange $argv 1 end]
    }
    table {
        exit [expr {[table [lrange $argv 1 end]] > 0}]
    }
    default {
        puts stderr "usage: tclsh scripts/step_study.tcl run NAME DIVISOR ?SETTING? | table FILE..."
        exit 2
    }
}
