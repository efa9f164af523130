# nbc_div4_latch: CML latch of TFF1, Nx=3 tail over three tail resistors
source [file dirname [info script]]/devices.tcl
source [file dirname [info script]]/cml_latch.tcl
start_cell nbc_div4_latch

cml_latch nbc_div4_latch 3 3 3.6
quit -noprompt
