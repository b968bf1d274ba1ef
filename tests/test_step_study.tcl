source [file join [file dirname [info script]] .. scripts step_study.tcl]

namespace eval step_test {
    variable folder [file join [pwd] build tests step_study]
    file mkdir $folder
}

proc step_test::write {name text} {
    variable folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# one recorded run, as 'run' prints it
proc step_test::line {name setting divisor figures {stops 0}} {
    return [list run $name bench $name corner ss sweep {} steps_ps 25 divisor $divisor \
        setting $setting options {} cpu_s 100.0 wall_s 100 date 2026-12-25 load 1.0 \
        stops $stops figures $figures]
}

# judge: counts exact, other figures within 1% of the fine run, sign of the difference
check "equal counts pass" {[lindex [judge words_passed 8 8] 1] == 1}
check "one word fewer fails" {[lindex [judge words_passed 7 8] 1] == 0}
check "held cells are counts" {[lindex [judge cells_held 511 512] 1] == 0}
check "0.9% passes" {[lindex [judge access_ns 1.009 1.0] 1] == 1}
check "1.1% fails" {[lindex [judge access_ns 1.011 1.0] 1] == 0}
check "a factor of 2 fails" {[lindex [judge access_ns 2.0 1.0] 1] == 0}
check "a coarse figure above the fine one is positive" {[lindex [judge access_ns 1.005 1.0] 0] eq "+0.50%"}
check "a coarse figure below the fine one is negative" {[lindex [judge access_ns 0.995 1.0] 0] eq "-0.50%"}
check "negative fine figure" {[lindex [judge margin_ns -1.02 -1.0] 1] == 0}
check "per cent in points, not judged" {[judge access_error_pct 1.5 1.0] eq {{+0.500 pt} -}}
check "skew in ps, not judged" {[judge loop_skew_ns 0.0111 0.0105] eq {{+0.6 ps} -}}

# options of a setting replace the deck's own of the same name, ahead of klu
check "method replaced" {[set_options ".options method=gear klu\ntran 1p" {method=trap}] eq ".options method=trap klu\ntran 1p"}
check "option added" {[set_options ".options method=gear klu\n" {reltol=2e-3}] eq ".options method=gear reltol=2e-3 klu\n"}
check "two options, no klu" {[set_options ".options method=gear\n" {method=trap trtol=10}] eq ".options method=trap trtol=10\n"}
check "option in a Tcl string" {[set_options {".options method=gear reltol=1e-4 klu" ".control"} {reltol=1e-3}] eq {".options method=gear reltol=1e-3 klu" ".control"}}
check "every options line" {[set_options ".options method=gear\nx\n.options method=gear klu\n" {method=trap}] eq ".options method=trap\nx\n.options method=trap klu\n"}
check "maximum steps read" {[maximum_steps "tran 20p 64n 0 25p\nx\ntran 50p 1n 0 250p\n"] eq {25 250}}
check "no maximum step" {[maximum_steps "tran 20p 64n\n"] eq {}}

# table: a figure outside the rule, a stopped run and a missing run each count once
set good [step_test::write good.txt "[step_test::line column trap 1 {words_passed 8 access_ns 3.33}]\n[step_test::line column trap 5 {words_passed 8 access_ns 3.32}]\n"]
set far [step_test::write far.txt "[step_test::line column trap 1 {words_passed 8 access_ns 3.40}]\n[step_test::line column trap 5 {words_passed 8 access_ns 3.32}]\n"]
set stopped [step_test::write stopped.txt "[step_test::line column trap 1 {words_passed 8 access_ns 3.33}]\n[step_test::line column trap 5 {words_passed 8 access_ns 3.33} 2]\n"]
set alone [step_test::write alone.txt "[step_test::line column trap 1 {words_passed 8 access_ns 3.33}]\n"]
set reference [step_test::write reference.txt "[step_test::line column deck 1 {words_passed 8 access_ns 3.35}]\n"]
proc step_test::failures {args} {
    set failed ""
    set output [capture {set failed [table $args]}]
    return $failed
}
proc step_test::capture {script} {
    # table prints its rows; the tests read only its count
    rename ::puts ::step_test_puts
    proc ::puts {args} {}
    set status [catch {uplevel 1 $script} message]
    rename ::puts {}
    rename ::step_test_puts ::puts
    if {$status} {
        error $message
    }
}
set half [step_test::write half.txt "[step_test::line column trap 0.5 {words_passed 8 access_ns 3.35}]\n[step_test::line column trap 2.5 {words_passed 8 access_ns 3.30}]\n"]
check "figures inside the rule" {[step_test::failures $good] == 0}
check "a doubled step is judged against its own fifth" {[step_test::failures $half] == 1}
check "two pairs of one setting" {[step_test::failures $good $half] == 1}
check "figure outside the rule" {[step_test::failures $far] == 1}
check "a stopped run fails" {[step_test::failures $stopped] == 1}
check "a missing fifth fails" {[step_test::failures $alone] == 1}
check "the deck's run alone is a reference" {[step_test::failures $good $reference] == 0}
check "the deck's run with nothing to compare fails" {[step_test::failures $reference] == 1}
check_error "garbled run line" {step_test::failures [step_test::write garbled.txt "run column divisor\n"]}
check_error "missing file" {step_test::failures [file join $step_test::folder missing.txt]}
