# the memories' clock gates become the kit's latch-based gate cell, before synthesis can
# split the behavioural latch and and into separate cells. slang names each instance's module
# apart, so both are retyped to the one that the map file replaces.
chtype -set clock_gate {t:clock_gate$*}
techmap -map $::env(SEQUENCER_ROOT)/flow/clock_gate_map.v
hierarchy -top $::env(DESIGN_NAME)
select -assert-count 2 t:sky130_fd_sc_hd__dlclkp_1
select -assert-none {t:clock_gate*}
