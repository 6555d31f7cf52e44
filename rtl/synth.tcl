# Curlew control synthesis

yosys -import

# Find the inputs
set root [file dirname [file dirname [file normalize [info script]]]]
set source [file join $root rtl curlew_ctrl.sv]
set folder [file join $root build synth]
# Tests point these elsewhere.
if {[info exists ::env(SYNTH_SOURCE)]} { set source $::env(SYNTH_SOURCE) }
if {[info exists ::env(SYNTH_FOLDER)]} { set folder $::env(SYNTH_FOLDER) }
if {![info exists ::env(PDK_ROOT)]} {
    puts "synth: PDK_ROOT is not set"
    exit 1
}
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
foreach path [list $source $liberty] {
    if {![file exists $path]} {
        puts "synth: missing $path"
        exit 1
    }
}

# Read the cells and the RTL
# The cells' pin directions let check see their outputs as drivers.
read_liberty -lib $liberty
puts "synth: reading $source"
read_slang $source --top curlew_ctrl
hierarchy -check -top curlew_ctrl

# Synthesise
puts "synth: synthesising curlew_ctrl"
synth -top curlew_ctrl -flatten
# Refuse latches before mapping hides them.
select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*

# Map to the kit's cells
puts "synth: mapping to [file tail $liberty]"
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean

# Refuse unmapped cells
select -assert-none t:\$*
check -assert

# Report the cells
file mkdir $folder
tee -q -o [file join $folder curlew_ctrl_stat.txt] stat -liberty $liberty
write_verilog -noattr [file join $folder curlew_ctrl.v]
set handle [open [file join $folder curlew_ctrl_stat.txt]]
set report [read $handle]
close $handle
if {![regexp {\n\s*(\d+)\s+\S+\s+cells\n} $report -> cells]} {
    puts "synth: no cell count in the statistics"
    exit 1
}
if {![regexp {Chip area for module '\\curlew_ctrl': ([0-9.]+)} $report -> area]} {
    puts "synth: no area in the statistics"
    exit 1
}
puts "synth: cells = $cells"
puts "synth: area_um2 = $area"
