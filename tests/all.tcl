# each test file runs in its own interpreter and must report no failure
set folder [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $files] == 0} {
    puts stderr "tests: no test files in $folder"
    exit 1
}
set bad 0
foreach file $files {
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]
            || $total == 0 || $failed != 0 || $skipped != 0} {
        puts stderr "tests: [file tail $file] did not pass"
        set bad 1
    }
}
exit $bad
