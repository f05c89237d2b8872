# Synthesis of the SAR controller

yosys -import

# Keep abc's scratch directory short, because abc stalls under a long TMPDIR
set ::env(TMPDIR) /tmp

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Read the cells and the design
read_liberty -lib $liberty
read_slang rtl/sar_ctrl.sv
hierarchy -check -top sar_ctrl
synth -flatten -top sar_ctrl

# Map flops and logic to the kit
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# Tie constants and buffer port feedthroughs
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# Report and write
check -assert
stat -liberty $liberty
file mkdir build/logic
write_verilog -noattr -noexpr build/logic/sar_ctrl_synth.v

# Give the netlist a timescale, because d_cosim reads its time unit from the top module
set netlist [open build/logic/sar_ctrl_synth.v r]
set text [read $netlist]
close $netlist
set netlist [open build/logic/sar_ctrl_synth.v w]
puts -nonewline $netlist "`timescale 1ns/1ps\n$text"
close $netlist
