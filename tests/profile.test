source [file join [file dirname [info script]] helpers.tcl]
source [file join $root char profile.tcl]

# KINDS
test profile-1 {a trial is named by its search, with end checks and a later stage apart} -body {
    lmap key {setup_rise/0/0/offset/pass_end hold_fall/1/2/offset/3 pulse_high_rise_last/2/offset/1
            pulse_low_fall/0/offset/fail_end} {
        nivora::profile::kind $key
    }
} -result {{setup, end check} hold {pulse (later stage)} {pulse, end check}}

test profile-2 {clock-to-Q, reference, pin and leakage runs are named by their keys} -body {
    lmap key {delay_fall/3/4 delay_rise/reference_last/1 clock_supply_rise/0/2 data_supply_fall/6 leakage/CLK=1,D=0,Q=0} {
        nivora::profile::kind $key
    }
} -result {{clock to Q} reference {clock pin} {data pin} leakage}

test profile-3 {a table line of no known kind fails} -body {
    list [catch {nivora::profile::kind bogus/1} message] $message
} -result {1 {nivora::profile: no kind for the table line bogus/1}}

# INSTRUMENT
test profile-4 {each transient writes its kind and a trial its points around the clock ramp} -body {
    set text [nivora::profile::instrument [join {
        "tran 1e-11 1e-9 0 1e-11" "let transients = transients + 1" {echo "delay_rise/0/0 $&m1" >> table.txt}
        "tran 1e-11 $&t_stop 0 1e-11" "let transients = transients + 1" {echo "hold_rise/0/1/offset/$&tried $&x" >> table.txt}
    } \n]]
    list [regexp -all {rusage trantime} $text] [regexp {"clock to Q\|} $text] [regexp {"hold\|} $text] \
        [regexp -all {profile_before = mean} $text]
} -result {2 1 1 1}

test profile-5 {a transient with no table line after it fails} -body {
    list [catch {nivora::profile::instrument "tran 1e-11 1e-9\nlet transients = transients + 1\nquit"} message] $message
} -result {1 {nivora::profile: a transient with no table line after it}}

# SUMMARY
proc profile_folder {rows times} {
    set folder [scratch_dir]
    nivora::char::write_file [file join $folder profile.txt] "[join $rows \n]\n"
    nivora::char::write_file [file join $folder run.log] \
        [join [lmap time $times {string cat "Transient analysis time = " $time}] \n]
    return $folder
}

test profile-6 {each transient takes its own time from the cumulative log} -body {
    set folder [profile_folder {{setup|500|200|100|5e-09} {clock to Q|1000|0|0|1e-08} {setup|700|300|100|5e-09}} {0.5 2.5 3.3}]
    set text [nivora::profile::summary $folder]
    list [regexp {\| setup \| 2 \| 1.3 \| 600 \| 5 \| 42% \| 17% \|} $text] \
        [regexp {\| clock to Q \| 1 \| 2.0 \| 1000 \| 10 \| - \| - \|} $text] \
        [regexp {\| all \| 3 \| 3.3 \|} $text]
} -result {1 1 1}

test profile-7 {a log with a time too few, or a missing profile, fails} -body {
    set folder [profile_folder {{setup|500|200|100|5e-09} {setup|700|300|100|5e-09}} {0.5}]
    list [catch {nivora::profile::summary $folder} message] [string match "*2 transients and 1 times*" $message] \
        [catch {nivora::profile::summary [scratch_dir]}]
} -result {1 1 1}

rename profile_folder {}
