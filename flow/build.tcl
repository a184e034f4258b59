# routes kirlock_ctrl with the stock flow into WORK, unless WORK already holds the
# route of these inputs; make flow-build runs it under a lock, so that a second request
# waits there and then finds the route done (or failed) without a core token of its own
#   tclsh flow/build.tcl FLOW_HOME WORK

lassign $argv home work
set root [file dirname [file dirname [file normalize [info script]]]]
set results $work/results/sky130hd/kirlock_ctrl/base

proc slurp {path} {
    set handle [open $path rb]
    set text [read $handle]
    close $handle
    return $text
}

proc output {args} {
    # a tool that is missing or fails still leaves its message in the stamp
    catch {exec {*}$args 2>@1} text
    return $text
}

proc recorded {path stamp} {
    expr {[file exists $path] && [string trim [slurp $path]] eq $stamp}
}

proc record {path stamp} {
    set handle [open $path w]
    puts $handle $stamp
    close $handle
}

proc fail {message} {
    puts stderr $message
    exit 1
}

proc log_tail {path} {
    if {[file exists $path]} {
        puts stderr [join [lrange [split [string trimright [slurp $path]] \n] end-19 end] \n]
    }
}

# the inputs' content, the tools' versions and the platform's files
set inputs [lsort [glob -nocomplain $root/rtl/*.sv]]
lappend inputs $root/flow/config.mk $root/flow/kirlock_ctrl.sdc
set text ""
foreach path $inputs {
    append text [slurp $path]
}
append text [output openroad -version] [output yosys -V]
append text [output ls -lR --time-style=+%s $home/scripts $home/platforms/sky130hd]
set stamp [lindex [exec sha256sum << $text] 0]

if {[recorded $work/built $stamp]} {
    exit 0
}
if {[recorded $work/failed $stamp]} {
    log_tail $work/flow.log
    fail "the flow failed before on these inputs, see $work/flow.log"
}

foreach name {results reports logs objects power built failed} {
    file delete -force $work/$name
}
file mkdir $work
set env(MAKEFLAGS) ""
if {[catch {exec python3 $root/benches/cores.py --priority \
        make -C $home DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work >& $work/flow.log}]} {
    record $work/failed $stamp
    log_tail $work/flow.log
    exit 1
}
foreach name {6_final.odb 6_final.spef 6_final.v} {
    if {![file exists $results/$name] || [file size $results/$name] == 0} {
        record $work/failed $stamp
        fail "the flow wrote no $name"
    }
}
record $work/built $stamp
