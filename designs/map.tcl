# ----------------------------------------------------------------------
# map.tcl
# Yosys mapping of the sample design to one library
# ----------------------------------------------------------------------

yosys -import

set liberty $::env(PLINTH_LIBERTY)
set folder  $::env(PLINTH_FOLDER)
set top     $::env(PLINTH_TOP)

read_liberty -lib $liberty
read_verilog $::env(PLINTH_DESIGN)
hierarchy -check -top $top
yosys proc

# ---- three-state bus
# A library without a three-state cell gets the bus as logic.
if {$::env(PLINTH_THREE_STATE) eq "cell"} {
    tribuf
} else {
    tribuf -logic
}

synth -flatten -top $top
if {$::env(PLINTH_THREE_STATE) eq "cell"} {
    techmap -map $::env(PLINTH_TRIBUF_MAP)
    simplemap
}

# ---- cells, with buffering of wide fanout
abc -liberty $liberty -constr $::env(PLINTH_CONSTRAINTS) -D $::env(PLINTH_DELAY_PS)
opt_clean -purge
yosys rename -enumerate

tee -q -o $folder/stat.txt stat -liberty $liberty
tee -q -o $folder/check.txt check
write_verilog -noattr $folder/$top.v
