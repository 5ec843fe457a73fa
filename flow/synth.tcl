# sequencer onto sky130_fd_sc_hd at typical, for the power estimate
yosys -import
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(SEQUENCER_NETLIST)

read_slang rtl/sequencer.sv --top sequencer
hierarchy -top sequencer
synth -top sequencer -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets
opt_clean -purge
tee -o [file rootname $out].stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out
