# Yosys synthesis of rimdet_seq to sky130_fd_sc_hd, run as: yosys -c scripts/synth_seq.tcl

set cell_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $cell_lib/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/seq

# Cells kept out of the netlist
# abc otherwise picks _0 gates and lpflow isolation cells, which the PDK lists
# as DRC problems, so we pass its exclusion list on.
set dont_use {-dont_use *lpflow* -dont_use *probe*}
set exclude_file [open $::env(PDK_ROOT)/sky130A/libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells]
foreach cell [split [read $exclude_file] "\n"] {
    if {[string trim $cell] ne ""} {
        lappend dont_use -dont_use [string trim $cell]
    }
}
close $exclude_file

yosys read_slang rtl/rimdet_seq.sv --top rimdet_seq
yosys read_liberty -lib $liberty

yosys synth -top rimdet_seq -flatten
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec build/seq/rimdet_seq.v

# The JSON keeps the blackboxes of the cells used, for their pin directions
yosys hierarchy -top rimdet_seq -purge_lib
yosys write_json build/seq/rimdet_seq.json
