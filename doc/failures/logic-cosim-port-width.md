# d_cosim input vector wider than 32 bits

The first cosim wrapper took the logic inputs as one port, din[50:0]. In ngspice the fine code went
unknown on the first clock edge after reset, although the same RTL ran clean in Icarus alone. The
Icarus shim of d_cosim keeps each Verilog port in a single 32-bit word, so bits 32 to 50 of din
(tap t30 upwards and tdc_sign) arrived as a mix of x and z.

Fix: the wrapper now has two input ports, din_high[50:32] and din_low[31:0], in that order. The shim
fills ports in declaration order and each port from its top bit, so the SPICE node list is still
din[50] down to din[0]. Every d_cosim port must stay at 32 bits or fewer.
