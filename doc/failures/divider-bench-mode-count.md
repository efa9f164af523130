# Divider bench counted the mode of its start state

The divider bench judges a divide-by-7 and a divide-by-8 period of nbc_tspc78 in one run. The
first version started the counter by `.ic` in state 0111, just after q3 rose, and raised the mode
line after the first output period. Both periods came out as 28 ring periods (runs/divider/try1).

Two things were wrong. The counter chooses its next state only on leaving 1110, and the period
that follows a choice is the whole cycle from that q3 edge to the next one, so the period in
which the mode line moves still has the old count. And a counter started in 0111 (or 1111 for
divide by 8) has its first period fixed by the start state, so the logic's own choice of mode was
never tested in that period.

Fix: the counter starts in 1110 with its output low, so the first clock makes the first choice
of mode from the mode line. The mode line rises 16 ring periods in, between the first and the
second choice, and the two whole periods are judged in turn as 28 and 32 ring periods.
