# The stock global-route step redefines each clock with its period alone, which turns our
# quarter-duty CLK into a square wave for routing and the final report. Read our SDC again to
# put the waveform back.
read_sdc $::env(HUNCASC_SDC)
set_propagated_clock [all_clocks]
