# soa, attempt 5: slow-falling buffer before the TDC's capture clock gate

Change: the buffers of up and dn before the capture clock gate (`xtdc.xboth`) were given a
0.3 um pull-down, so that the inputs of the gate fall in about 300 ps instead of 25 ps.

Figure: `xtdc.xboth.xmn4` 1.438 V drain to source at tt (1.511 V before), limit 1.32 V. The inner
node of each nmos stack still stopped at -0.23 V after the reset. Schematic, model bench's device
walk on the TDC bench's deck (runs/tdc/k2/soa_tt). Made on the TDC with the stopped chain, which
was not adopted (doc/failures/tdc-stopped-chain-not-adopted.md).
