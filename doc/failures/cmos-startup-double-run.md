# CMOS and bias start-up benches ran every transient twice

The decks of bench/cmos.py (TSPC, receiver, driver) and bench/dco_startup.py still had `.meas`
cards beside a control block that calls `run`, so batch ngspice ran each transient twice, as the
DCO and TDC decks once did. The measurements now sit in the control block after `run`. The
start-up bench scaled its figures with `par()`, which works only in `.meas` cards, so each scaled
figure is now a vector made by `let` and then measured.

We ran each bench once at tt before and after (`cmos.py refrx`, `drv`, `tspc` and
`dco_startup.py --corner tt`, run folders under build/dr25). Every printed figure of the CMOS
benches is the same, and their CPU fell from 7.4, 1.4 and 46.5 s to 4.1, 0.9 and 24.5 s. The
start-up figures are the same except for the 2 to 3 nV offsets of the filtered bias lines and the
1.67 nV of `fc`, which moved in the fourth digit, because a `.meas ... at=` card also put a time
point at that instant. Its CPU fell from 33.1 to 17.3 s.

`tests/test_deck_rule.py` calls every deck writer under bench/ and fails on a deck with a `.meas`
card beside a control `run`.
