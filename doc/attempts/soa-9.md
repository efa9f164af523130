# soa, attempt 9: stop gate with narrow upper and wide lower nmos

Change: attempt 8 with the upper nmos at 0.5 um and the lower ones at 2.0 um, since the upper
device couples the rising inputs into the output through its channel.

Figure: `xtdc.xboth.xmn4` 1.264, 1.200 and 1.323 V drain to source at tt, slow and fast, and the
gate's worst pair 1.326, 1.259 and 1.398 V (limit 1.32 V). The capture flops reached 1.527 V at
tt (1.475 V on the TDC as drawn), the PFD's kit cells 1.472 V at tt, and at fast 348 of the 838
TDC devices were over the limit, where a 1.26 V supply leaves 60 mV. Schematic (runs/tdc/k8,
runs/tdc/k11/soa_CORNER). Made on the TDC with the stopped chain, which was not adopted, so the
TDC in the product keeps the stop gate of the first row.
