# PIN CLASS AND USE
set pins {
    bp      {input  signal}
    bn      {input  signal}
    cp      {output signal}
    cn      {output signal}
    a       {inout  signal}
    b       {inout  signal}
    iref    {input  analog}
    lowgain {input  signal}
    vss     {inout  ground}
}

proc fail {message} {
    puts stderr "lef: $message"
    exit 1
}

foreach name {LEF_CELL LEF_GDS LEF_OUT} {
    if {![info exists env($name)]} {fail "$name is not set"}
}
set cell $env(LEF_CELL)
if {![file readable $env(LEF_GDS)]} {fail "cannot read $env(LEF_GDS)"}

# READ THE GDS
# Readonly keeps the PCells' own layers, which Magic's generators would redraw otherwise.
gds readonly true
gds read $env(LEF_GDS)
if {[lsearch -exact [cellname list allcells] $cell] < 0} {fail "$cell is not in $env(LEF_GDS)"}
load $cell
select top cell

# PORTS FROM THE LABELS
port makeall
set count 0
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    set name [port $index name]
    if {![dict exists $pins $name]} {fail "$cell has a label $name with no pin class"}
    lassign [dict get $pins $name] class use
    port $index class $class
    port $index use $use
    incr count
}
if {$count == 0} {fail "$cell has no labels"}

# ABSTRACT
file mkdir [file dirname $env(LEF_OUT)]
lef write $env(LEF_OUT)
if {![file exists $env(LEF_OUT)]} {fail "lef write gave no $env(LEF_OUT)"}
quit -noprompt
