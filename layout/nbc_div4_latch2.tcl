# nbc_div4_latch2: CML latch of TFF2, Nx=2 tail over two tail resistors
source [file dirname [info script]]/devices.tcl
source [file dirname [info script]]/cml_latch.tcl
start_cell nbc_div4_latch2

cml_latch nbc_div4_latch2 2 2 5.52
quit -noprompt
