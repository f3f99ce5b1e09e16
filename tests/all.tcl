# runs every *.test here in its own tclsh and ends with one summary line for CI
set here [file dirname [file normalize [info script]]]
set scratch [file join [pwd] build tests]
file mkdir $scratch

set passed 0
set failed 0
set skipped 0
set files [lsort [glob -nocomplain -directory $here *.test]]
foreach path $files {
    set status [catch {exec tclsh $path -tmpdir $scratch 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total p s f]} {
        puts "[file tail $path]: no tcltest summary, counted as failed"
        incr failed
        continue
    }
    incr passed $p
    incr failed $f
    incr skipped $s
}

puts "tcltest: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
