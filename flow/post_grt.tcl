# the stock step redefines the clock without its waveform before it writes the SDC for routing, which
# would leave ready high for half the period in the later steps
source $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
