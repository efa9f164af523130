# Jitter, attempt 8: larger flicker devices in the latch mirror, with four times the capacitance

Change: on top of attempt 5 at four times the capacitance, MNS1 and MNS2 at 12 um by 2 um in place
of 6 um by 1 um (four times the area at the same W/L), and in a second run MOL also at 9.54 um by
2 um.

Figure: the bias lines in mode 0 read 11.32 ps with the larger MNS pair (gains taken from the run of
attempt 5, because the sense run at fine 136 found no operating point; runs-s34/h-t6c) and
10.66 ps with MOL as well (runs-s34/h-t7), about 13.9 and 13.4 ps in all. Schematic, model
estimate. With MOL at 2 um the leading devices are MOL 5.2 ps (white), MNS2 4.7 ps (flicker
below 1 MHz, white above), the DAC's reference 4.5 ps and its largest segment 2.8 ps, 8.8 ps
together, and the filter resistor RFB 2.6 ps.

Not adopted: both carry the start-up loss of attempt 5, and both move the DC. The MNS pair moved the
DCO at band 3, fine 128 by -0.22 %, and with MOL it ran at 3.501 GHz in place of 3.237 GHz
(+8.2 %), since MOL at 2 um no longer mirrors the 1 um core PMOS in the same ratio, which would
need the latch reference and its temperature trim set again.
