# Sequencer synthesis to sky130_fd_sc_hd cells
yosys -import

set liberty $::env(LIBERTY)

read_slang rtl/sequencer.sv
synth -top sequencer -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr -noexpr build/sequencer.v
