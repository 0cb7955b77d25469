set root [file dirname [file dirname [file normalize [info script]]]]
set top remneut_gain_ctrl
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
if {[info exists ::env(SYNTH_DIR)] && $::env(SYNTH_DIR) ne ""} {
    set output $::env(SYNTH_DIR)
} else {
    set output [file join $root build rtl]
}
if {![file isfile $liberty]} {
    error "typical Liberty not found: $liberty"
}
file mkdir $output

# READ AND ELABORATE
# The cells are read as black boxes first, so later passes know their pin directions.
yosys read_liberty -lib $liberty
yosys read_slang --top $top [file join $root rtl $top.sv]
yosys hierarchy -check -top $top

# MAP TO THE KIT'S CELLS
yosys synth -top $top -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys opt_clean
yosys check -assert

# WRITE
yosys tee -o [file join $output $top.cells.txt] stat -liberty $liberty
set netlist [file join $output $top.v]
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist.body

# The netlist gets a timescale of its own, because Icarus (and d_cosim through it) gives a
# module without one the default of 1 s.
set channel [open $netlist.body r]
set body [read $channel]
close $channel
set channel [open $netlist w]
puts -nonewline $channel "`timescale 1ns / 1ps\n$body"
close $channel
file delete $netlist.body
