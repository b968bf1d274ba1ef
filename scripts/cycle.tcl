# usage: tclsh scripts/cycle.tcl PERIOD [CORNER TEMP]
# Runs the critical-row bench at ss, -20 C, or at CORNER and TEMP, with both clocks at PERIOD ns,
# in a copy of the project under build/cycle, and prints the word checks that passed out of 4.
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv period corner temp
if {$corner eq ""} {
    set corner ss
    set temp -20
}
if {![string is double -strict $period] || $period <= 0 || ![string is double -strict $temp]} {
    puts stderr "usage: tclsh scripts/cycle.tcl PERIOD \[CORNER TEMP\]"
    exit 2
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
set copy [file join $root build cycle [expr {$corner eq "ss" && $temp == -20 ? $period : "$corner$temp-$period"}]]
file delete -force $copy
file mkdir $copy
exec rsync -a --exclude /build --exclude /.git $root/ $copy/
foreach folder {layout ctrl spice} {
    file mkdir $copy/build
    exec rsync -a $root/build/$folder $copy/build/
}

# the same cycles at the new period, simulated to one period past the last edge
edit $copy/tests/cases/column.vec {^period .*$} "period $period"
set length [expr {6.0 + 10 * $period}]
edit $copy/benches/column.sp {^(tran \S+) \S+} [format {\1 %.2fn} $length]

cd $copy
exec make --no-print-directory stimulus >@ stdout
set status [catch {exec signoff sim signoff/rosmid.toml column --corner $corner --at temp=$temp 2>@1} log]
if {![regexp {words_passed=([0-9]+)} $log -> words]} {
    puts stderr $log
    error "the run at $period ns gave no word count"
}
puts "period $period ns at $corner, $temp C: $words of 4 words"
