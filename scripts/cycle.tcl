# usage: tclsh scripts/cycle.tcl PERIOD [rosmid|rosmid32 [CORNER TEMP]]
# Runs the critical-row bench of rosmid (or of rosmid32) at ss, -20 C, or at CORNER and TEMP,
# with both clocks at PERIOD ns, in a copy of the project under build/cycle (build/cycle32 for
# rosmid32), and prints the word checks that passed.
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv period macro corner temp
if {$macro eq ""} {
    set macro rosmid
}
if {$corner eq ""} {
    set corner ss
    set temp -20
}
if {![string is double -strict $period] || $period <= 0 || $macro ni {rosmid rosmid32}
        || ![string is double -strict $temp]} {
    puts stderr "usage: tclsh scripts/cycle.tcl PERIOD \[rosmid|rosmid32 \[CORNER TEMP\]\]"
    exit 2
}

# bench files, word checks, and cycles from the start to one period past the last edge
if {$macro eq "rosmid"} {
    lassign {rosmid column column 4 cycle 10} config vectors deck total folder cycles
} else {
    lassign {rosmid32 column32 column32 8 cycle32 11} config vectors deck total folder cycles
}

proc edit {path pattern replacement} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "$path has no line matching $pattern"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# copy with the built layout, controller and reduced core
set run [expr {$corner eq "ss" && $temp == -20 ? $period : "$corner$temp-$period"}]
set copy [file join $root build $folder $run]
file delete -force $copy
file mkdir $copy
exec rsync -a --exclude /build --exclude /.git $root/ $copy/
foreach folder {layout ctrl spice} {
    file mkdir $copy/build
    exec rsync -a $root/build/$folder $copy/build/
}

# the same cycles at the new period, simulated to one period past the last edge; the print
# and maximum steps of the tran line stay
edit $copy/tests/cases/$vectors.vec {^period .*$} "period $period"
set length [expr {6.0 + $cycles * $period}]
edit $copy/benches/$deck.sp {^(tran \S+) \S+} [format {\1 %.2fn} $length]

cd $copy
exec make --no-print-directory stimulus >@ stderr
set status [catch {exec signoff sim signoff/$config.toml column --corner $corner --at temp=$temp 2>@1} log]
if {![regexp {words_passed=([0-9]+)} $log -> words]} {
    puts stderr $log
    error "the run at $period ns gave no word count"
}
puts "period $period ns at $corner, $temp C: $words of $total words"
