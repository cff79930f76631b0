# Shared test helpers

set failures 0

proc report {case message} {
    if {$message eq ""} {
        puts "ok $case"
    } else {
        puts "not ok $case: $message"
        incr ::failures
    }
}

# Make an empty scratch folder under TMPDIR or /tmp
proc scratch_folder {name} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set folder [file join $base ${name}_[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}
