#!/usr/bin/env tclsh
# Usage: tclsh flow/run.tcl FOLDER

set flowDir [file dirname [file normalize [info script]]]
set design remneut_gain_ctrl
set cores 1   ;# signoff runs the flow bench once a corner, side by side

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/run.tcl FOLDER"
    exit 2
}
set work [file normalize [lindex $argv 0]]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "run.tcl: $name is not set"
        exit 1
    }
}
set flowHome $::env(FLOW_HOME)
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "run.tcl: $tool not found on PATH"
        exit 1
    }
}

# FRESH FOLDER
# ORFS rebuilds by file dates alone, so a changed config.mk would leave old stages standing.
file mkdir $work
foreach folder {logs objects reports results timing} {
    file delete -force [file join $work $folder]
}
file delete [file join $work flow.log] [file join $work flow.time]

# STOCK FLOW
# make runs from the work folder, so the files that some steps drop into the current folder
# land there and never in FLOW_HOME.
set arguments [list -f [file join $flowHome Makefile] \
    DESIGN_CONFIG=[file join $flowDir config.mk] WORK_HOME=$work NUM_CORES=$cores]
# abc hangs under a long TMPDIR. A calling make's jobs are not passed on, because the stock
# flow's stages miss their own targets when make runs them side by side.
set here [pwd]
cd $work
set status [catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp /usr/bin/time -f "%e %U %S" -o flow.time make {*}$arguments \
    >flow.log 2>@1} message]
cd $here
if {$status} {
    puts stderr "run.tcl: the flow failed ($message), see [file join $work flow.log]"
    exit 1
}

# TIMING, ONE CORNER A SESSION
file mkdir [file join $work timing]
foreach corner {slow fast} {
    set log [file join $work timing $corner.log]
    if {[catch {exec env FLOW_RESULTS=[file join $work results ihp-sg13g2 $design base] \
            TIMING_CORNER=$corner TIMING_REPORT=[file join $work timing $corner.rpt] \
            openroad -no_init -threads 1 -exit [file join $flowDir timing.tcl] >$log 2>@1} message]} {
        puts stderr "run.tcl: timing at $corner failed ($message), see $log"
        exit 1
    }
}
