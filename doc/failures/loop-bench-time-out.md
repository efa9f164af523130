# Loop bench past its time-out on a slower machine

In two CI runs on a machine that ran the same decks at about twice the CPU of the runs before
(the whole deck's step 74 ms at tt against 36.9), the loop bench passed the 60-minute time-out of
signoff/nostrobeclock.toml at tt and slow, so lock_typical, power, lock_corners, transistor_count,
transistor_sign and model_match had no value and the CI run failed. The bench ran its fits, the
ten whole-deck cycles, the settling run and the DCO step one after the other: at tt about 9, 33,
25 and 5 CPU-minutes, about 72 minutes on one core. It also started about 11 minutes into the
spec check, behind the iq_skew mismatch samples.

Fix: the settling run needs from the whole deck only its feedback period at the placement, which
the deck's log gives early. It now starts then, beside the rest of the whole deck, and the DCO step
of the model comparison takes the same second ngspice slot. The bench's CPU is the same, and its
time is the fits and the whole deck: 39.9 minutes at tt and 42.2 at slow in the CI run of ac49857,
and the ten cycles gave the figures of the serial bench's CI run of 816c4e3 (count error 0,
-0.15 codes against the fit, 29.12 mW at tt; -0.25 codes, 27.02 mW at slow).
