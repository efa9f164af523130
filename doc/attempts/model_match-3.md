# model_match, attempt 3: the DCO's own step at the bus codes

Change: the loop bench measures the DCO alone at the two bus codes around the preset as well, and
the model's DCO for the ten cycles takes the step between them instead of the mean slope from 64
to 192. The settling run and its model are as in attempt 2. Two more runs, the bench's operating
point fallback and the sequential decks, came into the same CI run and do not touch the figures.

Figure, from the CI run (schematic transistors against the model, build/signoff/nostrobeclock/
spec/loop/CORNER/): at tt 35.0 % (settling run 17.7 %, ten cycles 35.0 %), at slow 17.9 %
(settling run 17.9 %, ten cycles 10.3 %), so tt misses the 20 %.

At tt the DCO alone steps 3.06 MHz from code 128 to 129 (3.19885 to 3.20191 GHz), close to the
mean slope of 3.19 MHz a code, so the model hardly moved. In the whole deck the ring read 3.1989
GHz at code 128 before the loop acted and 3.2024 to 3.2031 GHz in the cycles at 129, a step of
about 3.9 MHz, and 3.1995 to 3.1997 GHz when it fell back to 128, so the whole deck's fine step
has a slow part that neither the DCO alone nor the model's static table holds (loop bench at tt,
transistor/ten.txt, read period by period). What would close it is a model DCO with the code
step's own settling, measured on the whole deck, or ten cycles that start far enough from lock for
the response to outweigh a step of that size.
