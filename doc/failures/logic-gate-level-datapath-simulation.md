# Gate-level filter datapath too slow to simulate

To take the sigma-delta's adder off the filter's one-cycle path, the filter was written as explicit
carry-save trees (a recursive 3:2 module) and Kogge-Stone adders, with the residue as one more
addend of each sum. The mapped check improved to +0.84 ns at the slow library (buffered run), but
Icarus ran the closed-loop testbench ten times slower (3.2 s against 0.31 s for 22 us) and a
register testbench of two instances went from 0.17 s to 11 s at first, because every per-bit
assignment to a shared packed vector woke every reader of that vector. Written in whole-word
processes it was still 3 to 4 times slower, and the model's cocotb runs of a million cycles go
through this RTL.

Fix: the datapath stays in operators (one multiply-and-sum per result, which synthesis maps to a
carry-save tree with one carry chain) and keeps the registered gains, the merged Ki + 64 Kp sum
and the decode rework, which cost about 16% of simulation time. The residue fold was dropped, so
the filter path at the slow library is still open (-1.14 ns buffered).
