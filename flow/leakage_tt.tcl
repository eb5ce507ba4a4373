# leakage of the routed sequencer with the typical library, which the flow's own corners leave out
read_liberty $::env(LIBERTY_TT)
read_verilog $::env(RESULTS)/6_final.v
link_design sequencer
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
report_power -digits 6
