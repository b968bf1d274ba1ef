set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0

proc pass {} {
    incr ::passed
}

proc fail {name detail} {
    incr ::failed
    puts "FAIL $name: $detail"
}

proc check {name condition} {
    if {[catch {uplevel 1 [list expr $condition]} result]} {
        fail $name $result
    } elseif {!$result} {
        fail $name "false: $condition"
    } else {
        pass
    }
}

proc check_error {name script {pattern *}} {
    if {![catch {uplevel 1 $script} message]} {
        fail $name "no error"
    } elseif {![string match -nocase $pattern $message]} {
        fail $name "wrong error: $message"
    } else {
        pass
    }
}

foreach file [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        fail [file tail $file] $message
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
